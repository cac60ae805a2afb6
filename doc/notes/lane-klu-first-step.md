# Lane: KLU stops the transient at its first step

With the redrawn tap cells and the amplifiers in the slice, the lane bench at typical (`signoff sim signoff/mekar.toml lane --corner typical` on commit ee5ab78) stopped at once: "Timestep too small; time = 1.2207e-17 ... trouble with node v.xslice.vi_select#branch". The same deck cut to 1 ns ran with ngspice's default solver and stopped the same way with `.option klu`, so the operating point and the netlist were sound and the sparse solver was the cause.

The lane deck no longer sets KLU. Release five had taken KLU into the lane for about 6 % of its run time, which is now given back. The fit's decks and the block benches keep KLU, since they ran through with it.
