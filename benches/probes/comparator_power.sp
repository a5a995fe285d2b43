* comparator supply current at the bit cycle, extracted cell
* `make power` puts the corner's library, temperature and supply in front of this deck.
.include ../../extracted/comparator.spice
vdd vdd 0 {vdd}
ib vdd ib 10u
vip inp 0 0.6007812
vin inn 0 0.5992188
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 2.95n 7.5n)
xdut vdd 0 inp inn clk ib cp cn comparator
ccp cp 0 10f
ccn cn 0 10f
.control
tran 5p 76n 0 20p
meas tran total avg i(vdd) from=1n to=76n
let average_ua = -total * 1e6
let power_uw = -total * v(vdd)[0] * 1e6
print average_ua power_uw
.endc
.end
