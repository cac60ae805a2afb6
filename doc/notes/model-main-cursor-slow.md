# Model: main cursor above the transistors' at slow

On release one's buffer and sections with the mirror tap cells, the lane bench at slow (trained main tap 58) gave a transistor inner eye of 110 mV against the model's 145 mV, 31.6 % apart against the 20 % row. The fitted main cursor at the sampling instant was 71 mV on transistors and 91 mV in the model, and at typical the two were 11 % apart. The model carries each tap's large-signal curve, measured with the tap's input driven directly, but not the compression of the buffer and delay sections that feed it, and the gap grows at slow where the sections' tails sit near triode. This cause was not isolated by a separate run.

With the gain-early buffer and sections and `dlev` starting at 44, the main tap trains to about 41 and the slow lane agrees within 16.6 % (eye 120 mV against 140 mV). The logic keeps that start. A fit of the whole path's large-signal curve, from the pads, is the fix we would try next.
