# lna_core layout

The core is drawn by `layout/lna_core.py` with gdstk. The transistors are the kit's `nmos` PCell from SG13_dev, written one at a time by KLayout (`layout/pcell.py`) into `build/layout/` and placed by reference. Every strap, bus, tap and via is drawn by the script. `make layout` writes `build/gds/lna_core.gds` (top cell `lna_core`), `make layout-plot` redraws `doc/plots/layout.png`, and `make rules` prints the two rule figures below.

![lna_core](plots/layout.png)

The cell is 45.5 x 29.3 um (1335 um2) with its substrate ring.

## Ports

| Port | Layer | Where |
|---|---|---|
| `out` | Metal2 | cascode drain bar, left end |
| `g_main` | Metal1 | main gate bar, left end |
| `g_cas` | Metal1 | cascode gate bar, left end |
| `g_aux` | Metal2 | upper signal bus under the array, right end |
| `rep` | Metal2 | lower signal bus under the array, right end |
| `vss` | Metal1 | substrate ring, lower left |

Each port has a shape and a label on the metal's pin datatype (8/2 or 10/2) in the top cell. `mid` is internal and has no label.

## Floorplan

From the bottom up, the cell holds the g_aux and rep buses, the aux and replica array, M2 and then M3, all inside one p+ ring.

- M2 is one row of 12 PCells (10 um, 5 fingers of 2 um each) abutted on shared strips, so the row is 60 gates long with sources and drains alternating. M3 is the same with 16 PCells (80 gates).
- In both rows the source strips drop on Metal1 to a bus under the row and the drain strips rise through Via1 to a Metal2 bar over the active. Every gate finger is contacted on a poly bar above the row and strapped by a Metal1 bar.
- M2's drain bar carries on up over its own gate bar as a 31 x 4.2 um Metal2 plate, which lands on M3's source bus (mid, Metal1) through a Via1 array. The M2 drain and M3 source are therefore joined over their full length with no extra wire.
- The array has 2 rows of 8 units of 40 um (8 fingers of 5 um), and every unit in a row shares its outer source strips with its neighbours. A row starts and ends with a 2-finger dummy.
- Each array column has three vertical Metal3 lines: mid, g_aux and rep. The mid lines run up into M2's drain plate. The g_aux and rep lines run down to the two Metal2 buses under the array.

The script takes every unit size and count from the constants at its top. The aux and replica counts must be equal and fill an even number of rows (`ARRAY_ROWS`) and of columns, and the unit and dummy finger counts must be even so that neighbours share a source strip. The script stops with a message when a constant breaks one of these.

## Common centroid and dummies

The units are placed as ABBAABBA over BAABBAAB (A is an aux unit M5, B a replica unit M6), so each group has its centroid at the middle of the array in both x and y. The second row of each pair is the complement of the first, which holds for any even column count. Each unit's drain bar and gate pad are its own, so every unit stays a separate device through extraction.

- An A unit has its drain bar tied to the mid line and its gate pad to the g_aux line by Via2.
- A B unit has its drain bar tied to the rep line. A Metal2 strap joins its gate pad to its drain bar and makes the replica diode-connected. The gate pad has no via of its own to the rep line, so the strap is the only gate connection.
- The dummies have their gate, source and drain all on vss (the outer strip is strapped to the gate bar on Metal1), so LVS drops them as shorted devices.

## Substrate ties

Every vss bus under a row (both array rows and M2) lies over a p+ tap strip that runs the full width of the cell into the ring. M3's source bus is mid and has no tap, so M3 is tied by the ring above it and by M2's strip below it. A drawn tap under every row keeps the latch-up distance short without the ring alone having to reach the middle of the array.

## Wide lines

| Net | Layer | Line | Current |
|---|---|---|---|
| vss | Metal1 | 1.2 um buses under each row and a 1.2 um ring | 4 mA of M2 and the aux and replica currents |
| mid | Metal2 | 31 x 4.2 um plate from M2's drains to M3's source bus | 4 mA |
| mid | Metal1 | 1.2 um M3 source bus | 4 mA |
| out | Metal2 | 40 x 1.9 um bar over M3's drains | 4 mA |

We have not checked these widths against the kit's current density limits.

## Rule figures

`layout/rules.py` measures two rules of the kit on the GDS. LU.b is the greatest distance from any point of N+ active outside NWell to the nearest p+ tap, found at every vertex and on a 50 nm grid inside each N+ area. The wide-line rules give the least space from the wide part of a line (the part that survives opening by the width) to other metal of its layer over a parallel run longer than the rule's, with nothing of the layer between them. The figures below come from `make rules` on 2026-12-24.

| Rule | Figure | Limit |
|---|---|---|
| LU.b | 3.50 um, along M3's lower edge | at most 20 um |
| M1.e, Metal1 wider than 0.3 um | 0.40 um | at least 0.22 um |
| M2.e, Metal2 wider than 0.39 um | 0.45 um | at least 0.24 um |
| M3.e, Metal3 wider than 0.39 um | 0.40 um | at least 0.24 um |

No line passes 10 um in both width and run, and the cell has no Metal4, Metal5 or TopMetal2, so those rules find nothing to measure. The script exits with 1 when a figure breaks its rule, and with 2 when the GDS can't be read or holds no N+ active.

## Sign-off

The figures below come from `signoff run signoff/lna_core.toml` in the clean-clone CI run of 2026-12-25 on commit 8e4fcb4 (signoff 1.6c), SIGNOFF PASS. The configuration lists `lna_core` alone, and its S-parameter deck includes cg_stage, trim_dac, buffer and bias, which stay on their schematics.

| Check | Result |
|---|---|
| KLayout DRC | no violation (density and antenna rules are not run) |
| LVS | match, 18 devices and 6 ports after parallel merge and dummy removal |
| Extraction | 276.7 fF of wiring capacitance |
| Planted fault `replica_strap` | caught by LVS, with the eight replica gates left as eight floating nets |

| Corner | s21_core (at least 7 dB) |
|---|---|
| tt | 11.34 dB |
| ss_cold | 10.89 dB |
| ss_hot | 9.44 dB |
| ff_cold | 12.64 dB |

The S21 figures are taken on the extracted core (the bench's `cells.spice` holds Magic's netlist of `lna_core`).
