# ffe_taps redraw: current density in the first drawing

Checked against the kit's current rules (SG13G2 Process Specification, section 2.15), the first complete drawing exceeded them in several places at the largest DC current that any code sets (all three taps at full weight, 2.47 mA a summing net at fast):

- The load's summing trunks were 0.3 um of Metal3 (0.6 mA) and the spines 0.4 um of Metal4 (0.8 mA), each joined by one via (0.4 mA).
- The summing sources' drain columns and the load resistors each reached their trunk through one via.
- The leg rows' vss straps, 0.4 um of Metal3, each carry a whole tap's 1.6 mA to the left spine through one via, and the load's vdd rail, 0.8 um, carried up to 5 mA to the right spine.
- Half of bit 5 carries 0.42 mA through one via at each end of its tail.

Trunks and spines are now 1.5 um wide, with nine vias where a trunk meets its spine and three where a strap does, and every summing drop has two vias or more. The vss straps are 0.9 um wide with six vias onto a 1.4 um spine, a 2.8 um Metal5 strap over the load takes vdd to the right spine, and bit 5's tails come down on two tracks each. The layout document lists each path with its current and limit.
