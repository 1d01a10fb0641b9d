.subckt hq_unit inp inn dp dn ibias vdd vss

* INPUT PAIR
* 200 um on 1.75 mA a side (9 uA/um) biases the pair near the point where its third-order gm
* changes sign, so the class AB expansion slightly outweighs the compression of the peaks. L is
* 0.18 um because at 0.15 um the short-channel spread moved the unit alone from 0.7 dB of compression
* at ff_cold to 0.5 dB of expansion at ss_hot (runs at reltol 1e-3).
xinput_p source_p inp vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18
xinput_n source_n inn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18

* CASCODES
* The body sits on the source in an isolated p-well, because the drain peaks near 2.5 V at 1.89 V and
* drain to substrate would exceed 2.0 V. They stay at 140 um, whose drain capacitance the combiner's
* feed coils resonate.
xcascode_p dp gate_cascode source_p source_p sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xcascode_n dn gate_cascode source_n source_n sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7

* MIRROR
* replica diode of four input fingers, 1:10 of one side on the 175 uA copy, so 1.75 mA a side
xreplica ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16
xcmirror ibias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* The gate feeds are 5 kohm so that the gate bias settles in about 11 ns on the coupling cap once
* the drive starts. Across the interstage they cost about 0.5 dB of gain.
xfeed_p ibias inp vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xfeed_n ibias inn vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm

* CASCODE GATE
* divider at 0.85 vdd with C1 holding the shared gate at RF ground, which leaves the input pair
* about 0.55 V at the current peak and lowers the cascode's drain-source peak at 1.89 V
xdivider_top vdd gate_cascode vss sky130_fd_pr__res_high_po w=1.41 l=31.3 $ 7.5 kohm
xdivider_bottom gate_cascode vss vss sky130_fd_pr__res_high_po w=1.41 l=183 $ 42.5 kohm
xc1 gate_cascode vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, 16 ns with the divider

* DECOUPLING
* 200 fF right at the unit, and 10 pF de-Q'ed by about 5 ohm (twelve 100 ohm segments)
xdecouple_small vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdecouple_large vdd decouple sky130_fd_pr__cap_mim_m3_1 w=70 l=71
* The bars are 0.52 um long because Magic's rules count 0.08 um at each end as head and want 0.35 um
* of body between them, which the kit's least length of 0.5 um does not leave.
xdeq decouple vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 m=12

.ends hq_unit
