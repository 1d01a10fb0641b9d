# N+ implant notch beside the replica diode

## What we saw
`signoff run signoff/hq_unit.toml --only drc,lvs -j 2` on the first redraw for the 200 um input pair failed KLayout's nsdm.1 rule (nsdm spacing at least 0.38 um) at two places, (-1.355, 2.607) and (1.355, 2.607).

## Cause
The replica diode's fingers are 4.5 um, so it got a diffusion of its own, 0.5 um shorter than the input halves beside it and 0.5 um from them. Each diffusion drew its own nsdm with 0.125 um of margin, which left a 0.25 um notch of no implant below the replica between the two boxes.

## Fix
One nsdm box covers the whole input row. DRC is clean in both decks.
