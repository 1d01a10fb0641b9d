# Bias copy drains pulled below ground at bias_en

## What we saw
The first CI run with the ramp bench missed ramp_stress at two corners: 2.13 V at ff_hot_low and 2.03 V at ff_cold, from drain to source of the tail copies of SP1 and SP2a in hq_bias (xtail_1, xtail_2a). Every static level and the step runs had stayed at or below the supply.

## Cause
The ramp is the first bench that raises bias_en after the supply is up. While bias_en is low both lines of hq_bias sit at vdd, so every copy is off. A copy whose drain reaches its stage only through a PMOS switch then floats, because the switch's terminals sit near 0 V. When bias_en rose the master line fell by about 1 V in 15 ns, and the copies' gate-drain capacitance pulled the floating drains to -0.43 V before the copies turned on. A run of the ramp deck at ff_hot_low cut to 300 ns with those drains written out (an experiment outside the benches) showed the dip 14 ns after bias_en.

## Fix
- A weak NMOS keeper, always on (0.42/2 um, gate at vdd), ties the drains of SP1's and SP2a's tail copies to their stages' tail references. In the same cut run the drains stayed at or above 0 V. With the copy on the keeper moved the drain by 4 mV, from 1.1107 to 1.1066 V.
- The second CI run then showed the same on SP2b's tail copy, 2.08 V at ff_hot_low, and a cut run with every terminal pair found its trickle copy and the gate copies too. SP2b's tail copy and its trickle float through their PMOS switches while branch_b_en is low, and each now has an NMOS beside the switch that carries it then, gated by off_branch.
- The gate copies feed their splitters' replica nodes directly, which dipped to -0.15 V, 2.05 V across a copy at 1.89 V. A MIM of about 0.3 pF on each replica node holds it up.

Cut runs of the ramp deck at ff_hot_low (320 ns, every terminal pair, extracted unit, bias_en raised on the ramp bench's schedule) gave the largest terminal-pair voltage of the whole circuit:

| Supply | Before | With the SP2b switches | With the replica caps too |
|---|---|---|---|
| 1.71 V | 2.08 V, SP2b's tail copy | 1.86 V, SP1's gate copy | 1.73 V, an enable inverter |
| 1.89 V | 2.28 V, SP2b's tail copy | 2.05 V, SP1's gate copy | 1.91 V, an enable inverter |

## Still open
The fix left the three 25 uA buffer copies (xbuffer_1, xbuffer_2a, xbuffer_2b) as they were. Their drains, the splitters' ibuffer diodes, float while bias_en is low, because both the copy and the diode are off. When bias_en rises the second line falls and pulls those drains below vss through the copies' gate-drain capacitance until the copies conduct.

The ramp bench raises bias_en about 150 ns after its supply ramp, and ramp_stress is met there. The same runs that found this edge showed the buffer drains still holding charge from the supply ramp at that moment, so the ramp's edge takes them less far. When bias_en rises after the die has settled at its supply with the bias off, as on a chip that powers up long before it transmits, the buffer copies see more than 2.0 V at 1.89 V and 85 C at every process corner, and at the fast corner also at 1.8 V and 85 C and at 1.89 V and 27 C. This was found in runs outside the project's benches, with the whole circuit, the extracted unit, the specification's bench fixture and no RF. No bench of the project raises bias_en on a settled die, and no figure of it was run here.

The specification's 2.0 V limit applies at 10 dBm output, where the drive bench's stress row is met, so this edge misses no row of the specification. The buffer copies are unchanged.
