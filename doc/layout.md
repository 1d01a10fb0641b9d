# Drawn unit

One hq_unit with its own mirror is drawn by layout/hq_unit.py (gdstk) into build/gds/hq_unit.gds. `make layout` writes it with a fixed timestamp, so a redraw gives the same file. `make layout-plot` draws doc/plots/hq_unit_layout.png with KLayout.

![hq_unit layout](plots/hq_unit_layout.png)

## Floorplan

The cell is 196.4 um by 89.2 um (17,519 um2 as LVS reports it). From left to right:

- C1 (31 x 31 um) above the mirror cap (15 x 15 um), both with their top plates on met4 and their met3 bottom plates tied to vss beside the MIM, so that no via2 lies under a MIM.
- The core in the middle. The input row holds one diffusion of 60 fingers of 5 um: a dummy, inp (14), inn (14), the replica diode (2), inn (14), inp (14) and a dummy, so the two halves of each input device sit in common centroid around the replica. The dummies are tied to vss and dropped by LVS.
- Above the input row, one deep n-well with an n-well ring and a middle bar holds the two cascodes (28 fingers each) in two p-well islands. Each island has a p-tap at both ends of its row, wired to its own cascode's source track. The ring's top arm carries an n-tap strip on vdd.
- The input gates leave downward (inp on met2, inn on met1) past the two horizontal gate feeds. The drains dp and dn leave upward on met2, so gates and drains sit on opposite sides.
- The divider to the right of the core: the top leg (31.3 um) and the bottom leg as six series bars of 30.5 um, which LVS merges into 183 um. All resistors are straight bars with rpm, the resistor id layer, poly, psdm and npc overlapping, and the id layer stops at the contact slots.
- The 200 fF cap below the divider, the 10 pF cap at the right, and the twelve de-Q bars under the 10 pF cap's bottom plate.

Substrate taps around the input row are the unit's only substrate contacts and sit on vss.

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
| CELL.wiring_fF | 985.5 fF |
| LVS | 14 devices and 7 ports match |
| DRC, KLayout deck | clean |
| DRC, Magic full rules | 12 marks on the de-Q bars, see below |
| Planted fault (island tap open) | caught by LVS |

Most of the wiring capacitance is on nets held at RF ground: 424 fF from the 10 pF cap's bottom plate (decouple) to vdd, 119 fF from decouple to vss, 93 fF on the cascode gate and 91 fF from vdd to vss. On the signal nets we see the following.

| Net | To vss | To the other nets | Total |
|---|---|---|---|
| inp | 10.4 fF | 3.3 fF to source_p, 1.1 fF to inn, 0.4 fF to ibias and source_n | 15.3 fF |
| inn | 8.6 fF | 2.4 fF to source_n, 1.1 fF to inp, 0.6 fF to source_p and ibias | 12.7 fF |
| dp | 0.4 fF | 30.3 fF to source_p, 2.5 fF to gate_cascode, 1.0 fF to vdd | 34.2 fF |
| dn | 0.4 fF | 30.3 fF to source_n, 2.5 fF to gate_cascode, 1.0 fF to vdd | 34.2 fF |
| source_p | 29.5 fF | 30.3 fF to dp, 18.1 fF to vdd, 6.6 fF to gate_cascode, 5.2 fF to source_n, 4.3 fF to the gates and ibias | 94.0 fF |
| source_n | 31.6 fF | 30.3 fF to dn, 18.1 fF to vdd, 6.6 fF to gate_cascode, 5.2 fF to source_p, 3.1 fF to the gates and ibias | 95.0 fF |

The drain-to-source term comes from the cascode row's two met2 tracks, which cross the met1 strips of the other net. The inp bus is longer than the inn bus, which gives inp 2.4 fF more.

CPU time on this machine, read from `/usr/bin/time` around `signoff run signoff/hq_unit.toml --only CHECK -j 2` (each includes signoff's own start-up): DRC in both decks 14.6 s, LVS 5.9 s and extraction 6.5 s. report.json records 13.1 s, 5.5 s and 5.2 s of wall time for the same checks in the full run.

## Unit row

The unit bench (benches/unit.py) drives the extracted unit through an hq_interstage (l=15n, length=4.8, couple=31, tune=1, fed from vdd) from a 50 ohm differential source behind a DC block, into 14 nH feed coils from vdd and 120 ohm a side through a DC block. vdd comes through the package model, and ibias is the unit copy of hq_bias on a 50 uA reference with 1 Mohm beside it. It searches the drive for 3.0 mW out within 0.05 dB, with the drive bench's search and 120-cycle runs.

| Corner | Small-signal gain | Compression at 3.0 mW | DC power | Status |
|---|---|---|---|---|
| tt | 7.67 dB | 0.534 dB | 15.2 mW | met |
| ss_hot | 7.09 dB | 0.727 dB | 14.3 mW | missed |
| ss_cold | 8.27 dB | 0.775 dB | 13.9 mW | missed |
| ff_cold | 9.96 dB | 1.140 dB | 16.6 mW | missed |

These come from `signoff run signoff/hq_unit.toml -j 2` on the extracted layout. The limit is the plan's unit budget of at most 0.6 dB. The schematic at ff_cold (`signoff sim signoff/hq_unit.toml unit --corner ff_cold --schematic -j 2`) gives 1.141 dB, so the miss belongs to the circuit and not to the drawn wiring. We did not run the unit at the project's crossings or at the other supply end.

## Open items

- Magic's full rules mark each 0.5 um de-Q bar (doc/failures/unit_deq_resistor_drc.md). The kit's own generator gives the same mark at that length.
- The unit row misses at ss_hot, ss_cold and ff_cold, on the schematic as on the layout.
