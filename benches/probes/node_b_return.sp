* node B of the P side when the LSB code returns after the reset closes

.param vdd = 1.32
.param vrefp = 1.0
.param vrefn = 0.2
.param vcm = 0.6
.param tclose = 40n
.param tret = 41n
.param tedge = 1n

Xdut TOPP TOPN BRP BRN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TERMP TERMN VSS cdac

VVSS VSS 0 0
VREFN refn 0 {vrefn}
VTERMP TERMP 0 {vcm}
VTERMN TERMN 0 {vcm}
RTOPP TOPP tp 1k
VTOPP tp 0 {vcm}
RTOPN TOPN tn 1k
VTOPN tn 0 {vcm}
RBRN BRN bn 1k
VBRN bn 0 {vrefp}

* node-B reset of the P side, 10/0.13 um in 4 fingers, gate high until 5 ns and again from tclose
XMR BRP gr refn 0 sg13_lv_nmos w=10u l=0.13u ng=4
VGR gr 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 {tclose} 0 {tclose+0.1n} {vdd})

* MSB code held, LSB code 0 -> 31 after the reset opens, back to 0 at tret with edges of tedge
VDP9 DP9 0 {vrefp}
VDP8 DP8 0 {vrefn}
VDP7 DP7 0 {vrefn}
VDP6 DP6 0 {vrefn}
VDP5 DP5 0 {vrefn}
VDN9 DN9 0 {vrefn}
VDN8 DN8 0 {vrefp}
VDN7 DN7 0 {vrefp}
VDN6 DN6 0 {vrefp}
VDN5 DN5 0 {vrefp}
VDN4 DN4 0 {vrefp}
VDN3 DN3 0 {vrefp}
VDN2 DN2 0 {vrefp}
VDN1 DN1 0 {vrefp}
VDN0 DN0 0 {vrefp}
VLSB lsb 0 PWL(0 {vrefn} 10n {vrefn} 11n {vrefp} {tret} {vrefp} {tret+tedge} {vrefn})
EDP4 DP4 0 lsb 0 1
EDP3 DP3 0 lsb 0 1
EDP2 DP2 0 lsb 0 1
EDP1 DP1 0 lsb 0 1
EDP0 DP0 0 lsb 0 1

.control
foreach edge 1n 0.2n
foreach when 41n 35n
  alterparam tret = $when
  alterparam tedge = $edge
  reset
  tran 0.02n 80n
  meas tran vb_before find v(brp) at=34n
  meas tran vb_min min v(brp) from=34n to=80n
  let vgd = v(gr) - v(brp)
  meas tran vgd_max max vgd from=34n to=80n
  let forward = -v(brp)
  meas tran forward_max max forward from=34n to=80n
  echo "code return at $when, edge $edge: node B $&vb_before V before, $&vb_min V least, Vgd $&vgd_max V, forward bias $&forward_max V"
end
end
.endc
.end
