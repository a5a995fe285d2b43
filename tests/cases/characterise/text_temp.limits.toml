kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = "hot"
res = "wcs"
cap = "wcs"
