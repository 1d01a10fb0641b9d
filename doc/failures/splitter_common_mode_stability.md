# Larger splitters take k_cm below 1 near 4 GHz

## What we saw
With the splitters at 4.5 mA (SP1) and 7 mA (SP2) the sparams bench (schematic, `signoff sim signoff/horizon_quad.toml sparams --corner fs_hot_low,ss_cold_low`) gave k_cm of 0.90 at 3.8 GHz (fs_hot_low) and 0.84 at 4.0 GHz (ss_cold_low). The same splitters with the units' bias copies back at 200 uA gave 0.80 and 0.76. Before the change both crossings had k_cm of 1.02, at 13 to 14 GHz.

## Cause
The splitters' common-mode gain rises with their gm, and the common-mode path through the splitters and units has too little loss near 4 GHz at the low passive corner. Restoring the supply filter segments (34 and 20 ohm) did not move it, so the filter is not the path. The path itself was not located.

## Fix
The splitters stay at 4 mA (SP1, size 8) and 6.5 mA (SP2, size 13), where both crossings give k_cm of 1.02 again. Any further step in splitter current needs that common-mode path found and damped first.
