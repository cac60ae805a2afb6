# Return loss bench: the 1 GHz point left out of the window

The first `rx_input` deck took the worst return loss with `meas ... min rl from=10meg to=1g` and printed 27.074 dB at typical, while the same run gave 27.051 dB at 1 GHz. The sweep's point at 1 GHz is written a hair above 1e9 Hz, so it fell outside the window and the worst value came from 997 MHz. The deck now sweeps to 1.2 GHz, reads the value at exactly 1 GHz by interpolation, and reports the lower of that and the windowed minimum. A sweep that stops short of 1 GHz makes that read fail, which voids the run.
