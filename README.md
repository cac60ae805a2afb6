# MEKAR

MEKAR is a 2 Gb/s NRZ receive slice in IHP SG13G2 1.2 V CMOS, built as IP for an accelerator die. It takes a differential signal from a board channel of about 16 dB loss at 1 GHz and hands the logic a word of eight bits at 250 MHz. The signal passes a 100 ohm termination behind the pads, a three-tap baud-spaced continuous-time FFE and a loop-unrolled half-rate DFE of StrongARM slicers, then a selection latch and a 1:4 demux per phase. This release is the whole lane in hand-written SPICE, carrying PRBS7 at the typical corner.

```
 pad_p ─┬─[rx_term]─┬─[ffe_buf]─┬──────────────────────────────[tap -1]─┐
 pad_n ─┘  ESD, 200fF            └─[ffe_delay 500ps]─┬──────────[tap  0]─┤ summing node
                                                     └─[ffe_delay 500ps]─[tap +1]─┤ (ffe_taps)
                                                                                  │
   ck_p/ck_n ─[clk_buf]─ clk, clkb ──┐        ┌─ even: slicer +h1, -h1, error ◄───┤
                                     └────────┤                                   │
                                              └─ odd:  slicer +h1, -h1, error ◄───┘
                                       [dfe_select] ─► [demux] ─► dout[7:0], eout[1:0], clk_word
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), made by the run named beside it. The lane compares the bits at the demux outputs with the PRBS7 that was sent; 152 bits prove no low error rate. The model rows (timing margin, agreement) wait for the model of release two.

![Summing-node eye at typical](doc/img/eye_typical.png)

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors through the 16 dB channel | 0 in 152 bits at each of typical, slow and fast | 0 in at least 127 | `lane` bench in `signoff run` (schematic) |
| Inner eye at the slicer inputs after h1 | 151 / 131 / 152 mV (typical / slow / fast) | 50 mV at slow | `lane` bench in `signoff run` (schematic) |
| Energy per bit, clock buffer included | 9.27 / 8.24 / 10.46 pJ/bit | 40 pJ/bit at typical | `lane` bench in `signoff run` (schematic) |
| Summing node before data arrives | 0.10 / 0.16 / 0.05 mV | 5 mV | `lane` bench in `signoff run` (schematic) |
| Clock input to slicer sampling instant, even / odd phase | 175 / 181 ps at typical, 257 / 269 ps at slow, 119 / 119 ps at fast | | `lane` bench in `signoff run` (schematic) |
| Slicer offset after trim, worst of 20 mismatch seeds | 1.0 mV, from a trim range of at least 246 mV | 10 mV, range 40 mV | `slicer` bench in `signoff run` (schematic) |
| FFE boost at 1 GHz, largest weight code | 26.7 / 17.3 / 30.3 dB (typical / slow / fast) | 9 dB | `ffe` bench in `signoff sim` (schematic) |
| Tap spacing after trim | 494.9 / 496.7 / 499.8 ps | 460 to 540 ps | `ffe` bench in `signoff sim` (schematic) |
| Differential input return loss to 1 GHz | 24.4 / 22.2 / 23.3 dB | 10 dB | `rx_input` bench in `signoff sim` (schematic) |
| Clock buffer insertion delay, duty cycle | 180 / 255 / 127 ps, 49.8 to 50.1 % | duty 50 +-2.5 % | `make design-benches` (schematic) |

`signoff/pending` lists every row that is not met yet and every part of the specification that is not built, with its reason. `make test` prints it at the end.

## Use

Two commands do everything. The first runs the transistor lane at the typical corner and prints its errors, bits compared, inner eye and energy per bit:

```
make lane
```

The second runs the unit tests and then the sign-off on every configuration in `signoff/`:

```
make test
```

Both need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy, matplotlib and pytest (`.ci/run` installs them), and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

Both also need a C++ compiler, Verilator 5 and Icarus Verilog for the model and the logic.

Other targets, whose output is recorded under `doc/runs/` where it backs a figure:

| Target | What it runs |
|---|---|
| `make check` | the unit tests alone |
| `make model` | the C++ lane model and its evaluator, under `build/model/` |
| `make params` | the model's parameter files at every corner for both channels, into `model/params/` (`doc/fit.md`) |
| `make lint`, `make synth` | Verilator lint and a Yosys synthesis of the logic; both fail on a warning, synthesis also on a latch |
| `make logic-bench`, `make logic-reset` | the logic's testbench around the model, and its reset test in Icarus |
| `make logic-train` | one bring-up of the logic on a parameter file, codes and trace out |
| `make design-benches` | the `clk_buf`, `backend`, `delay` and `bias` benches at every corner |
| `make crossed`, `make crossed-lane` | the block benches at the crossed corners, and the lane there on typical's codes |
| `make reset-check` | the lane twice, the divider reset released three clock periods later the second time |
| `make ffe-offset` | the FFE's output offset with the calibration switch closed, 20 mismatch seeds |
| `make noise`, `make cal-feedthrough` | the front end's `.noise` and the residual at the summing node during calibration while the far end transmits |
| `make slicer-noise`, `make clock-jitter` | the slicer's input noise and the clock path's jitter at every corner |
| `make plots` | the eye, bathtub and training plots from a lane run at typical |
| `make channel` | regenerates the channel models and their loss plot |

## How the lane is trained and run

The lane bench (`python3 -m mekar.lane`, bench `lane`) first trains the lane the way the chip does, on the model. `mekar/fit.py` measures the model's parameters from the transistor blocks at the bench's corner: each tap's response from the pads to the summing node at all 16 spacing codes (AC), the channel into the loaded pads, each tap's large-signal curve, the clock-to-sample latency of each phase, and the threshold DAC's step and settling. The logic (`rtl/`) then runs under Verilator with the C++ model (`model/`) standing in for the analog lane, calibrates the slicer offsets, searches the spacing code, trains the FFE weights and h1 by sign-sign LMS and calibrates again. The codes it holds at lock (tap weights, spacing, h1, data level and the six thresholds as sent to the DACs) are the only codes the transistor lane gets. The `model` bench does the same on both channels and adds the margin and the noise and jitter budget.

The transistor lane is one ngspice deck of the whole slice (`spice/slice.sp`), the board channel (`channel/channel_16db.sp`) and a bench transmitter of 800 mVppd launched into 100 ohm with 80 ps edges. The transmitter starts at 0 V differential, so the AC-coupling capacitors charge to the common mode and no offset decays through the run. The half-rate clock comes from the bench through 50 ohm per leg, placed so that the even slicers sample at the model's instant after the clock-to-sample latency measured at that corner. The divider reset is released by the bench on a falling edge of `clk`. Each bit of the summing node is taken at its own phase's instant (the odd slicers sample a few ps after the even ones within their bits), and the inner eye is compared with the model's on the same PRBS7. The bench also fits the transistor lane's main cursor and h1 and prints their difference from the model's.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the two levels above them (`ffe.sp`, `slice.sp`) |
| `benches/` | ngspice decks of the block benches |
| `channel/` | the board channel models, generated by `python3 -m mekar.channel` |
| `mekar/` | lane and model benches, parameter fit, noise budget, channel generator, measurements |
| `model/` | the C++ lane model, its evaluator, and the parameter files of every corner (`model/params/`) |
| `rtl/`, `tb/` | the training logic in SystemVerilog and its testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | block ports, design review, failure notes and plots |

The ports of every cell and of the logic, with the register map and status codes, are in `doc/blocks.md`. The logic's operation is in `doc/logic.md`, the model's equations in `doc/model.md`, the fit in `doc/fit.md`, and the design review with the test that covers each finding in `doc/design_review.rst`.
