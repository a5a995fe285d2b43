kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "best"
