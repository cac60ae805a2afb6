# slicer: input noise twice the scratch estimate

The `slicer_noise` bench gave 0.81 mV rms of input noise for one slicer at typical, where a scratch estimate of the input pair alone had given 0.38 mV. The input pair, the threshold pair and the latch each gave about 0.45 mV and the threshold ladders 0.13 mV. The x nodes reached mid-rail 34 ps after the clock's crossing, so the pairs integrated little charge before the latch took over, and the latch's own noise was divided by a small integration gain.

We added 50 fF of cap_cmim from each x node to ground (gain-early attempt 1). The integration window grew to 79 ps and each of the three parts fell to about 0.23 mV. A 25 fF step on the way gave 0.51 mV at typical. The slicer's input capacitance does not change, so the summing node and the `ffe` bench are untouched. The clock-to-sample latency in the lane grew from 175 to 207 ps at typical.

| Corner | `slicer_noise_mv` before | after | `noise_ratio` before | after |
|---|---|---|---|---|
| typical | 0.81 | 0.42 | 2.75 | 2.34 |
| slow | | | | |
| fast | | | | |

The ratios are with the release-one front end at the codes in `lane/codes.json`. The slicer rows hold at all three corners after the change (residual offset at most 1.03 mV, trim range at least 219 mV, 20 samples). The transistor lane at typical carries PRBS7 with no errors over 152 bits, with a 150 mV inner eye, at 9.7 pJ/bit against 9.3 before. The lane was not run at slow or fast, so the energy there is not known. The attempt does not close the budget on its own, because the front end alone is more than twice its allowance. It is kept.
