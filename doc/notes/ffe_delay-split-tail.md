# ffe_delay: split tails made the section gain rise at slow

The first cell had one tail per side and the degeneration resistor between the sources. In that form the differential degeneration is Rs/2 in parallel with the tail's output resistance. The unit tail device has a Vdsat of 0.31 V at typical and 0.40 V at slow, and at slow the tail sat at the edge of triode with its output resistance down to about 7 kohm. The section gain then rose 19 to 27 % at slow against typical, beyond the 15 % budget.

The cell now has one common tail of 12 units at the centre of the degeneration, so the tail resistance only sees common-mode signals. The section gain now moves -12 % (slow) and +3 % (fast) against typical.
