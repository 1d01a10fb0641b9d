.subckt horizon_quad inp inn outp outn iref vdd vss
xsplit_1 gate_1p gate_1n split_1ap split_1an split_1bp split_1bn tail_1 bias_1 supply_1 vdd vss hq_splitter size=eight filter=4 reservoir=103
.ends horizon_quad
