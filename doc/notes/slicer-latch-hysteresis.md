# slicer: the SR latch moved the threshold with the last decision

The NAND SR latch hangs directly on the StrongARM outputs. During evaluation both outputs dip to about 0.6 V before they part, and the input PMOS of a NAND forms its full channel only while its drain (q or qb) is high. The load on each output therefore depended on the latch state, and the threshold after a 1 sat 3.5 mV above the threshold after a 0 at typical.

Inverter buffers between the StrongARM and the latch removed the effect (0.1 mV) but made q about 90 ps later at slow, so they were dropped. Each output now also drives a small PMOS whose source and drain sit on the opposite latch node, which evens out part of the load. The reset assist added later (an inverter on each output that pulls the opposite latch node down) brought some state dependence back. With the PMOS at 0.35 um the slicer bench finds the threshold after a 1 2.4 mV above the one after a 0 at typical, 2.0 mV below it at slow and 3.3 mV above it at fast. The bench prints this as hysteresis_mv and takes the mean of the two as the offset.
