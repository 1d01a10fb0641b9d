.subckt hq_bias iref vdd vss tail_1 gate_1 tail_2a gate_2a tail_2b gate_2b unit_1 unit_2 unit_3 unit_4

* MASTER
* PMOS diode on the 50 uA that the transceiver draws from iref, L = 1 um at gm/ID near 10
xmaster iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_line iref vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SPLITTER COPIES
* 50 uA each, one for the tail mirror and one for the gate bias replica of each splitter
xtail_1 tail_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_1 gate_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtail_2a tail_2a iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2a gate_2a iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xtail_2b tail_2b iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xgate_2b gate_2b iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* UNIT COPIES
* 175 uA each, so 1.75 mA a unit side at rest through the unit's 1:10 replica
xunit_1 unit_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_2 unit_2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_3 unit_3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7
xunit_4 unit_4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7

.ends hq_bias
