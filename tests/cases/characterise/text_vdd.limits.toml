kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = "1.08 V"
temp = -40
res = "wcs"
cap = "wcs"
