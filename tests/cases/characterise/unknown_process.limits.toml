kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "typical"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
