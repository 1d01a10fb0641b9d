# Splitters steered to 75 % of their tails

## What we saw
At the ff_hot_low crossing and 1.71 V the drive bench gave 11.76 dB of gain and 1.99 dB of compression (schematic, `signoff sim signoff/horizon_quad.toml drive --corner ff_hot_low --at vdd=1.71 --samples 0`). The per-stage split of that run (`python3 design/stage_split.py` on its folder) put 0.67 dB in SP1, 0.63 dB in SP2 and 0.70 dB in the units.

## Cause
The drain currents of the input pairs in the landing run, against a run at a tenth of the drive, showed a differential fundamental of 2.24 mA in SP1 (3 mA tail) and 3.75 mA in SP2 (5 mA tail). Both pairs were steered to 75 % of their tails. The output current is set by the interstage node (15 nH at Q 1.5, so about 230 ohm a side with the low res_high_po corner) and the unit gate swing, not by the splitter. A wider input pair, a wider cascode, the cascode gate on vdd and a tail bypass capacitor each moved the total by less than 0.2 dB.

## Fix
The tails went to 4 mA (SP1) and 6.5 mA (SP2), and the unit bias copies to 150 uA to pay for them at 1.89 V. The larger step that the tail sweep favoured (4.5 and 7 mA) took k_cm below 1, see the note on splitter common-mode stability. The figures at this point after the fix are in the compression record. The row is still above the project's 0.75 dB there.
