# ffe_taps redraw: summing nodes shorted at the load

LVS found sum_p and sum_n shorted, or shorted to another port, three times while the load was brought next to the pair array.

1. The load's sum_n trunk ran at the height of one of the array's sum_p straps, and both reached into the space between the array and the spines. The load now sits where its sum_p trunk continues an array sum_p strap and its sum_n trunk an array sum_n strap.
2. The nbias and pbias trunks were carried out to the load's left edge for their pins and met the array's summing straps there (the ports sum_n and pbias shorted). They now end at the device they serve, and their pins sit on them there.
3. The gate bars of every strip that does not start at the array's left edge ran on past the array, because their end was computed from a unit's position plus the strip's start, in units and columns mixed. Moving the load down by 1.85 um put two of them across the common-mode sense resistors' upper heads, one on each summing net. We found the crossing by tracing the merged net in KLayout with the metal and via layers only and cutting one region at a time. The bars now end at their strip's last finger. Before the fix the longer bars also held about 12 fF of each gate net's wiring.
