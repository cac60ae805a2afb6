# ffe bench: the linear range of the fake cells came out 0.9 % high

The first linear-range sweep of the ffe bench took the small-signal slope from DC points 2 mV apart at the source and ran at ngspice's default reltol of 1e-3. On the fake cells of the bench's tests, whose main tap is a tanh with a closed-form 1 dB point, it printed 485.6 mV against 481.4 mV. The sweep points themselves were off, because the default reltol leaves each summing-node leg with up to about 1 mV of convergence error near the 1 dB point, and the fake's behavioural sources converge slowly enough to keep it. On the extracted tap cells at typical the same deck printed 180.35 mV.

The slope now comes from an AC run at 1 Hz on the zero-input operating point, and the sweep runs at a reltol of 1e-4. The fakes then land within 0.3 mV of the closed form, and the extracted typical figure moved to 180.24 mV (180.03 mV once the sweep was narrowed to +-1.2 V at the source in 60 mV steps). The 1 dB point is interpolated on the ratio of the output to the small-signal line rather than on the output, since the ratio is the smoother of the two.

A first try with the DC slope and reltol 1e-5 added about 9 s of one core to a typical run of the extracted cells. The AC slope with reltol 1e-4 on the sweep alone adds about 6 s, most of it the 41 sweep points (runs by hand on the netlist of `signoff sim signoff/mekar.toml ffe --corner typical`, commit 3cf16a6 with the deck changed).
