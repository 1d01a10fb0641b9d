# Drawn unit

One hq_unit with its own mirror is drawn by layout/hq_unit.py (gdstk) into build/gds/hq_unit.gds. `make layout` writes it with a fixed timestamp, so a redraw gives the same file. `make layout-plot` draws doc/plots/hq_unit_layout.png with KLayout.

![hq_unit layout](plots/hq_unit_layout.png)

## Floorplan

The cell is 196.4 um by 89.2 um (17,519 um2 as LVS reports it), the same outline as the first drawing, because the caps and the divider set it. From left to right:

- C1 (31 x 31 um) above the mirror cap (15 x 15 um), both with their top plates on met4 and their met3 bottom plates tied to vss beside the MIM, so that no via2 lies under a MIM.
- The core in the middle. The input row is 43.2 um long and holds 86 fingers in three diffusions: a dummy, inp (20), inn (20), then the replica diode (4 fingers of 4.5 um) in a diffusion of its own, then inn (20), inp (20) and a dummy. The two halves of each input device thus sit in common centroid around the replica. The replica needs its own diffusion because its fingers are narrower than the 5 um of the input fingers. The dummies are tied to vss and dropped by LVS.
- Above the input row, one deep n-well (44 x 13 um) with an n-well ring and a middle bar holds the two cascodes (28 fingers each) in two p-well islands. Each island has a p-tap at both ends of its row, wired to its own cascode's source track. The ring's top arm carries an n-tap strip on vdd.
- The input gates leave downward (inp on met2, inn on met1) past the two horizontal gate feeds. The drains dp and dn leave upward on met2, so gates and drains sit on opposite sides.
- The divider to the right of the core: the top leg (31.3 um) and the bottom leg as six series bars of 30.5 um, which LVS merges into 183 um. All resistors are straight bars with rpm, the resistor id layer, poly, psdm and npc overlapping, and the id layer stops at the contact slots.
- The 200 fF cap below the divider, the 10 pF cap at the right, and the twelve de-Q bars (0.52 um) under the 10 pF cap's bottom plate.

Substrate taps around the input row are the unit's only substrate contacts and sit on vss.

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

`signoff run signoff/hq_unit.toml -j 2` gives the figures below (extracted layout, capacitance only).

| Figure | Value |
|---|---|
| CELL.wiring_fF | 1006.5 fF |
| LVS | matched |
| DRC, KLayout deck | clean |
| DRC, Magic full rules | clean |
| Planted fault (island tap open) | caught by LVS |

Most of the wiring capacitance is on nets held at RF ground: 424 fF from the 10 pF cap's bottom plate (decouple) to vdd, 118 fF from decouple to vss, 93 fF on the cascode gate and 107 fF from vdd to vss. On the signal nets we see the following.

| Net | To vss | To the other nets | Total |
|---|---|---|---|
| inp | 14.3 fF | 4.8 fF to source_p, 1.4 fF to inn, 0.3 fF to ibias, 0.3 fF to source_n | 21.1 fF |
| inn | 11.9 fF | 3.4 fF to source_n, 1.4 fF to inp, 0.6 fF to source_p, 0.3 fF to ibias | 17.6 fF |
| dp | 0.3 fF | 6.6 fF to source_p, 1.8 fF to gate_cascode, 1.0 fF to vdd | 9.8 fF |
| dn | 0.3 fF | 6.6 fF to source_n, 1.8 fF to gate_cascode, 1.0 fF to vdd | 9.8 fF |
| source_p | 41.8 fF | 24.8 fF to vdd, 7.4 fF to source_n, 6.8 fF to gate_cascode, 6.6 fF to dp, 6.1 fF to the gates and ibias | 93.5 fF |
| source_n | 45.0 fF | 24.8 fF to vdd, 7.4 fF to source_p, 6.7 fF to gate_cascode, 6.6 fF to dn, 4.5 fF to the gates and ibias | 95.0 fF |

The drain to cascode source term fell from 30.3 fF a side in the first drawing to 6.6 fF, and it is equal on both sides. Of the 6.6 fF, about 5 fF is the fringe from each strip's li and met1 onto the other net's diffusion, which stays as long as the strips are contacted at all. The inp bus is longer than the inn bus and runs under the whole input row, which gives inp 3.5 fF more. The source tracks now cross the ring to their risers, which adds 6.7 fF from each source to vdd over the first drawing.

A full run of `signoff run signoff/hq_unit.toml -j 2` took 2 min 46 s of wall time and 4 min 21 s of CPU on this machine, most of it in the unit bench. report.json records 13 s for DRC in both decks, 7 s for LVS and 6 s for extraction.

## Unit row

The unit bench (benches/unit.py) drives the extracted unit through an hq_interstage (l=15n, length=4.8, couple=31, tune=1, fed from vdd) from a 50 ohm differential source behind a DC block. Its load is one unit's share of the combiner in even mode: 14 nH feed coils from vdd, the series caps, half of a sum node's shunt cap and twice its section coil, into 100 ohm a side. vdd comes through the package model, and ibias is the unit copy of hq_bias on a 50 uA reference with 1 Mohm beside it. It searches the drive for 3.0 mW out within 0.05 dB, with the drive bench's search and 120-cycle runs.

| Corner | Small-signal gain | Compression at 3.0 mW | DC power | Status |
|---|---|---|---|---|
| tt | 7.40 dB | 0.118 dB | 15.0 mW | met |
| ss_hot | 6.65 dB | 0.243 dB | 13.9 mW | met |
| ss_cold | 8.23 dB | 0.034 dB | 13.6 mW | met |
| ff_cold | 10.08 dB | 0.815 dB | 16.5 mW | missed |

These come from `signoff run signoff/hq_unit.toml -j 2` on the extracted layout. The limit is the plan's unit budget of at most 0.6 dB. The schematic (`signoff sim signoff/hq_unit.toml unit --corner ff_cold,ss_cold --schematic -j 2 --out build/sim_schematic`) gives 0.821 dB at ff_cold and 0.076 dB at ss_cold, so the miss belongs to the circuit and not to the drawn wiring (doc/failures/unit_compression_ff_cold.md). We did not run the unit at the project's crossings or at the other supply end.

## Open items

- The unit row misses at ff_cold, on the schematic as on the layout.
- The series resistance of the partly contacted cascode strips is estimated by hand, since the extraction holds capacitance only.
