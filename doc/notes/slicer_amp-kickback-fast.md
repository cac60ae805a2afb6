# slicer_amp: kickback at fast was over its 0.5 mV budget

Without neutralization the even slicers' reset, which falls on the odd phase's instant, put 0.39, 0.25 and 0.53 mV at the summing node at typical, slow and fast (make slicer-amp on commit 9bffaea, schematic). The kick reaches the amplifier's outputs through the slicers' input devices and comes back to the summing node through the pair's gate-drain capacitance, about 20 fF a side.

Each input now also sees the other output through a 20 fF cap_cmim, so the differential kick arrives at each input through two equal capacitors in opposite phase. The same capacitors cancel the Miller part of the gate-drain capacitance. With them, make slicer-amp on commit 456e187 gives a kickback of 0.032, 0.012 and 0.094 mV and an input capacitance of 76, 69 and 83 fF a side (from 96, 91 and 103 fF), while the bandwidth with the slicers clocked fell from 5.00, 4.79 and 4.44 GHz to 4.14, 4.00 and 3.83 GHz.
