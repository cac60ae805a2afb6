# Model: the slicer's resolve time costs the slow margin

With the resolve time in the model, the `model` bench at slow (`signoff sim signoff/mekar.toml model --corner slow` on the working tree of this change) gave a margin of 0.33 UI on the 16 dB channel and 0.24 UI on the 19 dB channel, against 0.36 and 0.33 UI in the CI run on commit a6c89ca. Typical kept its margin (0.44 UI, 19 dB 0.31 against 0.34 UI).

The cause is the slicer at slow. A 20 mV input reaches the selection latch's output 439 ps after the clock on a falling decision, and the demux captures nothing later than 488 ps, so with a tau of 57 ps every input below 8.5 mV decides too late and the latch passes on the slicer's old decision. At typical and fast the dead band is 14 uV and far below 1 nV. Evaluated on the slow bench's own parameters and codes (-11, 54, -18, h1 9), the 16 dB margin is 0.40 UI without the dead band, 0.38 UI without the front end's curves and 0.44 UI with neither, so the dead band costs about 0.07 UI and the compression about 0.05 UI. On the 19 dB channel the dead band costs 0.10 UI (0.34 without it).

The margin row (0.2 UI) still holds at slow. The block behind it is already on the pending list: the slicer's NAND latch waits for the losing output to recover before q falls (314 ps for 20 mV at slow in the slicer bench, against a budget of 250 ps). A faster falling edge of q, or a demux that samples `d_even` later, would close the dead band; neither circuit was changed here. We did not rerun the model bench at fast.
