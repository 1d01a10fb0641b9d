# Splitter gain short of 6 dB

## What we saw
The AC gains along the chain at tt (schematic, an .ac run of the sparams bench with a 25 ohm source and load a side) were 2.8 dB for SP1 and 3.9 dB for SP2, against 6 dB planned for each, and the whole gain was 14.2 dB.

## Cause
At a fixed loaded Q the node resistance scales with the coil. The SP2 outputs used 10 nH with a tuning capacitor, so their 230 ohm gave less than the planned gain from the 19 mS input pair.

## Fix
The unit interstages use 15 nH, the coil limit, and the unit gate and the coil's own capacitance tune it without an added capacitor. Their damping rises to 346 ohm at the same Q of 1.5. The gain at tt rose to 18.4 dB. SP1 stays short of 6 dB and is one of the levers for the compression rows.
