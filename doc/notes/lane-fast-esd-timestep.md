# lane: the fast corner stopped on the pad's ESD diode

With the gain-early buffer and delay sections (attempts 2 and 3), the transistor lane at fast stopped 16.4 ns into its transient with a timestep too small, and ngspice named the ESD diode of `rx_term` at `pad_p`. The codes run of the post tap alone at typical had stopped on the same diode, at its operating point. The lane at typical and at slow ran to the end with no errors, and release one's lane ran at all three corners.

We have not found the cause, and no fix has been tried. The buffer's input devices and the pads are unchanged, so the larger degeneration capacitor and the lower degeneration resistance of `ffe_buf` are the first place to look, since they change what the pads see through the pair's gate capacitance.
