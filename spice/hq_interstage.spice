.subckt hq_interstage inp inn outp outn vdd vss l=10n rows=1 length=3.3 couple=31 tune=10

* SHUNT COILS
xcoil_p vdd inp vss hq_inductor l={l}
xcoil_n vdd inn vss hq_inductor l={l}

* DAMPING
* res_high_po in parallel with each coil, rows of 5.73 um segments, sets the loaded Q near 1.5
xdamp_p vdd inp vss sky130_fd_pr__res_high_po w=5.73 l={length} m={rows}
xdamp_n vdd inn vss sky130_fd_pr__res_high_po w=5.73 l={length} m={rows}

* TUNING
xtune_p inp vss sky130_fd_pr__cap_mim_m3_1 w={tune} l={tune}
xtune_n inn vss sky130_fd_pr__cap_mim_m3_1 w={tune} l={tune}

* COUPLING
xcouple_p inp outp sky130_fd_pr__cap_mim_m3_1 w={couple} l={couple}
xcouple_n inn outn sky130_fd_pr__cap_mim_m3_1 w={couple} l={couple}

.ends hq_interstage
