# Slice: the amplifier's offset DAC moved the slicer input the wrong way

The first fit with `slicer_amp` in the slice stopped in the model's amplifier keys. With the input shorted, the amplifier's output rose by 3.6 mV for each step of its offset code at typical, where the key asks for a fall. The cell raises `out_p - out_n` for a positive code (its own bench says so), while the logic and the model take a positive code to lower the slicer input, as a higher threshold does. Its search would then walk away from the offset it should cancel.

Both amplifiers are now wired crossed at both ports in `spice/slice.sp`: `in_p` on `sum_n`, `in_n` on `sum_p`, `out_p` on the slicers' `se_n` (or `so_n`) and `out_n` on `se_p`. The signal keeps its sign and the DAC's is reversed, with no device added. Every deck that holds an amplifier wires it through `decks.amp_instance`, and a unit test holds that wiring equal to the slice's. The fit then gave a fall of 3.80 mV a code at the output, 1.82 mV at the amplifier's input. Should the cell's DAC change sign, the fit stops again in the same check.
