# slicer: ladder driver resistance at the sign-bit carry

The R-2R ladders are driven by inverters of about 0.7 kohm, which sit in series with every 2R leg but not with the termination or the series rungs. The ladder ratio was off by 0.4 %, and the step from code -1 to code 0, where every bit changes and where the trim normally lands, was 0.3 LSB short at typical.

The termination is now 2R plus one driver and each series rung R plus half a driver, which restores the ratio. The worst DNL is now 0.01 LSB at typical and 0.08 LSB at slow.
