# MEKAR

MEKAR is a 2 Gb/s NRZ receive slice in IHP SG13G2 1.2 V CMOS, built as IP for an accelerator die. It takes a differential signal from a board channel of about 16 dB loss at 1 GHz and hands the logic a word of eight bits at 250 MHz. The signal passes a 100 ohm termination behind the pads, a three-tap baud-spaced continuous-time FFE, one amplifier per half-rate phase and a loop-unrolled half-rate DFE of StrongARM slicers, then a selection latch and a 1:4 demux per phase. The lane trains itself: SystemVerilog logic calibrates the slicers and trains the FFE weights, the tap spacing and h1 on a C++ model of the lane whose parameters are measured from the transistor blocks, and the transistor lane then runs on exactly those codes at every corner.

```
 pad_p ─┬─[rx_term]─┬─[ffe_buf]─┬──────────────────────────────[tap -1]─┐
 pad_n ─┘  ESD, 200fF            └─[ffe_delay 500ps]─┬──────────[tap  0]─┤ summing node
                                                     └─[ffe_delay 500ps]─[tap +1]─┤ (ffe_taps)
                                                                                  │
   ck_p/ck_n ─[clk_buf]─ clk, clkb ──┐        ┌─ even: slicer +h1, -h1, error ◄─[slicer_amp]◄─┤
                                     └────────┤                                               │
                                              └─ odd:  slicer +h1, -h1, error ◄─[slicer_amp]◄─┘
                                       [dfe_select] ─► [demux] ─► dout[7:0], eout[1:0], clk_word
```

## Results

The tap cells (`ffe_taps`) are drawn in Magic (`doc/layout.md`), and every bench and the lane simulate their extracted netlist; the other blocks are simulated from their schematics. The figures below were made by `.ci/run` on a clean clone of commit 2c3f174 (exit 0, 40 minutes 11 s and 213.3 CPU minutes with two design runs beside it on the machine, 751 unit tests passed), which ran `signoff run` on `signoff/ffe_taps.toml` (SIGNOFF PASS) and on `signoff/mekar.toml` (SIGNOFF OPEN, the noise ratio being the one row missed) side by side, except where another run is named. The lane compares the bits at the demux outputs with the PRBS7 that was sent; 128 bits prove no low error rate. Model error rates are estimates under the noise and jitter that they assume. The datasheet (`doc/datasheet.md`) gathers these figures for an integrator.

![Eyes at the slicer inputs of the lane at typical, slow and fast](doc/img/eye_corners.png)

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors through the 16 dB channel, bits compared | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | `lane`, tap cells extracted |
| Inner eye at the slicer inputs after h1 | 225.9 mV | 195.3 mV | 284.0 mV | 50 mV at slow | `lane`, tap cells extracted |
| Model's inner eye, and its difference from the transistors' | 240.7 mV, 6.6 % | 208.7 mV, 6.9 % | 319.1 mV, 12.4 % | 20 % | `lane`, model against transistors |
| AMI library's inner eye, and its difference from the transistors' | 239.9 mV, 6.2 % | 208.8 mV, 6.9 % | 319.4 mV, 12.4 % | 20 % | `lane`, AMI library in pyibis-ami against transistors (`doc/ami.md`) |
| Main cursor and h1 at the slicer inputs, transistors (error against the model) | 151.9 mV (15.0 %), 17.9 mV (44.4 %) | 138.9 mV (17.9 %), 44.9 mV (6.3 %) | 206.1 mV (10.1 %), 44.9 mV (18.4 %) | | `lane`, `model` |
| Energy per bit, clock buffer included | 14.4 pJ/bit | 13.0 pJ/bit | 16.0 pJ/bit | 40 pJ/bit at typical | `lane`, tap cells extracted |
| Supply current: FFE, amplifiers, slicers, clock buffer, bias, demux, selection latches; total | 18.65, 3.36, 0.80, 0.50, 0.41, 0.16, 0.08; 23.97 mA | 17.73, 3.35, 0.74, 0.44, 0.39, 0.14, 0.08; 22.88 mA | 19.58, 3.61, 0.89, 0.63, 0.46, 0.17, 0.09; 25.43 mA | | `lane`, each block's own supply meter |
| Timing margin at an estimated BER of 1e-12, 16 dB channel | 0.44 UI | 0.28 UI | 0.45 UI | 0.2 UI | `model` |
| The same at the simulated noise | 0.44 UI | 0.28 UI | 0.44 UI | | `budget`, at its own codes |
| Timing margin on the 19 dB channel (stretch) | 0.32 UI | 0.31 UI | 0.39 UI | 0.2 UI | `model` |
| Training from reset to lock (stretch) | 103.0 us | 111.6 us | 111.6 us | 150 us | `model`, logic on the model |
| Trained codes: pre, main, post, h1, dlev, spacing | -8, 35, -15, 9, 91, 0 | -8, 32, -10, 20, 89, 7 | -9, 47, -16, 9, 85, 5 | | `model` |
| Noise at the summing node: front end, amplifier, slicer over G; total against the allowance | 0.568, 0.147, 0.388; 0.704 / 0.499 mV, ratio 1.41 | 0.566, 0.171, 0.441; 0.737 / 0.405 mV, ratio 1.82 | 0.609, 0.127, 0.361; 0.719 / 0.603 mV, ratio 1.19 | ratio 1 | `budget`, `.noise` with the tap cells extracted and the slicer's impulse sensitivities |
| Clock-path jitter against 8 ps, device noise only | 0.19 ps, ratio 0.024 | 0.25 ps, ratio 0.032 | 0.13 ps, ratio 0.016 | ratio 1 | `budget`, schematic |
| FFE boost, main +63, post -63, pre 0, 1 GHz over 1 MHz | 23.73 dB | 14.18 dB | 27.92 dB | 9 dB | `ffe`, tap cells extracted, both amplifiers on the summing node |
| Tap spacing after trim, and its code | 496.6 ps, 3 | 504.1 ps, 1 | 498.7 ps, 7 | 460 to 540 ps | `ffe`, tap cells extracted |
| Summing-node common mode at reset, start, trained, light and retrain weights | 0.841 to 0.861 V | 0.818 to 0.841 V | 0.867 to 0.886 V | 0.85 +-0.05 V | `ffe`, tap cells extracted |
| Summing node's 1 dB range, and the load's own noise | 299.5 mV, 0.210 mV | 300.5 mV, 0.252 mV | 266.3 mV, 0.178 mV | load noise 0.25 mV | `ffe`, tap cells extracted |
| Slicer amplifier: gain, bandwidth with its slicers, noise at code 0 | 2.08, 3.98 GHz, 0.147 mV | 2.06, 3.83 GHz, 0.171 mV | 2.13, 3.66 GHz, 0.128 mV | 2 to 3, 2.5 GHz, 0.2 mV | `make slicer-amp` on commit ee5ab78, schematic (`doc/runs/slicer_amp.txt`) |
| Slicer offset after trim, worst of 20 mismatch seeds | 1.0 mV, trim range at least 246 mV | | | 10 mV, range 40 mV | `slicer`, schematic |
| Differential input return loss to 1 GHz | 23.6 dB | 21.9 dB | 22.8 dB | 10 dB | `rx_input`, schematic |
| Tap cells: area, wiring capacitance | 27,359 um2, 3,597 fF (85,299 um2 and 7,520 fF at release four) | | | 30,000 um2 | `signoff/ffe_taps.toml` in the same run (`ffe_taps.area_um2`); wiring from `signoff run` on commit 582a195 (`ffe_taps.wiring_fF`) |
| Logic bench and reset test | 12 cases, 0 failures, 9 listed misses; 0 of 420 output bits unknown | | | | `logic`, `logic_reset` |
| Routed logic at 4 ns with a 5 % derate: worst setup, hold slack | | 0.226 ns | 0.058 ns hold | 0 ns | `flow`, routed (`doc/flow.md`) |

Release six puts one amplifier per phase between the summing node and that phase's three slicers (`slicer_amp`, gain 2.06 to 2.13), so the lane's eye, the model's pulses and the thresholds are taken at the slicer inputs, and the inner eye at slow rose from 122.5 mV to 195.3 mV. The tap cells set each weight's sign by swapping the tap's inputs, so one set of pair fingers serves both signs, and they carry no twin legs and no dummy pair. A sink loop beside the source loop holds the summing node's common mode from reset through training. They are redrawn as one common-centroid pair array beside the summing load with the mirror legs in rows of their own, in 27,359 um2 against 85,299 um2, and cost the FFE 0.78, 0.91 and 0.65 dB of boost against their schematic (`signoff run signoff/ffe_taps.toml` on commit 582a195 against `signoff sim ... --schematic` on commit 7201e8e, before the amplifiers were put on the summing node in the benches). `doc/layout.md` works out the summing straps' drop (at most 21 mV) and current density from the kit's rules.

The logic searches each amplifier's offset code on its error slicer before the slicer trims, and the data level's target `swing` (89 steps) is now bound by the 8-bit threshold word rather than by the linear range. The logic bench lists nine misses apart from its failures: six trained code sets more than two steps from the model evaluator's best, the eye at the chosen spacing code at slow and fast, and one mismatch seed whose slicers end 11.6 mV from their trimmed zero after the short LMS (`doc/logic.md`, pending `logic_codes_check`).

The noise ratio is the one row of the specification not met. Release six's amplifier divided the slicer's share by its gain and took the ratio from 1.80, 2.40 and 1.64 to 1.41, 1.82 and 1.19, the fourth recorded attempt (`doc/notes/noise-budget-amplifier-attempt.md`). The front end alone is now 1.14, 1.40 and 1.01 times the allowance, so the row stays on the pending list with these figures as its best. The slicer's threshold circuit, the spacing trim's centring, the bias over the crossed corners, the main tap's bandwidth with both amplifiers attached (1.19 to 1.32 GHz against 2 GHz) and the CI time are not met either and are on the pending list. `signoff run --release` has not been run, because a binding row is still open, and the release is not cut: the crosstalk aggressor lane and the self-training AMI library are not built either.

The eye, bathtub and training plots were drawn by `python3 -m mekar.plots` from the lane and model bench folders of the same CI run (2c3f174). Each title says what the transistors were, as the run recorded it. The bathtubs use the codes that the logic trained on each channel and the model evaluator's default noise and jitter (1 mV rms at the pads, 8 ps rms). `make -j3 plot-runs` then `make plots` draws them from fresh runs under `build/plots/`.

![Bathtubs of the model at typical](doc/img/bathtub_typical.png)

![Bring-up on the model at typical](doc/img/training_typical.png)

![Tap cells as drawn](doc/img/ffe_taps_layout.png)

![Loss of the board channels](doc/img/channel_loss.png)

The channel plot is an ngspice AC run of the two subcircuits in `channel/` (`python3 -m mekar.plots channel build/plots/channel`, which `make channel` and `make plots` run), with the distributed line that they were fitted to drawn dotted. The 16 dB channel loses 16.00 dB at 1 GHz and the 19 dB channel 18.68 dB.

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, with its reason. `make test` prints it at the end.

## Use

Two commands do everything. The first runs the transistor lane at the typical corner as the sign-off runs it, on the extracted tap cells (it draws and extracts them first), prints its errors, bits compared, inner eye, energy per bit and agreement with the model, and ends with the netlist it ran and which cells came from the extraction:

```
make lane
```

It keeps its run in `build/lane-run/CORNER` (`CORNER=slow` or `fast` runs another corner). On the clean clone of the CI run on commit a6c89ca it took 18 minutes 46 s and 21 CPU minutes, most of it the transistor lane on one core, and printed the same figures as that run's lane bench at typical. `make lane` itself has not been run on this release's commits. The same bench through `signoff sim` at typical on commit 4d72202 (the amplifiers in place, the lane without KLU) printed the figures that the CI run on commit 2c3f174 gives above, its transistor lane taking 12.1 minutes beside other runs.

While it runs, the bench names each stage on standard error as it reaches it: the build of the model and the logic, the fit at its corner, the training on the model, the transistor lane with the time it simulates, the lane's wall time when it ends, and the AMI library. The sign-off keeps these lines in the run's `command.log`, and `make lane` shows them from there. `make budget` does the same for the budget bench's stages, and `python3 -m mekar.train` (the `model` bench) names its own. The figures stay alone on standard output.

The second runs the unit tests, draws and extracts the tap cells and sweeps the IBIS tables side by side, and then the sign-off on every configuration in `signoff/`, both configurations at once (`signoff/mekar.toml` on 7 jobs, `signoff/ffe_taps.toml` on 2). Each configuration's log is printed whole once both have ended, with its wall time in `build/signoff-times.txt`:

```
make test
```

In the CI run on commit 2c3f174, `.ci/run` took 40 minutes 11 s and 213.3 CPU minutes on 8 cores, over the 30-minute aim and the 200 CPU-minute budget, which the pending list carries (`doc/notes/ci-time-out.md`). Two design runs of one core each shared the machine with it, so these times are longer than on an idle machine. The bench times below come from the modification times of that run's files.

| Bench | Typical | Slow | Fast | Minutes |
|---|---|---|---|---|
| `lane` | 28.2 min | 25.2 min | 29.1 min | 60 |
| `budget` | 17.9 min | 14.4 min | 13.9 min | 36 |
| `model` | 7.1 min | 5.6 min | 7.8 min | 20 |
| `ffe` of `signoff/mekar.toml` | 5.6 min | 1.8 min | 4.4 min | 14 |
| `ffe` of `signoff/ffe_taps.toml` | 6.4 min | 2.8 min | 4.2 min | 14 |
| `rx_input` | under 0.1 min | under 0.1 min | under 0.1 min | 4 |
| `flow`, `logic`, `logic_reset` | 12.6, 2.4 and under 0.1 min | | | 40, 12, 4 |
| faults: `model` at every corner (clock buffer), `slicer` (threshold DAC), `logic` (search) | 6.8, 6.9 and 1.8 min | | | |

The lane's minutes went from 50 to 60 and the `ffe` bench's from 10 to 14 in both configurations after that run, since the lane at fast took 29.1 minutes without KLU (`doc/notes/lane-klu-first-step.md`) and the `ffe` bench at typical 5.6 and 6.4 minutes, more than half of their old minutes; nothing else changed in the configurations.

Both need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, matplotlib, pytest and pyibis-ami (`.ci/run` installs them), and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

Both also need a C++ compiler, Verilator 5 and Icarus Verilog for the model and the logic. `make test` draws and extracts the tap cells before the sign-off (`make extract`), so it also needs Magic and a Python with the `klayout` module in `PYTHON_EXE` (default `python3`).

Other targets, whose output is recorded under `doc/runs/` where it backs a figure. Benches that print no locked figure are not in the sign-off's configuration but in `benches/design.toml`, which uses the same corners and cells (`benches/slice.toml`), and these targets run them through `signoff sim`:

| Target | What it runs |
|---|---|
| `make check` | the unit tests alone |
| `make layout` | the tap cells' GDS from `layout/ffe_taps.tcl` in Magic, with the layers Magic leaves out added, into `build/layout/` |
| `make extract` | the layout, then Magic's flat netlist of the tap cells and the project's own extraction (`mekar/extract.py`) under `build/extracted/` |
| `make layout-png` | the picture of the tap cells in `doc/img/` |
| `make model` | the C++ lane model and its evaluator, under `build/model/` |
| `make ami` | the IBIS-AMI receiver library `mekar_rx_ami.so` on the model's sources, under `build/ami/` (`doc/ami.md`) |
| `make ami-data` | the fit bench at every corner with the tap cells extracted, two corners at a time, cut into the library's receiver data `ami/data/mekar_rx_CORNER.txt` (`doc/ami.md`) |
| `make views` | the board package under `build/views/`: the IBIS file, the AMI library, its `.ami` file and the three receiver data files side by side |
| `make params` | the model's parameter files at every corner for both channels, into `model/params/` (`doc/fit.md`) |
| `make lint`, `make synth` | Verilator lint and a Yosys synthesis of the logic; both fail on a warning, synthesis also on a latch |
| `make logic-bench`, `make logic-reset` | the logic's testbench around the model, and its reset test in Icarus |
| `make logic-train` | one bring-up of the logic on a parameter file, codes and trace out |
| `make flow`, `make flow-bench`, `make flow-png` | the logic through the stock OpenROAD flow into `build/flow/`, then its final slack, derate and violations, or the picture of the routed logic (`doc/flow.md`) |
| `make ffe-linear-range` | the `ffe` bench of `signoff/mekar.toml` at every corner, one at a time with the tap cells extracted, and the gain loop's `swing` that keeps the main cursor 10 % inside the summing node's 1 dB range (`linear_mv`) at every corner, into `doc/runs/ffe_linear_range.txt`; with `SCHEMATIC=1` on the tap cells' schematic, into `doc/runs/ffe_linear_range_schematic.txt` |
| `make design-benches` | the `clk_buf`, `backend`, `delay` and `bias` benches at every corner |
| `make crossed`, `make crossed-lane` | the block benches at the crossed corners, and the lane there on typical's codes |
| `make reset-check` | the lane twice, the divider reset released three clock periods later the second time |
| `make ffe-offset` | the FFE's output offset with the calibration switch closed, 20 mismatch seeds |
| `make ffe-sweeps` | the FFE's section gains, bandwidth, summing-node common mode and each tap's weight, range and full-scale current over code, at every corner with the tap cells extracted (`benches/ffe_sweeps.sp`, bench entry in `benches/design.toml`), into `doc/runs/ffe_sweeps.txt`; with `SCHEMATIC=1` on the tap cells' schematic, into `doc/runs/ffe_sweeps_schematic.txt` |
| `make ffe-taps-bench` | the tap-cell deck (`benches/ffe_taps.sp`): each tap's weight at every code and sign, its range, the summing node's bandwidth and the tap input capacitance, at every corner with the tap cells extracted, into `doc/runs/ffe_taps_bench.txt`; with `SCHEMATIC=1` on their schematic, into `doc/runs/ffe_taps_bench_schematic.txt` |
| `make noise`, `make cal-feedthrough` | the front end's `.noise` and the residual at the summing node during calibration while the far end transmits |
| `make slicer-noise`, `make clock-jitter` | the slicer's input noise and the clock path's jitter at every corner |
| `make slicer-amp` | the slicer amplifier's gain, bandwidth with its slicers, 1 dB range, offset DAC, common mode, noise, kickback and current at every corner, and its own offset over 20 mismatch samples at typical (`benches/slicer_amp.sp`, `benches/slicer_amp_offset.sp`), into `doc/runs/slicer_amp.txt` |
| `make budget` | the `budget` bench at `CORNER` as the sign-off runs it, on the extracted tap cells, into `build/budget-run/` |
| `make plot-runs` | the lane bench at every corner and the model bench at typical, each through `signoff sim` into its own folder under `build/plots/` |
| `make plots` | the channel loss, the lane's eyes, the model's bathtubs and the training trace in `doc/img/`, from the folders of `make plot-runs` |
| `make channel` | regenerates the channel models and their loss plot |
| `make ibis` | the IBIS model of the pads, `ibis/mekar_rx.ibs`, and its sweep tables from ngspice at every corner (`doc/ibis.md`); `make ibis-build` writes the same under `build/ibis/`, and `make test` runs it before the sign-off, which compares the two |

## How the lane is trained and run

The lane bench (`python3 -m mekar.lane`, bench `lane`) first trains the lane the way the chip does, on the model. `mekar/fit.py` measures the model's parameters from the transistor blocks at the bench's corner: each tap's response from the pads to the slicer inputs, through the FFE and the even amplifier with its slicers as load, at all 16 spacing codes (AC), the channel into the loaded pads, each tap's large-signal curve and those of the buffer and both delay sections (slow pulses at the pads), the amplifier's gain, offset DAC step and offset sigma (DC sweeps and a short mismatch run), the clock-to-sample latency of each phase, the slicer's resolve time and the time the selection latch allows it, and the threshold DAC's step at the slicer input and its settling (from slicers' decisions). The logic (`rtl/`) then runs under Verilator with the C++ model (`model/`) standing in for the analog lane, calibrates each amplifier's offset and then the slicer offsets, searches the spacing code coarse and fine, trains the FFE weights and h1 by sign-sign LMS with the main tap and the data level in one gain loop towards `swing`, calibrates again and checks its lock. The codes it holds at lock (tap weights, spacing, h1, data level, the six thresholds as sent to the DACs and the two amplifiers' offset codes) are the only codes the transistor lane gets. The `model` bench does the same on both channels and adds the margins. The `budget` bench does it on the 16 dB channel and then runs the noise and jitter budget at its own codes (`doc/noise.md`).

The Python package `mekar/` is built in layers, and a module imports only modules of its own layer or of the layers below, inside functions too. At the bottom are the ngspice, raw-file, PRBS and measurement helpers (`spice`, `rawfile`, `prbs`, `measure`, `progress`, `channel`, `extract`, `flow`, `lane_compare`, `linear_range`, `load_noise`). Above them come the slice's timing constants (`timing`), then the deck builders that the benches share with their contexts (`decks`), the clock-to-sample latency (`sampling`) and the front end's large-signal runs (`compression`), then the fit (`fit`), the board views and plots (`ami`, `ami_data`, `ibis`, `views`, `plots`) and the training on the model (`train`). The benches sit on top (`lane`, `frontend`, `sensitivity`, `budget`, `crossed`). The unit test `tests/test_package_layers.py` holds the same order and fails on an import cycle or on an import of a higher layer.

The transistor lane is one ngspice deck of the whole slice (`spice/slice.sp`), the board channel (`channel/channel_16db.sp`) and a bench transmitter of 800 mVppd launched into 100 ohm with 80 ps edges. The transmitter starts at 0 V differential, so the AC-coupling capacitors charge to the common mode and no offset decays through the run. The half-rate clock comes from the bench through 50 ohm per leg, placed so that the even slicers sample at the model's instant after the clock-to-sample latency measured at that corner. The divider reset is released by the bench on a falling edge of `clk`. Each bit is taken at its own phase's slicer inputs and instant: even bits at the even amplifier's output (`se_p - se_n`) and odd bits at the odd one's (`so_p - so_n`), where the odd slicers sample a few ps after the even ones within their bits. The inner eye is compared with the model's on the same PRBS7, and the summing node's differential level before data is printed too. The bench also fits the transistor lane's main cursor and h1 at the same inputs and prints their difference from the model's. Each kind of block takes `vdd` through its own 0 V source in `spice/slice.sp`, and the bench prints each block's mean current over the compared words (`current_ffe_ma`, `current_amp_ma` and the rest) with their total, and fails if the meters do not carry the whole supply current. Its folder keeps `figures.json`, with the figures and which cells of the netlist came from an extraction, and `eye.csv`, each phase's differential slicer inputs on a 5 ps grid around the compared bits, from which the eye plot is drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the two levels above them (`ffe.sp`, `slice.sp`) |
| `layout/` | the tap cells' layout in Magic Tcl, and the GDS fix-up and picture scripts |
| `benches/` | ngspice decks of the block benches |
| `channel/` | the board channel models, generated by `python3 -m mekar.channel` |
| `ibis/` | the IBIS model of the pads and its sweep tables, generated by `make ibis` |
| `mekar/` | lane and model benches, parameter fit, noise budget, the deck builders they share, channel generator, measurements |
| `model/` | the C++ lane model, its evaluator, and the parameter files of every corner (`model/params/`) |
| `ami/` | the IBIS-AMI receiver library's source, its parameter file `mekar_rx.ami`, and the receiver data of every corner in `ami/data/`, generated by `make ami-data` |
| `rtl/`, `tb/` | the training logic in SystemVerilog and its testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | block ports, design review, failure notes and plots |

The datasheet for an integrator is `doc/datasheet.md`. The ports of every cell and of the logic, with the register map and status codes, are in `doc/blocks.md`. The tap cells' layout is described in `doc/layout.md`. The logic's operation is in `doc/logic.md`, the model's equations in `doc/model.md`, the fit in `doc/fit.md`, the flow in `doc/flow.md`, the IBIS model in `doc/ibis.md`, the AMI receiver library in `doc/ami.md`, and the design review with the test that covers each finding in `doc/design_review.rst`.
