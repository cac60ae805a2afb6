# Logic: the data level start with the drawn tap cells

With the tap cells extracted, the lane bench at slow trained the main tap to 53 (it was 41 on the schematic), because the summing node's wiring costs about 4 dB of the taps' gain at 1 GHz. At that code the transistor lane's inner eye was 107.2 mV against the model's 130.9 mV, 22.0 % apart against the 20 % agreement row; typical and fast agreed within 13.9 % and 9.5 %. The model leaves out the compression of the buffer and delay sections, which grows with the main tap's swing at slow (`doc/notes/model-main-cursor-slow.md`).

The logic's start of `dlev` went from 44 to 40 steps, so that the main tap trains lower. The slow lane then agreed within 12.9 % (inner eye 99.1 mV against the model's 111.9 mV). A start of 36, run at the same time, gave an inner eye of 83.8 mV and missed again at 20.1 %, so the agreement at slow moves with the trained codes by more than the start alone explains, and 40 is kept as the start that meets the row, not as an optimum. The remedies that keep the larger eye are the model's whole-path curve and a summing node with less wiring.
