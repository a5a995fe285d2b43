* hold drift of the sampled top plates with the inputs at full scale

.param vfinal = 1.0
.param tedge = 0.1n
.param tsample = 1n
.param tboost = {tsample + 8n}
.param tfall = {tsample + 25n}
* The inputs move within the first nanosecond of hold, so that their step through the open switches'
* capacitance is over before the drift window starts.
.param tmove = {tfall + 0.4n}

XSP VDD VSS VINP TOPP SAMPLE BOOST bootstrap
XSN VDD VSS VINN TOPN SAMPLE BOOST bootstrap
XDRV VDD VSS VREFP VREFN SAMPLE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 BRP BRN drivers
XDAC TOPP TOPN BRP BRN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TERMP TERMN VSS cdac

* SUPPLIES AND REFERENCES
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VREFP VREFP 0 {vrefp}
VREFN VREFN 0 {vrefn}
VCM VCM 0 {vcm}
VTERMP TERMP VCM 0
VTERMN TERMN VCM 0

* INPUTS
VINP VINP 0 PWL(0 {vcm} {tmove} {vcm} {tmove + tedge} {vfinal})
VINN VINN 0 PWL(0 {vcm} {tmove} {vcm} {tmove + tedge} {2*vcm - vfinal})

* CONTROL
VSAMPLE SAMPLE 0 PWL(0 0 {tsample} 0 {tsample + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)
VBOOST BOOST 0 PWL(0 0 {tboost} 0 {tboost + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)

* CODE
* Midscale throughout.
VD9 D9 0 {vdd}
VD8 D8 0 0
VD7 D7 0 0
VD6 D6 0 0
VD5 D5 0 0
VD4 D4 0 0
VD3 D3 0 0
VD2 D2 0 0
VD1 D1 0 0
VD0 D0 0 0

* HOLD AT THE START
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(BRP)={vrefn} v(BRN)={vrefp}

.control
save v(topp) v(topn) v(boost) v(vdd) v(vrefp) v(vrefn)
foreach final 1.0 0.2
  alterparam vfinal = $final
  reset
  * the window repeats tfall, which .control can't read: BOOST falls at 26 ns
  tran 20p 103n
  let lsb = 2 * (v(vrefp)[0] - v(vrefn)[0]) / 1024
  let vhalf = v(vdd)[0] / 2
  let top = v(topp) - v(topn)
  meas tran instant when v(boost)=$&vhalf fall=1
  let before = instant + 0.3n
  let start = instant + 1n
  let stop = start + 75n
  meas tran top_before find top at=$&before
  meas tran top_start find top at=$&start
  meas tran top_high max top from=$&start to=$&stop
  meas tran top_low min top from=$&start to=$&stop
  let drift_lsb = max(abs(top_high - top_start), abs(top_low - top_start)) / lsb
  let step_lsb = (top_start - top_before) / lsb
  echo "case input $final: drift $&drift_lsb LSB, input step $&step_lsb LSB"
  destroy all
end
.endc
.end
