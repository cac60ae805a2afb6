# AMI receiver library

The receive slice is also delivered as an IBIS-AMI receiver model: the library `mekar_rx_ami.so` and its parameter file `ami/mekar_rx.ami`, which the IBIS file's `[Algorithmic Model]` names. The library is the lane model's own code (`model/params.cpp` and `model/model.cpp`, built again with hidden symbols), wrapped in `ami/mekar_rx.cpp`. It exports `AMI_Init`, `AMI_GetWave` and `AMI_Close` with C linkage and nothing else.

    make ami                      # build/ami/mekar_rx_ami.so

A simulator hands the library the channel's impulse response at the pads, with the receiver's termination and input load in it. The library adds what lies behind the pads: the three FFE taps at their trained weights and spacing, each through its large-signal curve, and the one-tap DFE. It reads the receiver's data of one corner from the lane model's parameter file (Lane model, Parameter file), so the AMI model and the model that trains the logic can never drift apart.

## Parameters

The Model_Specific parameters take the codes that the logic holds at lock, in the ranges of its registers (MEKAR blocks and ports, Registers).

| Parameter | Usage | Type | Range | Meaning |
|---|---|---|---|---|
| `tap_m1`, `tap_0`, `tap_p1` | In | Integer | -63 to 63 | pre, main and post tap weight codes |
| `h1` | In | Integer | 0 to 127 | DFE tap in threshold DAC steps |
| `dlev` | In | Integer | 0 to 127 | data level in DAC steps; it sets only the error slicers, so it does not change the waveform |
| `spacing` | In | Integer | 0 to 15 | tap spacing code |
| `rx_data` | In | String | | receiver data of one corner: a parameter file that holds the `response_*` keys |
| `sample_instant_s` | Out | Float | | even sampling instant after the start of a bit |
| `sample_odd_s` | Out | Float | | odd sampling instant, later by the odd clock path's extra latency |
| `h1_v` | Out | Float | | `h1` times the file's `dac_lsb_v` |

The reserved parameters declare `Init_Returns_Impulse` and `GetWave_Exists` true and `Use_Init_Output` false, so a time-domain simulator passes the channel's own waveform to GetWave. `Ignore_Bits` is 64, which covers the channel's delay of about 29 UI, the FFE's 24 UI response and the DFE's first decision.

A receiver data file is written by the fit at the corner in hand, for example

    python3 -m mekar.fit --corner slow --out build/ami/slow_16db.txt

The files in `model/params/` are older and hold no responses, so the library refuses them with a message that names the fit.

## Init

AMI_Init checks its arguments and parameters, reads the data file and resamples each tap's response at the trained spacing code to the simulator's sample interval. The resampling differences the running integral of the response, so a tap's area and delay hold at any interval up to a quarter of a UI. It then convolves every row of the impulse matrix, aggressors included, with the sum over taps of W_j s_j h_j, the taps' small-signal weights from the file's curves, and returns that as the equalised impulse.

The sampling instant is found as the model finds it (Lane model, Timing of a word). The victim's impulse goes through the main tap at full code and a one-UI box, and the instant is the table point where that pulse peaks. The odd phase samples `latency_odd_s - latency_even_s` later.

Init refuses, returning 0 with `mekar_rx: error:` and the reason in `msg`, when a parameter is missing, unknown, given twice, not a whole number or out of range, when the parameter string is garbled, when the data file is missing, does not read or holds no responses, when `bit_time` is not the file's UI within 0.1 %, when the sample interval is coarser than UI/4, and when the main tap's pulse has no peak inside the impulse. It never ends the process.

Init leaves out the taps' compression and the DFE, so its impulse is the small-signal FFE alone. An eye drawn from it is larger than the lane's, because h1 is not subtracted and no tap saturates.

## GetWave

AMI_GetWave filters each block through the three taps' responses, keeping the tail of the previous block, and passes each tap's linear output through its curve s S tanh(W y / S), as the model does. At every sampling instant it interpolates the summing node, subtracts h1 times the previous decision, and decides the bit. The output waveform is the summing node less h1 times the latest decision, and a new decision takes effect half a UI after its instant, so the output holds one value around each instant. The clock times returned are the instants less half a UI, as the IBIS-AMI convention asks, and the list ends with -1.

The clock does not track the data. It stays at the instants that Init found, one UI apart.

## What is left out

Both functions leave out noise, jitter, the slicers' and the FFE's offsets and their trim, the threshold DAC's settling and the slicers' own dynamics. The compression of the input buffer and the delay sections is not in them either, as it is not in the model (Model parameters from the blocks, Cross-check), so the library's eye sits close to the model's and above the transistor lane's. The error slicers and the data level play no part.

## Use in pyibis-ami

`mekar/ami.py` drives the library through `pyibisami.ami.model.AMIModel`. It reads `ami/mekar_rx.ami` with `AMIParamConfigurator`, which checks every code against its range, sets the codes and the data file, and runs Init on the data file's `pad_impulse` at a sample interval of UI/32. GetWave then gets five periods of PRBS7 at the pads in one call, because pyibis-ami keeps only the clock times of its first call. The eye is taken on the output at the returned clock times plus half a UI, over the fourth and fifth periods, with the model's definition (Lane model, Evaluator): the lowest level of a 1 less the highest level of a 0 after h1, each bit at its own phase's instant. It also prints the eye of Init's pulse under the same definition.

    python3 -m mekar.ami PARAMS --codes CODES.json

The lane bench (`signoff sim signoff/mekar.toml lane --corner typical --out DIR`) runs the same after its transistor lane, on the parameter file that its own fit wrote and the codes that the logic trained in the same run, and prints:

| Name | Meaning |
|---|---|
| `ami_eye_mv` | inner eye of GetWave's output |
| `ami_init_eye_mv` | inner eye of Init's small-signal pulse |
| `ami_sample_ps` | the library's even sampling instant |
| `ami_eye_error_pct` | the difference of `ami_eye_mv` from the transistor lane's `inner_eye_mv`, over the latter |

The library's failure fails the bench after the lane's other figures are printed.

## Results

Lane bench at each corner, one at a time (`signoff sim signoff/mekar.toml lane --corner CORNER --out build/runs/lane_CORNER`), on the library and lane code of commit 84d7c4e, with the tap cells extracted and the other blocks from their schematics. The output is kept in `doc/runs/ami_lane.txt`. The AMI figures come from the library on each run's own fit, and the inner eye from the transistor lane.

| Figure | typical | slow | fast |
|---|---|---|---|
| trained codes: pre, main, post, h1, dlev, spacing | -12, 47, -15, 10, 40, 0 | -10, 49, -14, 10, 40, 0 | -12, 50, -16, 7, 40, 3 |
| transistor lane's inner eye (mV) | 116.9 | 99.1 | 110.7 |
| model's inner eye (mV) | 123.0 | 111.9 | 129.2 |
| GetWave's inner eye, `ami_eye_mv` (mV) | 122.3 | 111.8 | 129.3 |
| Init's small-signal eye, `ami_init_eye_mv` (mV) | 156.2 | 128.2 | 148.9 |
| `ami_eye_error_pct`, limit 20 % | 4.6 | 12.9 | 16.8 |
| the library's sampling instant (ns) | 14.547 | 14.594 | 14.547 |

GetWave's eye lands within 0.8 mV of the model's at every corner, because both work from the same pulses and tap curves. Its difference from the transistors is therefore the model's own, which we put down mostly to the compression of the buffer and the delay sections that neither carries (Model parameters from the blocks, Cross-check). Init's eye stands well above both, since it leaves out the taps' compression.
