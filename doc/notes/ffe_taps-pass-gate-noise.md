# ffe_taps: the sign's pass gates added noise at the fingers' gates

The first pass gates were sized for bandwidth alone: an 8u PMOS is about 0.34 kohm at 1 V (0.5 kohm at slow), far below what would bring the pole with the fingers' gates near 2 GHz. A hand `.noise` run of the whole FFE at typical with the trained weights (pre -13, main 63, post -18) then showed the gates' channel noise, which sits in series with the delay line's output at every finger's gate, as the largest single part of the tap cells' noise: 0.53 mV at the summing node against 0.31 mV from the summing sources and 0.31 mV from the fingers. The front end's noise over what 1 mV at the pads gives at the summing node rose from 1.054 with the release-five tap cells to 1.13.

The gates' noise falls as the square root of their width, while their junctions load the delay line and the allowance falls with the bandwidth. The same runs with 16u, 24u and 32u gave 0.39, 0.32 and 0.27 mV from the gates and a ratio of 1.095, 1.096 and 1.107, so the gates are 16u. The ratio at 16u is still above release five's because of these gates, and no wider gate recovers it.
