# Drive search missing its landing

## What we saw
The first drive bench (schematic) probed 30 cycles and measured 10 of them, then ran 120 cycles and measured the last 100. Its final run landed 0.09 to 0.12 dB above 10 dBm at every corner, outside the 0.05 dB that the bench allows, so it gave no figure.

## Cause
When the drive starts, the nonlinear gate capacitance moves the DC level of each AC-coupled gate, and the 10 kohm gate feeds restore it with a time constant near 22 ns (10 kohm on 2.2 pF at a unit gate). The output power climbed from 9.82 to 10.08 dBm over one 120-cycle run, so the short probe read low against the long window.

## Fix
Every run of the search is now the full 120-cycle run measured over its last 100 cycles, and the first run that lands within 0.05 dB is the one measured (four runs at most). The search lands in two or three runs. The figures still average over a window in which the bias settles by about 0.1 dB, which is what the specification's single transient of about 100 cycles measures.
