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

Other targets, whose output is recorded under `doc/runs/` where it backs a figure:

| Target | What it runs |
|---|---|
| `make check` | the unit tests alone |
| `make codes` | the code derivation at every corner, into `lane/codes.json` |
| `make design-benches` | the `clk_buf`, `backend`, `delay` and `bias` benches at every corner |
| `make reset-check` | the lane twice, the divider reset released three clock periods later the second time |
| `make ffe-offset` | the FFE's output offset with the calibration switch closed, 20 mismatch seeds |
| `make noise`, `make cal-feedthrough` | the front end's `.noise` and the residual at the summing node during calibration while the far end transmits |
| `make channel` | regenerates the channel models and their loss plot |

## How the lane is run

The lane bench (`python3 -m mekar.lane`, bench `lane`) builds one ngspice deck of the whole slice (`spice/slice.sp`), the board channel (`channel/channel_16db.sp`) and a bench transmitter of 800 mVppd launched into 100 ohm with 80 ps edges. The transmitter starts at 0 V differential, so the AC-coupling capacitors charge to the common mode and no offset decays through the run. The half-rate clock comes from the bench through 50 ohm per leg. The divider reset is released by the bench on a falling edge of `clk`.

Before the lane, the bench measures the delay from the clock input's crossing to the instant a slicer samples, at the same corner, with the lane's own clock buffer and loads. It then moves the bench clock so that the sampling instant falls on the eye centre found by the code derivation.

The codes (tap weights, h1, data level, thresholds, spacing code and eye centre) are in `lane/codes.json`, written by `make codes`. For each corner that command runs the `ffe` bench to find the spacing code that trims a section to 500 ps, runs the transistor front end with each tap alone at full weight, fits the pulse cursors at 20 phases of the UI, and picks the pre and post weights (main at +63) that give the widest eye with h1 taken by the DFE. A last run with all three taps applied gives h1 and the data level. The threshold DAC's step is taken as 2 mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the two levels above them (`ffe.sp`, `slice.sp`) |
| `benches/` | ngspice decks of the block benches |
| `channel/` | the board channel models, generated by `python3 -m mekar.channel` |
| `mekar/` | lane bench, code derivation, channel generator, measurements |
| `lane/` | the derived codes |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their cases, and planted faults |
| `doc/` | block ports, design review, failure notes and plots |

The ports of every cell are in `doc/blocks.md`, and the design review with the test that covers each finding is in `doc/design_review.rst`.
