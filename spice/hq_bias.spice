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
* 150 uA each, so 2.1 mA a unit side at rest. A deeper class AB bias took 0.15 to 0.2 dB off the
* units' in-circuit compression at the ff_hot_low crossing, and the saved current pays for the
* larger splitter tails at 1.89 V.
xunit_1 unit_1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xunit_2 unit_2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xunit_3 unit_3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xunit_4 unit_4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54

.ends hq_bias
