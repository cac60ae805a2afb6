# Model: the front end's compression, and how far static curves carry it

The model's eye stood 13.6, 8.2 and 17.9 % above the transistor lane's at typical, slow and fast (CI run on a6c89ca), with each tap compressing through its own curve alone. We looked for the cause on that run's lane folders before building anything. At typical the lane's summing node, sampled at every compared bit, was 0.923 times the model's with 3.1 mV rms left over, and a fit of one scale per tap gave 0.90, 0.90 and 0.82 for the pre, main and post taps. An AC run of the FFE at the trained codes (-10, 45, -14, spacing 0) gave a DC gain of 0.409 against 0.412 from the weights and the lone taps at +63, so the taps do add up linearly in small signal.

A transient of the front end alone (termination, bias, the FFE with the extracted tap cells and the slicers as 60 fF) on the 16 dB channel at typical's trained codes, 80 bits of PRBS7, came within 1.7 mV rms of the lane's summing node (2 % above it). A copy at 1/40 of the transmitter's swing gave every node's linear signal. Against it the buffer's output was 0.995 of linear, the first section's 0.91 (0.97 below 50 mV, 0.87 at 200 to 300 mV) and the second section's 0.86 (0.94 to 0.82). The small copy itself was 0.973 times the model's linear pulses, so 2.7 % of the difference is linear and not compression. These runs were made by hand on the working tree and are not in the project.

On that transient the model's eye was 11.4 % high with the tap curves alone. We then tried ways of putting the node compression in, each fed the same fitted node curves:

| How the node's compression enters | Eye against the transient | rms bit by bit |
|---|---|---|
| none (tap curves only) | +11.4 % | 5.5 mV |
| node curve on y_j / G_j (the model now) | +4.1 % | 5.6 mV |
| the curve's ratio at the node's own linear signal 0 to 250 ps earlier, on y_j | +8.8 to +0.8 % | 7.2 to 5.1 mV |
| the node's measured ratio 100 to 150 ps earlier, on y_j | +3.1 to +2.1 % | 5.1 to 4.7 mV |

Even the node's true compression, carried through the tap as a ratio, leaves about 5 mV rms, because the summing node filters the compressed waveform and a ratio at one instant cannot follow that. The best three static node curves fitted to the lane's own samples left 5.7 mV rms. We kept the simplest form, which needs no new pulse tables and works the same way in the AMI library's waveform. A better fit bit by bit would need each node's pulse and a filter after the curve, which the pattern enumeration of the bathtub cannot afford.
