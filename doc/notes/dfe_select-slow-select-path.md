# dfe_select: slow path from slicer to latch output

The first cut of `dfe_select` was an AOI22 mux selected by the other phase's decision, a transmission-gate latch and an output inverter, all near minimum width. In the backend testbench at typical the latch output settled 220 to 250 ps after the slicer output (450 ps after the clock edge), so the demux sampled `d_even` before it settled and 19 of 110 output bits were wrong.

The cause is the kit's gate delay. A minimum inverter driving 5 fF takes about 60 ps at typical, and the path had three stages, each slowed by the next stage's input and by the select inverter and mux hanging on `d_even`. Upsizing the mux and latch gained only about 20 ps.

We folded the mux into the latch. Each slicer output drives its own clocked inverter onto the storage node, and the clock of each is gated by the select (NAND and inverter), so the data path is two stages: the clocked inverter and the output driver. The enable devices are wider than the data devices to keep the slicer's load small, and the select drives one minimum inverter. The slicer-to-output delay is now 126 ps at slow in the backend testbench. Because the select only acts together with the clock, a change of the other phase's output after this phase's clock has fallen cannot reach the storage node. The other phase's output moves at the earliest 124 ps after its own clock edge at fast, and the testbench at fast shows no error with clk and clkb skewed by 100 ps either way.
