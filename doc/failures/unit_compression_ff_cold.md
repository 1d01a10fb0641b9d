# Unit compression at ff_cold

## What we saw
`signoff run signoff/hq_unit.toml -j 2` on the unit with the 200 um input pair (extracted layout) gives 0.815 dB of compression at 3.0 mW at ff_cold, against the plan's unit budget of at most 0.6 dB. The other corners meet it (0.118 dB at tt, 0.243 dB at ss_hot, 0.034 dB at ss_cold). The schematic gives the same, 0.821 dB at ff_cold and 0.076 dB at ss_cold (`signoff sim signoff/hq_unit.toml unit --corner ff_cold,ss_cold --schematic -j 2 --out build/sim_schematic`).

## Cause
Not found yet. The miss belongs to the circuit, since the schematic and the extracted layout agree within 0.01 dB. A copy of the unit bench with its output target moved, run on the schematic at ff_cold, gave 0.018 dB at -10 dBm out and 0.342 dB at 0 dBm out, so the gain falls steadily with level and the figure at 3.0 mW is not a search or settling artefact. The DC power rises from 10.5 mW at -10 dBm out to 16.3 mW at 3.0 mW out.

## Fix
Open. The unit row fails at ff_cold until the circuit changes.
