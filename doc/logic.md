# Training logic

The logic brings the slice up from reset and then carries the received data to the host as 16-bit words. Its ports, registers and status codes are in `doc/blocks.md`.

## Bring-up

The sequencer runs the steps below in order, each under its own time-out, and shows the step in `status`.

1. Offset calibration at the start weights, with `cal_short` asserted.
2. Spacing search over the 16 codes, or the host's code when `spacing_force` is set.
3. LMS from the start weights at the chosen code.
4. A second calibration at the trained weights, because the FFE's own offset moves with the weights.
5. A short LMS, then lock.

A calibration that leaves any trim on a rail stops the sequence with code 8 or 9, and the `rail` register names the slicer.

```
 reset ─► calibrate ─┬─► search ─┬─► LMS ─► recalibrate ─► short LMS ─► lock
          │          └─ forced ──┘          │
          └─► 8 rail, 10 time-out           └─► 9 rail, 13 time-out      (11, 12, 14: time-outs)
```

## Calibration

With the FFE input shorted, each slicer's trim is found by a binary search over -64 to 63 for the code at which the slicer gives half ones. We look at a data slicer only through the selection latch, so in each of four passes the other phase's data thresholds are driven to a rail. At -128 that phase always decides 1 and the latch selects the +h1 slicer under test, and at 127 it selects the -h1 slicer. Each error slicer is searched alongside its phase's +h1 slicer. After every threshold step we wait `settle_words` plus `latency_words` before counting `cal_words` words. A search that ends at -64 or at the virtual code 64 means no crossing was seen, and that slicer is flagged.

## LMS

The four loops are sign-sign. The error sample e(k) is 1 when the summing node is above the error slicer's threshold, trim + dlev + h1 or trim + dlev - h1. A block holds one of the two, so only samples with d(k) = 1 and d(k-1) equal to the threshold's sign are used. At the end of a block each loop moves by `lms_step` against the sign of its summed product:

| Loop | Regressor | Move when the sum is positive |
|---|---|---|
| c-1 | d(k+1) | down |
| c0 | d(k), always 1 here | down |
| h1 | d(k-1) | up |
| c+1 | d(k-2) | down |

Codes saturate at -63 and 63 (h1 at 0 and 127). After every block the polarity flips and the first `settle_words + latency_words` words are dropped, because the error threshold has moved by 2 h1 and the taps have moved too. When the main tap sits at 63 and its loop still asks for more, we lower `dlev` by one step instead, so the other loops never train against a one-sided error.

## Spacing search

No circuit measures the section delay, so at each spacing code the LMS runs `search_blocks` blocks from the start weights. A binary search on the error threshold then finds the highest level below `dlev` under which no fitting sample falls in `scan_words` words of each polarity. That level is the top of the inner eye as the error slicer sees it. On the fitted typical lane it is flat within one DAC step over most codes, so we keep the middle of the first and last codes that reach the highest level. A code whose upper bound already falls below the best level is not scanned further.

## Timing

Every register is on `clk_word`, and the logic closes 4 ns at the slow corner with a 5 % derate through the stock OpenROAD flow (`doc/flow.md`). To get there the long sums were split over two words:

| Path | Register added |
|---|---|
| thresholds, `cal_short` and `status` to the pins | one output register for all three, so they change on the same word |
| LMS error thresholds (level plus h1 step, then plus trim and saturation) | `level_step`, then `thr_even` and `thr_odd` |
| LMS sums | the four votes and the misses of a word, added the next word |
| calibration | the two midpoints, and the comparisons with half the count as COUNT ends |
| PRBS error count | the sixteen misses, then their count, then the sum |

A threshold now reaches its pin three words after the loop state that sets it (two for calibration), so `latency_words` starts at 6 instead of 3 and the settling wait still starts when the code is at the pin. The error count follows the data by two words.

## Benches

| Command | What it runs |
|---|---|
| `make lint` | `verilator --lint-only -Wall` on `rtl/`, failing on any warning |
| `make synth` | Yosys `read_slang` and `synth`, failing on a warning or a latch |
| `make logic-reset` | the reset test in Icarus (bench `logic_reset`) |
| `make logic-bench` | the Verilator bench around the lane model (bench `logic`) |
| `make logic-train` | one bring-up on `TRAIN_PARAMS`, writing `TRAIN_CODES` (JSON) and `TRAIN_TRACE` (CSV) |

The reset test asserts `rst` while `clk_word` is stopped, releases it, starts the clock and checks every output bit for 0 or 1 three times. It prints `unknowns` and `checked`.

The logic bench (`tb/logic_tb.sv`) calls `mekar_model_word` on every falling edge of `clk_word` with the logic's codes, and the logic captures the word on the next rising edge. Assertions check every word that crosses: no code is unknown, no tap code is a negative zero, `cal_short` is asserted exactly in the two calibration states, one phase's data thresholds sit together on a rail while it is, and the model's words are in range. Verilator has two states, so an unknown can only be seen by the reset test in Icarus. It opens the lane with noise seed 1 and prints one line per case and then `failures` and `cases`:

| Case | Passes when |
|---|---|
| `bring_up_typical`, `bring_up_slow`, `bring_up_fast` | lock on `model/params/CORNER_16db.txt`, no PRBS7 error in 64000 bits, the main tap the largest |
| `prbs31` | lock and no PRBS31 error in 64000 bits, the PRBS7 checker counts errors on the same data, and every bit of the logic's generator follows its recurrence in both modes |
| `cal_fail` | 200 mV on `ehn` (`mekar_model_set_offset`) ends in code 8 within the calibration time-out, with only slicer 1 flagged |
| `reset_in_lms` | `rst` with the clock stopped during LMS clears the outputs, and a second bring-up locks with no error |
| `forced_spacing` | code 5 forced by the host, no search, lock at code 5 with no error |
| `mismatch` | all 20 seeds of `mekar_model_mismatch` lock with no PRBS7 error in 16000 bits and every residual offset within 10 mV |

The residual of a slicer is `mekar_model_offset` less its trim times `dac_lsb_v`, read at lock. The same binary trains once with `+params=FILE +codes=FILE [+trace=FILE]`, with no mismatch and no forced code. It writes the codes at lock and exits non-zero if the lane does not lock. `+case=NAME` runs one case and `+noise_seed=N` changes the noise seed from 1.

The codes file holds `tap_m1`, `tap_0` and `tap_p1` as signed integers, `spacing`, `h1` and `dlev` in DAC steps, `thr` and `trim` as lists in the slicer order `ehp ehn ee ohp ohn oe`, `status`, and `lock_us`, the time from the release of reset to lock on the model's clock. The trace has one row every 64 words with `time_us`, `status` and the same codes.

## Results

These figures come from the model with the parameter files of `model/params/` (`make params` on the mirror tap cells and the gain-early buffer and sections), run by `make logic-bench` on the pipelined logic with `dlev` starting at 40 and `latency_words` at 6. The whole bench takes about 55 s of one core.

| Case | Result |
|---|---|
| `bring_up_typical` | lock in 421 us at spacing 5 with taps -6, 34, -8, h1 9 and dlev 40, no error in 64000 bits |
| `bring_up_slow` | lock in 411 us at spacing 1 with taps -6, 37, -11, h1 6 and dlev 40, no error |
| `bring_up_fast` | lock in 426 us at spacing 4 with taps -6, 38, -12, h1 5 and dlev 40, no error |
| `prbs31` | lock in 423 us, no error in 64000 bits, 221 errors with the PRBS7 checker, the generator on its recurrence in both modes |
| `cal_fail` | code 8 after 1713 words (time-out 8192), only slicer 1 flagged |
| `reset_in_lms` | outputs cleared, second lock in 451 us, no error |
| `forced_spacing` | no search, lock at code 5 in 61 us, no error |
| `mismatch` | 20 of 20 seeds, worst residual offset 5.1 mV |

Before the pipelining the same bench gave lock in 435, 411 and 409 us at typical, slow and fast with taps -6, 34, -9, h1 7 at typical, so the extra words moved the trained codes by about one step.

`dlev` starts at 40 steps (about 80 mV), below the main cursor that full code gives on the gain-early front end, so the main tap trains to about two thirds of full code. The start was 44 steps until the tap cells were drawn. Their summing node's wiring costs about 4 dB of boost, the main tap then trained to 53 at slow, and the transistor lane there came out 22 % below the model's eye, against the 20 % row, because the model leaves out the compression of the buffer and delay sections (`doc/notes/model-main-cursor-slow.md`). With a start of 40 the main tap trains lower and the slow lane agreed within 12.9 % (lane bench by hand, extracted tap cells, inner eye 99.1 mV). We tried a start of 88 steps on release one, which trained the main tap to about 61 and kept more of the buffer's gain against the slicer's noise, but missed the agreement at slow in the same way. The eye is flat over the spacing codes, so the chosen code can sit several codes from the one nearest 500 ps at little cost.

Training takes about 400 us at typical against the 150 us stretch row, and the search over 16 codes takes about 350 us of it (a forced code locks in 56 us). With half the search blocks and 96 scan words it fell to about 245 us on the first typical file, but the chosen code then moved towards the low end, so the reset values stay as they are.
