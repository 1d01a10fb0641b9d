.subckt hq_bias iref vdd vss tail_1 gate_1 tail_2a gate_2a tail_2b gate_2b unit_1 unit_2 unit_3 unit_4
+ buffer_1 buffer_2a buffer_2b bias_en branch_b_en unit_en_0 unit_en_1 unit_en_2 unit_en_3 unit_1_low

* MASTER
* PMOS diode on the 50 uA that the transceiver draws from iref, L = 1 um at gm/ID near 10
xmaster iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* TAIL COPIES
* 50 uA each for the splitter tail mirrors, on the master's own light line. SP2b's copy is switched
* by branch_b_en below. The copies are 1.2 % wider than the master, which makes up for their drains
* at about 1 V behind the switches.
xtail_1 copy_tail_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=40.5 l=1 nf=8 ad=5.873 as=7.341 pd=2.32 ps=12.9
xtail_2a copy_tail_2a iref vdd vdd sky130_fd_pr__pfet_01v8 w=40.5 l=1 nf=8 ad=5.873 as=7.341 pd=2.32 ps=12.9
xtail_2b copy_tail_2b iref vdd vdd sky130_fd_pr__pfet_01v8 w=40.5 l=1 nf=8 ad=5.873 as=7.341 pd=2.32 ps=12.9

* SECOND LINE
* The gate and unit copies hold about 5 pF of gate to vdd, which the 50 uA of iref alone took about
* 150 ns to pull down after a supply ramp. They sit on a line of their own instead, whose master
* diode is pulled by four times the reference through an NMOS mirror, so that both lines settle
* within about 20 ns of the end of the ramp. The mirror is at L = 2 um because every copy on the line
* carries its mismatch. Its output sits at the line's 0.4 to 0.8 V against 0.8 V on its diode, which
* moves the copies on this line by -4 % (ss_cold) to +0.6 % (ff_hot_low at 1.89 V) against a copy on
* the master.
xfeed mirror iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xpull line mirror vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
xline_master line line vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=9.28 ps=19.86
xgate_line line vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* GATE COPIES
* 50 uA each, into the gate bias replica of each splitter. SP2b's stays on with bias_en, because
* from cold its bias node would need about 100 ns at ss_cold, the whole time of a level step.
xgate_1 gate_1 line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2a gate_2a line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2b gate_2b line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* The replica nodes sit near 0 V while bias_en is low, and the second line's fall at bias_en pulled
* them to -0.15 V through the copies' gate-drain capacitance, 2.05 V across a copy at 1.89 V. About
* 0.3 pF on each holds them up, and the copy then sees 1.83 V at most. It adds about 8 ns at 50 uA to
* their rise.
xhold_gate_1 gate_1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhold_gate_2a gate_2a vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhold_gate_2b gate_2b vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* BUFFER COPIES
* 25 uA each for the splitters' bias buffers, on the second line, so that a buffer stays on with
* bias_en while its splitter's tail is off
xbuffer_1 buffer_1 line vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16
xbuffer_2a buffer_2a line vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16
xbuffer_2b buffer_2b line vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.16

* UNIT COPIES
* 175 uA each, so 1.75 mA a unit side at rest through the unit's 1:10 replica. U1's copy is a
* quarter that runs at every level and three quarters that level 0 drops. The copies are 1.4 %
* wider than four times a gate copy, which makes up for their drains at about 1 V behind the
* steering switches.
xunit_1_low copy_1_low line vdd vdd sky130_fd_pr__pfet_01v8 w=35.5 l=1 nf=7 ad=5.148 as=6.618 pd=2.03 ps=12.54
xunit_1_high copy_1_high line vdd vdd sky130_fd_pr__pfet_01v8 w=106.5 l=1 nf=21 ad=15.44 as=16.91 pd=6.09 ps=17.58
xunit_2 copy_2 line vdd vdd sky130_fd_pr__pfet_01v8 w=142 l=1 nf=28 ad=20.59 as=22.06 pd=8.12 ps=18.7
xunit_3 copy_3 line vdd vdd sky130_fd_pr__pfet_01v8 w=142 l=1 nf=28 ad=20.59 as=22.06 pd=8.12 ps=18.7
xunit_4 copy_4 line vdd vdd sky130_fd_pr__pfet_01v8 w=142 l=1 nf=28 ad=20.59 as=22.06 pd=8.12 ps=18.7

* STEERING
* A switched copy steers its current between its stage and a dummy load to vss, so that its drain
* moves by only about 0.3 V whichever way it runs. A copy opened in its drain instead moved the
* second line 27 mV at each switch and lifted every other copy for about 5 ns. The steering
* switches are PMOS, whose sources ride up to the gate-source voltage they need. NMOS switches with
* their sources at the stages' 0.6 to 1 V and the gate at vdd ran short of it, and SP2b's tail copy
* fell to 31 uA at tt. The units' spill switches are NMOS into dummies of about 0.6 V, so that one
* inverter serves each unit enable. The dummies are resistors, because every MOSFET here costs as
* much simulation time as a unit's.
xsteer_1_low unit_1 off_1 copy_1_low vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspill_1_low copy_1_low off_1 dummy_1_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_1_low dummy_1_low vss vss sky130_fd_pr__res_high_po w=1.41 l=59 $ 13.7 kohm
xsteer_1_high unit_1 off_1_high copy_1_high vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspill_1_high copy_1_high off_1_high dummy_1_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_1_high dummy_1_high vss vss sky130_fd_pr__res_high_po w=1.41 l=19.7 $ 4.6 kohm
xsteer_2 unit_2 off_2 copy_2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspill_2 copy_2 off_2 dummy_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_2 dummy_2 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.5 $ 3.4 kohm
xsteer_3 unit_3 off_3 copy_3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspill_3 copy_3 off_3 dummy_3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_3 dummy_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.5 $ 3.4 kohm
xsteer_4 unit_4 off_4 copy_4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspill_4 copy_4 off_4 dummy_4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_4 dummy_4 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.5 $ 3.4 kohm
xsteer_2b tail_2b off_branch copy_tail_2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspill_2b dummy_tail_2b on_branch copy_tail_2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspill_2b_n copy_tail_2b off_branch dummy_tail_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_tail_2b dummy_tail_2b vss vss sky130_fd_pr__res_high_po w=1.41 l=74 $ 17 kohm

* SP2B TRICKLE
* An off SP2b's tail reference takes about 2 uA instead of going to vss, so that it waits about
* 0.24 V below its operating point at tt and SP2b's tail comes back within about 20 ns rather than
* 45 ns. The tail then carries 0.23 to 0.27 mA, 4 % of its current.
xtrickle_2b copy_trickle line vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsteer_trickle tail_2b on_branch copy_trickle vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer_trickle_n copy_trickle off_branch tail_2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspill_trickle vss off_branch copy_trickle vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Switches that are always on put SP1's and SP2a's tail copies at the drain voltage of SP2b's
xthrough_1 tail_1 vss copy_tail_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthrough_2a tail_2a vss copy_tail_2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KEEPERS
* With bias_en low the copies are off and the PMOS switches above open, so the copies' drains float.
* When bias_en rose, the master line's fall pulled them to -0.43 V through the copies' gate-drain
* capacitance, 2.13 V from drain to source at ff_hot_low. A weak NMOS, always on, ties each drain to
* its stage's reference. With the copy on it moves the drain by about 4 mV. SP2b's tail copy and its
* trickle take an NMOS beside the PMOS switch that carries them while branch_b_en is low instead.
xkeep_1 copy_tail_1 vdd tail_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_2a copy_tail_2a vdd tail_2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFF STAGES
* An off unit's mirror node goes to vss, so its input pair carries nothing. Its cascode gate divider
* stays on inside the unit, because the off unit's drain still swings with its sum node.
xoff_1 unit_1 off_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_2 unit_2 off_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_3 unit_3 off_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_4 unit_4 off_4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MASTER ENABLE
* With bias_en low both lines go to vdd, which turns off every copy, and iref's sink is taken by the
* pull-up. The mirror node goes to vss.
xrelease_master iref on_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_line line on_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_mirror mirror off_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT FILTERS
* 5 kohm and 35 fF slow each enable's edge to about 0.4 ns. With the 100 ps edges of a logic
* output, the NOR's small output node rose 0.1 V above vdd at each change of unit_1_low, 2.0 V
* across its pull-down at ff_cold and 1.89 V.
xslow_bias_en bias_en slow_bias_en vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_bias_en slow_bias_en vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_branch_b_en branch_b_en slow_branch_b_en vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_branch_b_en slow_branch_b_en vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_unit_en_0 unit_en_0 slow_unit_en_0 vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_unit_en_0 slow_unit_en_0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_unit_en_1 unit_en_1 slow_unit_en_1 vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_unit_en_1 slow_unit_en_1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_unit_en_2 unit_en_2 slow_unit_en_2 vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_unit_en_2 slow_unit_en_2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_unit_en_3 unit_en_3 slow_unit_en_3 vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_unit_en_3 slow_unit_en_3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xslow_unit_1_low unit_1_low slow_unit_1_low vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5 kohm
xhold_unit_1_low slow_unit_1_low vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ENABLE BUFFERS
* An inverter on each 1.8 V CMOS input, and a second for the enables whose switches need both senses
xinvert_bias_n off_bias slow_bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_bias_p off_bias slow_bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_bias_n on_bias off_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_bias_p on_bias off_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_branch_n off_branch slow_branch_b_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_branch_p off_branch slow_branch_b_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_branch_n on_branch off_branch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_branch_p on_branch off_branch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_1_n off_1 slow_unit_en_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_1_p off_1 slow_unit_en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_2_n off_2 slow_unit_en_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_2_p off_2 slow_unit_en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_3_n off_3 slow_unit_en_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_3_p off_3 slow_unit_en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvert_4_n off_4 slow_unit_en_3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_4_p off_4 slow_unit_en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* U1 AT FULL BIAS
* The three quarters run with unit_en[0] high and unit_1_low low. off_1_high is the OR of off_1 and
* unit_1_low, a NOR and an inverter.
xlow_n1 on_1_high off_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_n2 on_1_high slow_unit_1_low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_p1 low_stack off_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_p2 on_1_high slow_unit_1_low low_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_invert_n off_1_high on_1_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_invert_p off_1_high on_1_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_1_high on_1_high vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends hq_bias
