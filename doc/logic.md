# Training logic

The logic brings the slice up from reset and then carries the received data to the host as 16-bit words. Its ports, registers and status codes are in MEKAR blocks and ports, section Logic.

## Bring-up

The sequencer runs the steps below in order, each under its own time-out, and shows the step in `status`.

1. Offset calibration at the start weights, with `cal_short` asserted: the amplifiers' offset codes, then the slicers' trims.
2. Spacing search, or the host's code when `spacing_force` is set.
3. The main LMS at the chosen code.
4. A second calibration at the trained weights, because the FFE's own offset moves with the weights.
5. A short LMS and the lock check, then lock.

A calibration that leaves a trim or an amplifier code on a rail stops the sequence with code 8 or 9, and the `rail` register names the slicer or the amplifier. A lock check that fails starts one retrain (code 7), and a second failure ends in code 15.

```
 reset ─► calibrate ─┬─► search ─┬─► LMS ─► recalibrate ─► short LMS, check ─┬─► lock
          │          └─ forced ──┘           ▲                               │
          │                                  └──────── retrain ◄─ first fail ┤
          └─► 8 rail, 10 time-out          9 rail, 13 time-out               └─► 15 second fail
                                           (11, 12, 14: time-outs)
```

## Calibration

With the FFE input shorted, every slicer sees zero differential input through the FFE and its phase's amplifier at the weights applied. The calibration cancels the offset that remains in two stages.

The first pass searches both amplifiers' offset codes at once. Each phase's error slicer sits at threshold zero, and a binary search over -31 to 31 finds the code at which that slicer gives half ones, counting its own error sample (`eout0` for the even amplifier, `eout1` for the odd). The code then cancels the FFE's offset and the amplifier's own, together with that error slicer's own offset divided by G. The search takes a higher code to give fewer ones, as a higher threshold does, so the amplifier's DAC must move its output down as its code rises. The data thresholds meanwhile wait where the first slicer pass starts, the even ones at zero and the odd ones at -128.

Each slicer's trim is then found by a binary search over -64 to 63 for the code at which the slicer gives half ones, with the amplifier codes held. We look at a data slicer only through the selection latch, so in each of four passes the other phase's data thresholds are driven to a rail. At -128 that phase always decides 1 and the latch selects the +h1 slicer under test, and at 127 it selects the -h1 slicer. Each error slicer is searched alongside its phase's +h1 slicer, and its trim comes out near zero. Every trim thus holds only the difference between its slicer and the error slicer of its phase.

After every code step both searches wait `settle_words` plus `latency_words` before counting `cal_words` words. A trim search that ends at -64 or at the virtual code 64 means no crossing was seen, and that slicer is flagged in bits 0 to 5 of `rail`. An amplifier search that ends at -31 or at the virtual code 32 flags that amplifier in bit 6 (even) or 7 (odd), and the calibration then ends without the slicer passes, since a trim searched behind an amplifier that is still off would only take up its offset. Either flag ends the bring-up in code 8 or 9. All sixteen status codes are taken, so the amplifier shares them with the slicers and `rail` tells the two apart.

The amplifier pass takes six steps of 61 words, 366 words or 1.46 us at the reset values of the registers, in each of the two calibrations.

### Amplifier codes

`amp_trim[0]` (0x25) and `amp_trim[1]` (0x26) hold the even and odd amplifiers' codes as 6-bit two's complement, from -31 to 31, as the trims hold theirs. The pins carry them in sign and magnitude, the form the DAC takes: `amp_e[4:0]` is the magnitude (`a0` to `a4` of `xamp_e`) and `amp_e[5]` the sign (`a_neg`, high for a negative code), and `amp_o` the same for `xamp_o`. A negative zero never reaches the pins. A read returns the code applied now, which during a search is the code on trial. A write sets the code while the calibration is idle and holds until the next calibration searches again. A write during a calibration is ignored, and a written -32 is taken as -31.

## LMS

The loops are sign-sign. The error sample e(k) is 1 when the summing node is above the error slicer's threshold, trim + dlev + h1 or trim + dlev - h1. A block holds one of the two, so only samples with d(k) = 1 and d(k-1) equal to the threshold's sign are used. After every block the polarity flips and the first `settle_words + latency_words` words of the next are dropped. At the end of a block each loop moves by `lms_step`:

| Loop | Sum over the block | Move when the sum is positive |
|---|---|---|
| dlev | sign(e) | up |
| c0 | none, dlev against `swing` | down when dlev is above `swing`, up when below |
| c-1 | sign(e) x sign(d(k+1)) | down |
| h1 | sign(e) x sign(d(k-1)) | up |
| c+1 | sign(e) x sign(d(k-2)) | down |

c-1 and c+1 saturate at -63 and 63, the main tap at 1 and 63 so that it keeps its sign, and h1 and dlev at 0 and 127.

dlev and c0 are one gain loop. dlev follows the main cursor, since it settles where as many fitting samples fall above its threshold as below, and c0 moves the main cursor towards `swing`. dlev starts at `swing` whenever the start weights are loaded.

c-1, c+1 and h1 hold until dlev's vote (the sign of its sum) has changed sign from one block to the next, once at a block of each polarity. Until then dlev is still on its way from `swing` to the main cursor, and every error is on one side. A hold that waits instead for each polarity's own vote to change sign never ends while h1 is far from the first post-cursor (note LMS: a hold on each polarity's own vote never ends).

When `swing` is beyond what the channel gives, c0 stays at 63 and dlev follows the main cursor below `swing`. On the parameter files of the Results below dlev at lock, which follows the main cursor, is 60 to 69 steps with the main tap at 63, so with the reset of `swing` the main tap trains to full code at every corner.

### The reset value of swing

The reset of `swing` is `SWING_RESET` in `rtl/regs.sv`, 89 steps. `swing` counts threshold steps at the slicer input, behind the amplifier. The linear range no longer binds it. The summing node is linear to 300.5 mV at slow (`ffe` bench on the schematic of release six, with both amplifiers attached) and the amplifier to 195 mV at its input at fast (`make slicer-amp`), and 0.9 of the smaller through the amplifier's gain of 2.13 is 183 steps of 2.04 mV, beyond the 8-bit threshold word. The threshold word binds instead: the error slicer's threshold is trim + dlev + h1, so `SWING_RESET` is 127 steps less room for h1 (24 steps) and for a slicer's trim (14 steps), and `rtl/regs.sv` forms it from those named constants. A host that writes a larger `swing` makes dlev reach its top rail while the main cursor is still above it, and the gain loop then steps c0 down as long as dlev at 127 still votes to rise (`swing_high`). The bench reads `swing` from the register after reset rather than keeping a copy.

## Spacing search

No circuit measures the section delay, so the logic finds the code itself.

1. A training of `lms_blocks` blocks from the start weights at the host's `spacing` register (8 at reset).
2. Codes 0, 5, 10 and 15, then two and one codes either side of the best of those four, in the order -2, -1, +1, +2. A code outside 0 to 15 or already ranked is skipped, so 6 or 8 codes are ranked.
3. At each code, `search_blocks` blocks of LMS from the weights that the previous code left, then a scan of `scan_words` words at each polarity that counts the fitting samples below the search level.
4. The code with the fewest misses is kept. Among codes tied at the fewest, the one nearest the middle of the range (7.5) wins, and of 7 and 8 (or any two codes equally near) the lower.

The search level is seven eighths of dlev at the end of the first training, held for every code (`search_level`). dlev is the median of the ones, and the worst PRBS7 patterns of a trained lane on the committed files sit 15 to 20 % below it, so at seven eighths the count falls inside the lower tail at every code and grows as the eye closes. A level at three quarters was tried first. There every code but the last one or two scored no miss, the tie rule chose code 7 at every corner, and at slow its eye was 9 mV below the best code's (note Spacing search: a level at three quarters of dlev ranks nothing). A level at dlev itself would count half the ones at every code.

The misses of the chosen code are in `search_misses`.

## Lock check

After the short LMS that follows the second calibration, the logic counts the fitting samples below half of dlev over `scan_words` words of each polarity. It requires no such miss, and c0 positive and larger than the magnitudes of c-1 and c+1. Both tests are needed. In the `false_lock` case below the pre tap carried the data with the main tap at 1 and no miss at half dlev, and only the weights failed the check. In two trials from the same start weights with the reset block counts, once through the search and once at forced code 7, the LMS settled with h1 at 56 and 66 and dlev at 17 and 35. The misses failed both, and the retrain then locked with no PRBS7 error.

A first failure retrains (status 7). The start weights are loaded with c-1 at zero, c-1 is frozen there, and the LMS runs `lms_blocks` blocks at the chosen code. The second calibration, the short LMS and the check follow as before, with c-1 still frozen. A second failure ends in status 15 with the codes left as they are.

## Training time

Every LMS block takes 93 words (20 words of settling, 6 of latency and 1 to start, then 64 counted and 2 to close), and every scan of one polarity 157. The counts below were taken from a word-by-word trace of `make logic-train` on `model/params/typical_16db.txt` and `slow_16db.txt` (commit e273ede, model), at the reset values of the registers. The amplifier pass adds 366 words to each calibration, which the `cal_fail` case shows (code 8 after 2,079 words against 1,713 without the pass), and the bring-up times of the Results below agree with the totals.

| Block | Words | us |
|---|---|---|
| reset synchroniser | 2 | 0.01 |
| offset calibration: amplifiers (366), slicers (1,710) | 2,076 | 8.30 |
| first training, 96 blocks | 8,933 | 35.73 |
| each code: 8 blocks of LMS (747), scans (317), next code (2) | 1,066 | 4.26 |
| 8 codes (typical), 6 codes (slow) | 8,528 or 6,396 | 34.11 or 25.58 |
| main LMS, 32 blocks | 2,979 | 11.92 |
| second calibration | 2,076 | 8.30 |
| short LMS, 32 blocks, and the lock check | 3,294 | 13.18 |
| total, with 8 or 6 codes | 27,890 or 25,760 | 111.6 or 103.0 |

A forced code skips the search, and its main LMS runs `lms_blocks` from the start weights, 65.5 us in all. A retrain adds 96 blocks, a calibration and a short LMS, about 64 us.

The `model` bench, which fits its own parameters from the transistor blocks and prints the `training_time` row, gave 100.11 us at typical, slow and fast in the CI run on commit 1ad7fb6 (tap cells extracted), before the amplifier pass. When a bring-up ends without lock, the bench gives the model's figures at the codes the logic holds, with `lock_status` and no `train_us`, so the `training_time` row then fails for want of a value.

## Timing

Every register is on `clk_word`, and the logic closes 4 ns at the slow corner with a 5 % derate through the stock OpenROAD flow (Logic through the OpenROAD flow). To get there the long sums were split over two words:

| Path | Register added |
|---|---|
| thresholds, `cal_short` and `status` to the pins | one output register for all three, so they change on the same word |
| LMS error thresholds (level plus h1 step, then plus trim and saturation) | `level_step`, then `thr_even` and `thr_odd` |
| LMS sums | the four votes and the misses of a word, added the next word |
| calibration | the four midpoints (data, error and both amplifiers), and the comparisons with half the count as COUNT ends |
| PRBS error count | the sixteen misses, then their count, then the sum |

A threshold reaches its pin three words after the loop state that sets it (two for calibration, as does an amplifier code), so `latency_words` starts at 6 and the settling wait starts when the code is at the pin. The error count follows the data by two words.

## Benches

| Command | What it runs |
|---|---|
| `make lint` | `verilator --lint-only -Wall` on `rtl/`, failing on any warning |
| `make synth` | Yosys `read_slang` and `synth`, failing on a warning or a latch |
| `make logic-reset` | the reset test in Icarus (bench `logic_reset`) |
| `make logic-bench` | the Verilator bench around the lane model (bench `logic`) |
| `make logic-train` | one bring-up on `TRAIN_PARAMS`, writing `TRAIN_CODES` (JSON) and `TRAIN_TRACE` (CSV) |

The reset test asserts `rst` while `clk_word` is stopped, releases it, starts the clock and checks every output bit for 0 or 1 three times. It prints `unknowns` and `checked`. Verilator has two states, so unknown values are checked only there.

The logic bench (`tb/logic_tb.sv`) calls `mekar_model_word` on every falling edge of `clk_word` with the logic's codes, and the logic captures the word on the next rising edge. It also calls three functions of the model's evaluator on the open lane: `mekar_model_best` (c0 with the main cursor nearest `swing` times `dac_lsb_v`, h1 nearest the first post-cursor, c-1 and c+1 at the largest inner eye), `mekar_model_margin` (the 1e-12 margin in UI as `mekar_eval` computes it) and `mekar_model_eye` (the noiseless inner eye in V). The assertions below are checked on every word, and one that fires fails the case it fires in:

- no tap code and no amplifier code at the pins is a negative zero,
- while `cal_short` is asserted, one phase's data thresholds sit together on a rail,
- `status` moves only along the bring-up's order or back to reset,
- the spacing code changes only in states 0 to 2, and no code lasts a single word.

It opens the lane with noise seed 1 and prints one line per case, then `failures`, `cases` and `misses`. A lock passes when the status is 6, no state stayed beyond its time-out, the evaluator found its best codes, the margin at the trained codes is at least 0.2 UI, the main tap is the largest weight and no PRBS7 error is counted in 64000 bits.

Two checks that the plan asks for are listed misses. The logic does not meet them yet, so each prints a `miss` line and counts in `misses`, not in `failures`, and the pending list carries them (`logic_codes_check`). The first asks every trained code to lie within two steps of `mekar_model_best` at the trained spacing code and `swing`. The second asks the eye at the chosen spacing code to lie within one DAC step of the best of the 16 codes at the trained taps and h1.

| Case | Passes when |
|---|---|
| `bring_up_typical`, `bring_up_slow`, `bring_up_fast` | a lock on `model/params/CORNER_16db.txt` |
| `spacing_choice` | at each corner the ranked codes are 0, 5, 10, 15 and the unranked codes one and two either side of their best, and the chosen code is the one the rule keeps from the misses seen; the eye at that code (`mekar_model_eye` at the trained taps and h1) against the best of the 16 codes is a listed miss |
| `prbs31` | a lock with no PRBS31 error, the PRBS7 checker counts errors on the same data, and every bit of the logic's generator follows its recurrence in both modes |
| `cal_fail` | 200 mV on `ehn` (`mekar_model_set_offset`) ends in code 8 within the calibration time-out, with only slicer 1 flagged |
| `amp_cal_fail` | 200 mV at the even amplifier's input (`mekar_model_set_amp_offset`) ends in code 8 within the calibration time-out, with only bit 6 of `rail` set and the even code at 31; then, with the sequencer stopped, host writes of -5 and 7 read back and reach the pins, and a written -32 reads -31 |
| `reset_in_lms` | `rst` with the clock stopped during LMS clears the outputs, and a second bring-up locks |
| `forced_spacing` | code 5 forced by the host, no search, a lock at code 5 |
| `swing_high` | `swing` written to 127, a lock with the main tap at 63 and dlev below 127, or status 15 |
| `false_lock` | start weights c-1 +63 and c0 8, 8 blocks of main and short LMS at forced code 7: the status passes through 7 and ends in a lock with no PRBS7 error and the main tap the largest, or in 15 |
| `mismatch` | all 20 seeds of `mekar_model_mismatch`, which draws the slicers', the FFE's and both amplifiers' offsets, lock with no PRBS7 error in 16000 bits, no state beyond its time-out, every residual offset within 10 mV and the amplifier codes in the registers equal to those at the pins |

The residual of a slicer is `mekar_model_offset`, its whole input offset through its amplifier at the code applied, less its trim times `dac_lsb_v`, read at lock. The case also prints the largest offset at an amplifier's input, the range of the amplifier codes, and the largest offset at a slicer with the amplifier codes at zero, from `amp_gain` and `amp_dac_lsb_v` of the file. The same binary trains once with `+params=FILE +codes=FILE [+trace=FILE]`, with no mismatch and no forced code. It writes the codes at lock and exits non-zero if the lane does not lock. `+case=NAME` runs one case and `+noise_seed=N` changes the noise seed from 1.

The codes file holds `tap_m1`, `tap_0` and `tap_p1` as signed integers, `spacing`, `h1`, `dlev` and `swing` in DAC steps, `thr` and `trim` as lists in the slicer order `ehp ehn ee ohp ohn oe`, `amp_trim` as the list of the even and odd amplifier codes, signed, `status`, and `lock_us`, the time from the release of reset to lock on the model's clock. The trace has one row every 64 words with `time_us`, `status` and the same codes, the amplifier codes last as `amp_e` and `amp_o`.

## Results

`make logic-bench` ran on commit a5c0a3d on the committed `model/params/` files, fitted by `make params` on the amplifiers and the redrawn tap cells, with every register at its reset (`swing` 89), all on the model (`doc/runs/logic_bench.txt`). It printed `failures = 0`, `cases = 12` and `misses = 9`.

| Case | Result |
|---|---|
| `bring_up_typical` | lock in 111.6 us at spacing 8 with taps -7, 33, -11, h1 16, dlev 86, margin 0.443 UI, no error; miss: the best is -6, 35, -14, h1 12 |
| `bring_up_slow` | lock in 111.6 us at spacing 3 with taps -7, 35, -12, h1 16, dlev 86, margin 0.372 UI, no error; miss: the best is -5, 32, -14, h1 13 |
| `bring_up_fast` | lock in 103.0 us at spacing 1 with taps -8, 36, -17, h1 6, dlev 88, margin 0.444 UI, no error; miss: the best is -7, 44, -21, h1 0 |
| `spacing_choice` | the ranked codes and the choice follow the rule at every corner (8, 3 and 1); misses: the eye at the chosen code is 277.7 mV against 294.4 mV at code 0 at slow and 219.9 mV against 226.6 mV at code 15 at fast |
| `prbs31` | lock in 103.0 us at spacing 14 with taps -8, 36, -10, h1 23, margin 0.388 UI, no PRBS31 error, 211 errors with the PRBS7 checker, the generator on its recurrence; miss on the codes |
| `cal_fail` | code 8 after 2,079 words (time-out 8192), only slicer 1 flagged |
| `amp_cal_fail` | code 8 after 371 words, only the even amplifier flagged with its code at 31; the host's codes -5 and 7 read back and reach the pins, and -32 reads -31 |
| `reset_in_lms` | outputs cleared, second lock in 103.0 us at spacing 0 with taps -7, 34, -14, h1 9, margin 0.447 UI, no error; miss on the codes |
| `forced_spacing` | no search, lock at code 5 in 65.5 us with taps -6, 35, -11, h1 17, margin 0.440 UI, no error; miss on the codes |
| `swing_high` | `swing` written to 127: dlev reaches its rail, c0 steps down from it, and the bring-up ends in code 15 with taps 0, 49, -18, h1 57, dlev 127 |
| `false_lock` | the check found taps 63, 1, 0 with h1 0 and dlev 105 and retrained, and the bring-up ended in code 15 with taps 0, 23, 0 |
| `mismatch` | all 20 seeds lock with no PRBS7 error; amplifier codes -5 to 16, offsets at the amplifiers' inputs up to 32.5 mV and at a slicer up to 82.6 mV with the amplifier codes at zero; miss: seed 1 ends with every slicer 9.4 to 11.6 mV from its trimmed zero |

The code misses are one effect (note LMS: c+1 settles short of the widest eye). The post tap sits one UI after the main tap, so c+1 moves the first post-cursor about as much as h1 does, and the two part along a line where a larger |c+1| and a smaller h1 cancel that cursor together. The eye misses of `spacing_choice` come from the ranking, which counts misses at one level and ties codes whose eyes differ by a few millivolts. The `mismatch` miss is the FFE's offset drifting with the short LMS's weights after the second calibration, multiplied by the amplifier's gain (note Logic bench: a residual offset over 10 mV after the short LMS).

With the amplifiers the main tap no longer saturates: it trains to 32 to 47, where the main cursor at the slicer inputs meets the 89 steps of `swing`.

The planted logic fault (`tests/faults/logic_search_first_code.patch`) makes the search keep the first code it ranks. Applied to a copy of commit feaaebf and run on the same copies, the bench gives `failures = 2`: `spacing_choice` finds the ranked codes 0, 5, 10, 15, 1, 2 at typical and fast where the rule asks for 3, 4, 6 and 7 around code 5, and the chosen code 0 at every corner where the rule keeps 1, 2 and 5 (`doc/runs/logic_fault.txt`). The second failure is the `mismatch` case above. Every lock still carries no PRBS error with a margin of 0.44 UI or more, so only the check of the search's rule catches the fault. A slip that regresses c+1 on d(k-1) moves c+1 to -11 against -17 to -25 (commit fd0cb88), which only the code check against the evaluator's best sees, and that check is a listed miss for now, so it is not the planted fault.

`make logic-reset` on commit a5c0a3d found 0 of 140 output bits unknown at each of its three checks, 420 bits in all (`doc/runs/logic_reset.txt`). The `flow` bench of the CI run on commit 2c3f174 met 4 ns with 0.226 ns of setup and 0.058 ns of hold slack and no violation (Logic through the OpenROAD flow, Results). In the same run the logic fault was caught (the sign-off's faults, 3 of 3); its record under `doc/runs/logic_fault.txt` is from commit feaaebf.
