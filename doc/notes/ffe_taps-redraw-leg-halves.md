# ffe_taps redraw: the halves of a mirror leg had nodes of their own

The legs of every group are drawn as two halves either side of the row's centre, so that each group shares the row's centroid. The first full drawing joined the halves only through their tails, and LVS counted 37 resistors and 136 NMOS against 21 and 104: the schematic gives each group one src node (between leg and resistor) and one sw node (between resistor and switch), and the halves had one each.

Each half now reaches two join tracks: src on Metal3 over the legs, from a gap between two leg fingers, and sw on Metal3 above the bit band, up along the first switch column. The reference leg's two halves are joined the same way. The legs then matched, at the cost of six tracks above the band, 3.6 um a row.
