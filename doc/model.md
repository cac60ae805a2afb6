# Lane model

The lane model is one C++ library (`model/`) that stands for the channel, the front end, the FFE, the six slicers and the demux, bit for bit, one word at a time. Its numbers are not typed in: a parameter file is measured from the transistor blocks at the corner in hand (`mekar/fit.py`), and the model only combines them. The logic's testbench calls it through DPI-C under Verilator, and the `model`, `lane` and `budget` benches use its command-line front end for the margin and the inner eye.

## Parameter file

A parameter file is plain text, one item a line: a key, then one or more values separated by blanks. A `#` starts a comment. Every value is in SI units (V, s, Hz). The model refuses a file with a missing key, an unknown key, a value that does not parse, or an array of the wrong length, and names the line.

| Key | Values | Meaning |
|---|---|---|
| `corner` | name | corner the file was measured at |
| `channel` | name | `16db` or `19db` |
| `ui_s` | 1 | unit interval, 500 ps |
| `step_s` | 1 | time step of the pulse tables, UI/32 |
| `pulse_start_s` | 1 | time of a pulse's first sample after the start of its bit at the transmitter |
| `pulse_m1_S`, `pulse_0_S`, `pulse_p1_S` | n | pulse response of the pre, main and post tap at full code +63 and spacing code S (0 to 15), at the summing node, differential |
| `tap_codes` | k | codes at which the large-signal curves were measured, ascending, the last 63 |
| `weight_m1`, `weight_0`, `weight_p1` | k | small-signal gain of the tap at each listed code, relative to code 63 |
| `sat_m1`, `sat_0`, `sat_p1` | k | output at which the tap saturates, at each listed code, V at the summing node |
| `tap_gain_m1`, `tap_gain_0`, `tap_gain_p1` | 1 | small-signal gain of the tap at +63 from its input to the summing node (V/V) |
| `sat_buf`, `sat_sec1`, `sat_sec2` | 1 | saturation of the large-signal curve at the buffer output and at the outputs of the first and second delay section, which feed the pre, main and post tap, V differential at the node |
| `noise_gram_S` | 9 | summing-node noise power (V^2) for 1 mV rms of white noise to 4 GHz at the pads, row-major over (pre, main, post) at full code, spacing code S |
| `latency_even_s`, `latency_odd_s` | 1 | clock input crossing to the instant the phase's slicers sample |
| `dac_lsb_v` | 1 | threshold DAC step, referred to the slicer input |
| `dac_tau_s` | 1 | first-order time constant of the threshold after a code change |
| `slicer_offset_sigma_v` | 1 | one slicer's input offset, one sigma, from mismatch |
| `ffe_offset_sigma_v` | 1 | the FFE's output offset at the summing node at full main code, one sigma, from mismatch |
| `amp_gain` | 1 | small-signal gain of each phase's amplifier, slicer input over summing node, from 1 to 10 |
| `amp_dac_lsb_v` | 1 | one step of the amplifier's offset DAC, referred to its input, above 0 and at most 10 mV |
| `amp_offset_sigma_v` | 1 | the amplifier's own input offset, one sigma, from mismatch, from 0 to 50 mV |
| `resolve_v`, `resolve_s`, `resolve_tau_s` | 1 each | time from a slicer's clock to the selection latch's output: `resolve_s` for an input of `resolve_v` from the threshold, longer by `resolve_tau_s` for every factor e by which the input is smaller |
| `latch_allow_s` | 1 | the latest crossing of the selection latch's output after the slicer's clock that the demux still captures |
| `response_step_s` | 1 | time step of the response tables below, UI/32 (optional, with the next two) |
| `response_m1_S`, `response_0_S`, `response_p1_S` | n | impulse response (1/s) of the tap at +63 and spacing code S from the pads to the summing node, from t = 0 |
| `pad_impulse` | n | the channel's impulse response at the pads (V/s) for a bit stream of +1 and -1, the transmitter's edge and level included, from the start of a bit |

The last three groups are written by the fit since the AMI receiver library needs them (AMI receiver library, Init), and the model itself does not use them. A file without them still reads, so the committed files of `model/params/` hold none. A file that holds one of them must hold all.

A file without the front end's curves or the resolve time is refused like any file with a missing key, because a model without them would overstate the eye at large swings and hide late decisions. The committed files of `model/params/` were regenerated with them.

From release six the fit measures the pulses, the tap curves and the noise gram to the slicer inputs, through the amplifier, so where this document places them at the summing node it means the slicer input of the phase. The FFE's offset stays at the summing node, ahead of the amplifier.

The three amplifier keys are required too, and their limits refuse a fit that went wrong rather than judge a design. `amplifier_keys` in `mekar/fit.py` turns the amplifier bench's gain, the fall of its output for one DAC step and the sigma of its output offset, both at the slicer inputs, into the keys. The committed files of `model/params/` were fitted before the amplifier and hold none of the three, so the model refuses them until `make params` writes them again.

The AMI library reads a shorter file, its receiver data (AMI receiver library, Receiver data), through `read_receiver_data`. That file holds `corner`, `ui_s`, the two latencies, `dac_lsb_v`, the tap curves with `tap_gain_*` and the node curves `sat_buf`, `sat_sec1` and `sat_sec2`, `response_step_s` and the `response_*` tables, each checked as here, and may hold any other key of this table. A model built on it has no pulses, so its sampling instants are NaN, and only its tap curves (`gain`, `output`) may be used.

A pulse is defined with the transmitter of the lane bench (`mekar/decks.py`, its levels and edges in `mekar/timing.py`). A symbol a = +1 or -1 drives each leg's open-circuit source 400 mV above or below the common mode for one UI, with 100 ps linear edges, through 50 ohm a leg. The open-circuit differential source therefore swings +-800 mV, which is 800 mVppd into a matched 100 ohm load. With every tap at full code the summing node is then v(t) = sum over k of a_k h(t - kT), one h per tap, and the file holds those h. A tap at code c (sign s) adds

    y = s S(c) tanh(W(c) y63 / S(c))

where y63 is the tap's linear output at full code from its pulse after the curve of its input node (Equations), and W and S are interpolated linearly in code between the listed points (W(0) = 0).

## DPI-C interface

Declared in `model/mekar_model.h` with C linkage, and `model/mekar_model.svh` holds the matching SystemVerilog imports. Slicers are numbered 0 to 5 in the order `ehp ehn ee ohp ohn oe`, which is also the order of `thr[0..5]` in the logic, and phases 0 (even, slicers 0 to 2) and 1 (odd, slicers 3 to 5). A tap weight is a signed integer from -63 to 63, a threshold code a signed integer from -128 to 127, and an amplifier code a signed integer from -31 to 31.

| Function | Use |
|---|---|
| `int mekar_model_open(const char *params, int noise_seed)` | reads a parameter file and resets the lane; 0 when it succeeds, otherwise it prints why and returns non-zero. A seed of 0 turns the noise off |
| `void mekar_model_prbs(int mode)` | transmitted pattern, 0 for PRBS7 and 1 for PRBS31 |
| `void mekar_model_mismatch(int seed)` | draws every slicer's, the FFE's and both amplifiers' offsets from the sigmas in the file; 0 clears them |
| `void mekar_model_set_offset(int slicer, double volts)` | forces one slicer's own input offset |
| `void mekar_model_set_amp_offset(int phase, double volts)` | forces one amplifier's own offset, at its input |
| `void mekar_model_word(int tap_m1, int tap_0, int tap_p1, int spacing, int cal_short, int thr_ehp, int thr_ehn, int thr_ee, int thr_ohp, int thr_ohn, int thr_oe, int amp_e, int amp_o, int *dout, int *eout)` | applies the codes and returns one word: `dout` bits 0 to 7 (bit 0 the earliest, even phase on even bits) and `eout` bits 0 and 1, the even and odd error samples taken with `dout6` and `dout7` |
| `double mekar_model_offset(int slicer)` | the slicer's total input offset: its own, plus its amplifier's output offset at the present weights and the amplifier code of the last word |
| `double mekar_model_amp_offset(int phase)` | the offset at the amplifier's input that its DAC must cancel, the FFE's at the present weights plus its own |
| `double mekar_model_sample_s(void)` | the even phase's sampling instant after the start of a bit at the transmitter |
| `double mekar_model_time_s(void)` | time since `mekar_model_open` |
| `int mekar_model_best(int spacing, int swing, int *tap_m1, int *tap_0, int *tap_p1, int *h1)` | the best codes of the open lane's parameter file at a spacing code and gain target (Best codes); 0 when it succeeds |
| `double mekar_model_margin(int tap_m1, int tap_0, int tap_p1, int spacing, int h1)` | the evaluator's `margin_ui` at its default noise, jitter and error ratio, in UI |
| `double mekar_model_eye(int tap_m1, int tap_0, int tap_p1, int spacing, int h1)` | the evaluator's `inner_eye_mv`, in V |
| `void mekar_model_close(void)` | releases the lane |

A slicer's `q` is 1 when v + n + offset exceeds its threshold, where v is the summing node at its phase's sampling instant, n the noise, the offset its own plus its amplifier's (Equations) and the threshold the DAC's output settling towards `thr x dac_lsb_v`. A slicer whose input lies within the dead band of its threshold passes on its previous decision instead (Resolve time). With `cal_short` set, v is zero and only the offsets and the noise remain (the 1 mV at the pads stands for the circuit's own noise too, and that does not stop with the short). The even data decision is `ehp` when the previous (odd) decision was 1, and `ehn` otherwise; the odd phase mirrors it.

## Timing of a word

Bit n leaves the transmitter n UI after `mekar_model_open`, and word w carries bits 8w to 8w + 7. The even instant t_e is the maximum of the main tap's full-code pulse at the present spacing code, taken at a table point because the table is interpolated linearly. The odd instant is t_o = t_e + `latency_odd_s` - `latency_even_s`. Bit n is sampled at n UI + t_e when n is even and n UI + t_o when n is odd. Before the first bit the line is idle (a = 0), so the first words carry a partial eye, as in the transistor lane.

The codes given with a word apply to all eight of its bits. A tap weight or spacing code takes effect at once. A new threshold code starts the DAC's step half a UI before the word's first sample (t_c), and from then on

    thr(t) = target + (start - target) exp(-(t - t_c) / dac_tau_s)

where start is the DAC's output at t_c. A change of PRBS mode restarts the generator from all ones at the first bit that has not yet been sent. `mekar_model_time_s()` is the number of words so far times 8 UI, and `mekar_model_sample_s()` is t_e at the spacing code of the last word (code 0 before the first).

An out-of-range code (`swing` and `h1` 0 to 127), a slicer number outside 0 to 5, a null output pointer, or any call before a successful `mekar_model_open` prints `mekar_model: error:` with the argument and its value on stderr and ends the process with exit status 3. We stop the run because the logic must never send such a value, so the bench must fail rather than train on it.

## Equations

The summing node is

    v(t) = sum over taps j of s_j S_j tanh(W_j x_j(t) / S_j)
    x_j(t) = G_j N_j tanh(y_j(t) / (G_j N_j)),    y_j(t) = sum over k of a_k h_j(t - kT)

with h_j the tap's pulse at the present spacing code and W_j, S_j taken at the tap's code magnitude. Below the first listed code W falls linearly to W(0) = 0 and S holds its first value. G_j is the tap's full-code gain from its input to the summing node (`tap_gain_*`), and N_j the saturation of the node that feeds the tap: `sat_buf` for the pre tap, `sat_sec1` for the main tap and `sat_sec2` for the post tap.

Each tap sees the front end through its own input node. y_j is the tap's linear output at full code, so y_j / G_j is the linear signal at the tap's input node, and N_j tanh(y_j / (G_j N_j)) is that node's actual signal after its curve. The tap then makes G_j times that at full code, and its own curve (W_j, S_j) acts on the result. A node's curve is fitted against the node's linear signal from the pads (Model parameters from the blocks, Front-end curves), so the curve at the second section's output holds the compression of the buffer and both sections, and no stage is counted twice. With every N_j far above the signal the equation is the linear front end with compressing taps of earlier releases.

We treat the tap and the summing node after the input node as the flat gain G_j, with their delay and filtering left in h_j. That is exact for slow signals, which is where the large swings are (long runs). On fast edges the node's own signal is peakier than y_j / G_j, and the model compresses them too little. The curves act on the value at each instant, so the summing node's filtering of the compressed node signal is not modelled. On a transient of the front end on the 16 dB channel this leaves about 5 mV rms of difference bit by bit while it brings the eye within a few percent (`doc/notes/model-front-end-compression.md`).

The noise at the summing node has the power w^T G w for 1 mV rms at the pads, where G is `noise_gram_S` at the present spacing code and w_j = s_j W_j is each tap's signed small-signal weight. One Gaussian value is drawn for each bit and shared by the three slicers of its phase, because they sample the same node at the same instant. Noise is independent from bit to bit, since white noise to 4 GHz is correlated over well under a UI.

`mekar_model_mismatch(seed)` draws each slicer's own offset from `slicer_offset_sigma_v`, one offset x_j per tap path from `ffe_offset_sigma_v` and one offset u_p per amplifier from `amp_offset_sigma_v`, the last drawn last so that a seed gives the slicers and the taps the offsets it gave them before. The FFE's offset at the summing node is the sum of w_j x_j, so with the main tap alone at full code it has the file's sigma, and it moves when the weights move. The amplifier of phase p takes it and its own offset at its input, and its DAC takes away its code c_p times `amp_dac_lsb_v` there, so every slicer of the phase sees

    o_p = G (sum over j of w_j x_j + u_p - c_p amp_dac_lsb_v)

with G = `amp_gain`, and adds its own offset. The pulses, curves and noise are measured to the slicer inputs through the amplifier, so G enters only the offsets. The DAC has no settling time in the model, and a new code applies from the first bit of its word. The calibration's search takes a higher code to give fewer ones, hence the minus sign, and the amplifier's DAC must move its output the same way. This is what makes the second calibration at the trained weights matter. The FFE offset run (`make ffe-offset`, schematic) gave 17.7 mV rms at the start weights and 18.5 mV rms at the trained weights, so much of the real offset does not follow the weights. Our scaling overstates the change between the two calibrations, which is the side that exercises the logic. The mismatch seed and the noise seed drive separate generators (xoshiro256** with polar Gaussian pairs), so a run repeats exactly on every platform.

## Resolve time

A StrongARM slicer resolves more slowly the closer its input lies to its threshold, and its decision must reach the demux through the selection latch within the clock phase. The fit measures the time from the slicer's clock to the crossing of the selection latch's output at half the supply,

    t_r(dv) = resolve_s + resolve_tau_s ln(resolve_v / |dv|)

where dv is the slicer's input less its threshold, and the latest crossing that the demux still captures, `latch_allow_s`. The input whose resolve time equals the allowance is the dead band

    V_min = resolve_v exp(-(latch_allow_s - resolve_s) / resolve_tau_s)

and a decision with |dv| < V_min is late. Both times are taken at the latch's output, so the edge rate of whatever drives the latch drops out of the comparison.

The allowance comes from the timing of `dfe_select` and the demux. The even latch is transparent while `clk` is high and closes when its gated enables fall, two gate delays after `clk` falls. The demux's first even flop captures `d_even` on its shift clock, which is `clkb` through two inverters, so it samples a little after the latch has closed. A decision is therefore in time when the latch's output has crossed before the flop's capture, less the flop's setup, and the latch's input arrived before the latch closed. Both limits lie about half a clock period after the slicer's clock, within a few gate delays of each other, so the fit measures the later of them directly (Model parameters from the blocks, Resolve time and allowance) instead of adding gate delays. The odd phase mirrors the even one on `clkb`, and the model uses the even phase's figures for both.

In the bit-true lane a late slicer passes on the decision it made at its previous clock, two bits earlier for its phase, to the selection latch and the demux, and its own latch then settles to the new decision, which it holds into its next evaluation. This is what the circuit does: the slicer's NAND latch holds its last state through the precharge, so until the new decision has resolved, the latch and the demux see the old one. We use the old decision rather than a random one for that reason. It is wrong about half the time on random data, and always wrong when the bit has changed. The error slicers go to the demux without the selection latch and are treated the same way. The inner eye is a property of the summing node and does not see the dead band.

## Evaluator

`make model` builds `build/model/libmekar_model.a`, `build/model/libmekar_model.so` (both from the same position-independent objects) and `build/model/mekar_eval`. Programs that link the static library need the C++ runtime, which Verilator's link with g++ brings.

    build/model/mekar_eval PARAMS --codes CODES [options]
    build/model/mekar_eval PARAMS --tap-m1 -6 --tap-0 63 --tap-p1 -21 --spacing 4 --h1 11 --dlev 47

    build/model/mekar_eval PARAMS --best 40 --spacing 5

A codes file holds `name = value` lines for `tap_m1`, `tap_0`, `tap_p1`, `spacing`, `h1` and `dlev` (h1 and dlev in DAC steps). A flag overrides the file. Every code except `dlev` must be given.

| Option | Default | Meaning |
|---|---|---|
| `--noise-mv` | 1 | rms white noise to 4 GHz at the pads, through the noise gram |
| `--jitter-ps` | 8 | rms Gaussian jitter of the sampling clock |
| `--ber` | 1e-12 | error ratio at the edge of the margin |
| `--sigma-mv` | none | summing-node noise given directly (for instance the simulated front end and slicer), for `margin_sim_*` |
| `--patterns` | 14 | cursors enumerated through the curves, 2 to 22 (at least three are) |
| `--samples` | none | CSV of the inner eye's per-bit samples (`index,phase,bit,volts`) |
| `--bathtub` | none | CSV of `phase_ui` and log10 of the error ratio, both phases and each alone (and `log10_ber_sim` with `--sigma-mv`), every UI/256 |
| `--best` | none | gain target `swing` in DAC steps; prints the best codes at `--spacing` as a codes file instead of the figures below, and takes no other code |

It prints `name = value` lines:

| Name | Meaning |
|---|---|
| `sample_s`, `sample_odd_s` | t_e and t_o at the trained spacing code |
| `main_mv`, `h1_mv` | cursors 0 and 1 of the trained summing node at t_e |
| `dlev_mv` | the `dlev` code times `dac_lsb_v`, when given |
| `inner_eye_mv` | noiseless inner eye after h1 on PRBS7 |
| `noise_mv` | summing-node noise for `--noise-mv` at the pads |
| `dead_band_mv` | V_min, the slicer input that resolves exactly at the selection latch's allowance |
| `margin_ui`, `margin_left_ui`, `margin_right_ui` | timing margin with the assumed noise, and the distance from t_e to each edge |
| `margin_sim_ui`, `margin_sim_left_ui`, `margin_sim_right_ui` | the same with `--sigma-mv` |

The cursors are found as the transistor lane's code derivation finds them. Noiseless PRBS7 in steady state is sampled at t_e for every bit, and the cursors and a constant are fitted by least squares over one period. The window starts at most 20 UI before the main cursor and holds at most 100 cursors, so it never aliases within the period of 127. With linear taps this returns the pulses' values exactly. With compressing taps it gives the same effective cursors that the lane's fit of a transistor run gives.

The inner eye follows `inner_eye` in `mekar/measure.py` exactly. Two periods of PRBS7 in steady state are sampled, each bit at its own phase's instant, so every bit of the period is seen in both phases. The level of bit k is v_k - h1 (2 d_(k-1) - 1) with h1 = `h1` x `dac_lsb_v`, and the eye is the lowest level of a 1 less the highest level of a 0. The samples file holds 255 rows, the first serving only as the previous bit of the second, so `measure.inner_eye` applied to it gives the same figure.

## Best codes

The best codes of a parameter file at a spacing code and a gain target `swing` (0 to 127 DAC steps) are found by visiting every pair of c-1 and c+1 from -63 to 63.

1. c0 is the code from -63 to 63 whose main cursor, fitted as for `main_mv`, is nearest `swing` x `dac_lsb_v`. When every c0 gives less than the target, c0 is 63. The pre and post taps move the main cursor too, so c0 is found again for every pair.
2. h1 is the code from 0 to 127 nearest the first post-cursor (`h1_mv`) in DAC steps, and half a step rounds down.
3. The pair with the largest inner eye at that h1 wins, and `dlev` is `swing`.

Ties go to the smaller |c0| (then the positive code), and between pairs to the smaller |c-1| + |c+1|, then the smaller |c+1|, then the smaller |c-1|, then positive before negative. The summing node is the sum of the three taps' own outputs and both fits are linear in it, so the search tabulates every tap alone at every code once and adds the tables for each pair. The eye comes out bit for bit as `inner_eye_mv` gives it, and the main cursor within rounding of `main_mv`. A call takes about 0.1 s of one core on the committed files, at -O1 as in the logic bench and at -O2 alike.

## Timing margin

The margin is found on a bathtub, the estimated error ratio against a shift τ of the sampling clock from t_e (both phases move together).

With an ideal clock, the error ratio of one phase at τ is formed from the cursors of every tap at t_p + τ + mT, where t_p is that phase's instant (t_e or t_o). The decision bit, the previous bit, the bit two before and the 11 largest other cursors (ranked by the sum over taps of |w_j h_j|) are enumerated, and each pattern goes through the curves of the taps and of their input nodes, so the compression of the front end is carried for these bits as the Equations give it. The DFE is taken as deciding the previous bit correctly, so the level is v - h1 a_(k-1) and the pattern's error probability is Q(level / sigma). A late slicer passes on the decision it holds from the bit two before (Resolve time), so where that bit a_(k-2) differs from the decision bit, a level inside the dead band V_min is an error too, and the probability is Q((level - V_min) / sigma). The bit two before is therefore always enumerated. We hold the decision bit at +1, because the curves are odd and the other half of the patterns mirrors it. The remaining cursors are small and many, so we add their small-signal contributions as Gaussian ISI of the same variance to the noise. This is the usual treatment of residual ISI. A sum of many small terms of random sign has a tail close to a Gaussian's and ends at the sum of their magnitudes.

Jitter enters as a Gaussian shift of the sampling instant, drawn independently for each bit, which moves the whole waveform early or late. The ratio with jitter is the ideal-clock ratio averaged over that shift out to 8 sigma. We work on a grid of UI/256 for the ideal-clock ratio and UI/2048 for the jitter average, interpolating the logarithm of the ratio between grid points. The lane's ratio is the mean of the even and odd phases, since each carries half the bits.

The margin is twice the smaller of the two distances from τ = 0 to where the ratio first rises above 1e-12, so it is the widest window centred on the model's sampling instant. A side that stays below the ratio for half a UI is capped there, with a warning on stderr. When the ratio at τ = 0 is already above the target, the margin is 0.

The error ratio is an estimate. It holds only for the assumed noise (1 mV rms white to 4 GHz at the pads, through the front end at the trained weights, Gaussian) and jitter (8 ps rms Gaussian, random), with trimmed slicer offsets, settled thresholds and no DFE error propagation. The late decisions of the dead band are in it. Transmitter jitter, duty-cycle error beyond the measured odd-phase latency, crosstalk and the threshold DAC's step are not in it.

## Agreement and margin

The model was held against the transistor lane of the CI run on commit a6c89ca, at the codes that the logic trained there (lane bench, tap cells extracted). Its parameters now come from `signoff sim benches/design.toml fit --corner CORNER` on the code of commit 9c5c5a3, and its figures from `build/model/mekar_eval` at those codes. The model before is the same run's own figure. No transistor lane has run on the codes that the new model trains.

| Figure | typical | slow | fast |
|---|---|---|---|
| trained codes: pre, main, post, h1, spacing | -10, 45, -14, 8, 0 | -12, 49, -12, 12, 3 | -12, 49, -17, 6, 3 |
| transistors' inner eye (mV) | 111.3 | 94.0 | 112.5 |
| model's inner eye before, and its difference | 126.4, +13.6 % | 101.7, +8.2 % | 132.6, +17.9 % |
| model's inner eye now, and its difference | 118.7, +6.7 % | 94.6, +0.7 % | 121.2, +7.7 % |
| main cursor: transistors, model before, model now (mV) | 75.8, 82.6, 78.5 | 69.1, 80.2, 75.4 | 80.7, 87.4, 82.8 |
| main cursor's difference before and now | +9.0 %, +3.6 % | +16.0 %, +9.0 % | +8.2 %, +2.5 % |
| h1: transistors, model before, model now (mV) | 19.2, 18.8, 16.9 | 22.6, 27.8, 24.9 | 18.8, 17.5, 15.7 |
| h1's difference before and now | -2.4 %, -12.2 % | +22.8 %, +10.1 % | -6.8 %, -16.2 % |
| main cursor with the main tap at 63, before and now (mV) | 123.2, 117.1 | 107.3, 101.0 | 119.8, 113.4 |
| inner eye with the main tap at 63, before and now (mV) | 110.7, 103.0 | 89.7, 83.1 | 114.8, 103.4 |

For the main tap at 63 the other codes stay as trained, so h1 is not retrained and the eye says little. The model before is there the same parameter file with the node curves and the dead band taken out, which reproduces the CI run's own figures at the trained codes. The eye now agrees within 10 % at every corner. The node curves take 5 to 6 % off the main cursor at full code, about as much as at the trained codes, since the nodes ahead of the tap compress the same whatever its code. About 2.7 points of the main cursor's remaining difference at typical are linear, as a small-swing transient of the front end was that much below the model's pulses (`doc/notes/model-front-end-compression.md`). h1 now comes out 12 and 16 % low at typical and fast, where it was 2 and 7 % low. It is the small difference of the main tap's tail and the post tap, each compressed by its own node, and we have not isolated why the curves take more off it than the transistors do.

The `model` bench (`signoff sim signoff/mekar.toml model --corner CORNER`, code of commit 9c5c5a3) trained its own codes on the new model at typical and slow. It was not run at fast.

| Figure | typical | slow |
|---|---|---|
| margin, 16 dB, CI run on a6c89ca and now (UI) | 0.44, 0.445 | 0.36, 0.328 |
| margin, 19 dB, CI run on a6c89ca and now (UI) | 0.34, 0.306 | 0.33, 0.244 |
| trained codes now: pre, main, post, h1, dlev, spacing | -11, 48, -16, 9, 40, 2 | -11, 54, -18, 9, 40, 0 |
| model's inner eye at those codes (mV) | 119.3 | 118.6 |
| training to lock (us) | 427 | 390 |

The slow margin falls because of the slicer's resolve time and the compression. Evaluated at the slow bench's own codes and parameters, the 16 dB margin is 0.40 UI without the dead band, 0.38 UI without the node curves and 0.44 UI with neither, and the 19 dB margin is 0.34 UI without the dead band (`doc/notes/model-resolve-slow-margin.md`).

### On the gain loop's codes

With the logic of this release the main tap trains to 63 at every corner, and the transistor lane ran on those codes in the CI run on commit 1ad7fb6 (lane bench, tap cells extracted, the model fitted in the same run).

| Figure | typical | slow | fast |
|---|---|---|---|
| trained codes: pre, main, post, h1, dlev, spacing | -13, 63, -18, 12, 55, 2 | -12, 63, -22, 9, 44, 0 | -13, 63, -22, 8, 51, 2 |
| transistors' inner eye, model's, difference | 142.9, 150.7 mV, +5.4 % | 122.5, 132.1 mV, +7.9 % | 140.4, 149.7 mV, +6.7 % |
| main cursor: transistors, model, difference | 107.3, 110.6 mV, +3.1 % | 86.5, 95.9 mV, +10.8 % | 106.1, 108.0 mV, +1.8 % |
| h1: transistors, model, difference | 31.0, 27.8 mV, -10.5 % | 20.0, 22.1 mV, +10.2 % | 24.8, 20.5 mV, -17.4 % |
| margin, 16 dB and 19 dB (UI) | 0.40, 0.34 | 0.36, 0.30 | 0.44, 0.35 |

The eye agrees within 10 % at every corner. The 16 dB margin is 0.04 UI below release four's at typical and 0.01 UI at fast. On the typical fit of that run the model gives 0.44 UI at release four's codes (-10, 45, -14, h1 8, spacing 0) and 0.40 UI at these. At full main code the noise at the summing node is 0.59 mV against 0.43 mV, because the main weight amplifies the front end's noise as much as the signal, and the compression takes part of the larger swing, so the eye grows by 27 % where the main cursor grows by 41 %.

