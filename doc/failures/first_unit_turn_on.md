# The first unit came on too slowly for a ramp step

## What we saw
The first run of the ramp bench at tt (the controller in Icarus, the extracted unit, reltol 1e-5) held every level for the controller's ramp step of four clocks, 125 ns. Every change between levels came within 0.2 dB of its static output 7 to 70 ns after the change. The first unit did not. When U1 came on at level 0 from off, the output stayed near -42 dBm for about 55 ns, then rose, and stood 0.5 dB below its static -8.38 dBm when the controller moved on to level 1.

## Cause
An off unit's mirror node is pulled to vss, and so are its gates through their 5 kohm feeds. At level 0 only U1's quarter copy, about 44 uA, charges the mirror node and both gate networks back up, so the unit stays off until its mirror node reaches threshold. A change between levels never meets this, because U1 is on at every level and an added unit comes on at full bias. The step bench had only changed between levels, and the start-up runs begin at a level's operating point.

A run of the whole circuit from the bias-only state with U1 switched on at level 0 (an experiment outside the benches, at the tt drive of -11.35 dBm) put the output within 0.2 dB of its final value 142 ns after the change at tt, 162 ns at ss_cold, 167 ns at ss_hot and 119 ns at ff_cold.

## Fix
The controller gives the first unit a step of its own, FIRST_STEP. The first CI run with it held eight clocks (250 ns), and the ramp bench put U1 within 0.2 dB after 117 to 160 ns at the five ladder corners. FIRST_STEP is now seven clocks (218.75 ns), about 1.37 times the slowest, which saves 31 ns of the ramp at each corner. Every later level keeps the ramp step of four clocks. The ramp bench judges each level over its last 25 ns before the next change, which is from 100 ns after a change between levels and from about 194 ns after the first unit comes on. The slow rise of the first unit stays as it is. It is the gentlest edge of the ramp, and a faster one would need a timed boost of U1's copy in hq_bias.
