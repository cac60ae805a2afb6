# CI: past its own 120-minute limit

A `.ci/run` of commit 941e52b on a clean clone with an empty HOME took 128 minutes of wall time and 442 CPU minutes on 8 cores, past CI's 120-minute limit, and ended in SIGNOFF FAIL. The same code had passed in 72 minutes a run earlier, so CI sat at the edge of its benches' time-outs. About 5 minutes went to the build and unit tests, 24 to `signoff/ffe_taps.toml` (23 of them its one `ffe` row), 59 to the rows of `signoff/mekar.toml`, whose `lane` bench had not finished within its 30 minutes at any corner, and 43 to its faults, of which the clock-buffer fault's rerun of the `model` bench took 42.

## Causes

- Every operating point of the extracted tap cells fell back on gmin stepping, 9 to 17 s each, because Newton started the tap cells' sign inverters, their common-mode loop and the delay line at 0 V and needed about 620 iterations. The fit made 48 of them for its tap transfers (5 to 7 minutes), and the `ffe` bench 77 (23 minutes at slow, `doc/notes/ffe-bench-run-time.md`).
- The `ffe` bench measured everything the tap cells can show, in both configurations, where the rows read two figures.
- The `model` bench also ran the slicer's noise and the clock path's jitter, 14 to 17 CPU minutes a corner (`doc/notes/budget-noise-run-time.md`), and the clock-buffer fault reran all of it at every corner.
- The configurations ran one after the other, nothing set which benches started first, and the bench commands' own parallel runs came on top of the sign-off's jobs.
- The flow's detailed route took 20 minutes and 38 CPU minutes on 2 threads (`doc/notes/flow-run-time.md`).
- Each `model`, `lane` and fault run builds the logic's testbench under Verilator, 72 CPU s at -O2.

## What was changed

- Operating-point hints for the FFE in one place (`decks.ffe_hints`), on every deck that holds it: the summing nets, the common-mode loop, the line's outputs and each tap's sign inverter at the codes' sign bit. Decks of the FFE alone allow 500 Newton iterations. An operating point of the fit now takes about 1 s at typical. The 500 iterations first went into the lane's deck too, where the whole slice needs gmin stepping whatever the limit, so they only added about 15 s of failed iterations (a 15 ns trial of the typical lane took 1,409 operating-point iterations, 54 s); the lane keeps ngspice's default of 100.
- The fit runs one AC deck per tap (16 spacing codes each), three at a time, on every fourth point of the FFT grid from DC, interpolated in log magnitude and unwrapped phase (`doc/fit.md`). By hand (`signoff sim benches/design.toml fit --corner typical`, commit bfc2f8c, beside other runs) it took 1.7 minutes and 3.5 CPU minutes, where the fit of commit 9ff4045 took about 7 minutes of wall time inside a `model` run at typical.
- The `ffe` bench prints only the spacing and the boost. Its other figures moved to `benches/ffe_sweeps.sp` (`make ffe-sweeps`, `doc/runs/ffe_sweeps.txt`).
- The noise and jitter budget is the `budget` bench of its own, which fits and trains at its corner and then runs the noise and jitter. The `model` bench is the fit, the training and the margins, so the clock-buffer fault reruns only that. The slicer's injections run one deck a device, and the clock jitter runs 14.5 periods with a check that its bias has settled.
- Benches that print no locked figure left `signoff/mekar.toml` for `benches/design.toml`, which the make targets run through `signoff sim`. Both share the slice's cells through `benches/slice.toml`.
- Both configurations run side by side (`make signoff`, 7 jobs for the slice and 2 for the tap cells), and each bench's `minutes` puts the longest first.
- The unit tests, the tap cells' extraction and the IBIS sweeps run side by side before the sign-off.
- The flow keeps Metal2 for pin access in global routing, pads every cell by a site and routes on three threads (`doc/flow.md`).
- The logic's testbench is built at -O1, 52 CPU s.
- `.ci/run` prints its wall and CPU time and each configuration's wall time.

## Times before and after

Both runs are `.ci/run` on a clean clone beside a copy of shared, with an empty HOME and CI=true, on this 8-core machine. The bench times after come from the modification times of each run's files in the run's `build/signoff` folders.

| Part | Commit 941e52b | Commit a6c89ca |
|---|---|---|
| Whole run, wall | 128 min | 33 min 15 s |
| Whole run, CPU (user and system, every process waited for) | 442 min | 204.5 min |
| `signoff/ffe_taps.toml` | 24 min, one after the other | 4.0 min, beside the slice |
| `signoff/mekar.toml` | 102 min, spec in ERROR | 31.5 min, SIGNOFF OPEN (noise_budget) |
| `ffe` bench a corner | about 23 min | 0.6 to 2.2 min |
| `lane` bench a corner | not finished in 30 min | 22.3 to 25.0 min |
| `model` bench a corner | about 31 min | 3.5 to 4.9 min |
| `budget` bench a corner | in the `model` bench | 11.1 to 11.7 min |
| flow | 20 min | 9.1 min |
| faults | 43 min | 6.3 min |

The run is still over both aims, by 3.3 minutes and 4.5 CPU minutes, and the pending list says so. The transistor lane is now the longest run: 104.5 ns of the whole slice with the extracted tap cells takes about 15 CPU minutes of ngspice, 80 % of it in the devices' evaluation, and a lane bench takes about 20 CPU minutes with its fit and training. The faults start only once every row has run, and the sign-off starts its benches in the order of the locked rows, so the flow started 12 minutes in. Comparing fewer words in the lane (136 bits against 152 saves about 8 %) and KLU for its transient (about 6 % in a 15 ns trial) is what is left to try.

## Release five

Release five left the run about as long as release four's, 32 min 23 s and 209.7 CPU minutes against 33 min 15 s and 204.5. Each fit gained three transient runs for the model's compression and resolve time (about 45 to 60 s of one core each, twelve fits a run with the clock-buffer fault's three), the logic bench gained cases, and the `budget` bench ran whole again. Against that the lane compares 128 bits (15 words) in place of 152, its transient and the clock-jitter and slicer-noise decks factor with KLU (a 338 s clock-jitter run against 401 s with the same edges to 1e-20 s), the slicer, `ffe`, tap-cell and input benches factor with KLU (49 s a slicer sample against 59 s, 33 s an `ffe` run against 45 s, the same figures to the digit), and the benches' one-off logic builds are at -O0 (55 CPU s against 98 s, training 5 s against 1 s, the same codes). A lane bench alone at typical (`signoff sim signoff/mekar.toml lane --corner typical` on commit 34a72f1, the machine otherwise nearly idle) took 16.4 minutes and 18.8 CPU minutes, its transistor lane 13.0 minutes.

| Run | Commit | Wall | CPU | Verdict |
|---|---|---|---|---|
| 1 | 3258c90 | 37 min 22 s | 212.1 min | FAIL: the `budget` bench stopped at every corner on a module name hidden by a local variable, so its noise and jitter never ran |
| 2 | d2c331a | 43 min 54 s | 278.3 min | FAIL: the clock-buffer fault's `model` bench gave no value (`doc/notes/fault-clock-driver-model-bench.md`) |
| 3 | 320c157 | 31 min 29 s | 204.4 min | FAIL: the same fault stopped the fit at slow, where a 5 mV input never resolved within a period |
| 4 | 1ad7fb6 | 32 min 23 s | 209.7 min | exit 0: SIGNOFF PASS on `signoff/ffe_taps.toml`, SIGNOFF OPEN on `signoff/mekar.toml` (the noise ratio), faults 3 of 3 |

The CPU time grows with the load. Under the sign-off's 7 and 2 jobs, the fits' three ngspice runs and the budget's two, about 14 processes share the 8 cores, and the transistor lanes of run 2 took 20.3 to 24.5 minutes against 13.0 alone, with every other bench slowed the same way. An estimate from single runs of each bench puts their sum near 200 CPU minutes; the rest is the contention. The levers not yet pulled are the slicer bench's search plan (92 transients a sample, 20 samples, and 20 more in its fault), the clock-jitter run's 4 ps noise steps (8 ps gave 0.202 against 0.193 ps at typical in 240 s against 338 s, but the doc's account of the breakpoint offset would need redoing), fewer parallel jobs so that the load stays near the core count, and a fit shared by the benches of one corner, which the plan rules out today.

## Release six

The one run of release six, `.ci/run` on a clean clone of commit 2c3f174, exited 0 in 40 minutes 11 s and 213.3 CPU minutes, with `signoff/mekar.toml` taking 2,290 s and `signoff/ffe_taps.toml` 446 s. Two design runs of one core each ran beside it, so the load stood at 12 to 14 on the 8 cores for most of it. The lane bench took 25.2 to 29.1 minutes a corner against 18.9 to 22.1 at release five: the slice now holds two amplifiers, and the lane runs without KLU, which stopped its transient at the first step (`doc/notes/lane-klu-first-step.md`). The budget bench took 13.9 to 17.9 minutes and the model bench 5.6 to 7.8. The lane's minutes were raised to 60 and the `ffe` bench's to 14 after the run, to keep each at twice its slowest run. How much of the overrun the shared machine caused is not known, since the run was not repeated on an idle machine.
