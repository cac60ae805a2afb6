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

The tap cells (`ffe_taps`) are drawn in Magic (`doc/layout.md`), and every bench and the lane simulate their extracted netlist; the other blocks are simulated from their schematics. The figures below were made by `.ci/run` on a clean clone of commit 1ad7fb6 (exit 0, 32 minutes 23 s and 209.7 CPU minutes, 644 unit tests passed), which ran `signoff run` on `signoff/ffe_taps.toml` (SIGNOFF PASS) and on `signoff/mekar.toml` (SIGNOFF OPEN, the noise ratio being the one row missed) side by side, except where another run is named. The lane compares the bits at the demux outputs with the PRBS7 that was sent; 128 bits prove no low error rate. Model error rates are estimates under the noise and jitter that they assume. The datasheet (`doc/datasheet.md`) gathers these figures for an integrator.

![Summing-node eyes of the lane at typical, slow and fast](doc/img/eye_corners.png)

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors through the 16 dB channel, bits compared | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | `lane`, tap cells extracted |
| Inner eye at the slicer inputs after h1 | 142.9 mV | 122.5 mV | 140.4 mV | 50 mV at slow | `lane`, tap cells extracted |
| Model's inner eye, and its difference from the transistors' | 150.7 mV, 5.4 % | 132.1 mV, 7.9 % | 149.7 mV, 6.7 % | 20 % | `lane`, model against transistors |
| AMI library's inner eye, and its difference from the transistors' | 150.7 mV, 5.5 % | 132.1 mV, 7.8 % | 149.9 mV, 6.7 % | 20 % | `lane`, AMI library in pyibis-ami against transistors (`doc/ami.md`) |
| Main cursor and h1, transistors against model | 107.3 / 110.6 mV, 31.0 / 27.8 mV | 86.5 / 95.9 mV, 20.0 / 22.1 mV | 106.1 / 108.0 mV, 24.8 / 20.5 mV | | `lane`, `model` |
| Energy per bit, clock buffer included | 14.2 pJ/bit | 12.9 pJ/bit | 15.6 pJ/bit | 40 pJ/bit at typical | `lane`, tap cells extracted |
| Timing margin at an estimated BER of 1e-12, 16 dB channel | 0.40 UI | 0.36 UI | 0.44 UI | 0.2 UI | `model` |
| The same at the simulated noise | 0.40 UI | 0.35 UI | 0.43 UI | | `budget`, at its own codes |
| Timing margin on the 19 dB channel (stretch) | 0.34 UI | 0.30 UI | 0.35 UI | 0.2 UI | `model` |
| Training from reset to lock (stretch) | 100.1 us | 100.1 us | 100.1 us | 150 us | `model`, logic on the model |
| Trained codes: pre, main, post, h1, dlev, spacing | -13, 63, -18, 12, 55, 2 | -12, 63, -22, 9, 44, 0 | -13, 63, -22, 8, 51, 2 | | `model` |
| Noise at the summing node against the model's allowance | 1.03 / 0.57 mV, ratio 1.80 | 1.09 / 0.45 mV, ratio 2.40 | 1.00 / 0.61 mV, ratio 1.64 | ratio 1 | `budget`, `.noise` with the tap cells extracted and the slicer's impulse sensitivities |
| Clock-path jitter against 8 ps, device noise only | 0.19 ps, ratio 0.024 | 0.25 ps, ratio 0.032 | 0.13 ps, ratio 0.016 | ratio 1 | `budget`, schematic |
| FFE boost at 1 GHz, largest weight code | 24.33 dB | 14.69 dB | 28.57 dB | 9 dB | `ffe` in `signoff run signoff/ffe_taps.toml` on commit 582a195, redrawn tap cells extracted |
| The same on the schematic | 25.12 dB | 15.60 dB | 29.21 dB | | `signoff sim signoff/ffe_taps.toml ffe --schematic` on commit 7201e8e, the same schematic but for comments |
| Tap spacing after trim | 498.1 ps | 505.3 ps | 500.1 ps | 460 to 540 ps | `ffe` in the same run as the boost, redrawn tap cells extracted |
| Slicer offset after trim, worst of 20 mismatch seeds | 1.0 mV, trim range at least 246 mV | | | 10 mV, range 40 mV | `slicer`, schematic |
| Differential input return loss to 1 GHz | 23.6 dB | 21.9 dB | 22.8 dB | 10 dB | `rx_input`, schematic |
| Pad capacitance (IBIS C_comp) and termination leg | 397.7 fF, 49.96 ohm | 421.7 fF, 54.15 ohm | 377.1 fF, 45.97 ohm | | `make ibis-build` in the same CI run, schematic (`doc/ibis.md`) |
| Tap cells: area, wiring capacitance | 27,359 um2, 3,597 fF (85,299 um2 and 7,520 fF before the redraw) | | | 30,000 um2 | `signoff run signoff/ffe_taps.toml` on commit 582a195 (`ffe_taps.area_um2`, `ffe_taps.wiring_fF`) |
| Logic bench and reset test | 11 cases, 0 failures, 8 listed misses; 0 of 384 output bits unknown | | | | `logic`, `logic_reset` |
| Routed logic at 4 ns with a 5 % derate: worst setup, hold slack | | 0.309 ns, 0.233 ns | 1.874 ns, 0.057 ns | 0 ns | `flow`, routed (`doc/flow.md`) |
| Routed logic: DRC, antenna and unrouted-net violations; cells; die | 0; 5,996 cells; 478.6 um square | | | 0 | `flow` |

Release six redrew the tap cells around the new tap schematic (`doc/layout.md`). The pair fingers of all three taps lie in one common-centroid array of six strips beside the summing load, the mirror legs in three rows of their own above a tail bus, and the input-swap switches next to the array. The cells pass the kit's DRC with no error, match their schematic, and the planted layout fault (a missing contact on the reference leg) is caught. Each summing net carries about 65 fF of wiring, 8 fF of it between sum_p and sum_n, against about 300 fF and 100 fF before, and the cells cost the FFE 0.78, 0.91 and 0.65 dB of boost at 1 GHz at typical, slow and fast against the schematic, within the 1 dB target. The main tap's bandwidth on the extracted cells is 1.50, 1.36 and 1.64 GHz at typical, slow and fast against the 2 GHz budget, and 1.66, 1.50 and 1.80 GHz on the schematic (`make ffe-sweeps`, `doc/runs/ffe_sweeps.txt`), which the pending list carries. The other figures of this table come from the CI run on commit 1ad7fb6, on release five's circuits, and the lane has not been run on the redrawn cells yet.

Release five changed the training and the model, not the circuits. The main tap and the data level now form one gain loop towards the register `swing`, whose reset of 74 steps keeps the main cursor 10 % inside the summing node's 1 dB linear range at slow (`doc/logic.md`, `doc/runs/ffe_linear_range.txt`). The FFE cannot reach that level through the 16 dB channel, so the main tap trains to full code at every corner and the data level follows the main cursor. Against release four, where the data level held a start value of 40 steps, the inner eye grew from 111.3, 94.0 and 112.5 mV to the figures above, and the noise ratio fell from 2.28, 2.84 and 1.94, since the front end's noise now meets a larger signal. The model compresses after the buffer, after each delay section and at each tap, and counts a sample that the slicer resolves later than the selection latch allows against its margin (`doc/model.md`), and its eye now lies within 8 % of the transistors' at every corner, against 13.6, 8.2 and 17.9 % before. Its margin fell by 0.04 UI at typical and 0.01 UI at fast: at full main code the model's noise at the summing node is 0.59 mV against 0.43 mV at release four's codes, and the compression takes part of the larger swing (model at the typical fit of this run, 0.44 UI at release four's codes against 0.40 UI at this run's). A coarse and fine search of the spacing code brought training from about 400 us to 100.1 us at every corner.

The logic bench checks each trained lane's codes against the codes that the model's evaluator finds best, and the eye at the chosen spacing code against the best code's. Both are listed misses, printed and counted apart from the bench's failures, since sign-sign LMS settles c+1 3 to 6 codes from the widest eye and the ranking at one level ties codes whose eyes differ by up to 16 mV at fast (`doc/logic.md`, pending `logic_codes_check`). The margins at the trained codes stay at 0.46 UI or more on the committed parameter files.

The noise ratio is the one row of the specification not met. Three recorded attempts took it from 2.74, 3.23 and 2.66 (release one) to 2.12, 2.59 and 1.65 on the schematic (release two); with the tap cells extracted and the gain loop it is 1.80, 2.40 and 1.64 (`budget` bench), and it stays on the pending list. The jitter ratio counts the clock path's own device noise only, where the locked row also counts 10 mV rms of supply noise, and that term is on the pending list too.

The eye, bathtub and training plots were drawn by `make plots`' commands (`python3 -m mekar.plots`) from the lane and model bench folders of the same CI run (1ad7fb6). Each title says what the transistors were, as the run recorded it. The bathtubs use the codes that the logic trained on each channel and the model evaluator's default noise and jitter (1 mV rms at the pads, 8 ps rms). `make -j3 plot-runs` then `make plots` draws them from fresh runs under `build/plots/`.

![Bathtubs of the model at typical](doc/img/bathtub_typical.png)

![Bring-up on the model at typical](doc/img/training_typical.png)

![Loss of the board channels](doc/img/channel_loss.png)

The channel plot is an ngspice AC run of the two subcircuits in `channel/` (`python3 -m mekar.plots channel build/plots/channel`, which `make channel` and `make plots` run), with the distributed line that they were fitted to drawn dotted. The 16 dB channel loses 16.00 dB at 1 GHz and the 19 dB channel 18.68 dB.

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, with its reason. `make test` prints it at the end.

### Release six at typical, with the amplifiers

Release six puts one amplifier per phase between the summing node and that phase's three slicers (`slicer_amp`, gain about 2.1), so the lane's eye, the model's pulses and the thresholds are all taken at the slicer inputs. The figures below come from single benches at typical through `signoff sim`, one at a time on two cores, with the tap cells extracted, the amplifier as first drawn (its own branch at 890b2c5) and release five's slicer, whose threshold step is 2.15 mV at its input (`doc/runs/amp_slice_typical.txt`, commits 04c73a9 to 7d17b55). They are not a CI run, and slow and fast have not been run.

| Figure | Typical | Limit | Source |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 in 128 | 0 in at least 127 | `lane`, tap cells extracted |
| Inner eye at the slicer inputs after h1 | 217.9 mV | 50 mV at slow | `lane`, tap cells extracted |
| Model's inner eye, and its difference from the transistors' | 245.1 mV, 12.5 % | 20 % | `lane`, model against transistors |
| Main cursor and h1 at the slicer inputs, transistors against model | 170.5 / 201.0 mV, 45.0 / 47.6 mV | | `lane` |
| Energy per bit | 16.2 pJ/bit | 40 pJ/bit | `lane`, tap cells extracted |
| Supply current: FFE, amplifiers, slicers, clock buffer, bias, demux, selection latches; total | 21.67, 3.36, 0.80, 0.51, 0.41, 0.16, 0.08 mA; 26.99 mA | | `lane`, tap cells extracted |
| Timing margin at an estimated BER of 1e-12, 16 dB and 19 dB channels | 0.37 UI, 0.04 UI (19 dB without lock, status 15) | 0.2 UI | `model` |
| Noise ratio: front end, amplifier and slicer over G at the summing node, against the allowance | 0.580, 0.151 and 0.388 mV against 0.498 mV, ratio 1.43 | 1 | `budget` |

The summing node's samples times the amplifier's gain give a main cursor of 198 mV at the sampling instant, against the model's 201 mV. At the slicer inputs the same bits read about 192 mV 40 ps earlier and 170.5 mV at the instant, because the slicers' own regeneration kicks their amplifier's output back just as the lane reads it. The model holds no kickback, and this dip is most of the 12.5 % between the eyes. With the amplifier as redrawn since (neutralization capacitors, its own branch at a6fa83a) the fit gives the same gain and offset step, but the lane bench stopped before its transistor run, because the logic's spacing search chose code 15 and the lock check failed twice (status 15). The same fit locks once the threshold step is 3 or 4 mV, as release six's slicer is to give, and the 19 dB channel's training behaves the same way. `swing` is set for that step, so these runs keep dlev at 87 to 92 steps of 2.15 mV.

## Use

Two commands do everything. The first runs the transistor lane at the typical corner as the sign-off runs it, on the extracted tap cells (it draws and extracts them first), prints its errors, bits compared, inner eye, energy per bit and agreement with the model, and ends with the netlist it ran and which cells came from the extraction:

```
make lane
```

It keeps its run in `build/lane-run/CORNER` (`CORNER=slow` or `fast` runs another corner). On the clean clone of the CI run on commit a6c89ca it took 18 minutes 46 s and 21 CPU minutes, most of it the transistor lane on one core, and printed the same figures as that run's lane bench at typical. `make lane` itself has not been run on this release's commits. The same bench through `signoff sim` at typical on commit 34a72f1, with 128 bits compared, took 16.4 minutes and 18.8 CPU minutes on a nearly idle machine, and the CI run on commit 1ad7fb6 gives its figures at this release's codes above.

While it runs, the bench names each stage on standard error as it reaches it: the build of the model and the logic, the fit at its corner, the training on the model, the transistor lane with the time it simulates, the lane's wall time when it ends, and the AMI library. The sign-off keeps these lines in the run's `command.log`, and `make lane` shows them from there. `make budget` does the same for the budget bench's stages, and `python3 -m mekar.train` (the `model` bench) names its own. The figures stay alone on standard output.

The second runs the unit tests, draws and extracts the tap cells and sweeps the IBIS tables side by side, and then the sign-off on every configuration in `signoff/`, both configurations at once (`signoff/mekar.toml` on 7 jobs, `signoff/ffe_taps.toml` on 2). Each configuration's log is printed whole once both have ended, with its wall time in `build/signoff-times.txt`:

```
make test
```

In the CI run on commit 1ad7fb6, `.ci/run` took 32 minutes 23 s and 209.7 CPU minutes on 8 cores, 2.4 minutes over the 30-minute aim and 9.7 CPU minutes over the 200 CPU-minute budget, which the pending list carries (`doc/notes/ci-time-out.md`). Its benches took the times below, read from their run folders. The sign-off starts them in the order of the locked rows.

| Bench | Typical | Slow | Fast | Minutes |
|---|---|---|---|---|
| `lane` | 20.2 min | 18.9 min | 22.1 min | 50 |
| `budget` | 12.4 min | 11.7 min | 11.4 min | 36 |
| `model` | 3.7 min | 4.5 min | 4.7 min | 20 |
| `ffe` of `signoff/mekar.toml` | 0.6 min | 1.0 min | 4.2 min | 10 |
| `ffe` of `signoff/ffe_taps.toml` | 0.9 min | 1.8 min | 4.5 min | 10 |
| `slicer`, 20 mismatch samples at typical | 1.5 min a sample at most, 6.6 min in all | | | 10 |
| `rx_input` | under 0.1 min | under 0.1 min | under 0.1 min | 4 |
| `flow`, `logic`, `logic_reset` | 10.2, 2.5 and under 0.1 min | | | 40, 12, 4 |
| faults: `model` at every corner (clock buffer), `slicer` (threshold DAC), `logic` (search) | 2.8 to 3.2 min, 20 samples, 1.5 min | | | |

The `ffe` bench's minutes were raised from 8 to 10 in both configurations after that run, since its fast run took 4.2 and 4.5 minutes, more than half of 8; nothing else changed in the configurations.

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
