horizon-quad small-signal S-parameters
.include "fixture.spice"

* SUPPLY AND BIAS
vsupply supply 0 dc {vdd}
iiref iref 0 dc 50u

* PORTS
* 25 ohm single-ended ports, so the differential mode sees 50 ohm and the common mode 12.5 ohm
vport1 inp 0 dc 0 ac 1 portnum 1 z0 25
vport2 inn 0 dc 0 ac 1 portnum 2 z0 25
vport3 outp 0 dc 0 ac 1 portnum 3 z0 25
vport4 outn 0 dc 0 ac 1 portnum 4 z0 25

.control
op
print i(vsupply)
set wr_singlescale
set wr_vecnames
sp lin 51 2.2g 2.7g
wrdata band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 50 10meg 20g
wrdata wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
rusage time
.endc
