# Calibration feedthrough: lane operating point

With the slicer cell whose threshold pair has its own tail (xmtaux) and the typical codes from `mekar.codes` (h1 11, dlev 47), the transient operating point of the lane deck failed. Dynamic gmin, true gmin and source stepping all failed and every node ended at NaN, with the short open or closed. The same deck converged with thresholds from h1 10 and dlev 40, and with the slicer version that shared one tail. A lone slicer converges, but its NAND latch settles at the symmetric point (q = qb = 0.52 V), and six such latches feeding the selection latches and the demux are the likely cause.

The feedthrough deck now sets `.nodeset` on every slicer's q (0) and qb (vdd). The operating point then converges after dynamic gmin stepping in about 30 s. The nodesets only pick the starting state, and the first clock edges overwrite it. The lane deck in `mekar/decks.py` builds the same slice and may meet the same failure at these codes.
