# Layout of the tap cells

`ffe_taps` is the one drawn block of the slice: the pair fingers of the three taps, their switched-resistor mirrors, the input-swap switches, the summing load and its two common-mode loops. `layout/ffe_taps.tcl` draws it in Magic from the kit's device generators and paints the pair fingers and all wiring itself. `make layout` writes `build/layout/ffe_taps.gds`.

![The tap cells](img/ffe_taps_layout.png)

## Floorplan

The block is 196 um wide and 139 um tall. Along its bottom edge lie, from left to right, the three taps' input-swap switches (stacked, post-cursor tap at the top), the gate band that brings each tap's two gate nets to its strips, the pair array, the two summing spines and the load. The tail bus runs above them across the whole block, and over the bus lie the three rows of mirror legs, pre-cursor tap at the top. The six compensation capacitors of the common-mode loops lie over the middle of the legs. The summing node never leaves the array, its spines and the first 20 um of the load, and nothing faster than the tails and the loops' own nodes runs over the legs.

| Part | Size | Place |
|---|---|---|
| Input-swap switches, one cell a tap | 21.8 um x 14.1 um each | bottom left |
| Pair array, six strips | 33 um x 18 um | bottom, beside the load |
| Load and common-mode loops | 108 um x 29 um | bottom right |
| Tail bus, 18 tracks | full width x 11 um | above the array and the load |
| Mirror legs, three rows | 193 um x 30 um each | top |
| Compensation capacitors, 6 x 30 um x 30 um | 98 um x 64 um | over the legs |

## Pair array

Each tap has 63 units, one a finger (gate ga, drain sum_n) and one b finger (gate gb, drain sum_p) each, 0.36 um by 0.13 um, and every binary group's units share one tail. The fingers are painted directly, not drawn by the generator, because a and b fingers alternate along one diffusion. The columns of a strip run drain a, source, drain b, source, drain a at a 0.51 um pitch, so every source column is the tail of one a and one b finger, and every drain column serves two fingers of one side. A strip has no gap, since two groups meet at a drain column, and a poly dummy stands beyond each end.

Each tap owns two strips, and the six strips run pre, main, post, post, main, pre from the top, 2.6 um apart. Neighbouring strips are mirror images, so each summing strap between them serves both. A tap's second strip is its first turned through 180 degrees about the array's centre, so every group's centroid, in both directions, is the array's. Bit 0 is one unit and cannot be split, so it sits near the middle of its tap's first strip, and its place in the second strip is left empty. The first strips hold the groups in these orders, which give every group's tail a column of its own (see Tails and the bus):

| Tap | Groups along the first strip, left to right |
|---|---|
| Pre-cursor | 2, 5, 0, 3, 4, 1 |
| Main | 5, 0, 4, 2, 1, 3 |
| Post-cursor | 3, 4, 2, 1, 0, 5 |

The gate bars run along each strip in Metal1 alone, 0.16 um wide, with a contact on every finger. A drain takes its via1 at the end of its column away from the other side's drains and rises in Metal2 to its summing strap, and a source takes a short pad and a via2 to its group's tail strap, a narrow Metal3 strap along the middle of the strip. This keeps each drain's Metal2 beside a source pad for 0.15 um only. The summing straps are Metal3 and meet two Metal4 spines, 1.5 um wide, at the array's right end. Ties run above and below the array.

## Tails and the bus

Every tail segment of the array rises straight to the tail bus on a column of its own, on Metal4 from the upper three strips and on Metal5 from the lower three, so the two sets never meet. The bus has one Metal3 track a tail, bits 0 to 3 of each tap first and bits 4 and 5 of the three taps on top. The legs' tails come down into the same bus on Metal4 tracks of their own, and only those of bits 4 and 5 pass over the array, so a short segment of the array never rises past a leg's tail. `layout/ffe_taps.tcl` assigns the columns itself, narrowest segments first, and stops if no assignment exists.

## Mirror legs

Each tap's legs form a row. A group's leg, resistor and switch are drawn as two halves either side of the row's centre (bit 0 whole at the centre), so every group shares the row's centroid, and the reference leg's two halves stand either side of bit 0 in the main tap's row. All three rows have the same slots, which leaves the reference slots empty in the other two and lets every row's tails run down over the rows below on tracks of their own. In a slot the leg (8 um by 1 um fingers) lies at the bottom with its drain strap under it, the resistor and the switch side by side above it, then the vss strap and ties, and the band of bit tracks on top. The two halves of a group share the schematic's src and sw nodes, so their src halves meet on a track over the legs and their sw halves on a track above the band. The legs' gates (line) are two Metal1 straps along each row, joined on a Metal2 spine at the right end that runs down to the load.

## Input-swap switches

A tap's switch cell holds the inverter that makes pos from neg and four pass gates, each a 16 um PMOS of eight fingers with a 2 um NMOS under the left half of it. The NMOS columns lie under the PMOS columns of the same nets. The PMOS inputs leave upwards and its outputs downwards, so no input runs beside an output, and ga and gb leave the cell on Metal3 to the right, where the gate band's verticals take them to the bars of the tap's two strips.

## Load

The load is one band: NMOS along the bottom on the vss rail, PMOS along the top on the vdd rail, and between them one Metal3 trunk a net. An NMOS terminal reaches its trunk on Metal2 and a PMOS terminal on Metal4, so the two shelves never meet. The summing resistors, sources and sinks and the common-mode sense sit at the left end, next to the array, and the reference divider at the right end. The summing trunks are 1.5 um wide and lie at the heights of an array sum_p and sum_n strap, so each continues its strap into its spine. o1 and ko rise to TopMetal1 beside the divider and run to the capacitors' top plates, whose Metal5 lower plates are vdd.

## Supplies and current density

vss enters on a 1.4 um Metal4 spine at the left edge and vdd on a 1.4 um spine at the right edge. A Metal5 vss line along the bottom edge brings the load's and the array's vss to the left spine, and a Metal5 vdd line beside it brings vdd to the switches' own narrow spine at the left edge. The two wide spines are the block's supply pins, and the integrator ties each to the chip's supply grid along its length. The largest DC current that any code sets flows with all three taps at full weight. Their full-scale currents at fast are given under Results, and each summing net then carries half their sum, 2.47 mA at balance, which the tables below round to 2.5 mA. A full output swing changes this by at most 0.2 mA, because the load resistors take the differential current.

The kit's limits are those of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities), for 11 years at 105 C: 0.36 mA for a Metal1 line 0.16 to 0.36 um wide, 0.6 mA for a Metal2 to Metal5 line 0.2 to 0.3 um wide and 2 mA/um above that, 0.3 mA a contact and 0.4 mA a via. Each path of the summing node, at 2.5 mA a side:

| Path of one summing net | Layer and size | Current | Limit |
|---|---|---|---|
| Load trunk, from the load to its spine | Metal3, 1.5 um | 2.5 mA | 3.0 mA |
| Trunk onto spine | 9 vias | 2.5 mA | 3.6 mA |
| Spine | Metal4, 1.5 um | 2.5 mA | 3.0 mA |
| Spine onto an inner strap, and the strap (two strips) | 3 vias, Metal3 0.5 um | 0.82 mA | 1.2 mA, 1.0 mA |
| Outer strap (one strip) | Metal3, 0.3 um | 0.41 mA | 0.6 mA |
| Drain column (two fingers) | contact, via1, via2, Metal2 0.2 um | 26 uA | 0.3 mA |
| Summing source drain column, its drop | Metal2 0.2 um, 2 vias each level, Metal4 0.3 um | up to 0.5 mA | 0.6 mA, 0.8 mA |
| Load resistor drop (0.9 mA at reset at fast) | Metal2 1 um, 4 vias each end | 0.9 mA | 2.0 mA, 1.6 mA |
| Sink drain column and its drop (0.9 mA a side at reset at fast, on two columns) | Metal2 0.3 um, 2 vias | 0.45 mA | 0.6 mA, 0.8 mA |

The supplies follow the same rules. Each leg row's vss strap carries its tap's full-scale current to the left spine on 0.9 um of Metal3 (1.8 mA) and six vias (2.4 mA). The sources and load resistors take up to 5 mA from the load's vdd rail, which a 2.8 um Metal5 strap (5.6 mA) carries to the right spine through stacks of four vias at each level over the PMOS. Half of bit 5 carries 0.42 mA, more than one via takes, so its tails come down on two tracks each.

The extraction holds capacitance only, so we worked the summing path's drop out by hand from the largest sheet and via resistances of the SG13G2 Process Specification, sections 2.13 and 2.14 (Metal3 and Metal4 103 mOhm/sq, 20 Ohm a via), at 2.5 mA a side:

| Stretch | Resistance | Drop |
|---|---|---|
| Load trunk, 23 um of 1.5 um | 1.6 Ohm | 4.0 mV |
| Trunk onto spine, 9 vias | 2.2 Ohm | 5.6 mV |
| Spine, up to 10.4 um of 1.5 um | 0.7 Ohm | 1.8 mV |
| Spine onto a strap, 3 vias, at 0.82 mA | 6.7 Ohm | 5.5 mV |
| Strap, fed along its 33 um, and its run of up to 4.6 um to the spine, at 0.82 mA | 6.8 / 2 + 0.95 Ohm | 3.6 mV |
| From the load to the farthest drain | | 21 mV |

At the kit's typical resistances (88 mOhm/sq, 9 Ohm a via) the same path drops 13 mV. The drop lowers the fingers' drains by up to 21 mV in common mode, which the pairs' headroom allows. The two nets' paths differ only in their number of straps and the length of their spines, so their drops differ by a few millivolts, which the offset calibration takes out with the rest of the FFE's offset.

## Matching

- Every group of every tap has the array's centroid in both directions, except bit 0, which sits near it.
- a and b fingers alternate in pairs along each strip, so both sides of every pair see the same neighbours, and every drain column and source column is alike.
- The legs of every group and the reference are fingers of one 8 um by 1 um device on one pitch, and each group's two halves are centred on the row.

## Extraction

Magic extracts every finger as a device of its own, about 1,400 instances. `make extract` takes Magic's flat netlist from `signoff extract` and merges parallel identical fingers into one instance with `m` (`mekar/extract.py`), keeping every wiring capacitor. The sign-off checks that this netlist matches the schematic and holds Magic's capacitance, and every bench and the lane simulate it.

Much of the wiring capacitance is the coupling between neighbouring columns of one device, from Metal1 and Metal2 sidewalls and their fringe to the diffusion, which the kit's extraction counts and no device model holds. The layout keeps it small where it costs most, on the gate nets, which load the delay sections, and on the summing nets (see the note on the first drawing's boost cost).

## Results

The figures below come from `signoff run -j 1 signoff/ffe_taps.toml` on commit 582a195 (SIGNOFF PASS, with DRC, LVS, the extraction, the `ffe` bench at every corner and the layout fault), on the extracted cells, and from `signoff sim signoff/ffe_taps.toml ffe --corner CORNER --schematic` on commit 7201e8e, whose schematic differs from it in comments only and whose bench is the same.

| Figure | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| FFE boost, main +63, post -63, pre 0, 1 GHz over 1 MHz, extracted | 24.33 dB | 14.69 dB | 28.57 dB | 9 dB |
| The same on the schematic | 25.12 dB | 15.60 dB | 29.21 dB | |
| Boost the layout costs | 0.78 dB | 0.91 dB | 0.65 dB | 1 dB |
| Tap spacing after trim, extracted | 498.1 ps | 505.3 ps | 500.1 ps | 460 to 540 ps |

| Figure | Redrawn cells | Release five's cells |
|---|---|---|
| Area (`ffe_taps.area_um2`) | 27,359 um2 | 85,299 um2 |
| Wiring capacitance (`ffe_taps.wiring_fF`) | 3,597 fF | 7,520 fF |
| Wiring on sum_p and sum_n | 64 and 66 fF | about 300 fF each |
| Wiring between sum_p and sum_n | 8 fF | 100 fF |
| Wiring on a tap's gate net (ga or gb) | 23 to 28 fF | |

The wiring of single nets is summed from the capacitors of the merged netlist that `make extract` wrote for commit 582a195. Of each summing net's wiring, about 29 fF is to the tails, 12 to 14 fF to vss, 8 fF to the other summing net and 4 fF to vdd.

The kit's DRC deck finds nothing, the extraction matches the schematic, and the planted layout fault (`tests/faults/layout_ref_drain_contact.patch`, the reference leg's drain contact left out) fails the match, in the sign-off run above and by hand on a copy of commit 14804d8 (`make layout`, then `signoff run signoff/ffe_taps.toml --only lvs`, which found 105 NMOS against 104 and the reference leg's nets unmatched).

The main tap's bandwidth, from its input to the summing node (`bw_ghz` of the `ffe_sweeps` bench, `make ffe-sweeps` on commit 582a195, recorded in `doc/runs/ffe_sweeps.txt`), misses the block's 2 GHz at every corner, on the schematic too (`signoff sim benches/design.toml ffe_sweeps --corner CORNER --schematic` on commit 14804d8, whose schematic differs in comments only). The bench loads each summing net with six slicers (60 fF) and the slice's 20 fF wire estimate, where release six puts the amplifiers.

| Figure | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| Main tap bandwidth, extracted | 1.50 GHz | 1.36 GHz | 1.64 GHz | 2 GHz |
| The same on the schematic | 1.66 GHz | 1.50 GHz | 1.80 GHz | |
| Full-scale current of the pre, main and post taps, extracted | 1524, 1533, 1533 uA | 1459, 1498, 1498 uA | 1642, 1649, 1649 uA | |

The layout takes 9 to 10 % of the bandwidth at every corner, through its wiring on the summing nets. The tap-cell deck of the taps branch at commit e7efa35 (`benches/ffe_taps.sp`, the `ffe_taps` bench of its `benches/design.toml`), which drives one tap from ideal sources into the same load, gives 1.67, 1.53 and 1.88 GHz at typical, slow and fast on the extracted cells of commit 582a195 against 2.07, 1.88 and 2.34 GHz on the schematic in that branch's record, so there the layout takes 19 to 20 %. The same runs give each tap's input capacitance as 110 fF extracted against 85 fF on the schematic. The rest of the miss is the schematic's own, which the `ffe_sweeps` bench puts below 2 GHz at every corner and the tap-cell deck at slow, and the pending list carries it (`tap_bandwidth`). With all three taps at full weight each summing net carries half the three full-scale currents, 2.47 mA at fast, the current of the tables above.
