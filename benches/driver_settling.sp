* bit driver settling at tsettle for every trial bit, kept and rejected

* Bit j of path is 1 where the trial of bit j is kept; a rejected trial switches back as the next bit is set.
.param path = 1022
.param tedge = 0.1n
.param tfirst = 1n
.param tcycle = 22n
.param keep9 = {floor(path/512) - 2*floor(path/1024)}
.param keep8 = {floor(path/256) - 2*floor(path/512)}
.param keep7 = {floor(path/128) - 2*floor(path/256)}
.param keep6 = {floor(path/64) - 2*floor(path/128)}
.param keep5 = {floor(path/32) - 2*floor(path/64)}
.param keep4 = {floor(path/16) - 2*floor(path/32)}
.param keep3 = {floor(path/8) - 2*floor(path/16)}
.param keep2 = {floor(path/4) - 2*floor(path/8)}
.param keep1 = {floor(path/2) - 2*floor(path/4)}
.param t8 = {tfirst}
.param t7 = {tfirst + tcycle}
.param t6 = {tfirst + 2*tcycle}
.param t5 = {tfirst + 3*tcycle}
.param t4 = {tfirst + 4*tcycle}
.param t3 = {tfirst + 5*tcycle}
.param t2 = {tfirst + 6*tcycle}
.param t1 = {tfirst + 7*tcycle}
.param t0 = {tfirst + 8*tcycle}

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
VTSETTLE TSETTLE 0 {tsettle}

* HOLD
* A zero input was sampled, and the samplers stay open for the whole conversion.
VINP VINP VCM 0
VINN VINN VCM 0
VSAMPLE SAMPLE 0 0
VBOOST BOOST 0 0
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(BRP)={vrefn} v(BRN)={vrefp}

* CODE
* Bit j is set at tj and keeps its value or clears at the next edge.
VD9 D9 0 PWL(0 {vdd} {t8} {vdd} {t8 + tedge} {keep9*vdd})
VD8 D8 0 PWL(0 0 {t8} 0 {t8 + tedge} {vdd} {t7} {vdd} {t7 + tedge} {keep8*vdd})
VD7 D7 0 PWL(0 0 {t7} 0 {t7 + tedge} {vdd} {t6} {vdd} {t6 + tedge} {keep7*vdd})
VD6 D6 0 PWL(0 0 {t6} 0 {t6 + tedge} {vdd} {t5} {vdd} {t5 + tedge} {keep6*vdd})
VD5 D5 0 PWL(0 0 {t5} 0 {t5 + tedge} {vdd} {t4} {vdd} {t4 + tedge} {keep5*vdd})
VD4 D4 0 PWL(0 0 {t4} 0 {t4 + tedge} {vdd} {t3} {vdd} {t3 + tedge} {keep4*vdd})
VD3 D3 0 PWL(0 0 {t3} 0 {t3 + tedge} {vdd} {t2} {vdd} {t2 + tedge} {keep3*vdd})
VD2 D2 0 PWL(0 0 {t2} 0 {t2 + tedge} {vdd} {t1} {vdd} {t1 + tedge} {keep2*vdd})
VD1 D1 0 PWL(0 0 {t1} 0 {t1 + tedge} {vdd} {t0} {vdd} {t0 + tedge} {keep1*vdd})
VD0 D0 0 PWL(0 0 {t0} 0 {t0 + tedge} {vdd})

.control
save v(topp) v(topn) v(vrefp) v(vrefn) v(tsettle)
* the paths keep every trial, reject every trial, and alternate both ways
foreach path 1022 0 682 340
  alterparam path = $path
  reset
  * the edge times repeat tfirst, tcycle and tedge, which .control can't read
  tran 20p 199n
  let lsb = 2 * (v(vrefp)[0] - v(vrefn)[0]) / 1024
  let tsettle = v(tsettle)[0]
  let top = v(topp) - v(topn)
  let bit = 8
  while bit >= 0
    let edge = 1n + (8 - bit) * 22n + 0.05n
    let early = edge + tsettle
    let late = edge + 21.5n
    meas tran at_tsettle find top at=$&early
    meas tran settled find top at=$&late
    let error_lsb = abs(at_tsettle - settled) / lsb
    echo "case path $path bit $&bit: error $&error_lsb LSB"
    * a measure that fails keeps its last value, so clear them for the next bit
    unlet at_tsettle settled error_lsb
    let bit = bit - 1
  end
  destroy all
end
.endc
.end
