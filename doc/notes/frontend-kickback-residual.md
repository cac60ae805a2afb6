# Calibration feedthrough: kickback in the residual

The first feedthrough run at typical (scratch codes, 56 bits) printed a residual of 3.7 mV peak and 0.86 mV rms with the calibration short closed. The same 3.6 mV peaks were there before the data reached the pads, so they were not feedthrough. They are the slicers' kickback on the summing node at every clock edge, which repeats each clock period and does not depend on the data.

The measurement now averages the summing node's differential over the whole clock periods between 7 ns and one UI before the data arrive, and subtracts that periodic part before it takes the peak and rms over the data. The kickback and the mean level are printed on their own (`kickback_mv`, `cal_level_mv`). The same peak taken over the quiet periods is printed as `cal_floor_mv`. It is set by the 10 ps time step of the lane run against the fast kickback edges (0.14 to 0.35 mV in our runs), so a residual at or below the floor means that no feedthrough was resolved. The small-signal gain from the pads to the summing node with the short closed is printed as `cal_gain_db` (about -104 dB), and it resolves what the transient cannot. The divider reset is released at 3 ns, and the quiet periods start at 7 ns because the first few periods after the reset still differ by up to 1.5 mV.
