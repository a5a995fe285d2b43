* comparator preamplifier settling at the CLKC edge after the worst DAC step

.param tedge = 50p
.param tfirst = 1n
.param tbit = 7.5n
.param thigh = 3n
.param tjump = 0.2n
.param tdac = {tfirst + tedge/2 + tbit + thigh}
.param lsb = {2*(vrefp - vrefn)/1024}

* Xdown sees +255.5 LSB for a whole bit cycle and then -0.5 LSB; Xup sees the mirror.
* The latch is clocked throughout, so its kickback is in both readings.
Xdown VDD VSS INP_DOWN INN_DOWN CLKC IBIAS_DOWN COMPP_DOWN COMPN_DOWN comparator
Xup VDD VSS INP_UP INN_UP CLKC IBIAS_UP COMPP_UP COMPN_UP comparator

* SUPPLIES AND BIAS
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCM CM 0 {vcm}
VLSB LSB 0 {lsb}
IBIAS_DOWN VDD IBIAS_DOWN 10u
IBIAS_UP VDD IBIAS_UP 10u

* LOADS
CPDOWN COMPP_DOWN 0 10f
CNDOWN COMPN_DOWN 0 10f
CPUP COMPP_UP 0 10f
CNUP COMPN_UP 0 10f

* CLOCK
VCLK CLKC 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tbit})

* INPUTS
* The operating point and the .ac gain are taken at the final +-0.5 LSB. The input leaves it
* at tjump, before the first CLKC edge, and steps back at the DAC control edge of the second cycle.
VDDOWN DDOWN 0 DC {-lsb/2} AC 1 PWL(0 {-lsb/2} {tjump} {-lsb/2} {tjump + tedge} {255.5*lsb}
+ {tdac} {255.5*lsb} {tdac + tedge} {-lsb/2})
EINPDOWN INP_DOWN CM DDOWN 0 0.5
EINNDOWN INN_DOWN CM DDOWN 0 -0.5
VDUP DUP 0 DC {lsb/2} AC 1 PWL(0 {lsb/2} {tjump} {lsb/2} {tjump + tedge} {-255.5*lsb}
+ {tdac} {-255.5*lsb} {tdac + tedge} {lsb/2})
EINPUP INP_UP CM DUP 0 0.5
EINNUP INN_UP CM DUP 0 -0.5

.control
* DC GAIN
ac lin 1 1k 1k
let gain_down = mag(v(xdown.pp) - v(xdown.pn))
let gain_up = mag(v(xup.pp) - v(xup.pn))
print gain_down gain_up

* READINGS
* Third CLKC edge, 4.5 ns after the step, and the fourth, 7.5 ns later, as settled; later edges read
* the same to a few microvolts. The time span repeats tfirst and tbit, which .control can't read.
tran 1p 24n 0 10p
let vhalf = v(vdd)[0] / 2
let lsb = v(lsb)[0]
print lsb
meas tran edge_time when v(clkc)=$&vhalf rise=3
meas tran settled_time when v(clkc)=$&vhalf rise=4
let diff_down = v(xdown.pp) - v(xdown.pn)
let diff_up = v(xup.pp) - v(xup.pn)
meas tran edge_down find diff_down at=$&edge_time
meas tran settled_down find diff_down at=$&settled_time
meas tran edge_up find diff_up at=$&edge_time
meas tran settled_up find diff_up at=$&settled_time
.endc
.end
