# slicer: threshold DAC gain followed the common-mode difference

The ladders put the threshold pair's gates at 0.705 vdd (0.804, 0.846 and 0.889 V at slow, typical and fast), while the first bench held the inputs at 0.85 V. With both pairs on one tail, the pair with the higher gates took more of the current and more of the transconductance, and the LSB read 1.52 mV at slow and 2.64 mV at fast against 1.94 mV and 2.14 mV from the ladders alone. The trim range at slow fell to 192 mV.

Each pair now has its own tail switch of half the width, so a common-mode difference moves only that pair's source, and the bench holds the inputs at the reference of the ffe_taps common-mode loop (0.826, 0.849 and 0.875 V). The LSB now reads 1.86, 2.07 and 2.28 mV at slow, typical and fast, and the trim range 236 mV at slow.
