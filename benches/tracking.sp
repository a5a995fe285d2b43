* sampler tracking and node-B reset error at the sampling instant

.param vfinal = 0.3
.param vold = 0.18
.param skew = -0.2n
.param tedge = 0.1n
.param tcode = 1n
.param tsample = 7n
.param treturn = {tsample - 4.5n}
.param tboost = {tsample + 8n}
.param tfall = {tsample + 25n}
* an old sample below VCM ends its conversion at D = 1023, one above it at D = 0
.param dold = {vold < vcm ? vdd : 0}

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
* The input moves from the old sample to its final value as SAMPLE rises.
VINP VINP 0 PWL(0 {vold} {tsample} {vold} {tsample + tedge} {vfinal})
VINN VINN 0 PWL(0 {2*vcm - vold} {tsample} {2*vcm - vold} {tsample + tedge} {2*vcm - vfinal})

* CONTROL
VSAMPLE SAMPLE 0 PWL(0 0 {tsample} 0 {tsample + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)
VBOOST BOOST 0 PWL(0 0 {tboost} 0 {tboost + tedge} {vdd} {tfall + skew} {vdd} {tfall + skew + tedge} 0)

* CODE
* Midscale at the start, the old sample's code from tcode, then the return in two steps.
VD9 D9 0 PWL(0 {vdd} {tcode} {vdd} {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} {vdd})
VD8 D8 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD7 D7 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD6 D6 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD5 D5 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {tsample} {dold} {tsample + tedge} 0)
VD4 D4 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD3 D3 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD2 D2 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD1 D1 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)
VD0 D0 0 PWL(0 0 {tcode} 0 {tcode + tedge} {dold} {treturn} {dold} {treturn + tedge} 0)

* HOLD AT THE START
* The run starts in hold with the old sample on node A at midscale, because the transmission gate's latch
* has two stable states with SAMPLE high and the operating point would pick one.
.ic v(TOPP)={vold} v(TOPN)={2*vcm - vold} v(BRP)={vrefn} v(BRN)={vrefp}

.control
save v(topp) v(topn) v(vinp) v(vinn) v(brp) v(brn) v(boost) v(vdd) v(vrefp) v(vrefn)
foreach old 0.18 1.02
  foreach final 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
    foreach skew -0.2n 0.2n
      alterparam vold = $old
      alterparam vfinal = $final
      alterparam skew = $skew
      reset
      * the end repeats tsample + 25 ns + skew, which .control can't read
      tran 20p 33n
      let vhalf = v(vdd)[0] / 2
      let refp = v(vrefp)[0]
      let refn = v(vrefn)[0]
      let lsb = 2 * (refp - refn) / 1024
      let top = v(topp) - v(topn)
      let in = v(vinp) - v(vinn)
      meas tran instant when v(boost)=$&vhalf fall=1
      meas tran held find top at=$&instant
      meas tran input find in at=$&instant
      meas tran node_p find v(brp) at=$&instant
      meas tran node_n find v(brn) at=$&instant
      let error_lsb = abs(held - input) / lsb
      let reset_mv = max(abs(node_p - refn), abs(node_n - refp)) * 1000
      echo "case from $old to $final skew $skew: error $&error_lsb LSB, reset $&reset_mv mV"
      destroy all
    end
  end
end
.endc
.end
