# Code derivation: too few samples for the cursor fit

The first fit solved for 60 cursors from the bit's start, to cover the channel's latency of about 28 UI, and a 160-bit run left only 100 samples, fewer than the unknowns.

Fix: the latency is found first by correlating the main tap's response with the bits sent, and only a window of 24 cursors from four UI before the main cursor is fitted.
