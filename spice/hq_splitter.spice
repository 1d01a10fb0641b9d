.subckt hq_splitter inp inn out_ap out_an out_bp out_bn itail bias supply vdd vss size=10 filter=2 reservoir=100

* TAIL MIRROR
* L = 0.5 um cells of 50 uA at gm/ID near 9, so size 10 gives the 5 mA tail and size 6 the 3 mA one.
* The tail cells are 8 % wider than the reference, which makes up for their 0.3 V of drain
* against the reference's 0.86 V.
xtail_reference itail itail vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtail tail itail vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 m={10*size}
xcitail itail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* INPUT PAIR
* cells of 5 um at 50 uA/um (gm/ID near 7.5), so the input stays below half the swing that steers the tail
xinput_p drain_p inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}
xinput_n drain_n inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}

* SPLITTING CASCODES
* Each input drain feeds two cascodes, one for each output, at 25 uA/um so that their low
* gate-source voltage leaves the input pair out of triode at ss_hot and 1.71 V. Their gates sit on
* the filtered supply. The body is on the source in an isolated p-well, because the outputs swing
* above vdd.
xcascode_ap out_ap supply drain_p drain_p sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}
xcascode_bp out_bp supply drain_p drain_p sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}
xcascode_an out_an supply drain_n drain_n sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}
xcascode_bn out_bn supply drain_n drain_n sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={size}

* GATE BIAS REPLICA
* One input cell at a fifth of its current on 6 kohm, which stands for the tail at 0.3 V.
* The input gates have no other DC path, since both sides are AC coupled.
xreplica_input bias bias replica_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_tail replica_source vss vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ 6 kohm
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xfeed_p bias inp vss sky130_fd_pr__res_high_po w=1.41 l=42 $ 10 kohm
xfeed_n bias inn vss sky130_fd_pr__res_high_po w=1.41 l=42 $ 10 kohm

* SUPPLY FILTER
* The splitter and its output coils run from their own RC-filtered supply. Otherwise the units'
* common-mode current rides on vdd, reaches the unit gates through the interstage coils and closes
* a loop that makes the common-mode output reflect more than it takes (k_cm below 1).
* Segments of 101 ohm in parallel, and the reservoir in um of MIM side.
xfilter vdd supply vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m={filter}
xreservoir supply vss sky130_fd_pr__cap_mim_m3_1 w={reservoir} l={reservoir}

.ends hq_splitter
