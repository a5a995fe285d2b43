* comparator preamplifier input-referred offset

Xdut VDD VSS INP INN CLKC IBIAS COMPP COMPN comparator

* SUPPLIES AND BIAS
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCM CM 0 {vcm}
IBIAS VDD IBIAS 10u

* LOADS
CP COMPP 0 10f
CN COMPN 0 10f

* CLOCK
* CLKC stays low, so the latch is in reset and draws no current from PP and PN.
VCLK CLKC 0 0

* INPUTS
VD D 0 0
EINP INP CM D 0 0.5
EINN INN CM D 0 -0.5

.control
* COARSE SWEEP
* A mismatch sample beyond +-50 mV has no crossing, and its failed measure voids the run. The sweep
* starts one step below -50 mV, because meas never looks for a crossing in the first step of a sweep.
dc VD -52m 50m 2m
let diff = v(xdut.pp) - v(xdut.pn)
meas dc coarse when diff=0

* FINE SWEEP
* The true crossing lies within one coarse step of the coarse one.
let low = coarse - 2.5m
let high = coarse + 2.5m
dc VD $&low $&high 0.05m
let diff = v(xdut.pp) - v(xdut.pn)
meas dc offset when diff=0
let offset_mv = offset * 1000
print offset_mv
.endc
.end
