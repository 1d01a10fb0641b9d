# Drawn unit

One hq_unit with its own mirror is drawn by layout/hq_unit.py (gdstk) into build/gds/hq_unit.gds. `make layout` writes it with a fixed timestamp, so a redraw gives the same file. `make layout-plot` draws doc/plots/hq_unit_layout.png with KLayout.

![hq_unit layout](plots/hq_unit_layout.png)

## Floorplan

The cell is 196.4 um by 89.2 um (17,519 um2 as LVS reports it), the same outline as the first drawing, because the caps and the divider set it. From left to right:

- C1 (31 x 31 um) above the mirror cap (15 x 15 um), both with their top plates on met4 and their met3 bottom plates tied to vss beside the MIM, so that no via2 lies under a MIM.
- The core in the middle. The input row is 44.2 um long and holds 86 fingers of 5 um at L = 0.18 um in one diffusion: a dummy, inp (20), inn (20), the replica diode (4), inn (20), inp (20) and a dummy. The two halves of each input device thus sit in common centroid around the replica. The dummies are tied to vss and dropped by LVS.
- Above the input row, one deep n-well (44 x 13 um) with an n-well ring and a middle bar holds the two cascodes (28 fingers each) in two p-well islands. Each island has a p-tap at both ends of its row, wired to its own cascode's source track. The ring's top arm carries an n-tap strip on vdd.
- The input gates leave downward (inp on met2, inn on met1) past the two horizontal gate feeds. The drains dp and dn leave upward on met2, so gates and drains sit on opposite sides.
- The divider to the right of the core: the top leg (31.3 um) and the bottom leg as six series bars of 30.5 um, which LVS merges into 183 um. All resistors are straight bars with rpm, the resistor id layer, poly, psdm and npc overlapping, and the id layer stops at the contact slots.
- The 200 fF cap below the divider, the 10 pF cap at the right, and the twelve de-Q bars (0.52 um) under the 10 pF cap's bottom plate.

Substrate taps around the input row are the unit's only substrate contacts and sit on vss.

### Input row

The input pair and the replica run at L = 0.18 um, and the dummies take the same length. The inner diffusion strips stay 0.33 um wide, so the finger pitch grows from 0.48 um to 0.51 um and the row from 43.2 um to 44.2 um. The cascodes keep L = 0.15 um and their 0.48 um pitch.

The replica's fingers are now 5 um like the input fingers, so it shares the input row's diffusion instead of sitting in a diffusion of its own between the two halves. Every finger of the pair and of the replica then has a gate on each side and the same diffusion height, and only the dummies sit at the diffusion's ends. Each device has an even number of fingers and starts and ends on a vss strip, so the replica's outer strips are shared with the inn halves beside it. One nsdm box covers the row, as before.

The tracks over the row (source_p, source_n and vss on met2), the gate buses below it and the replica's gate and drain exit above it are unchanged. The cascode source risers sit 0.5 um further out, because they follow the row's ends.

### Cascode drains and sources

Each cascode's drain and source leave its row on opposite sides. The source track (met2) runs over the lower part of the fingers and goes out through the ring to a met3 riser outside the deep n-well, which comes down to the input row's drain track. The drain track (met2) sits above the row, over the gate end caps, and dp and dn rise from its middle. Within the row the source strips carry met1 over their lower 2.25 um and the drain strips from 2.75 um up, so no drain metal runs beside or over source metal.

The li of the two nets is staggered as well. The source strips are contacted over their lower 3 um and the drain strips over their upper 3 um, so their li faces over 1 um instead of 5 um. With full-length li on both, the drain to source coupling was 13.5 fF a side even with the metal split. The 2 um of n+ diffusion left uncontacted at one end of each strip adds about 3 ohm in series with each drain and each source (120 ohm per square, 14 drain strips in parallel). The extraction holds capacitance only and does not show it. In series with the cascode's current it costs about 20 mV of headroom and next to no gain.

## Ports

| Port | Layer | Side |
|---|---|---|
| inp | met2 | bottom |
| inn | met1 | bottom |
| dp, dn | met2 | top |
| ibias | met1 | above the input row |
| vdd | met1 (ring and divider) and met4 (10 pF top plate) | top right |
| vss | met2 (input row's vss track) | middle |

## Extraction and checks

`signoff run signoff/hq_unit.toml -j 2` on the drawing above gives the figures below (extracted layout, capacitance only).

| Figure | Value |
|---|---|
| CELL.wiring_fF | 1006.3 fF |
| LVS | matched, 14 devices and 7 ports |
| DRC, KLayout deck | clean |
| DRC, Magic full rules | clean |
| Planted fault (island tap open) | caught by LVS |

Most of the wiring capacitance is on nets held at RF ground: 424 fF from the 10 pF cap's bottom plate (decouple) to vdd, 118 fF from decouple to vss, 93 fF from the cascode gate to vss and 108 fF from vdd to vss. On the signal nets we see the following.

| Net | To vss | To the other nets | Total |
|---|---|---|---|
| inp | 15.3 fF | 5.4 fF to source_p, 1.4 fF to inn, 0.4 fF to ibias, 0.3 fF to source_n | 22.7 fF |
| inn | 12.6 fF | 3.9 fF to source_n, 1.4 fF to inp, 0.6 fF to source_p, 0.4 fF to ibias | 19.0 fF |
| dp | 0.3 fF | 6.6 fF to source_p, 1.8 fF to gate_cascode, 1.0 fF to vdd | 9.8 fF |
| dn | 0.3 fF | 6.6 fF to source_n, 1.8 fF to gate_cascode, 1.0 fF to vdd | 9.8 fF |
| source_p | 39.9 fF | 24.8 fF to vdd, 7.7 fF to source_n, 6.8 fF to gate_cascode, 6.6 fF to dp, 6.8 fF to the gates and ibias | 92.6 fF |
| source_n | 43.1 fF | 24.8 fF to vdd, 7.7 fF to source_p, 6.8 fF to gate_cascode, 6.6 fF to dn, 5.0 fF to the gates and ibias | 93.9 fF |
| ibias | 38.2 fF | 0.9 fF to gate_cascode, 1.6 fF to source_p and source_n, 0.8 fF to the gates, 0.2 fF to vdd | 41.8 fF |

The drain to cascode source term stays at 6.61 fF a side, as in the drawing for L = 0.15 um, and it is equal on both sides. The cascode rows did not change, and their source risers moved only 0.5 um outward. Against that drawing, inp gains 1.6 fF and inn 1.4 fF, because each gate finger is 0.03 um wider and the gate bars and buses are 1 um longer. The inp bus is longer than the inn bus and runs under the whole input row, which gives inp 2.6 fF more to vss. The input pair's own drain-to-gate wiring term is 5.4 fF on inp and 3.9 fF on inn. It was 4.8 fF and 3.4 fF before, so the difference of 1.5 fF is not new. Moving the inp bus 1 um further down removed only 0.3 fF of it (`signoff extract signoff/hq_unit.toml` on a trial drawing), so we left the bus where it was. The total wiring capacitance moves by 0.2 fF.

We timed DRC, LVS and extraction each on its own (`signoff run signoff/hq_unit.toml --only drc -j 2`, then `--only lvs` and `--only pex`), as user and system CPU time of the whole command.

| Step | CPU | Wall |
|---|---|---|
| DRC, both decks | 16.9 s | 12.6 s |
| LVS | 6.8 s | 6.1 s |
| Extraction | 6.1 s | 5.3 s |

The full run took 2 min 12 s of wall time and 4 min 9 s of CPU on this machine, most of it in the unit bench.

## Unit row

The unit bench (benches/unit.py) drives the extracted unit through an hq_interstage (l=11n, length=4.8, couple=31, tune=1, fed from vdd, as the top level's unit interstages) from a 50 ohm differential source behind a DC block. Its load is one unit's share of the combiner in even mode: 14 nH feed coils from vdd, the series caps, half of a sum node's shunt cap and twice its section coil, into 100 ohm a side. vdd comes through the package model, and ibias is the unit copy of hq_bias on a 50 uA reference with 1 Mohm beside it. It searches the drive for 3.0 mW out within 0.05 dB, with the drive bench's search and 120-cycle runs. The row's figure is the absolute difference between the small-signal gain and the gain at 3.0 mW.

| Corner | Small-signal gain | Row figure | DC power | Status |
|---|---|---|---|---|
| tt | 6.25 dB | 0.276 dB | 14.2 mW | met |
| ss_hot | 5.11 dB | 0.304 dB | 13.4 mW | met |
| ss_cold | 6.81 dB | 0.210 dB | 13.1 mW | met |
| ff_cold | 7.75 dB | 0.177 dB | 15.2 mW | met |

These come from `signoff run signoff/hq_unit.toml` on the extracted layout (Magic's own netlist), against the plan's unit budget of at most 0.6 dB. At all four corners the gain at 3.0 mW is above the small-signal gain, so the unit expands by 0.18 to 0.30 dB.

With the unit interstage at 15 nH, before the top level moved to 11 nH, the same run gave 0.21 to 0.29 dB, and the schematic (`signoff sim signoff/hq_unit.toml unit --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 2 --out build/sim_schematic`) 0.14 to 0.22 dB, all expansion. The drawn wiring lowered the small-signal gain by 0.04 to 0.18 dB and added 0.03 to 0.09 dB of expansion. We did not run the unit at the project's crossings or at the other supply end.

## Open items

- The series resistance of the partly contacted cascode strips is estimated by hand, since the extraction holds capacitance only.
- The input pair's own drain-to-gate wiring term is 1.5 fF larger on inp than on inn.
