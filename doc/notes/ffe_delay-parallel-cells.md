# ffe_delay: section noise kept the budget open after the buffer's gain

With the buffer at unit gain (attempt 2), the front end still put 1.06 mV rms at the summing node at typical against an allowance of 0.76 mV. The delay sections and the taps behind them carry most of that noise.

Each stage of a section is now two cells in parallel (gain-early attempt 3). The stage sees half the load resistance and twice the transconductance and capacitance, so its gain, delay and trim steps stay as they were while the noise power it adds at its output halves. The sections draw twice their current, about 7.9 mA more.

| Corner | `frontend_noise_mv` | `allowance_mv` | `slicer_noise_mv` | `noise_ratio` | with attempt 1's slicer |
|---|---|---|---|---|---|
| typical | 0.86 | 0.75 | 0.80 | 1.57 | 1.28 |
| slow | 0.82 | 0.60 | 0.90 | 2.04 | 1.57 |
| fast | 0.82 | 0.76 | 0.77 | 1.47 | 1.20 |

These are at the codes of `lane/codes.json`, whose spacing codes are release one's. At the spacing codes that the `ffe` bench now trims to, the ratios are 1.61, 2.10 and 1.50 (`doc/noise.md`).

With attempts 2 and 3 in place the `ffe` bench meets `ffe_boost` (25.8, 16.7 and 29.7 dB at typical, slow and fast) and `tap_spacing` (498, 503 and 500 ps at codes 6, 3 and 10), `rx_input` meets `return_loss` (23.6, 21.9 and 22.8 dB), and the slicer is release one's, whose rows these cells do not touch. The transistor lane carries PRBS7 with no errors over 152 bits at typical (197 mV inner eye, 14.0 pJ/bit) and at slow (168 mV, 12.6 pJ/bit), with the codes described in the codes note. At fast the lane stopped on a timestep error (`doc/notes/lane-fast-esd-timestep.md`).

The budget still does not close. Halving the sections' noise power took the front end from 1.06 to 0.86 mV, so the taps, and the first section's noise that they amplify, are now the larger part of the front end's noise, and the slicer's 0.8 mV is as large as the front end's. Both changes are kept because they lower the ratio at every corner and keep the rows above.
