# ffe_buf: DC gain of 0.5 halved the noise allowance

With the buffer at a DC gain of 0.5, 1 mV rms of white noise at the pads gave only 0.48 mV rms at the summing node at typical, while the front end itself put 1.05 mV there. Most of that noise comes from the delay sections and the taps, behind the buffer, so the buffer's low gain shrank the allowance without shrinking the noise.

We cut the degeneration string from seven units to three and a half (gain-early attempt 2) and doubled the zero capacitor to 440 fF, so that the zero stays where it was. The tail currents and loads are unchanged, so the output common mode does not move. The `ffe` bench reads a buffer DC gain of -2.4 dB (0.76) at typical where it read -6.5 dB, and the pad-to-summing-node gain at 1 GHz with the main tap at full code rises from -3.2 to +0.1 dB.

| Corner | `frontend_noise_mv` | `allowance_mv` | `noise_ratio` | with attempt 1's slicer | release one |
|---|---|---|---|---|---|
| typical | 1.06 | 0.76 | 1.76 | 1.51 | 2.74 |
| slow | 1.00 | 0.60 | 2.24 | 1.82 | 3.23 |
| fast | 1.01 | 0.77 | 1.66 | 1.43 | 2.66 |

The front end's own noise hardly moved, so the ratio fell by the allowance's gain alone, and the budget does not close. The change is kept together with attempt 3, and the rows of the `ffe`, `rx_input` and slicer benches and the lane were run with both in place, not with this change alone. The larger low-frequency swing into the first delay section has not been checked against its 1 dB compression point.
