# Logic bench: one mismatch seed rails the even amplifier at the second calibration

The first `make logic-bench` with the amplifier search, on copies of the committed 16 dB files with `amp_gain` 2.5, `amp_dac_lsb_v` 1.6 mV and `amp_offset_sigma_v` 4 mV added, failed the `mismatch` case at seed 1. The first calibration passed, and the second, at the trained weights (-7, 63, -19), ended in code 9 with the even amplifier's code at 31 and only bit 6 of `rail` set.

The cause is the DAC's range, not the search. The even error slicer reaches half ones where the code times the step equals the offset at the amplifier's input plus the error slicer's own offset over G. For seed 1 the model gives 42.8 mV at the input (the FFE's offset at the trained weights and the amplifier's own) and 20.5 mV of the error slicer's own at its input, so the code needs 42.8 + 20.5 / 2.5 = 51.0 mV, more than the 31 x 1.6 = 49.6 mV that the DAC reaches. At the start weights the same seed needs 44.5 mV, which is why the first calibration passed. The other 19 seeds need at most 46.5 mV at the input.

The same binary with a 2.0 mV step (a range of 62 mV) passed all 20 seeds with amplifier codes from -10 to 26 and a worst residual of 3.8 mV, so the logic finds the code wherever the DAC can reach it. The step of 1.6 mV is the target that this release started from, and the amplifier's range must cover the FFE's worst offset at the trained weights, its own offset and the error slicer's own offset divided by G, since the search cancels all three together. The failure stays in the bench's results until the amplifier's bench gives the step and the model's keys are fitted from it.

With the parameters fitted from the amplifier itself (step 1.82 mV, range 56.5 mV at typical) the same seed railed again, now at the first calibration, because the tap cells of release six carry more of the FFE's offset at the start weights, where the main tap sits at full code: 49.2 mV at the amplifier's input. Each DAC step is now three eighths of the bias unit current instead of a quarter, 2.77 mV at typical with 85.8 mV of range (`make slicer-amp` on commit ee5ab78), and the pair's tail is shortened by the same current, so the pair runs as before at code 0. The bench then locked all 20 seeds with amplifier codes from -5 to 16 (`make logic-bench` on commit a5c0a3d). The price is a gain that falls further at the DAC's ends (1.62 at code 31 against 2.08 at code 0) and noise at code 31 over the amplifier's 0.2 mV budget, both on the pending list.
