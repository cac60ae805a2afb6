# ffe bench: the linear range of the fake cells came out 0.9 % high

The first linear-range sweep of the ffe bench took the small-signal slope from DC points 2 mV apart at the source and ran at ngspice's default reltol of 1e-3. On the fake cells of the bench's tests, whose main tap is a tanh with a closed-form 1 dB point, it printed 485.6 mV against 481.4 mV. The sweep points themselves were off, because the default reltol leaves each summing-node leg with up to about 1 mV of convergence error near the 1 dB point, and the fake's behavioural sources converge slowly enough to keep it. On the extracted tap cells at typical the same deck printed 180.35 mV.

The slope now comes from an AC run at 1 Hz on the zero-input operating point, and the sweep runs at a reltol of 1e-4. The fakes then land within 0.15 mV of the closed form, and the extracted typical figure moved to 180.24 mV (180.03 mV once the sweep was narrowed to +-1.2 V at the source in 60 mV steps). The 1 dB point is interpolated on the ratio of the output to the small-signal line rather than on the output, since the ratio is the smoother of the two.

A first try with the DC slope and reltol 1e-5 added about 9 s of one core to a typical run of the extracted cells. A slope from the four sweep points nearest zero with the cubic term cancelled, (8 D1 - D2) / 12 h, would save the AC run's operating point, which takes about 4 s at slow, but on the fakes it landed 0.6 to 1.1 % low at reltol 1e-4, so the AC run stays (runs by hand on the netlists of `signoff sim signoff/mekar.toml ffe`, commit 3cf16a6 with the deck changed).

The bench took 49, 63 and 66 s at typical, slow and fast before (`signoff sim signoff/mekar.toml ffe --corner CORNER` on 3cf16a6) and 47, 80 and 78 s after (`make ffe-linear-range` on 52d6e53), with other work sharing the machine. Two runs of each deck by hand at slow took 42 and 55 s before and 56 and 63 s after, so the sweep adds about 10 s a corner, and single runs vary by as much.
