# ffe_delay: section noise kept the budget open after the buffer's gain

With the buffer at unit gain (attempt 2) and the quieter slicer (attempt 1), the front end still put 1.06 mV rms at the summing node at typical against an allowance of 0.76 mV. The delay sections and the taps behind them carry most of that noise.

Each stage of a section is now two cells in parallel (gain-early attempt 3). The stage sees half the load resistance and twice the transconductance and capacitance, so its gain, delay and trim steps stay as they were while the noise power it adds at its output halves. The sections draw twice their current, about 7.9 mA more.

| Corner | `frontend_noise_mv` | `allowance_mv` | `slicer_noise_mv` | `noise_ratio` |
|---|---|---|---|---|
| typical | 0.86 | 0.75 | 0.42 | 1.28 |
| slow | | | 0.45 | |
| fast | | | | |

The budget still does not close. Halving the sections' noise power took the front end from 1.06 to 0.86 mV, which says the taps and the first section's noise that they amplify are now the larger part. The tap cells belong to `ffe_taps`, which is being redesigned separately.
