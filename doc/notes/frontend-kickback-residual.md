# Calibration feedthrough: kickback in the residual

The first feedthrough run at typical (scratch codes, 56 bits) printed a residual of 3.7 mV peak and 0.86 mV rms with the calibration short closed. The same 3.6 mV peaks were there before the data reached the pads, so they were not feedthrough. They are the slicers' kickback on the summing node at every clock edge, which repeats each clock period and does not depend on the data.

The measurement now averages the summing node's differential over the whole clock periods between 4 ns and one UI before the data arrive, and subtracts that periodic part before it takes the peak and rms over the data. The kickback and the mean level are printed on their own (`kickback_mv`, `cal_level_mv`). The same peak taken over the quiet periods is printed as `cal_floor_mv`. It is set by the 10 ps time step of the lane run against the fast kickback edges (about 0.4 to 0.6 mV), so a residual below the floor means that no feedthrough was resolved. The divider reset is released at 3 ns so that the quiet periods are not disturbed by it.
