# Lane model

The lane model is one C++ library (`model/`) that stands for the channel, the front end, the FFE, the six slicers and the demux, bit for bit, one word at a time. Its numbers are not typed in: a parameter file is measured from the transistor blocks at the corner in hand (`mekar/fit.py`), and the model only combines them. The logic's testbench calls it through DPI-C under Verilator, and the `model` and `lane` benches use its command-line front end for the margin and the inner eye.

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
| `noise_gram_S` | 9 | summing-node noise power (V^2) for 1 mV rms of white noise to 4 GHz at the pads, row-major over (pre, main, post) at full code, spacing code S |
| `latency_even_s`, `latency_odd_s` | 1 | clock input crossing to the instant the phase's slicers sample |
| `dac_lsb_v` | 1 | threshold DAC step, referred to the slicer input |
| `dac_tau_s` | 1 | first-order time constant of the threshold after a code change |
| `slicer_offset_sigma_v` | 1 | one slicer's input offset, one sigma, from mismatch |
| `ffe_offset_sigma_v` | 1 | the FFE's output offset at the summing node at full main code, one sigma, from mismatch |

A pulse is defined with the transmitter of the lane bench: a symbol a = +1 or -1 drives the open-circuit differential source to +-400 mV for one UI, with 100 ps linear edges, through 50 ohm a leg. With every tap at full code the summing node is then v(t) = sum over k of a_k h(t - kT), one h per tap, and the file holds those h. A tap at code c (sign s) adds

    y = s S(c) tanh(W(c) y63 / S(c))

where y63 is the tap's linear output at full code from its pulse, and W and S are interpolated linearly in code between the listed points (W(0) = 0).

## DPI-C interface

Declared in `model/mekar_model.h` with C linkage. Slicers are numbered 0 to 5 in the order `ehp ehn ee ohp ohn oe`, which is also the order of `thr[0..5]` in the logic. A tap weight is a signed integer from -63 to 63; a threshold code is a signed integer from -128 to 127.

| Function | Use |
|---|---|
| `int mekar_model_open(const char *params, int noise_seed)` | reads a parameter file and resets the lane; 0 when it succeeds, otherwise it prints why and returns non-zero. A seed of 0 turns the noise off |
| `void mekar_model_prbs(int mode)` | transmitted pattern, 0 for PRBS7 and 1 for PRBS31 |
| `void mekar_model_mismatch(int seed)` | draws every slicer's and the FFE's offset from the sigmas in the file; 0 clears them |
| `void mekar_model_set_offset(int slicer, double volts)` | forces one slicer's own input offset |
| `void mekar_model_word(int tap_m1, int tap_0, int tap_p1, int spacing, int cal_short, int thr_ehp, int thr_ehn, int thr_ee, int thr_ohp, int thr_ohn, int thr_oe, int *dout, int *eout)` | applies the codes and returns one word: `dout` bits 0 to 7 (bit 0 the earliest, even phase on even bits) and `eout` bits 0 and 1, the even and odd error samples taken with `dout6` and `dout7` |
| `double mekar_model_offset(int slicer)` | the slicer's total input offset (its own plus the FFE's at the present weights) |
| `double mekar_model_sample_s(void)` | the even phase's sampling instant after the start of a bit at the transmitter |
| `double mekar_model_time_s(void)` | time since `mekar_model_open` |
| `void mekar_model_close(void)` | releases the lane |

A slicer's `q` is 1 when v + n + offset exceeds its threshold, where v is the summing node at its phase's sampling instant, n the noise and the threshold the DAC's output settling towards `thr x dac_lsb_v`. With `cal_short` set, v is zero and only the offsets remain. The even data decision is `ehp` when the previous (odd) decision was 1, and `ehn` otherwise; the odd phase mirrors it.
