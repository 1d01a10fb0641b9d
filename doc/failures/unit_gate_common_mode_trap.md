# Common-mode trap at the unit gates adds compression

## What we saw
At the ff_hot_low crossing and 1.71 V (schematic, the drive bench's landing deck rerun at the same drive) an ideal common-mode short at 4.9 GHz across each unit gate pair raised the units' share of the compression from 0.70 to 1.15 dB. The same short at the SP2 outputs gave 1.11 dB. The common-mode second harmonic at the unit gates fell from -21.4 to -41.5 dBc of the differential fundamental.

## Cause
The second harmonic that reaches the gates of the pseudo-differential units has the phase that expands them, so it cancels part of their own third-order loss. Removing it leaves the units' full compression.

## Fix
No trap was built. An ideal common-mode admittance of -j5 mS at 4.9 GHz (inductive, so the gate node moves toward a parallel resonance at the second harmonic) raised the harmonic to -16.2 dBc and cut the units' share to 0.44 dB. A real network for it (the interstage coils returned to a centre node with its own tank) changes the topology and is left for review.
