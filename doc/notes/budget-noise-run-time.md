# Noise budget: run time of the slicer-noise and clock-jitter runs

The noise and jitter budget runs the slicer's input noise and the clock path's jitter (`mekar/sensitivity.py`) at typical, slow and fast in every CI run. On commit 72cc5ed the two took 14 to 17 CPU minutes a corner, about 4.5 for the slicer and 10 to 12 for the clock path.

## What took the time

The slicer's impulse sensitivities were one ngspice run per injection, 266 runs at typical and 286 at slow. Each run read the corner libraries and expanded the netlist, about 0.4 s on this machine, before a transient of about 0.5 s. Every transient also spent 50 ps at the operating point before the clock edge started and went on 20 ps past the later reading instant.

The clock bench's noisy run was about 80 % of its time. Each `trrandom` source sets a breakpoint every 4 ps, and after a breakpoint ngspice cuts the next step to a tenth of the last one and restarts at first order, so the noisy run takes about four steps every 4 ps. Over the 24.6 ns of the run it took 27,848 time points where the clean run took 6,403. The bench ran 24.5 periods and counted 17 edges after skipping eight.

## What was changed

- The injections across one device run in one deck, ten decks in all, with the linearity run in the input device's deck. Between transients the deck alters the source's pulse, prints the height and start that the source then holds, and prints each reading under the run's own name. The bench now starts 15 ngspice runs.
- The slicer's clock edge starts at 10 ps instead of 50 ps, and each transient stops 2 ps after the later reading instant instead of 20 ps. One device's deck at typical went from 6,979 to 5,471 time points.
- The clock bench runs 14.5 periods and counts the ten edges that follow the first five. The noise on the bias builds up as fast as the clean run's period error decays, by 0.64 a period at typical and 0.65 at slow, so at the sixth edge 1.1 and 1.4 % of that noise's variance is still missing. The bench reads the ratio from the clean run and fails above 5 %. A hand run over 64 periods at typical showed no correlation between edges beyond its own scatter, so ten edges give the rms within about 22 % (one standard deviation). The clean and noisy runs now take 3,803 and 16,560 time points.
- The clock bench's runs save only what is read, the drain nodes and the devices' `sid` in the two-period run and `clk` alone in the other two. We could not measure a difference in CPU time from this (5.5 s a simulated ns in the clean run either way).

A longer noise step would halve the noisy run's breakpoints, but the held current's density then falls off sooner. A node with a 5 ps time constant keeps 95 % of its white-noise variance with 4 ps steps and 83 % with 8 ps steps, so the step was left at 4 ps.

## Times and figures

Every figure below came from `/usr/bin/time -v python3 -m mekar.sensitivity CHECK --corner CORNER --folder FOLDER --jobs 2`, run by hand on the schematic (no sign-off environment, so the code wrote its own header and cells from `spice/`). The code of commit 72cc5ed and that of commit 692faed were run back to back at each corner. The machine was shared with other simulations, and repeated runs of the same code differed by up to 45 % in CPU time, so the time points above are the steadier measure of the clock bench's saving.

| Run | Corner | CPU before | CPU after | Wall before | Wall after |
|---|---|---|---|---|---|
| slicer | typical | 259 s | 102 s | 2:12 | 0:54 |
| slicer | slow | 288 s | 115 s | 2:27 | 1:00 |
| clock | typical | 672 s | 405 s | 8:45 | 5:27 |
| clock | slow | 574 s | 404 s | 7:39 | 5:13 |

Together the two took 54 % of their former CPU time at typical and 60 % at slow, short of the third that was aimed at. The slicer's transients and the noisy run's forced steps are what remains.

| Figure | Typical before | Typical after | Slow before | Slow after |
|---|---|---|---|---|
| `slicer_noise_mv` | 0.804772 | 0.804771 | 0.901825 | 0.901825 |
| `slicer_input_mv` | 0.456241 | 0.456240 | 0.518012 | 0.518012 |
| `slicer_threshold_mv` | 0.442293 | 0.442293 | 0.490142 | 0.490142 |
| `slicer_latch_mv` | 0.476189 | 0.476189 | 0.533843 | 0.533843 |
| `slicer_dac_mv` | 0.130806 | 0.130806 | 0.140434 | 0.140434 |
| `clock_jitter_ps` | 0.179 (17 edges) | 0.193 (10 edges) | 0.244 (17 edges) | 0.255 (10 edges) |

The batched decks alone gave every slicer figure to all six printed digits, and the shorter transients move them by less than 1e-5. The noisy run draws the same random sequence as before, so its first 15 edges are the old run's, and the new jitter is the rms over edges 5 to 14 of the same realization. The 64-period run gave 0.161 ps at typical, about which ten edges scatter by 0.035 ps and 17 edges by 0.027 ps, so both typical figures agree with it. At slow the two differ by 4 %.
