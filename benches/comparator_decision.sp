* comparator decision time for half an LSB right after a full-scale input

.param tedge = 50p
.param tfirst = 1n
.param tbit = 7.5n
.param thigh = 3n
.param tdac = {tfirst + tedge/2 + thigh}
.param halflsb = {(vrefp - vrefn)/1024}

* Xup sees -0.8 V and then +0.5 LSB, so COMPP must rise in the second cycle.
* Xdown sees the mirror and COMPN must rise.
Xup VDD VSS INP_UP INN_UP CLKC IBIAS_UP COMPP_UP COMPN_UP comparator
Xdown VDD VSS INP_DOWN INN_DOWN CLKC IBIAS_DOWN COMPP_DOWN COMPN_DOWN comparator

* SUPPLIES AND BIAS
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCM CM 0 {vcm}
IBIAS_UP VDD IBIAS_UP 10u
IBIAS_DOWN VDD IBIAS_DOWN 10u

* LOADS
CPUP COMPP_UP 0 10f
CNUP COMPN_UP 0 10f
CPDOWN COMPP_DOWN 0 10f
CNDOWN COMPN_DOWN 0 10f

* CLOCK
VCLK CLKC 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {thigh - tedge} {tbit})

* INPUTS
* The differential input steps at the DAC control edge, 3.0 ns after the first CLKC rise.
VDUP DUP 0 PWL(0 -0.8 {tdac} -0.8 {tdac + tedge} {halflsb})
EINPUP INP_UP CM DUP 0 0.5
EINNUP INN_UP CM DUP 0 -0.5
VDDOWN DDOWN 0 PWL(0 0.8 {tdac} 0.8 {tdac + tedge} {-halflsb})
EINPDOWN INP_DOWN CM DDOWN 0 0.5
EINNDOWN INN_DOWN CM DDOWN 0 -0.5

.control
* The times below repeat tfirst and tbit, which .control can't read. The run ends just after the
* last reading, and steps of up to 10 ps hold the decision time to a picosecond.
tran 1p 11.5n 0 10p
let vhalf = v(vdd)[0] / 2
meas tran clock_edge when v(clkc)=$&vhalf rise=2

* LEVELS
* Read just before the input step in the first cycle, at the second CLKC edge,
* and 2.9 ns after it, before CLKC falls.
let tfirst_decided = clock_edge - 4.6n
let tdecided = clock_edge + 2.9n
meas tran first_compp_up find v(compp_up) at=$&tfirst_decided
meas tran first_compn_up find v(compn_up) at=$&tfirst_decided
meas tran edge_compp_up find v(compp_up) at=$&clock_edge
meas tran final_compp_up find v(compp_up) at=$&tdecided
meas tran final_compn_up find v(compn_up) at=$&tdecided
meas tran first_compp_down find v(compp_down) at=$&tfirst_decided
meas tran first_compn_down find v(compn_down) at=$&tfirst_decided
meas tran edge_compn_down find v(compn_down) at=$&clock_edge
meas tran final_compp_down find v(compp_down) at=$&tdecided
meas tran final_compn_down find v(compn_down) at=$&tdecided
print vhalf

* CROSSINGS
* Only searched where the levels say the output rose, so a wrong decision leaves no failed measure.
if (edge_compp_up < vhalf) & (final_compp_up > vhalf)
  meas tran rise_up when v(compp_up)=$&vhalf rise=1 from=$&clock_edge
end
if (edge_compn_down < vhalf) & (final_compn_down > vhalf)
  meas tran rise_down when v(compn_down)=$&vhalf rise=1 from=$&clock_edge
end
.endc
.end
