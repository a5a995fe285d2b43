* Bit drivers of both sides and the node-B resets.
* `ciel-bridge draw` fills the sizes from design/sar10.toml into build/netlist/drivers.spice and repeats the
* block between BIT and END BIT for bits 9 to 0.
.subckt drivers VDD VSS VREFP VREFN SAMPLE {d_ports} {dp_ports} {dn_ports} BRP BRN

* NODE-B RESETS
* P side to VREFN through an NMOS, N side to VREFP through a PMOS, both closed while SAMPLE is high.
XSP SAMPLEB SAMPLE VDD VDD sg13_lv_pmos w={inverter_up.w} l={inverter_up.l} ng={inverter_up.ng}
XSN SAMPLEB SAMPLE VSS VSS sg13_lv_nmos w={inverter_down.w} l={inverter_down.l} ng={inverter_down.ng}
XRP BRP SAMPLE VREFN VSS sg13_lv_nmos w={reset_p.w} l={reset_p.l} ng={reset_p.ng}
XRN BRN SAMPLEB VREFP VDD sg13_lv_pmos w={reset_n.w} l={reset_n.l} ng={reset_n.ng}

* BIT
* A set bit drives DP to VREFP and DN to VREFN. The P side's driver takes D inverted once, the N side's twice.
XF{bit}P DB{bit} D{bit} VDD VDD sg13_lv_pmos w={pre_up.w} l={pre_up.l} ng={pre_up.ng}
XF{bit}N DB{bit} D{bit} VSS VSS sg13_lv_nmos w={pre_down.w} l={pre_down.l} ng={pre_down.ng}
XG{bit}P DD{bit} DB{bit} VDD VDD sg13_lv_pmos w={pre_up.w} l={pre_up.l} ng={pre_up.ng}
XG{bit}N DD{bit} DB{bit} VSS VSS sg13_lv_nmos w={pre_down.w} l={pre_down.l} ng={pre_down.ng}
XP{bit}P DP{bit} DB{bit} VREFP VDD sg13_lv_pmos w={up.w} l={up.l} ng={up.ng}
XP{bit}N DP{bit} DB{bit} VREFN VSS sg13_lv_nmos w={down.w} l={down.l} ng={down.ng}
XN{bit}P DN{bit} DD{bit} VREFP VDD sg13_lv_pmos w={up.w} l={up.l} ng={up.ng}
XN{bit}N DN{bit} DD{bit} VREFN VSS sg13_lv_nmos w={down.w} l={down.l} ng={down.ng}
* END BIT
.ends drivers
