# Tail copy drains pulled below ground at bias_en

## What we saw
The first CI run with the ramp bench missed ramp_stress at two corners: 2.13 V at ff_hot_low and 2.03 V at ff_cold, from drain to source of the tail copies of SP1 and SP2a in hq_bias (xtail_1, xtail_2a). Every static level and the step runs had stayed at or below the supply.

## Cause
The ramp is the first bench that raises bias_en after the supply is up. While bias_en is low the master line sits at vdd, so the tail copies are off, and the always-on PMOS switches that lead their drains to the splitters' tail references are off as well, because their terminals sit near 0 V. The copies' drains then float. When bias_en rose the master line fell by about 1 V in 15 ns, and the copies' gate-drain capacitance pulled the floating drains to -0.43 V before the copies turned on. A run of the ramp deck at ff_hot_low cut to 300 ns with those drains written out (an experiment outside the benches) showed the dip 14 ns after bias_en.

SP2b's copy does not float, because its spill switch ties it to its dummy resistor while its tail is off. The unit copies spill into their dummies too.

## Fix
A weak NMOS, always on (0.42/2 um, gate at vdd), ties each of the two drains to its stage's tail reference. In the same cut run the drains stayed at or above 0 V and the largest drain-to-source voltage was 1.70 V at 1.71 V. With the copy on the keeper moved the drain by 4 mV, from 1.1107 to 1.1066 V.

## Not yet judged
The gate copies drive their splitters' replica nodes directly. In the same run SP1's replica node dipped to -0.15 V at bias_en, 1.86 V across its copy at 1.71 V. The ramp runs at each corner's own supply, so the same dip at 1.89 V, about 2.04 V, is not run by any bench.
