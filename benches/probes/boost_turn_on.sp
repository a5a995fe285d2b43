* gate-drain voltage of an ideally boosted sampling switch when it closes on node A

.param vdd = 1.32
.param vin = 1.0
.param va = 0.6
.param tprecharge = 0

* node A of one side (4.9 pF at cap bcs) held at the old level until the switch closes
CA a 0 4.9p IC={va}
XMS in g a 0 sg13_lv_nmos w=20u l=0.13u ng=8
VIN in 0 {vin}

* optional unboosted transmission gate closing at 1 ns, boosted gate at 1 ns + tprecharge
XTN in tgn a 0 sg13_lv_nmos w=4u l=0.13u ng=2
XTP in tgp a vddn sg13_lv_pmos w=8u l=0.13u ng=4
VDDN vddn 0 {vdd}
VTGN tgn 0 PWL(0 0 1n 0 1.1n {tprecharge > 0 ? vdd : 0})
VTGP tgp 0 PWL(0 {vdd} 1n {vdd} 1.1n {tprecharge > 0 ? 0 : vdd})
BG g 0 V = v(in) * (time > 1n + tprecharge ? 1 : 0) + {vdd} * (time > 1n + tprecharge ? 1 : 0) * min(1, (time - 1n - tprecharge) / 0.1n)

.control
foreach wait 0 10n
  alterparam tprecharge = $wait
  reset
  tran 0.01n 40n uic
  let vgd = v(g) - v(a)
  meas tran vgd_max max vgd
  meas tran va_close find v(a) when v(g)=0.5 rise=1
  echo "pre-charge $wait: node A $&va_close V when the gate rises, Vgd $&vgd_max V at most"
end
.endc
.end
