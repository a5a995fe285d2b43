* Comparator of the SAR core: static preamplifier, PMOS-input StrongARM and NOR SR latch.
* `ciel-bridge draw` fills the sizes from design/sar10.toml into build/netlist/comparator.spice.
.subckt comparator VDD VSS INP INN CLKC IBIAS COMPP COMPN

* BIAS
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w={bias.w} l={bias.l} ng={bias.ng}
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w={tail.w} l={tail.l} ng={tail.ng}

* PREAMPLIFIER
XM1 PN INP TAIL VSS sg13_lv_nmos w={input.w} l={input.l} ng={input.ng}
XM2 PP INN TAIL VSS sg13_lv_nmos w={input.w} l={input.l} ng={input.ng}
XM3 PN PN VDD VDD sg13_lv_pmos w={load.w} l={load.l} ng={load.ng}
XM4 PP PP VDD VDD sg13_lv_pmos w={load.w} l={load.l} ng={load.ng}
XM5 PN PP VDD VDD sg13_lv_pmos w={cross.w} l={cross.l} ng={cross.ng}
XM6 PP PN VDD VDD sg13_lv_pmos w={cross.w} l={cross.l} ng={cross.ng}

* CLOCK
XCP CLKB CLKC VDD VDD sg13_lv_pmos w={clock_p.w} l={clock_p.l} ng={clock_p.ng}
XCN CLKB CLKC VSS VSS sg13_lv_nmos w={clock_n.w} l={clock_n.l} ng={clock_n.ng}

* STRONGARM
* The input pair is PMOS because the preamplifier's output sits near 0.4 V at ss_cold.
XL0 LTAIL CLKB VDD VDD sg13_lv_pmos w={latch_tail.w} l={latch_tail.l} ng={latch_tail.ng}
XL1 XA PP LTAIL VDD sg13_lv_pmos w={latch_input.w} l={latch_input.l} ng={latch_input.ng}
XL2 XB PN LTAIL VDD sg13_lv_pmos w={latch_input.w} l={latch_input.l} ng={latch_input.ng}
XL3 QA QB XA VDD sg13_lv_pmos w={latch_p.w} l={latch_p.l} ng={latch_p.ng}
XL4 QB QA XB VDD sg13_lv_pmos w={latch_p.w} l={latch_p.l} ng={latch_p.ng}
XL5 QA QB VSS VSS sg13_lv_nmos w={latch_n.w} l={latch_n.l} ng={latch_n.ng}
XL6 QB QA VSS VSS sg13_lv_nmos w={latch_n.w} l={latch_n.l} ng={latch_n.ng}
XR1 XA CLKB VSS VSS sg13_lv_nmos w={reset.w} l={reset.l} ng={reset.ng}
XR2 XB CLKB VSS VSS sg13_lv_nmos w={reset.w} l={reset.l} ng={reset.ng}
XR3 QA CLKB VSS VSS sg13_lv_nmos w={reset.w} l={reset.l} ng={reset.ng}
XR4 QB CLKB VSS VSS sg13_lv_nmos w={reset.w} l={reset.l} ng={reset.ng}

* SR LATCH
* COMPP = NOR(QA, COMPN) and COMPN = NOR(QB, COMPP). QA wins when PP is below PN.
XS1 SP QA VDD VDD sg13_lv_pmos w={nor_p.w} l={nor_p.l} ng={nor_p.ng}
XS2 COMPP COMPN SP VDD sg13_lv_pmos w={nor_p.w} l={nor_p.l} ng={nor_p.ng}
XS3 COMPP QA VSS VSS sg13_lv_nmos w={nor_n.w} l={nor_n.l} ng={nor_n.ng}
XS4 COMPP COMPN VSS VSS sg13_lv_nmos w={nor_n.w} l={nor_n.l} ng={nor_n.ng}
XS5 SN QB VDD VDD sg13_lv_pmos w={nor_p.w} l={nor_p.l} ng={nor_p.ng}
XS6 COMPN COMPP SN VDD sg13_lv_pmos w={nor_p.w} l={nor_p.l} ng={nor_p.ng}
XS7 COMPN QB VSS VSS sg13_lv_nmos w={nor_n.w} l={nor_n.l} ng={nor_n.ng}
XS8 COMPN COMPP VSS VSS sg13_lv_nmos w={nor_n.w} l={nor_n.l} ng={nor_n.ng}

.ends comparator
