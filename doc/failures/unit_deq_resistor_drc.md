# De-Q resistor of the drawn unit fails Magic's DRC

## What we saw
`signoff run signoff/hq_unit.toml` on the first drawn unit (extracted layout) reported 12 marks of "xhrpoly resistor width < 0.35um (P+ poly.1a)" from Magic's full rules, one on each of the twelve de-Q bars (w = 5.73 um, l = 0.5 um). KLayout's deck passed them, LVS matched them, and the extraction read l = 0.5 um.

## Cause
Magic's GDS input takes the resistor's contact head 0.08 um further into the body, so a 0.5 um body keeps 0.34 um of resistor, under its 0.35 um width rule. A bar of 0.5 um drawn by the kit's own Magic generator (res_high_po_5p73, whose least length is 0.5 um) gives the same mark, so the bar is drawn as the kit draws it. A body of 0.51 um or more passes, but LVS then reads l 2 % above the schematic's 0.5 um, outside its 1 % tolerance.

## Fix
The de-Q bars are 0.52 um long in the schematic and in the layout, which moves the resistor by under 1 % and leaves 0.36 um of body for Magic's rule.
