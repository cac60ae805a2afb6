# ffe_taps redraw: no track for a tail of the array

Every tail segment of the pair array rises on a column of its own to the tail bus, and the first rule kept every such column 0.56 um from every leg tail that comes down into the bus above the array. After the switches grew to eight-finger PMOS and the array moved 8 um to the right, the tails of bit 4 of all three legs and of bit 5 of the post-cursor leg came down over the array, bit 0 of the post-cursor tap had only one column, and that column was blocked, so no assignment existed at any of four further positions of the array.

A leg tail only ends at its own bus track, and an array tail only rises to its own, so the two meet only where the array's track lies above the leg's. The bus now has bits 0 to 3 of each tap below and bits 4 and 5 of the three taps on top, and the check blocks a column only where the array tail would rise past the bottom of a leg tail. Every segment then found a column.
