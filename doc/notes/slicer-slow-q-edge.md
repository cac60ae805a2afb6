# slicer: q fell 100 ps after it rose at slow

In the NAND SR latch q falls only when qb has risen and the losing StrongARM output has climbed back from its dip, and that output recovers slowly at slow. With the clock buffer in front, a 20 mV input gave q rising 257 ps and falling 358 ps after the clock at slow, so the falling edge would have used most of what the selection latch and the demux can accept.

Each StrongARM output now also drives a small inverter with a low trip point, which turns on an NMOS that pulls the opposite latch node down directly. The dip of the losing output (0.62 V at slow) leaves that inverter below 0.1 V. q now rises in 276 ps and falls in 314 ps at slow. The cost is more latch-state dependence of the threshold, described in the latch hysteresis note.
