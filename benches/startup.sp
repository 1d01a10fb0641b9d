horizon-quad power-up transient with kicks
.include "fixture.spice"

* SUPPLY AND BIAS RAMP
vsupply supply 0 pwl(0 0 50n {vdd})
iiref iref 0 pwl(0 0 50n 50u)

* SOURCE WITH KICKS
* A symmetric ramp excites only the common mode and ngspice adds no noise, so the input gets a
* repeatable kick of 1 mV for 50 ps at 100 ns, in differential and in common mode together.
vsource_p source_p 0 pwl(0 0 100n 0 100.01n 1.5m 100.05n 1.5m 100.06n 0)
vsource_n source_n 0 pwl(0 0 100n 0 100.01n 0.5m 100.05n 0.5m 100.06n 0)
rsource_p source_p inp 25
rsource_n source_n inn 25

* UNIT KICK
* One gate of U1 alone gets a 4 uA pulse (about 1 mV on its node) at the same time, which excites
* the modes between units that cancel at the output and that the input kick cannot reach.
ikick_u1 0 xdut.gate_u1p pwl(0 0 100n 0 100.01n 4u 100.05n 4u 100.06n 0)

* LOAD
rload_p outp 0 25
rload_n outn 0 25

.tran 5p 250n 0 5p

* TOLERANCE
* A node is solved to vntol and no closer, so the post script takes a sine of vntol as the floor
* below which growth is round-off. 100 nV puts that floor at -130 dBm into 50 ohm.
.options vntol=100n
.save v(outp) v(outn) v(xdut.drain_1p) v(xdut.drain_1n) v(xdut.drain_2p) v(xdut.drain_2n) v(xdut.drain_3p) v(xdut.drain_3n) v(xdut.drain_4p) v(xdut.drain_4n)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.txt v(outp) v(outn) v(xdut.drain_1p) v(xdut.drain_1n) v(xdut.drain_2p) v(xdut.drain_2n) v(xdut.drain_3p) v(xdut.drain_3n) v(xdut.drain_4p) v(xdut.drain_4n)
rusage time
.endc
