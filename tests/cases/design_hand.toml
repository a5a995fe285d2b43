# Design input of the reader and generator tests, written by hand: a 10 x 10 um unit with Ca from the
# gain relation and an estimated CPB. The committed design file is generated and changes with sizing.

name = "sar10"
kit = "ihp-sg13g2"

[unit]
w_um = 10.0
l_um = 10.0

[bridge]
msb_bits = 5
lsb_bits = 5

[bridge.cpb_ff]
p = 30.0
n = 30.0

# Ca = (32 C + CPB)/31 on the unit's width, l on the 5 nm grid
# C = 151.6 fF typical, so Ca = 157.458 fF and l = 10.39 um (157.481 fF)
[ca.p]
w_um = 10.0
l_um = 10.39

[ca.n]
w_um = 10.0
l_um = 10.39

[placement]
rows = 8
columns = 16
pad_inset_um = 0.8       # TopMetal1 pad inside the MIM edge, sets the shield gap
bridge_width_um = 3.0    # TopMetal1 joining pads of one net
track_width_um = 0.6     # Metal4 bottom-plate tracks under each row
track_pitch_um = 1.6
bus_width_um = 0.6       # Metal3 buses under the dummy columns
bus_pitch_um = 1.2
