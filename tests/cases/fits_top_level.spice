.subckt other a b
xinner a b vss hq_inductor l=1n
.ends other

.subckt horizon_quad inp inn outp outn iref vdd vss

* SPLITTER
xsplit_1 gate_1p gate_1n split_1ap split_1an split_1bp split_1bn tail_1 bias_1 supply_1 vdd vss hq_splitter
+ size=8 filter=4 reservoir=103
xstage_1a split_1ap split_1an gate_2ap gate_2an supply_1 vss hq_interstage l=15n length=5.5 couple=22.2 tune=8.2 $ coils on SP1's supply

* UNIT
xu1 gate_u1p gate_u1n drain_1p drain_1n unit_1 vdd vss hq_unit

* WIRE LOADS
cwire_g1p gate_1p vss 15f
cwire_g2ap gate_2ap vss 15f
cwire_d1p drain_1p vss 30f

.ends horizon_quad
