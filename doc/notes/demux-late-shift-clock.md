# demux: shift registers sampled too early for a slow slicer

With the shift registers clocked directly by `clk` and `clkb`, the backend testbench at slow passed with the emulated slicer at 280 ps but gave 16 bit errors at 330 ps (455 ps from the clock edge to a settled `d_even`). The selection latch still captured the right bit, because its gated clock closes a gate delay after the clock edge, but the first shift flop sampled `d_even` at the clock edge itself, before it settled.

The shift registers now run on `clk` and `clkb` delayed by two inverters (about 40 ps at fast and 80 ps at slow). The selection outputs hold at least 120 ps after the next opening edge, so hold is not at risk. The testbench at slow now passes with the slicer at 330 ps (455 ps to a settled output) and shows 5 bit errors at 370 ps (495 ps), so the pair holds 55 ps or more beyond the 400 ps budget.
