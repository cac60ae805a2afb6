# codes: the post tap's lone run found no operating point

After the gain-early changes to `ffe_buf` and `ffe_delay`, `python3 -m mekar.codes typical --spacing 6` stopped in its third run, the post tap alone at full code with the other taps at zero. ngspice could not find the transient's initial operating point and named the ESD diode of `rx_term` at `pad_p`. The runs of the pre and main taps alone, and the whole lane at the trained weights, converged with the same cells.

We have not found the cause. The lane at typical was run instead with the typical codes of `lane/codes.json` at spacing code 6 (the `ffe` bench's trim), with h1 and the data level scaled by the 3.3 dB rise of the pad-to-summing-node gain at 1 GHz (16 and 69 in place of 11 and 47). The codes file itself has not been rederived and still holds release one's spacing codes (4, 1 and 8 where the `ffe` bench now trims to 6, 3 and 10).
