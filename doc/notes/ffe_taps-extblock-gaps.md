# ffe_taps head: EXTBlock gaps between the row's resistors

The first test of a tap row with its head failed EXTB.b (EXTBlock space or notch, 0.31 um) 156 times, all in the row's resistor cells (`tp_res2` to `tp_res16`). `layout/gds_fix.py` gave every resistor body its own EXTBlock, its poly grown by 0.18 um. The bodies of these arrays are 1 um wide at a 1.48 um pitch, so neighbouring EXTBlocks were only 0.12 um apart. The summing load's resistors are spaced farther apart, so the load's own check did not show this.

`gds_fix.py` now closes any EXTBlock gap under 0.31 um within a cell (grown by 0.156 um, then shrunk by the same), so an array's bodies share one EXTBlock. The tap row with its head then passed the kit's deck. The load's GDS was not rebuilt. Its EXTBlocks should not change, because they already passed EXTB.b.
