* cdac bit weights and bridge gain alpha of each side

.param tbit = 40n
.param tfirst = 20n
* weights of 1e-3 are read to 1e-6 of alpha
.option reltol=1e-6 vntol=1e-9

Xdut TOPP TOPN BRP BRN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TERMP TERMN VSS cdac

* SUPPLIES AND REFERENCES
VVSS VSS 0 0
VREFP refp 0 {vrefp}
VREFN refn 0 {vrefn}
VCM cm 0 {vcm}
VTERMP TERMP cm 0
VTERMN TERMN cm 0

* RESET
* Bench switches hold node A at VCM and node B at its reset reference until 10 ns,
* then leave every top plate floating for the weight steps.
VRST rst 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
SAP TOPP cm rst 0 swbench
SAN TOPN cm rst 0 swbench
SBP BRP refn rst 0 swbench
SBN BRN refp rst 0 swbench
.model swbench sw vt=0.3 vh=0 ron=10 roff=1e14

* BOTTOM-PLATE STEPS
* Bit k of both sides moves at tfirst + (9 - k) tbit for half a bit period:
* the P plate rises from VREFN to VREFP and the N plate falls from VREFP to VREFN.
VDP9 DP9 0 PULSE({vrefn} {vrefp} {tfirst+0*tbit} 0.1n 0.1n {tbit/2} 1)
VDP8 DP8 0 PULSE({vrefn} {vrefp} {tfirst+1*tbit} 0.1n 0.1n {tbit/2} 1)
VDP7 DP7 0 PULSE({vrefn} {vrefp} {tfirst+2*tbit} 0.1n 0.1n {tbit/2} 1)
VDP6 DP6 0 PULSE({vrefn} {vrefp} {tfirst+3*tbit} 0.1n 0.1n {tbit/2} 1)
VDP5 DP5 0 PULSE({vrefn} {vrefp} {tfirst+4*tbit} 0.1n 0.1n {tbit/2} 1)
VDP4 DP4 0 PULSE({vrefn} {vrefp} {tfirst+5*tbit} 0.1n 0.1n {tbit/2} 1)
VDP3 DP3 0 PULSE({vrefn} {vrefp} {tfirst+6*tbit} 0.1n 0.1n {tbit/2} 1)
VDP2 DP2 0 PULSE({vrefn} {vrefp} {tfirst+7*tbit} 0.1n 0.1n {tbit/2} 1)
VDP1 DP1 0 PULSE({vrefn} {vrefp} {tfirst+8*tbit} 0.1n 0.1n {tbit/2} 1)
VDP0 DP0 0 PULSE({vrefn} {vrefp} {tfirst+9*tbit} 0.1n 0.1n {tbit/2} 1)
VDN9 DN9 0 PULSE({vrefp} {vrefn} {tfirst+0*tbit} 0.1n 0.1n {tbit/2} 1)
VDN8 DN8 0 PULSE({vrefp} {vrefn} {tfirst+1*tbit} 0.1n 0.1n {tbit/2} 1)
VDN7 DN7 0 PULSE({vrefp} {vrefn} {tfirst+2*tbit} 0.1n 0.1n {tbit/2} 1)
VDN6 DN6 0 PULSE({vrefp} {vrefn} {tfirst+3*tbit} 0.1n 0.1n {tbit/2} 1)
VDN5 DN5 0 PULSE({vrefp} {vrefn} {tfirst+4*tbit} 0.1n 0.1n {tbit/2} 1)
VDN4 DN4 0 PULSE({vrefp} {vrefn} {tfirst+5*tbit} 0.1n 0.1n {tbit/2} 1)
VDN3 DN3 0 PULSE({vrefp} {vrefn} {tfirst+6*tbit} 0.1n 0.1n {tbit/2} 1)
VDN2 DN2 0 PULSE({vrefp} {vrefn} {tfirst+7*tbit} 0.1n 0.1n {tbit/2} 1)
VDN1 DN1 0 PULSE({vrefp} {vrefn} {tfirst+8*tbit} 0.1n 0.1n {tbit/2} 1)
VDN0 DN0 0 PULSE({vrefp} {vrefn} {tfirst+9*tbit} 0.1n 0.1n {tbit/2} 1)

.control
* the step times below repeat tfirst and tbit, which .control can't read
tran 0.5n 420n
let step = v(refp)[0] - v(refn)[0]
let wp = vector(10)
let wn = vector(10)
let k = 9
while k >= 0
  let tbefore = 20n + (9 - k) * 40n - 2n
  let tafter = 20n + (9 - k) * 40n + 15n
  meas tran pb find v(topp) at=$&tbefore
  meas tran pa find v(topp) at=$&tafter
  meas tran nb find v(topn) at=$&tbefore
  meas tran na find v(topn) at=$&tafter
  let wp[k] = (pa - pb) / step
  let wn[k] = (nb - na) / step
  let weight = wp[k]
  echo "weight_p$&k = $&weight"
  let weight = wn[k]
  echo "weight_n$&k = $&weight"
  let k = k - 1
end
let alpha_p = (wp[5] + wp[6] + wp[7] + wp[8] + wp[9]) / (32 * (wp[0] + wp[1] + wp[2] + wp[3] + wp[4]))
let alpha_n = (wn[5] + wn[6] + wn[7] + wn[8] + wn[9]) / (32 * (wn[0] + wn[1] + wn[2] + wn[3] + wn[4]))
let wd = (wp + wn) / 2
let alpha_diff = (wd[5] + wd[6] + wd[7] + wd[8] + wd[9]) / (32 * (wd[0] + wd[1] + wd[2] + wd[3] + wd[4]))
print alpha_p alpha_n alpha_diff
let alpha_error = abs(1 - alpha_p)
print alpha_error
let alpha_error = abs(1 - alpha_n)
print alpha_error
.endc
.end
