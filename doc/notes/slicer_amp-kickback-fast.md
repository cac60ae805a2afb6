# slicer_amp: kickback at fast was over its 0.5 mV budget

Without neutralization the even slicers' reset, which falls on the odd phase's instant, put 0.39, 0.25 and 0.53 mV at the summing node at typical, slow and fast (make slicer-amp on commit 9bffaea, schematic). The kick reaches the amplifier's outputs through the slicers' input devices and comes back to the summing node through the pair's gate-drain capacitance, about 20 fF a side.

Each input now also sees the other output through a 20 fF cap_cmim, so the differential kick arrives at each input through two equal capacitors in opposite phase. In a hand run of the bench's kickback step at fast the kick fell from 0.53 to 0.06 mV, and the input capacitance fell from 102 to 81 fF, since the same capacitors cancel the Miller part of the gate-drain capacitance. The static bandwidth with 40 fF loads fell from 6.6 to 5.3 GHz at fast.
