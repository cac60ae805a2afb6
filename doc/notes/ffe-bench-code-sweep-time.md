# ffe bench: every operating point fell back on gmin stepping

With the per-code runs added, the ffe bench took 6.7 minutes at typical against 2.3 minutes before. Every operating point needed gmin stepping, because the first Newton step met a singular rppd internal node in the delay cells, and that cost about 4 s a point. A sweep of all 64 codes of all three taps would have added another 13 minutes.

The bench now sets nodesets of 1.0 V on the buffer and section outputs. At typical no operating point needs gmin stepping, and an operating point with its AC run takes about 0.7 s. At slow and fast the spacing search and the settings with a negative tap still need it, 19 of 77 analyses, whether the nodesets sit at 1.0 V or at vdd less 0.2 V.

The legs are binary and independent, so the weight can only step backwards at a carry. The bench therefore runs the codes on each side of every carry (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63), which include the printed codes, and it reads the summing CM and the held nodes' current from the range sweeps it runs anyway. A run takes 1.6, 3.0 and 3.7 minutes at typical, slow and fast.
