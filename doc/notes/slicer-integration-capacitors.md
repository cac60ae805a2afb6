# slicer: input noise twice the scratch estimate

The `slicer_noise` bench gave 0.81 mV rms of input noise for one slicer at typical, where a scratch estimate of the input pair alone had given 0.38 mV. The input pair, the threshold pair and the latch each gave about 0.45 mV and the threshold ladders 0.13 mV. The x nodes reached mid-rail 34 ps after the clock's crossing, so the pairs integrated little charge before the latch took over, and the latch's own noise was divided by a small integration gain.

We added 50 fF of cap_cmim from each x node to ground (gain-early attempt 1). The integration window grew to 79 ps and each of the three parts fell to about 0.23 mV. A 25 fF step on the way gave 0.51 mV at typical. The slicer's input capacitance does not change, so the summing node and the `ffe` bench are untouched. The clock-to-sample latency in the lane grew from 175 to 207 ps at typical, and at slow the integration lasts 111 ps.

| Corner | `slicer_noise_mv` | `frontend_noise_mv` | `allowance_mv` | `noise_ratio` |
|---|---|---|---|---|
| typical | 0.42 | 1.05 | 0.48 | 2.34 |
| slow | 0.45 | 0.99 | 0.42 | 2.63 |
| fast | 0.41 | 1.01 | 0.48 | 2.28 |

The front-end figures are release one's, at the codes in `lane/codes.json`. Before the change the ratio was 2.74 at typical. The slicer was not run at slow or fast before the change, and the 0.81 mV above came from the bench's first version, which read the decision 180 ps after the clock's crossing. The slicer rows hold at all three corners after the change (residual offset at most 1.03 mV, trim range at least 219 mV, 20 samples). The transistor lane at typical carries PRBS7 with no errors over 152 bits, with a 150 mV inner eye, at 9.7 pJ/bit against about 9.3 pJ/bit for release one. The attempt does not close the budget on its own, because the front end alone is more than twice its allowance.

It is not kept. With the attempts on the FFE in place, the lane at slow stopped in its clock-latency search: the even phase's slicers no longer gave a 1 for a 20 mV step 50 ps before the instant that the coarse pass had found, so the decision against step time was not clean. The same search with release one's slicer finds 257 and 269 ps. We think the 111 ps integration at slow makes the slicer a wide-aperture sampler, so that the latch-state hysteresis decides marginal steps. This was not checked further. Smaller capacitors, or a slicer whose integration window is set by a current that tracks the corner, are left for a later attempt.
