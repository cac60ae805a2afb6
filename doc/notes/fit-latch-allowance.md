# fit: the selection latch's allowance depended on the edge that drove it

The first allowance run fed the selection latch's +h1 input from the latch's own output driver, an edge 20 ps later in every pair of frames, and took the allowance at that input's crossing of half the supply, to compare it with the slicer's q. It held the whole demux as the capture. In one run with the resolve slicer, 54 ns took more than 3 CPU minutes at typical before it was stopped, and on its own the sweep of 46 frames took 38 CPU s.

Two things were wrong with it. The demux's divider, strobes and second to fourth flops play no part in when the first flop samples `d_even`, so the run now holds only the first even flop on its own shift clock (the demux's two inverters behind `clkb`), with the rest of the demux's clock load as a wire's 18 fF, as the latency run has it. Thirty frames with a 20 ps limit on the time step now take 15 to 17 s, and the 10 ps limit moved no frame's crossing by more than 2 ps. The second fault was the reference point. At slow the driver's rising edges were still captured at 406 ps after the clock, but a slicer whose q rose at 397 ps (5 mV at its input) was missed, because the latch's clocked inverter switches later on the slicer's slower edge. Falling edges agreed within the sweep's step.

Both runs now take their times at the latch's output, `d_even`, which is driven by the latch's own inverter whatever drives its input. The resolve time is then the slicer's clock to the latch's output, and the allowance the latest such crossing that the flop still captures. At slow the resolve run's flop missed exactly the two 5 mV decisions, whose outputs crossed at 545 and 522 ps against allowances of 544 ps (rising) and 488 ps (falling). A latch input that arrives after the latch has closed never reaches its output, which at typical and fast is what limits the sweep, so the first miss is then counted half a step after the last capture. These runs were made by hand on the working tree, with the extracted tap cells' netlist of a fit bench run at typical and the corner's own models.
