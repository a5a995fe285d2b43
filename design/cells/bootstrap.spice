* Sampler of one side: transmission gate with its latch, and the bootstrapped NMOS switch.
* `ciel-bridge draw` fills the sizes from design/sar10.toml into build/netlist/bootstrap.spice.
.subckt bootstrap VDD VSS VIN VA SAMPLE BOOST

* CONTROL
XI1P SAMPLEB SAMPLE VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XI1N SAMPLEB SAMPLE VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XI2P BOOSTB BOOST VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XI2N BOOSTB BOOST VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}

* TRANSMISSION GATE LATCH
* ARM is set while SAMPLE is low and cleared by BOOST, so the gate conducts from SAMPLE rising to BOOST
* rising and stays open whichever of SAMPLE and BOOST falls first.
XL1P L1 BOOST VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XL2P ARM ARMB L1 VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XL1N ARM BOOST VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XL2N ARM ARMB VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XL3P L2 SAMPLEB VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XL4P ARMB ARM L2 VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XL3N ARMB SAMPLEB VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XL4N ARMB ARM VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XE1P L3 SAMPLEB VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XE2P ENX ARMB L3 VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XE1N ENX SAMPLEB VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XE2N ENX ARMB VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XE3P ENB ENX VDD VDD sg13_lv_pmos w={logic_p.w} l={logic_p.l} ng={logic_p.ng}
XE3N ENB ENX VSS VSS sg13_lv_nmos w={logic_n.w} l={logic_n.l} ng={logic_n.ng}
XE4P EN ENB VDD VDD sg13_lv_pmos w={tg_driver_p.w} l={tg_driver_p.l} ng={tg_driver_p.ng}
XE4N EN ENB VSS VSS sg13_lv_nmos w={tg_driver_n.w} l={tg_driver_n.l} ng={tg_driver_n.ng}
XE5P ENG EN VDD VDD sg13_lv_pmos w={tg_driver_p.w} l={tg_driver_p.l} ng={tg_driver_p.ng}
XE5N ENG EN VSS VSS sg13_lv_nmos w={tg_driver_n.w} l={tg_driver_n.l} ng={tg_driver_n.ng}

* TRANSMISSION GATE
XTN VA EN VIN VSS sg13_lv_nmos w={tg_n.w} l={tg_n.l} ng={tg_n.ng}
XTP VA ENG VIN VDD sg13_lv_pmos w={tg_p.w} l={tg_p.l} ng={tg_p.ng}

* BOOTSTRAPPED SWITCH
* The n-well of the three PMOS devices on CBP follows the boosted plate.
XMS VA G VIN VSS sg13_lv_nmos w={switch.w} l={switch.l} ng={switch.ng}
XCB CBP CBN cap_cmim w={cb_w} l={cb_l} m=1
XB1 CBN BOOSTB VSS VSS sg13_lv_nmos w={bottom.w} l={bottom.l} ng={bottom.ng}
XB2 CBN G VIN VSS sg13_lv_nmos w={bottom_input.w} l={bottom_input.l} ng={bottom_input.ng}
XB3 CBP G VDD CBP sg13_lv_pmos w={charge.w} l={charge.l} ng={charge.ng}
XB4 G Q CBP CBP sg13_lv_pmos w={connect.w} l={connect.l} ng={connect.ng}
XB5 Q G CBP CBP sg13_lv_pmos w={hold_q.w} l={hold_q.l} ng={hold_q.ng}
XB6 Q VDD R VSS sg13_lv_nmos w={q_guard.w} l={q_guard.l} ng={q_guard.ng}
XB7 R BOOST CBN VSS sg13_lv_nmos w={q_pull.w} l={q_pull.l} ng={q_pull.ng}
* XB8 lifts Q as soon as BOOST falls, so that XB4 stops draining the top plate into the discharging gate.
XB8 Q BOOSTB VDD VSS sg13_lv_nmos w={q_release.w} l={q_release.l} ng={q_release.ng}

* GATE DISCHARGE
* XD1 keeps the boosted gate's swing off XD2, and XD3 holds P at VDD while the gate is boosted. While the
* gate discharges, P falls to VDD - Vt and XD1 carries the rest of the gate's swing.
XD1 G VDD P VSS sg13_lv_nmos w={gate_guard.w} l={gate_guard.l} ng={gate_guard.ng}
XD2 P BOOSTB VSS VSS sg13_lv_nmos w={gate_pull.w} l={gate_pull.l} ng={gate_pull.ng}
XD3 P BOOSTB VDD VDD sg13_lv_pmos w={gate_keeper.w} l={gate_keeper.l} ng={gate_keeper.ng}
.ends bootstrap
