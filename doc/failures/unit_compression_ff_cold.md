# Unit compression at ff_cold

## What we saw
`signoff run signoff/hq_unit.toml -j 2` on the unit with the 200 um input pair (extracted layout) gives 0.815 dB of compression at 3.0 mW at ff_cold, against the plan's unit budget of at most 0.6 dB. The other corners meet it (0.118 dB at tt, 0.243 dB at ss_hot, 0.034 dB at ss_cold). The schematic gives the same, 0.821 dB at ff_cold and 0.076 dB at ss_cold (`signoff sim signoff/hq_unit.toml unit --corner ff_cold,ss_cold --schematic -j 2 --out build/sim_schematic`).

## Cause
The input pair at L = 0.15 um. With the unit bias copies at 175 uA the same unit went from 0.69 dB of compression at ff_cold to 0.48 dB of expansion at ss_hot, and the corners moved it more than its bias did: ff against tt moved it by about 0.8 dB toward compression, 85 C against 27 C by about 0.3 dB toward expansion, and the passive corners by less than 0.05 dB. These were the unit bench's decks rerun with signoff's .spiceinit on edited copies of the schematic unit, outside signoff. Runs of the same decks without that .spiceinit (no HSPICE compatibility mode) gave figures up to 0.7 dB lower, which is why an earlier sizing looked better than it was.

## Fix
The input pair and its replica went to L = 0.18 um, with a replica of four input fingers (1:10 on the 175 uA copy, 1.75 mA a side). The same decks then gave -0.35 to +0.22 dB over tt, ss_hot, ss_cold, ff_cold and ff at 85 C, and the whole circuit's compression row gave at most 0.36 dB over every corner of signoff/horizon_quad.toml at both supply ends (schematic, `signoff sim signoff/horizon_quad.toml sparams drive --at vdd=1.71,1.89 --samples 0 --schematic`).
