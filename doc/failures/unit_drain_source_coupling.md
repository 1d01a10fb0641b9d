# Drain to cascode source coupling in the drawn unit

## What we saw
`signoff run signoff/hq_unit.toml -j 2` on the first drawn unit (extracted layout) put 30.3 fF from each drain onto its own cascode source (dp to source_p, dn to source_n). That capacitance bridges the cascode and feeds the drain swing back into the input pair's drain.

## Cause
Both nets ran over the whole cascode row. Each strip carried met1 over its full 5 um, 0.19 um from the met1 of the other net, and the met2 drain and source tracks each crossed the met1 strips of the other net. Moving the drain track above the row and splitting the met1 straps (source below, drain above) brought the term down to 13.5 fF (`signoff extract signoff/hq_unit.toml` on the redrawn unit). What remained was the li of the strips, 0.31 um apart over the full finger, and the fringe from li and met1 onto the other net's diffusion.

## Fix
The drain and source leave the cascode row on opposite sides, with no drain metal beside or over source metal, and the licons and li of the strips are staggered too (source strips contacted over their lower 3 um, drain strips over their upper 3 um). The term is now 6.6 fF a side and equal on both sides. The uncontacted diffusion adds about 3 ohm in series with each drain and source, which the capacitance-only extraction does not show.
