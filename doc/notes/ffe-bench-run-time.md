# ffe bench: run time with the extracted tap cells

The `ffe` bench took about 23 minutes a corner in CI once the tap cells were extracted, while its two locked rows read only the boost and the tap spacing.

## Where the time went

The deck of commit 9ff4045 took 22 min 59 s at slow (`signoff sim signoff/ffe_taps.toml ffe --corner slow`, extracted tap cells), 22 min 44 s of it in ngspice. We ran the same deck by hand with the analysis time printed after every analysis, and the 1,171 s of analysis split as follows.

| Part | Analyses | Analysis time |
|---|---|---|
| Spacing search | 16 AC | 184 s |
| Boost, section gains, bandwidth, r, summing CM | 3 AC, 4 op | 69 s |
| Weight over code | 36 AC | 519 s |
| Range sweeps on the second tap block | 15 DC | 350 s |
| Full-scale currents | 3 op | 48 s |

Nearly all of it was operating points. Every `ac`, `dc` and `op` after an `alter` starts a fresh operating point, and 76 of the 77 fell back on gmin stepping, about 620 Newton iterations each. Device evaluation is about 85 % of an iteration. The AC points themselves cost little, and 79 of them took 0.9 s in a profile of the new deck. The second tap block, which only the range sweeps use, adds about 2,470 equations to every operating point. One operating point at the boost codes took 16.8 s with it and 9.6 s without it, both with gmin stepping.

Newton starts every node of the extracted tap cells at 0 V, and hints on the outputs of the three sign inverters (`pos`) alone let the operating point at the boost codes converge directly. We take it that the switches driven by `pos` start off, and the nodes behind them float on the 1e12 ohm shunt until Newton has turned them on.

## What was changed

- `benches/ffe.sp` now runs only the spacing search (16 AC runs of three points) and one AC run of four points for the boost, and prints `spacing_code`, `spacing_ps` and `boost_db`. The tap codes are set in the netlist, the second tap block is gone, and the boost is read from the sweep's end points.
- The bench keeps its hints and adds one on each sign inverter's output, at its value for the boost codes.
- Every other figure moved unchanged to `benches/ffe_sweeps.sp`, with the second tap block. Its bench entry is in `benches/design.toml`, outside the sign-off, and `make ffe-sweeps` runs it at every corner into `doc/runs/ffe_sweeps.txt`. At slow it printed every figure of the old deck to the last digit.

## Times after

The new deck was run on commit 4dae700 by `signoff sim CONFIGURATION ffe --corner CORNER --out build/...`, with the tap cells extracted and two runs at a time. The iterations were counted in hand reruns of the same decks.

| Configuration | Corner | Wall time | ngspice | Newton iterations an operating point | Spacing code, spacing | Boost |
|---|---|---|---|---|---|---|
| `signoff/ffe_taps.toml` | typical | 43 s | 26 s | 42 | 4, 501.59 ps | 21.70 dB |
| `signoff/ffe_taps.toml` | slow | 65 s | 46 s | 92 | 1, 504.79 ps | 12.83 dB |
| `signoff/ffe_taps.toml` | fast | 59 s | 41 s | 83 | 7, 495.42 ps | 25.85 dB |
| `signoff/mekar.toml` | slow | 59 s | 41 s | 92 | 1, 504.79 ps | 12.83 dB |

The rest of each wall time is signoff's own extraction and LVS of the tap cells, about 18 s. The old deck gave 12.8326 dB and 504.791 ps at slow, the new one 12.8325 dB and 504.791 ps. `make ffe-sweeps` took 1,269 s at typical and 1,471 s at slow side by side, then 654 s at fast.

## Caveats

The hint's effect does not vary smoothly with its value. At slow, 1.14 V gave 55 iterations, 1.2 V gave 92 and 1.0 V gave 68, while 1.1 V and 0.9 V fell back on gmin stepping. The 1.2 V in the deck was checked at the three locked corners only. A fallback costs time, not accuracy.

On the schematic the hints do not help, because there Newton is held by the floating nodes inside the groups (tail, source, switch and mid nodes, about 330 of them). At slow all 17 operating points still use gmin stepping, and the bench takes 161 s (`signoff sim signoff/mekar.toml ffe --corner slow --schematic`, 16.80 dB, 503.08 ps at code 3).
