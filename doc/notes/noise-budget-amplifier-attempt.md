# Noise budget: the fourth attempt, an amplifier per phase and a summing node without dummy current

Three gain-early attempts of releases one and two are the notes on the slicer's integration capacitors, the buffer at unit gain and the parallel delay cells. This release tried the plan's next step: an amplifier of gain 2.07 to 2.13 between the summing node and each phase's slicers (`spice/slicer_amp.sp`), and tap cells whose sign is set by swapping their inputs, with no twin legs and no dummy pair, so the summing load's sources carry only what the weights need.

The `budget` bench of the CI run on commit 2c3f174 (tap cells extracted) gave a noise ratio of 1.41, 1.82 and 1.19 at typical, slow and fast, against 1.80, 2.40 and 1.64 at release five. At the summing node the parts are:

| Part | Typical | Slow | Fast |
|---|---|---|---|
| Front end, `.noise` at the trained weights | 0.568 mV | 0.566 mV | 0.609 mV |
| Amplifier, referred to its input | 0.147 mV | 0.171 mV | 0.127 mV |
| Slicer over G | 0.388 mV | 0.441 mV | 0.361 mV |
| Total | 0.704 mV | 0.737 mV | 0.719 mV |
| Allowance, 1 mV at the pads through the front end | 0.499 mV | 0.405 mV | 0.603 mV |

The amplifier did what the plan asked of it: the slicer's share fell by its gain, and its own noise is a small part. What is left is the front end. On its own it is 1.14, 1.40 and 1.01 times the allowance, so no change behind the summing node can close the budget. The tap cells' input-swap pass gates add about 0.3 mV of it (`doc/notes/ffe_taps-pass-gate-noise.md`), the fingers and the summing load about 0.25 mV each, and the delay sections the rest. The slicer's threshold pair, still equal to its input pair, is 0.44 mV of its 0.80 mV, so the revised threshold circuit would take the slicer's part to about 0.3 mV and the ratio to about 1.3 at typical. The row stays unmet with 1.41, 1.82 and 1.19 as its best figures.
