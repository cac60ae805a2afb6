# Layout of the tap cells

`ffe_taps` is the one drawn block of the slice: the three tap cells, their switched-resistor mirrors, the mirror's reference, the summing load and its common-mode loop. `layout/ffe_taps.tcl` draws it in Magic from the kit's device generators and wires it with straight metal of its own; `make layout` writes `build/layout/ffe_taps.gds`.

![The tap cells](img/ffe_taps_layout.png)

## Floorplan

The signal runs from left to right. Each tap is a row, pre-cursor at the top, main in the middle, post-cursor at the bottom. The tap's inputs and its seven control bits enter at the row's left end, where a head holds the bit and sign inverters, the dummy pair and the joins of the x_p and x_n straps. At the right end the rows' summing straps meet on two metal4 spines, and the summing load with the common-mode loop and the reference current sits beyond them, next to the slicers, where sum_p and sum_n leave the block.

A row is built from slices. A slice holds k units of one binary group in a column: the positive half (input fingers, mirror leg, degeneration resistor, select and sign switches) above the summing straps, the negative half mirrored below, and the twin leg at the bottom. Each group of the schematic from bit 1 up is drawn as two halves of equal size on either side of bit 0, so every group has its centroid at the row's centre:

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Bit | 5 | 4 | 3 | 2 | 1 | 0 | 1 | 2 | 3 | 4 | 5 |
| Units | 16 | 8 | 4 | 2 | 1 | 1 | 1 | 2 | 4 | 8 | 16 |

The main row also holds the mirror's reference, in two one-unit halves either side of bit 0, so the reference shares the centroid of every leg it feeds. Both ends of every row have a dummy column: a one-unit slice's legs and input fingers with every terminal on vss.

Straps that all slices of a row share run from edge to edge of each slice, so abutted slices join them: the summing straps, x_p and x_n, line, pos and neg, dum and vss. A slice reaches its own bit and complement on metal4, down to the bit band under the row.

## Matching

- The input fingers of each sign alternate x_p and x_n along the row (one pair of fingers a unit), the x_n fingers 0.6 um below the x_p fingers so that each metal1 gate strap passes clear of the other finger's contacts.
- The mirror legs of every group and the reference are fingers of the same 8 um by 1 um device on one pitch, and each group is centred on the row.
- The summing load resistors sit side by side between two dummies, the summing sources have their fingers in ABBA order with a dummy at each end. The two summing spines run side by side to the load, and inside it the drops of sum_p and sum_n are mirror images.

## Extraction

Magic extracts every finger as a device of its own, about 3,600 instances, which ngspice would run many times slower than the schematic (`doc/notes/ffe_taps-extraction-cost.md`). `make extract` takes Magic's flat netlist from `signoff extract` and merges parallel identical fingers into one instance with `m` (`mekar/extract.py`), keeping every wiring capacitor. The sign-off checks that this netlist matches the schematic and holds Magic's capacitance, and every bench and the lane simulate it.

## Figures

The block measures 85,299 um2 and its extraction holds 7,520 fF of wiring capacitance (`signoff run signoff/ffe_taps.toml` in `.ci/run` on commit 84896db, figures `ffe_taps.area_um2` and `ffe_taps.wiring_fF`). DRC on the kit's KLayout deck finds nothing, and the extraction matches the schematic.

The summing node's wiring is the layout's weak point (`doc/notes/ffe_taps-summing-node-load.md`). Each summing net reaches 756 drains along three rows and carries about 300 fF of wiring, 100 fF of it to the other summing net. On the `ffe` bench (`signoff sim signoff/ffe_taps.toml ffe`, extracted tap cells, the rest of the FFE as schematic) the boost at 1 GHz at full code is 21.7, 12.8 and 25.8 dB at typical, slow and fast, against 25.9, 16.8 and 29.7 dB on the schematic. That is about 4 dB more than the 1 dB that the summing node was allowed to cost. The trained lane makes up much of it: at slow its inner eye is 99.1 mV on the extracted tap cells against 111.7 mV on the schematic with the same logic (lane bench), 11.3 % less against a 10 % target.
