# Model parameters from the blocks

The model's parameter file (doc/model.md) is measured at one corner by `mekar/fit.py`, from short ngspice runs of the transistor blocks. From release six the model's signal is taken at the slicer inputs, which are the outputs of each phase's amplifier, so every pulse and response runs from the pads through the FFE and the even amplifier with its three slicers as load. Under the sign-off tool the runs include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and work in `$SIGNOFF_DIR`. By hand they write their own header and netlist from `spice/` into a folder under `build/`. Each run is one ngspice process, and at most `--jobs` of them run at once.

    python3 -m mekar.fit --corner typical --channel 16db 19db --out A.txt B.txt [--samples 16]
    make params

`make params` runs the three corners side by side, one ngspice process each, with 16 mismatch samples, and writes `model/params/{corner}_{16db,19db}.txt`. These files are committed, and the logic's testbench reads them.

## Runs

| Run | Circuit | Analysis | Parameters |
|---|---|---|---|
| `slicer_input` | one slicer in precharge, inputs driven differentially | AC at 1 GHz | the slicer input capacitance that the other front-end runs put on the amplifiers |
| `channel_16db`, `channel_19db` | the lane's transmitter source (50 ohm a leg) through the channel into the pads on `rx_term`, the FFE and both amplifiers | one AC sweep | channel transfer V_pad / V_source |
| `ffe_m1`, `ffe_0`, `ffe_p1` | pads on a 100 ohm source, `rx_term`, the FFE and both amplifiers, each with its slicers' load | AC of one tap alone at +63, at every spacing code (16 sweeps a run, every fourth bin from DC), to the even amplifier's output | `pulse_*`, `noise_gram_*`, `response_*` |
| `amp` | operating point of the front end at the start weights for the summing node's common mode, then one amplifier with its slicers' load at that common mode, and 16 amplifiers on one bias with the kit's mismatch libraries | DC sweeps of the input, +-0.3 V, at offset codes -31, -16, 0, 16 and 31; one operating point of the mismatch copies, input shorted | `amp_gain`, `amp_dac_lsb_v`, `amp_offset_sigma_v` |
| `curves` | operating point of the FFE for the common modes of the buffer and section outputs, then a lone `ffe_taps` fed at those common modes | DC sweep of one tap's input, +-0.5 V differential, at codes 1, 8, 16, 32 and 63 | `tap_codes`, `weight_*`, `sat_*`, `tap_gain_*` |
| `pulses` | pads on a floating source of 50 ohm a leg, `rx_term`, the FFE with the main tap alone at +63 and spacing code 4 | transient of slow bipolar pulses at the pads, 10 mV and 350 mV | `sat_buf`, `sat_sec1`, `sat_sec2` |
| `resolve` | one slicer on the lane's clock buffer, its q through the selection latch into the demux's first even flop | transient of inputs of 40, 20, 10 and 5 mV, each rising and falling | `resolve_v`, `resolve_s`, `resolve_tau_s` |
| `allowance` | the lane's clock buffer, the selection latch and the demux's first even flop | transient of the latch's input, 20 ps later in every pair of frames | `latch_allow_s` |
| `latency` | the lane's clock buffer, six slicers and the selection latches (`sampling.clock_latency`) | two transients | `latency_even_s`, `latency_odd_s` |
| `dac` | slicers on a 1 GHz clock, each with its own input staircase and code (`coarse` and `fine` runs) | two transients of decisions | `dac_lsb_v`, `dac_tau_s` |
| `ffe_offset` | 16 copies of bias, `rx_term` and FFE with the calibration short, main tap at +63 | one operating point with the kit's mismatch libraries | `ffe_offset_sigma_v` |
| `slicer_offset` | 16 slicers at threshold code 0 on a slow input ramp | transient with the kit's mismatch libraries | `slicer_offset_sigma_v` |

Both amplifiers sit on the summing node in every front-end run, wired crossed as in the slice, with their offset codes at 0. Each amplifier output carries its three slicers as the capacitance that the `slicer_input` run measures (7.67 fF a side at typical) and the slice's 5 fF of wire. Real slicers on the summing node doubled the AC runs' time in release five, and a slicer in precharge presents the same capacitance. The amplifiers' internal nodes carry operating-point hints (`decks.amp_hints`, `doc/notes/fit-amp-operating-point.md`).

## Amplifier

The `amp` run sweeps one amplifier's differential input at the summing node's common mode, which the same run takes from an operating point of the front end at the start weights. Its gain `amp_gain` is the slope over +-20 mV at offset code 0, and the tanh fit of the same sweep gives the saturation at its output (`amp_sat_mv`). The input at which the output falls 1 dB below the linear gain is printed as `amp_linear_mv`. For the offset DAC the run reads the output with the input shorted at each of the codes -31, -16, 0, 16 and 31, and the least-squares fall of the output per code is the step at the slicer input. The mismatch part puts 16 amplifiers on one bias with seed 7, inputs shorted at code 0, and the sample standard deviation of their outputs is the offset sigma at the slicer input. `fit.amplifier_keys` divides the step and the sigma by the gain, because the model takes both at the amplifier's input, and refuses a step that does not lower the output. The ratio of slicer input to summing node in the `ffe_*` runs at DC checks the gain, and the fit prints its largest departure from the sweep's (`amp_gain_ac_spread_pct`). Unlike the FFE's and the slicers', the amplifier's mismatch run is short (one operating point), so it runs in every fit.

## Pulses

The channel's AC sweep runs on a grid of 7.8125 MHz up to 6 GHz, which is also the grid of the inverse FFT (a period of 256 UI, sampled at UI/32). The tap transfers run on every fourth point of it from DC and are interpolated onto it in log magnitude and unwrapped phase. They hold at most 1.1 ns of delay, so their phase turns by at most 0.2 rad between simulated points, and on the 48 transfers of a whole-grid run at typical the interpolation moved no pulse by more than 0.03 % of its peak. The channel keeps every point, because its 12 ns of delay turns its phase by 2.4 rad in four. At 6 GHz the 16 dB channel is 69 dB down, and the spectrum above it moves a pulse by about 1 uV. A pulse is the product of the channel, the tap's transfer and the spectrum of one transmitter symbol. The symbol is taken from the lane's own PWL (`decks.tx_wave` and `decks.pwl`), so t = 0 is the start of the bit at the transmitter, as `timing.DATA_START` in the lane. Each leg of that PWL swings +-400 mV, so a symbol is +-800 mV differential open-circuit, 800 mVppd into a matched load.

The board channel is AC-coupled and its skin-effect tail outlasts the FFT period, so the DC bin is chosen to hold the last quarter of the period at zero. The file keeps 64 UI of each pulse from 4 UI before the earliest pre-tap peak. The fit sums the cursors cut after that window at each pulse's peak phase and fails above 5 % of the peak. At typical the sum is 2.0 % on the 16 dB channel and 2.7 % on the 19 dB channel, made of cursors below 0.1 % of the peak each.

The spacing code nearest 500 ps is found from the same transfers, as the group delay of the main tap's path over the pre tap's at 500 MHz.

## Receiver responses

The AMI receiver library gets the channel's impulse at the pads from the simulator, so it needs the receiver's own response rather than the pulses above. The fit therefore also writes each tap's pad-to-slicer-input impulse response at +63 and every spacing code (`response_*`, 24 UI from t = 0), and the channel's impulse at the pads (`pad_impulse`, up to the end of the pulse window). Both are inverse FFTs on the same grid. The tap's DC bin is the sweep's first point at 7.8 MHz, and the channel's DC bin holds the last quarter of the period at zero, as for the pulses. The channel's impulse carries the transmitter's 100 ps edge as a filter of unit area and the symbol's 800 mV, so a stream of +1 and -1 through it gives the lane's PWL at the pads.

Put together again, the two give the file's pulses. At typical's trained weights, `pad_impulse` through the weighted sum of the taps' responses and a one-UI box differs from the weighted sum of the `pulse_*_0` by at most 0.9 % of its peak on a schematic fit by hand (`python3 -m mekar.fit --corner typical`) and 0.4 % in the typical lane bench's fit with the tap cells extracted, with the peak at the same table point. The difference is largest on the pulse's steepest edge.

## Large-signal curves

For each tap and code, the small-signal gain g is the slope of the differential output over +-20 mV of input, and the saturation S is the least-squares fit of S tanh(g v / S) over the whole sweep with g held. The weight is g over g at code 63. The largest misfit at full code is about 7 mV on a 414 mV saturation at typical.

`tap_gain_*` is g at code 63 times the amplifier's gain, the gain from the tap's input to the slicer inputs, which turns a tap's pulse into the linear signal at its input node (Lane model, Equations). The curves are measured on a lone `ffe_taps` at its summing node, and the file's `sat_*` are those saturations times the amplifier's gain, because the pulses are taken at the slicer inputs. This is exact while the amplifier is linear over the taps' swing. The fit prints the taps' saturation at the summing node (`sat_*_full_mv`).

## Front-end curves

The buffer and the delay sections compress too, and more than the taps at the swings that the 16 dB channel leaves at the pads (about +-0.32 V after a long run). The `pulses` run drives the pads with slow bipolar pulses, a ramp to +A, a ramp to -A and a ramp back to zero, each over 600 ps and held 1 ns, with 1.5 ns for the second section to settle after the last. The ramps are about as slow as the channel's step from 10 to 60 %, so the buffer's degeneration is bypassed about as much as in the lane. The first pulse is 10 mV and serves as the linear reference of every node, scaled to the second, 350 mV. The tap cells are in place as in the lane, so each node carries its real load.

For each node (the buffer's output and each section's output) the run gives the actual differential u_act and the scaled reference u_lin at every 25 ps of the large pulse's window, and N is the least-squares fit of u_act = N tanh(u_lin / N) at unit small-signal gain, because the pulses already carry the gain. The reference is taken at the pads, so a section's curve holds the compression of everything ahead of it. The fit also prints the small-signal gain that a free fit would take (`node_gain_*`). It falls below 1 where the node compresses on fast edges more than a static curve can hold, which at the second section is about 0.87.

## Resolve time and allowance

Both runs put the parts they test on the lane's clock buffer, with the clock inputs of the other slicers as their tail and precharge gates and the rest of the demux's clock load as a wire's 18 fF, as in the latency run. The odd latch passes a constant 1, so the even latch always selects the input under test, and the demux's first even flop sits on its own shift clock, two inverters behind `clkb`.

In the `resolve` run the slicer's input steps, during the precharge before each clock edge, through 40, 20, 10 and 5 mV, each once rising and once falling, so every decision changes and the latch state's hysteresis always acts against it. The time from the clock to the latch output's crossing is fitted against ln(20 mV / |dv|) for each edge, and the slicer's own q at 20 mV is printed beside it (`slicer_resolve_20mv_ps`). The run also counts the decisions that its flop missed (`resolve_frames_missed`), a check of the allowance on the real slicer's edges.

In the `allowance` run the latch's input comes from the latch's own output driver, from 400 to 780 ps after the clock source's edge and 20 ps later in every pair of frames, once rising and once falling. The sweep reaches past 680 ps because the planted clock-buffer fault closes the latch later (`doc/notes/fault-clock-driver-model-bench.md`). For each edge the allowance lies midway between the latch output's crossings of the last frame that the flop captured and the first it missed. An input that arrives after the latch has closed never reaches its output, and the first miss then counts half a step after the last capture. The file takes the edge whose dead band is wider, with that edge's resolve fit.

An allowance first taken at the crossing of the latch's input did not carry over to the slicer. At slow the driver's rising edges were still captured at 406 ps, while the slicer's own q rising at 397 ps was missed, because the latch's delay depends on the edge that drives it. Taken at the latch's output, the two runs agree at slow: the resolve run's flop missed exactly the two 5 mV decisions, whose latch outputs crossed at 545 and 522 ps against allowances of 544 and 488 ps (`doc/notes/fit-latch-allowance.md`).

## Noise gram

Entry (i, j) for spacing code S is N0 times the integral from DC to 4 GHz of Re(H_i conj(H_j)), where H_i is tap i's pad-to-slicer-input transfer at +63 and N0 is (1 mV)^2 / 4 GHz. The noise power at weights w is then w G w', at the slicer inputs.

## Threshold DAC and offsets

The threshold is taken where the model uses it, at the slicer input, from the slicers' own decisions, so the measurement holds for a threshold pair of any size or a threshold injected as current (`doc/notes/fit-threshold-dac-decisions.md`). Each slicer sits on 200 ohm and 80 fF a side at the summing node's nominal common mode, as in the slicer bench, and its code bits come through 1 kohm. Its input is a staircase whose level is set in the precharge before each clock edge, and q is read 0.8 of a period after the edge. The `coarse` run takes two slicers at codes -64 and +64 up a staircase of 24 levels from -0.6 to +0.6 V. The `fine` run takes each of them up and back down 16 levels within +-40 mV of its coarse threshold, and the threshold is the mean of the midpoints where it turns to 1 going up and back to 0 coming down, which takes out the latch's hysteresis. `dac_lsb_v` is the difference of the two thresholds over 128 codes. Codes of +-64 span the thresholds that training uses (the data level plus h1 and the trim), away from the ends of the range.

Two more slicers in the `fine` run hold their input at 0.63 of the way between the coarse thresholds, and their code steps from -64 to +64, or back, in the precharge half a period before an edge. The threshold passes the input between the last edge that decides as before and the first that does not, and the midpoint of the two gives the time t. With the share f recomputed from the fine thresholds, tau = t / -ln(1 - f) for each direction, and `dac_tau_s` is the slower. The crossing is known to half a clock period, so tau is known to about 5 % at 10 ns. A threshold that settles before the first edge only bounds tau, by half a period over -ln(1 - f), and the fit prints `dac_tau_resolved` as 0. The fit also prints `dac_settle_ns`, tau times ln(128) from the code change, the time to settle within one step after a step of 128 codes.

Each slicer's offset is the mean of the inputs at which it turns to 1 on the rising ramp and back to 0 on the falling one, which cancels the latch's state-dependent threshold and its aperture delay. The ramp steps 4 mV a clock cycle. The sigmas are sample standard deviations of 16 samples with seed 7, so each is known to about 18 %.

The two mismatch runs cost about as much as all the other runs together. The `model`, `lane` and `budget` benches therefore call the fit without `--samples`, and it takes both sigmas from the corner's committed 16 dB file. A file that is missing fails the fit with a message that names `make params`.

## Results

Schematic runs of `make params` on this branch, tap cells as in `spice/ffe_taps.sp` before the switched-resistor mirror.

| Figure | typical | slow | fast |
|---|---|---|---|
| spacing code nearest 500 ps | 5 (501.5 ps) | 2 (501.3 ps) | 9 (504.2 ps) |
| main tap's main cursor at that code, 16 dB (mV) | 114.5 | 110.4 | 111.8 |
| its peak after the bit's start (ns) | 14.411 | 14.442 | 14.411 |
| its h1, 16 dB (mV) | 49.1 | 49.0 | 51.8 |
| main cursor and h1, 19 dB (mV) | 96.8, 47.3 | 93.5, 46.9 | 94.7, 49.4 |
| cursors cut, 16 dB and 19 dB (% of peak) | 2.0, 2.7 | 2.2, 3.0 | 1.9, 2.7 |
| tap saturation at code 63, pre, main, post (mV) | 413, 414, 414 | 377, 378, 378 | 451, 452, 452 |
| clock latency, even and odd (ps) | 175, 181 | 257, 269 | 119, 119 |
| threshold DAC step (mV) | 2.04 | 1.94 | 2.14 |
| DAC time constant (ns) | 11.3 | 13.6 | 9.4 |
| DAC settling to 1 LSB after a full-range step (ns) | 65.3 | 78.6 | 54.1 |
| slicer offset, one sigma (mV) | 14.1 | 13.1 | 16.8 |
| FFE offset at the summing node, one sigma (mV) | 15.6 | 12.6 | 17.1 |
| summing-node noise of the main path for 1 mV at the pads (mV rms) | 0.45 | 0.41 | 0.45 |

The latency search steps 5.9 ps in its second pass, so the even and odd figures at fast are equal within that step.

Every deck with the FFE carries operating-point hints (`decks.ffe_hints`) and 500 Newton iterations before gmin stepping. With the extracted tap cells an operating point otherwise took about 9 s through gmin stepping, and the `ffe` run alone took 5 to 7 minutes at typical. Under `signoff sim benches/design.toml fit --corner typical` on commit bfc2f8c, three at a time and beside other benches, the three tap runs took 31 to 33 s each, `latency` 50 s, `curves` 29 s, the channels 8 s each and `dac` 2 s, and the fit took 1.7 minutes and 3.5 CPU minutes. Against a whole-grid run with the first hints (the working tree on commit 9ff4045), the main cursor and the main path's noise agreed within 0.02 % (161.86 against 161.88 mV, 0.5666 against 0.5667 mV), the spacing, latency, DAC and saturation figures were equal, the tanh fit's misfit moved from 7.28 to 7.23 mV, and the cursors cut after the window moved from 2.20 to 2.23 % of the peak.

### Front end and resolve time

From `signoff sim benches/design.toml fit --corner CORNER` on the code of commit 9c5c5a3, one corner at a time, tap cells extracted and the other blocks from their schematics. The slicer, the selection latch and the demux are schematics in both this run and `make params`, which gave the same resolve figures.

| Figure | typical | slow | fast |
|---|---|---|---|
| node saturation, buffer, first and second section (mV) | 953, 278, 197 | 786, 274, 183 | 961, 256, 183 |
| the same with the schematic tap cells, `make params` (mV) | 935, 279, 198 | 790, 275, 185 | 948, 257, 184 |
| largest misfit of the node curves (mV) | 27, 24, 25 | 27, 28, 25 | 18, 19, 21 |
| free small-signal gain of the node curves | 1.02, 0.98, 0.87 | 1.03, 0.96, 0.87 | 1.00, 0.96, 0.88 |
| tap gain at +63, pre, main, post (V/V) | 1.79, 1.78, 1.78 | 1.53, 1.53, 1.53 | 1.94, 1.93, 1.93 |
| slicer's q at 20 mV (ps) | 206 | 304 | 148 |
| latch output at 20 mV, rising and falling (ps) | 284, 299 | 424, 439 | 205, 215 |
| tau, rising and falling (ps) | 30, 26 | 77, 57 | 19, 16 |
| allowance, rising and falling (ps) | 526, 487 | 544, 488 | 523, 502 |
| dead band V_min (mV) | 0.014 | 8.5 | 1e-9 |
| resolve decisions the flop missed | 0 | 2 of 8 (both at 5 mV) | 0 |
| `pulses`, `resolve`, `allowance` run time (s), with the sweep to 680 ps | 22, 10, 13 | 27, 14, 17 | 22, 14, 17 |

Only the slow corner has a dead band that matters. There a 20 mV input reaches the latch's output 49 ps before the falling allowance, about one tau, so inputs below 8.5 mV resolve too late. The slow rising fit misses its own points by up to 17 ps, because the 5 mV point lies about 40 ps above the trend of the larger inputs, so a single tau does not hold from 40 down to 5 mV there. The falling edge, whose dead band is the one used, fits within 5 ps.

`make params` on the same code wrote the committed files of `model/params/` (schematic tap cells). On them the logic (`build/logic/obj/Vlogic_tb +params=FILE`, one bring-up each) now locks at the codes below, against the files before (read with the node curves and the dead band taken out, which is the model they were made for). The main weight rises by up to 5 steps, the post weight grows by up to 8, and h1 falls by up to 6 steps, because the compression takes more off the main cursor than off its tail.

| File | Before: pre, main, post, h1, dlev, spacing | Now |
|---|---|---|
| `typical_16db` | -6, 34, -8, 9, 40, 5 | -5, 35, -10, 3, 40, 0 |
| `typical_19db` | -9, 43, -15, 6, 40, 5 | -8, 45, -17, 4, 40, 2 |
| `slow_16db` | -6, 37, -11, 6, 40, 1 | -6, 42, -19, 1, 40, 2 |
| `slow_19db` | -9, 47, -15, 6, 40, 1 | -8, 52, -20, 5, 40, 2 |
| `fast_16db` | -6, 38, -12, 5, 40, 4 | -5, 40, -14, 1, 40, 3 |
| `fast_19db` | -9, 47, -17, 4, 40, 3 | -9, 49, -18, 4, 40, 5 |

Every bring-up locked (status 6), and the logic bench (`make logic-bench`) passed its 8 cases on the new files.

The fit bench took 1.7, 2.5 and 2.8 minutes and 4.1, 6.4 and 6.4 CPU minutes at typical, slow and fast on this machine, where a run of the commit before at typical took 2.0 minutes and 3.9 CPU minutes with other work on the machine. The three new runs add 45 to 58 s of one core to each fit. A CI run fits nine times (the `model`, `lane` and `budget` benches at three corners) and three more for the `model` bench's fault, so they add about 10 CPU minutes to it. `make params` took 13.7 minutes and 38.6 CPU minutes, most of it the two mismatch runs at about 4 minutes each a corner.

### Release six at typical

From `signoff sim benches/design.toml fit --corner typical` on commit 130eef2 (`doc/runs/amp_slice_typical.txt`), tap cells extracted, the amplifier as at a6fa83a of its own branch and release five's slicer, the other blocks from their schematics. The fit took 3.0 minutes on two cores.

| Figure | typical |
|---|---|
| amplifier gain, DC sweep, and its largest departure in the `ffe_*` runs | 2.083, 0.06 % |
| amplifier offset DAC step at its input, and the line's largest misfit at its output | 1.823 mV, 0.29 mV |
| amplifier offset at its input, one sigma of 16 samples | 2.82 mV |
| amplifier saturation at its output, and its input 1 dB below linear | 679 mV, 208 mV |
| summing node and amplifier output common modes | 0.848 V, 0.856 V |
| slicer input capacitance, each side in precharge | 7.67 fF |
| threshold step at the slicer input, from codes -64 and +64 | 2.154 mV |
| threshold tau, the slower direction, and the time to settle within one step | 10.5 ns, 51 ns |
| spacing code nearest 500 ps | 4 (498.9 ps) |
| run times of `slicer_input`, `amp` and `dac` | 1.6, 17.7 and 38.3 s |

The sampling instants are still measured with each slicer driven through 200 ohm, the summing node's impedance of release five. Through 350 ohm, about the amplifier's output resistance (its load of 229 and 115 ohm), the even latency moved by one step of the search (5.9 ps) and the odd one not at all at typical (schematic, by hand), so the latency run keeps 200 ohm.

The amplifier compresses by 1 dB at 208 mV at its input. In the lane bench at typical the largest summing-node sample at the compared instants was 138 mV, where the amplifier's static curve takes 0.44 dB (0.23 dB at 100 mV, 0.67 dB at 170 mV, from the `amp` run's sweep). The samples near the thresholds, which set the inner eye, lie nearer 100 mV, so the model holds no curve after the amplifier yet. With the threshold step of release six's slicer the trained swing at the summing node grows to about 170 mV, and the amplifier then compresses within the swing, so its curve has to go into the model (pending `amp_curve`).

## Cross-check

A transient of the lane's front end on the 16 dB channel (`python3 -m mekar.fit --crosscheck model/params/typical_16db.txt --spacing 5`, 140 bits of PRBS7, main tap alone at +63) gives the cursors by a least-squares fit at 32 phases. They are compared with the file's `pulse_0_5` at the same instants.

| Figure | transient | file | difference |
|---|---|---|---|
| main cursor (mV) | 109.0 | 114.5 | +5.0 % |
| h1 (mV) | 47.0 | 49.7 | +5.9 % |
| main cursor through the file's tanh curve at code 63 (mV) | 109.0 | 111.7 | +2.4 % |

The transient's main cursor falls at 14.406 ns after the bit's start, against the pulse's peak at 14.411 ns, so the time reference holds. The file's pulses are linear, and the model compresses them through the taps' curves only. What remains after the tap's curve is about the compression of the buffer and the delay line at this swing.
