.subckt hq_bias iref vdd vss tail_1 gate_1 tail_2a gate_2a tail_2b gate_2b unit_1 unit_2 unit_3 unit_4

* MASTER
* PMOS diode on the 50 uA that the transceiver draws from iref, L = 1 um at gm/ID near 10
xmaster iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* TAIL COPIES
* 50 uA each for the splitter tail mirrors, on the master's own light line
xtail_1 tail_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtail_2a tail_2a iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtail_2b tail_2b iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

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
* 50 uA each, into the gate bias replica of each splitter
xgate_1 gate_1 line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2a gate_2a line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2b gate_2b line vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* UNIT COPIES
* 175 uA each, so 1.75 mA a unit side at rest through the unit's 1:10 replica
xunit_1 unit_1 line vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_2 unit_2 line vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_3 unit_3 line vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_4 unit_4 line vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7

.ends hq_bias
