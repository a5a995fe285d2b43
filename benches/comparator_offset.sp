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
* A mismatch sample beyond +-50 mV has no crossing, and its failed measure voids the run.
dc VD -50m 50m 0.05m
let diff = v(xdut.pp) - v(xdut.pn)
meas dc offset when diff=0
let offset_mv = offset * 1000
print offset_mv
.endc
.end
