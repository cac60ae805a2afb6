# ffe_delay: eight cells were too slow at code 0

With eight cells, 36u pairs and the trim bank off, a section took 525 ps at typical, so 500 ps was out of reach at the slow corner. The pair and next-stage input capacitance alone gave about 460 ps.

The section now has seven cells with 30u pairs, a common tail and 1.4 units of degeneration for a gain near 1 per cell. Code 0 gives about 410 to 460 ps and code 15 gives 510 to 620 ps over the three corners, with a loss near 5.5 dB at 1 GHz at the selected code. Power drops to 7.9 mA for both sections at typical.
