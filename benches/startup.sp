horizon-quad power-up transient with kicks
.include "fixture.spice"

* TIMING
* The kick comes at 140 ns, once every bias node stands within 10 mV of its operating point at
* every corner. The last to settle is the drawn unit's cascode gate divider, which follows the supply
* ramp with 13 ns to 17 ns and stood 6 mV off at 130 ns at the corners with high passives. A mode
* that grows with a time constant of 150 ns still gains more than 5 dB from the kick to the late
* window. With powered=1 the run starts at the operating point of its ladder level instead, kicks
* at 1 ns and stops at 80 ns, and the level_startup bench gives the post script its windows. The run
* stops 1 ps past the late window, because a last step of about 1e-23 s onto a stop time that the
* step count hits exactly failed with "Timestep too small" at ss_hot_low.
.param powered=0
.param kick={140n - 139n*powered}
.param stop={250n - 170n*powered + 1p}
.param step_scale=1
.csparam kick_time={kick}

* SUPPLY AND BIAS RAMP
* The DC values hold only for the operating point that the bias nodes are compared with. The
* transient starts from the ramps' zero, or from the DC values when powered=1.
vsupply supply 0 dc {vdd} pwl(0 {powered*vdd} 50n {vdd})
iiref iref 0 dc 50u pwl(0 {powered*50u} 50n 50u)

* SOURCE WITH KICKS
* A symmetric ramp excites only the common mode and ngspice adds no noise, so the input gets a
* repeatable kick of 1 mV for about 50 ps, in differential and in common mode together. Its shape is a
* raised cosine 100 ps wide with no corner. With PWL corners ngspice took a breakpoint at each, and
* at one corner or another a run stopped with "Timestep too small" on the package node: the start-up
* fault's run at ss_cold with 10 ps edges, a level start-up at tt with 20 ps edges.
.param kick_width=100p
.func kick_shape(t) {(t > kick && t < kick + kick_width) ? 0.5 - 0.5*cos(6.283185307*(t - kick)/kick_width) : 0}
bsource_p source_p 0 v=1.5m*kick_shape(time)
bsource_n source_n 0 v=0.5m*kick_shape(time)
rsource_p source_p inp 25
rsource_n source_n inn 25

* UNIT KICK
* One gate of U1 alone gets a 4 uA pulse (about 1 mV on its node) at the same time, which excites
* the modes between units that cancel at the output and that the input kick cannot reach.
bkick_u1 0 xdut.gate_u1p i=4u*kick_shape(time)

* LOAD
rload_p outp 0 25
rload_n outn 0 25

.tran {5p*step_scale} {stop} 0 {5p*step_scale}

* TOLERANCE
* A node is solved to vntol and no closer, so the post script takes a sine of vntol as the floor
* below which growth is round-off. 100 nV puts that floor at -130 dBm into 50 ohm.
.options vntol=100n

* BIAS NODES
* Every node that holds a bias: the master line and the second line of hq_bias with its mirror, the
* copies' outputs, the splitters' gate bias buffers, the splitters' filtered supplies, the
* AC-coupled gates and the unit cascode gates, which the extracted unit keeps as a net.
* benches/startup_post.py holds the same list and fails when a node is missing from either table.
.save v(outp) v(outn) v(xdut.drain_1p) v(xdut.drain_1n) v(xdut.drain_2p) v(xdut.drain_2n) v(xdut.drain_3p) v(xdut.drain_3n) v(xdut.drain_4p) v(xdut.drain_4n)
.save v(iref) v(xdut.xbias.mirror) v(xdut.xbias.line)
.save v(xdut.tail_1) v(xdut.tail_2a) v(xdut.tail_2b) v(xdut.reference_1) v(xdut.reference_2a) v(xdut.reference_2b)
.save v(xdut.xsplit_1.drive) v(xdut.xsplit_2a.drive) v(xdut.xsplit_2b.drive) v(xdut.bias_1) v(xdut.bias_2a) v(xdut.bias_2b)
.save v(xdut.unit_1) v(xdut.unit_2) v(xdut.unit_3) v(xdut.unit_4)
.save v(xdut.supply_1) v(xdut.supply_2a) v(xdut.supply_2b)
.save v(xdut.gate_1p) v(xdut.gate_1n) v(xdut.gate_2ap) v(xdut.gate_2an) v(xdut.gate_2bp) v(xdut.gate_2bn)
.save v(xdut.gate_u1p) v(xdut.gate_u1n) v(xdut.gate_u2p) v(xdut.gate_u2n) v(xdut.gate_u3p) v(xdut.gate_u3n) v(xdut.gate_u4p) v(xdut.gate_u4n)
.save v(xdut.xu1.gate_cascode) v(xdut.xu2.gate_cascode) v(xdut.xu3.gate_cascode) v(xdut.xu4.gate_cascode)

.control
set numdgt=15

* OPERATING POINT
* With the supply and iref at their DC values. A failed op falls back to a transient op and prints
* "Transient op finished", which the post script looks for in the log.
op
print v(iref) v(xdut.xbias.mirror) v(xdut.xbias.line) > startup_op.txt
print v(xdut.tail_1) v(xdut.tail_2a) v(xdut.tail_2b) v(xdut.reference_1) v(xdut.reference_2a) v(xdut.reference_2b) >> startup_op.txt
print v(xdut.xsplit_1.drive) v(xdut.xsplit_2a.drive) v(xdut.xsplit_2b.drive) v(xdut.bias_1) v(xdut.bias_2a) v(xdut.bias_2b) >> startup_op.txt
print v(xdut.unit_1) v(xdut.unit_2) v(xdut.unit_3) v(xdut.unit_4) >> startup_op.txt
print v(xdut.supply_1) v(xdut.supply_2a) v(xdut.supply_2b) >> startup_op.txt
print v(xdut.gate_1p) v(xdut.gate_1n) v(xdut.gate_2ap) v(xdut.gate_2an) v(xdut.gate_2bp) v(xdut.gate_2bn) >> startup_op.txt
print v(xdut.gate_u1p) v(xdut.gate_u1n) v(xdut.gate_u2p) v(xdut.gate_u2n) v(xdut.gate_u3p) v(xdut.gate_u3n) v(xdut.gate_u4p) v(xdut.gate_u4n) >> startup_op.txt
print v(xdut.xu1.gate_cascode) v(xdut.xu2.gate_cascode) v(xdut.xu3.gate_cascode) v(xdut.xu4.gate_cascode) >> startup_op.txt

* TRANSIENT
* An output past 0.25 V after the kick, about +4 dBm and far above the startup row's limit, stops
* the run, because an oscillating run takes several times the CPU of a quiet one. The post script
* then measures the last stretch that the run reached.
stop when time > $&kick_time when v(outp) > 0.25
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(xdut.drain_1p) v(xdut.drain_1n) v(xdut.drain_2p) v(xdut.drain_2n) v(xdut.drain_3p) v(xdut.drain_3n) v(xdut.drain_4p) v(xdut.drain_4n)

* BIAS AT THE KICK
* The last point before the kick
let kick_index = length(time) - mean(time ge kick_time) * length(time) - 1
print kick_time time[kick_index] > startup_kick.txt
print v(iref)[kick_index] v(xdut.xbias.mirror)[kick_index] v(xdut.xbias.line)[kick_index] >> startup_kick.txt
print v(xdut.tail_1)[kick_index] v(xdut.tail_2a)[kick_index] v(xdut.tail_2b)[kick_index] v(xdut.reference_1)[kick_index] v(xdut.reference_2a)[kick_index] v(xdut.reference_2b)[kick_index] >> startup_kick.txt
print v(xdut.xsplit_1.drive)[kick_index] v(xdut.xsplit_2a.drive)[kick_index] v(xdut.xsplit_2b.drive)[kick_index] v(xdut.bias_1)[kick_index] v(xdut.bias_2a)[kick_index] v(xdut.bias_2b)[kick_index] >> startup_kick.txt
print v(xdut.unit_1)[kick_index] v(xdut.unit_2)[kick_index] v(xdut.unit_3)[kick_index] v(xdut.unit_4)[kick_index] >> startup_kick.txt
print v(xdut.supply_1)[kick_index] v(xdut.supply_2a)[kick_index] v(xdut.supply_2b)[kick_index] >> startup_kick.txt
print v(xdut.gate_1p)[kick_index] v(xdut.gate_1n)[kick_index] v(xdut.gate_2ap)[kick_index] v(xdut.gate_2an)[kick_index] v(xdut.gate_2bp)[kick_index] v(xdut.gate_2bn)[kick_index] >> startup_kick.txt
print v(xdut.gate_u1p)[kick_index] v(xdut.gate_u1n)[kick_index] v(xdut.gate_u2p)[kick_index] v(xdut.gate_u2n)[kick_index] v(xdut.gate_u3p)[kick_index] v(xdut.gate_u3n)[kick_index] v(xdut.gate_u4p)[kick_index] v(xdut.gate_u4n)[kick_index] >> startup_kick.txt
print v(xdut.xu1.gate_cascode)[kick_index] v(xdut.xu2.gate_cascode)[kick_index] v(xdut.xu3.gate_cascode)[kick_index] v(xdut.xu4.gate_cascode)[kick_index] >> startup_kick.txt
rusage time
.endc
