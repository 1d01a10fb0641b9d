.subckt hq_input_match inp inn gate_p gate_n bias vss

* SERIES CAPACITORS
* 8 pF leaves 8 ohm of reactance against the 25 ohm termination at 2.45 GHz
xseries_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xseries_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* SHUNT COILS
* tune out the series capacitors across the band, returned to the splitter's bias node
xcoil_p gate_p bias vss hq_inductor l=6n
xcoil_n gate_n bias vss hq_inductor l=6n

* TERMINATION
* four 101 ohm segments make 25 ohm a side, so 50 ohm across the pair
xterminate_p gate_p bias vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xterminate_n gate_n bias vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4

.ends hq_input_match
