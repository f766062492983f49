# loop_core layout

The integrator loop (`loop_core`) is drawn by one Magic Tcl script, `layout/loop_core.tcl`. Every device comes from the kit's own generators (`magic::gencell_makecell` on the `sky130::` procedures), and the script paints the wiring, tap rings and labels itself. The `ota` cell is drawn once and placed three times beside a 6 by 8 array of 28.9 um MIM units.

![loop_core](../doc/loop_core.png)

## Floorplan

Each OTA is one row of devices under a channel of metal 3 tracks, one track per net. Every source, drain and gate finger drops a metal 2 stub straight up to its own track, so no two wires of one layer cross. The NMOS devices sit in a p-tap ring and the PMOS devices in an n-tap ring inside one n-well. The OTA ports (inp, inn, out1, out2, ib, vdd, vss) leave at the right edge on their tracks and are labelled there.

In the top cell, the loop nets run on vertical metal 4 columns between the OTAs and the capacitor array, and every port of `loop_core` is labelled on its column. The OTA port tracks reach their columns through via 3.

| Group | Arrangement |
|---|---|
| Input pair XM1, XM2 | one ABBA quad, one finger of W 8 um each |
| PMOS mirror units | D P2A PB PA P1 P3 P2B D, so each pair of units shares one centroid |
| NMOS mirror units | D N2A N0 N1 N2B D |
| Lead capacitors XCSA, XCSB | beside the input pair in the NMOS row, two fingers of 6 um each, gates on the sa and sb tracks |
| Dummies | every terminal tied to its rail (vdd or vss) |
| C1, C2 | 24 active units in four columns (C1 C2 C2 C1) of six, inside a ring of 24 dummy units |

The bottom plates of all 48 units share one metal 3 sheet on vss, and each dummy top plate is strapped to that sheet. Each active column has a metal 5 strap through via 4 on every unit. The C1 straps run up to the v1 bus and the C2 straps down to the v2 bus.

## Building and checking

Run `make layout` to write `build/layout/loop_core.gds`, and `make plot` to redraw `doc/loop_core.png` with KLayout. No GDS is committed. `signoff run signoff/loop_core.toml` checks both cells (DRC in the KLayout deck and in Magic, LVS, capacitance extraction) and simulates the `loop` bench on the extracted netlist. While you edit the script, `signoff extract signoff/loop_core.toml loop_core` reruns the match in a few seconds.

| Cell | Size (um) | Area (um2) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| ota | 134.2 x 31.8 | 4270 | 350 | clean | 27 devices, 7 ports |
| loop_core | 347.0 x 249.0 | 86397 | 3270 | clean | 105 devices, 12 ports |

Note that Magic extracts about 74 fF from the top to the bottom plate of every MIM unit beside the device itself, so most of the wiring figure of `loop_core` sits on v1, v2 and vss. Magic's plane order puts the MIM plate outside metal 3 and metal 4, so the metal 4 top plate is counted over the metal 3 bottom plate at 0.084 fF/um2, where the MIM plate shields it in silicon. `make mim` extracts one unit alone (layout/mim_unit.tcl) and records the figure in runs/mim_unit.txt.

## Planted fault

`tests/faults/layout_c1_column_on_c2.patch` straps one C1 column to the v2 bus, which leaves C1 with 6 units and C2 with 18. The `[[fault]]` entry in `signoff/loop_core.toml` expects LVS to refuse it.
