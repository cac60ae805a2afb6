# slicer_amp: the output common mode fell 15 mV short of its reference at slow

The loads meet at one node (top) that a single PMOS feeds under a common-mode loop. At slow that PMOS has only 35 to 90 mV of Vsd and runs in triode, where the gain from its gate to top is about Vsd / (Vsg - Vt), under 0.1. With the error amplifier's 0.5 um PMOS mirror the loop gain was a few tens, and the common mode sat 14 to 15 mV below the 0.825 V reference at slow.

The error amplifier's mirror is now 2 um long and the top PMOS 360 um wide. The common mode is 0.829, 0.856 and 0.879 V at slow, typical and fast, 4 to 9 mV above the reference from the mirror's Vds difference. A 100 uA common-mode current step at each output settles in about 20 ns at fast without overshoot. At slow the loop cannot lift top much further, so a larger common-mode load there pulls the outputs down instead of being regulated.
