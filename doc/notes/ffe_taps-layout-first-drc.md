# ffe_taps layout: the first slice's DRC faults

The kit's KLayout deck found four kinds of fault in the first slice and the first row.

- Metal1 area (M1.d). The short switches and the narrow input fingers are gated through a poly bar, because a metal1 strap at the height of their gate contacts would sit 0.1 um from their own contact columns. The generator's gate pads under the bar were left as metal1 islands of 0.05 um2, and the 0.36 um fingers' contact columns are no larger. Both are now grown away from the channel to 0.09 um2.
- Metal2 and metal3 area (M2.d, M3.d). Via stacks and single-via straps (a one-unit slice has one resistor head on its switch strap) were 0.3 um squares. Stack pads are now 0.4 um and every strap is at least 0.6 um long.
- Latch-up (LU.b). The input pairs were 24 um from the nearest substrate tie. A tie row now runs between the two pair rows, under the summing straps.
- Metal2 and via2 spacing (M2.b, V2.b) in slices of four units and more. The resistor heads and the device columns drop onto the same source and switch straps from either side, and some landed 0.3 um apart. A head that would land within 0.62 um of a column now jogs onto that column, which is on the same net.

After these changes the slices of 1, 2 and 16 units and the eleven-slice row passed the deck with no fault.
