# MEKAR 2 Gb/s NRZ receive slice

MEKAR is a receive slice for 2 Gb/s NRZ links across a board and backplane, in IHP SG13G2 1.2 V CMOS. It takes a differential signal from a channel of about 16 dB loss at 1 GHz and delivers a 16-bit word at 125 MHz. It contains the pad termination with ESD, a three-tap baud-spaced continuous-time FFE, a loop-unrolled half-rate DFE of StrongARM slicers with one tap, the selection latches, a 1:4 demux per phase and the training logic, which calibrates the slicers and trains the FFE, its tap spacing and the DFE tap from reset without help from the host.

The IP is delivered as hand-written SPICE of every analog block, the layout of the FFE tap cells, synthesisable SystemVerilog of the logic with its constraints for the OpenROAD flow, a C++ model of the lane, an IBIS file and an IBIS-AMI receiver library.

## Block diagram

```
 pad_p ─┬─[rx_term]─┬─[ffe_buf]─┬──────────────────────────────[tap -1]─┐
 pad_n ─┘  ESD, 200fF            └─[ffe_delay 500ps]─┬──────────[tap  0]─┤ summing node
           100 ohm to vcm                            └─[ffe_delay 500ps]─[tap +1]─┤ (ffe_taps)
                                                                                  │
   ck_p/ck_n ─[clk_buf]─ clk, clkb ──┐        ┌─ even: slicer +h1, -h1, error ◄───┤
                                     └────────┤                                   │
                                              └─ odd:  slicer +h1, -h1, error ◄───┘
                                       [dfe_select] ─► [demux] ─► dout[7:0], eout[1:0], clk_word
                                                                        │
                                  host port ◄─► [mekar_logic] ◄─────────┘
                                                 codes to the slice, word[15:0] at 125 MHz
```

The FFE sums three copies of the input, 500 ps apart, in current at a resistive load. Each tap weight is a 6-bit code with a sign, set by a switched-resistor current mirror. The two delay sections share a 4-bit capacitor trim of the tap spacing. The even phase samples on the rising edge of the 1 GHz clock and the odd phase on the falling edge. In each phase two data slicers decide at +h1 and -h1, and the selection latch picks one of them with the other phase's last decision, so h1 is never summed back into the analog path. A third slicer per phase compares the summing node with the data level and gives the error samples that the LMS loops use.

## Pins

The slice and the logic are delivered separately and connected on the die. The analog slice (`mekar_slice` in `spice/slice.sp`) has these pins.

| Pin | Direction | Description |
|---|---|---|
| `pad_p`, `pad_n` | in | line input, to the bump or pad; 100 ohm differential termination on die |
| `ck_p`, `ck_n` | in | 1 GHz half-rate clock, differential, terminated in 50 ohm a leg on die |
| `rst` | in | demux divider reset, active high, sampled on `clk`; the same signal drives the logic's `rst` |
| `cal`, `sp0` to `sp3`, `cm*`, `c0*`, `cp*`, `t_*` | in | codes from the logic (`cal_short`, `spacing`, the three tap words, the six thresholds) |
| `dout0` to `dout7`, `eout0`, `eout1` | out | data and error samples of one word, to the logic |
| `clk_word` | out | word clock, 250 MHz |
| `vdd`, `vss` | supply | 1.2 V and ground |

The logic (`mekar_logic` in `rtl/mekar_logic.sv`) has these ports. Every register runs on `clk_word`.

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk_word` | in | 1 | word clock from the slice |
| `rst` | in | 1 | the slice's reset pin, active high, asynchronous |
| `dout`, `eout` | in | 8, 2 | samples from the slice, captured on the rising edge of `clk_word` |
| `host_address` | in | 6 | register address |
| `host_write` | in | 1 | writes `host_write_data` on the next rising edge |
| `host_write_data` | in | 16 | write data |
| `host_read_data` | out | 16 | the register at `host_address`, one cycle later |
| `tap_m1`, `tap_0`, `tap_p1` | out | 7 | FFE weights, bit 6 the sign |
| `spacing` | out | 4 | tap spacing code |
| `cal_short` | out | 1 | closes the calibration switches of the FFE input |
| `thr_ehp`, `thr_ehn`, `thr_ee`, `thr_ohp`, `thr_ohn`, `thr_oe` | out | 8 | slicer thresholds, two's complement, about 2 mV per step |
| `amp_e`, `amp_o` | out | 6 | offset codes of the even and odd amplifiers, bit 5 the sign |
| `word` | out | 16 | received data, bit 0 the earliest |
| `word_valid` | out | 1 | high for the one `clk_word` cycle in two that follows a new `word` |
| `prbs_pattern` | out | 16 | the PRBS generator's word, for a far end or a loopback check |
| `status` | out | 4 | bring-up state or failure code |
| `locked` | out | 1 | high in lock, one `clk_word` ahead of `status` reading 6; it also falls one `clk_word` before `status` leaves 6, except at `rst`, which clears both at once |

On the die, the logic's code outputs drive the slice's code pins bit for bit:

| Logic output | Slice pins |
|---|---|
| `tap_m1[5:0]`, `tap_m1[6]` | `cm0` to `cm5`, `cm_neg` |
| `tap_0[5:0]`, `tap_0[6]` | `c00` to `c05`, `c0_neg` |
| `tap_p1[5:0]`, `tap_p1[6]` | `cp0` to `cp5`, `cp_neg` |
| `spacing[3:0]` | `sp0` to `sp3` |
| `cal_short` | `cal` |
| `thr_ehp[7:0]` (and `thr_ehn`, `thr_ee`, `thr_ohp`, `thr_ohn`, `thr_oe`) | `t_ehp0` to `t_ehp7` (and the same for the other five slicers) |
| `amp_e[4:0]`, `amp_e[5]` (and `amp_o`) | `amp_e0` to `amp_e4`, `amp_e_neg` (and `amp_o0` to `amp_o4`, `amp_o_neg`) |
| inputs `dout[7:0]`, `eout[1:0]`, `clk_word` | `dout0` to `dout7`, `eout0`, `eout1`, `clk_word` |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -20 | 27 | 105 | C |
| Data rate | | 2 | | Gb/s |
| Input swing at the far end, differential | | 800 | | mVppd |
| Channel loss at 1 GHz | | 16 | | dB |
| Clock frequency, `ck_p`/`ck_n` | | 1 | | GHz |
| Clock swing on the die's termination, differential | | 0.6 | | Vppd |
| Clock edges, 10 to 90 % | | 50 | | ps |

The line must be AC-coupled on the board. The termination's centre tap is held at the slice's own common mode, `vcm` (0.81 to 0.90 V over corners).

## Registers

Every register is one 16-bit word, and unused bits read as 0. A write to a code word (`tap_m1`, `tap_0`, `tap_p1`, `h1`, `spacing`) sets the value that training starts from, or for `spacing` the value the host forces. A read returns the code applied to the slice now. Tap words use the slice's sign and magnitude format, and thresholds, trims and amplifier codes are two's complement.

| Address | Word | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | `status` | 4 | read | 0 | see the status codes below |
| 0x01 | `control` | 1 | write | 0 | writing 1 to bit 0 restarts the bring-up |
| 0x02 | `tap_m1` | 7 | read, write | 0 | pre tap |
| 0x03 | `tap_0` | 7 | read, write | 63 | main tap |
| 0x04 | `tap_p1` | 7 | read, write | 0 | post tap |
| 0x05 | `h1` | 7 | read, write | 0 | DFE tap in DAC steps |
| 0x06 | `dlev` | 7 | read | 0 | data level applied to the error slicer, in DAC steps |
| 0x07 | `spacing` | 4 | read, write | 8 | tap spacing code |
| 0x08 | `spacing_force` | 1 | read, write | 0 | 1 skips the search and uses the written `spacing` |
| 0x09 | `cal_short` | 1 | read | 0 | calibration switches closed |
| 0x0a to 0x0f | `thr[0..5]` | 8 | read | | thresholds sent to `ehp ehn ee ohp ohn oe` |
| 0x10 to 0x15 | `trim[0..5]` | 8 | read | 0 | calibrated offsets of the same slicers |
| 0x16 | `prbs_mode` | 1 | read, write | 0 | 0 for PRBS7, 1 for PRBS31 |
| 0x17 | `prbs_errors` | 16 | read, write clears | 0 | checker errors since lock or the last write, saturating |
| 0x18 | `lms_step` | 3 | read, write | 1 | LMS step in codes |
| 0x19 | `block_words` | 10 | read, write | 64 | words counted in one LMS block |
| 0x1a | `lms_blocks` | 12 | read, write | 96 | blocks of an LMS from the start weights: the search's first training, the main LMS at a forced code, the retrain |
| 0x1b | `short_blocks` | 12 | read, write | 32 | blocks of an LMS from trained weights: the main LMS after the search, the short LMS after the second calibration |
| 0x1c | `search_blocks` | 12 | read, write | 8 | blocks of the LMS at each spacing code the search ranks |
| 0x1d | `scan_words` | 10 | read, write | 128 | words counted at each polarity of a search scan and of the lock check |
| 0x1e | `cal_words` | 8 | read, write | 32 | words counted at each trim step |
| 0x1f | `settle_words` | 8 | read, write | 20 | DAC settling wait after a threshold change |
| 0x20 | `latency_words` | 4 | read, write | 6 | words from a code change to the first word that shows it |
| 0x21 | `search_level` | 7 | read | 0 | the search's level, seven eighths of dlev after its first training, in DAC steps |
| 0x22 | `rail` | 8 | read | 0 | codes that ended on a rail: bit i for slicer i, bit 6 for the even amplifier and bit 7 for the odd |
| 0x23 | `swing` | 7 | read, write | 89 | target of the main cursor, in DAC steps; dlev starts at it |
| 0x24 | `search_misses` | 12 | read | 0 | misses of the chosen spacing code at the search's level |
| 0x25, 0x26 | `amp_trim[0..1]` | 6 | read, write | 0 | offset codes of the even and odd amplifiers, -31 to 31; a read returns the code applied now, and a write sets it while no calibration runs, until the next calibration (-32 is taken as -31) |

The settling wait of 20 words (80 ns) covers the threshold DAC's settling to 1 LSB after a full-range step, 65, 79 and 54 ns at typical, slow and fast (`python3 -m mekar.fit`, schematic). The latency of 6 words counts the input capture, the one word the LMS holds to see d(k+1), the word in flight in the demux and the three register stages from the loop state to the pin.

## Bring-up

After `rst` is released and `clk_word` runs, the logic leaves reset on the second rising edge of `clk_word` and brings the lane up by itself. The steps below run in order, each under its own time-out, and `status` shows the step.

1. Offset calibration at the start weights, with `cal_short` asserted. Each amplifier's offset code is found first, by a binary search over -31 to 31 for the code at which its phase's error slicer, at threshold zero, gives half ones. Each slicer's trim is then found by a binary search over -64 to 63 for the code at which it gives half ones.
2. Spacing search. The LMS trains once from the start weights, then visits codes 0, 5, 10 and 15 and two and one codes either side of the best of them, each with a short LMS from the previous code's weights. Codes are ranked by the error slicer's misses at one level, and among codes tied at the fewest the one nearest the middle of the range is kept. With `spacing_force` set, the host's `spacing` is used and the search is skipped.
3. Sign-sign LMS of c-1, c+1 and h1, with c0 and the data level as one gain loop towards `swing`, at the chosen code.
4. A second offset calibration at the trained weights, because the FFE's own offset moves with the weights.
5. A short LMS and a lock check (no sample below half the data level, and the main tap the largest weight), then `locked`. A failed check retrains once with c-1 held at zero and then ends in code 15.

The far end must send random data, such as PRBS7, from before the release of `rst` until `locked`, because the LMS loops and the eye scan need it. After lock, `word` carries the data, and the PRBS checker counts errors in `prbs_errors` while the far end sends PRBS7 (or PRBS31 with `prbs_mode` set). Writing 1 to bit 0 of `control` restarts the bring-up and keeps the register settings. A calibration that leaves a trim or an amplifier code on a rail stops with code 8 or 9, and `rail` names the slicers and amplifiers. A failure code holds until `rst` or a restart, and the codes stay as they were.

On the model, bring-up from reset to lock takes 103 to 112 us with the amplifier passes, and 65.5 us with a forced spacing code (logic bench on commit a5c0a3d), and took 103.0, 111.6 and 111.6 us at typical, slow and fast in the CI run on commit 2c3f174.

The status codes are listed below. Each time-out is counted in words from the state's entry.

| Code | State | Time-out (words) |
|---|---|---|
| 0 | reset | |
| 1 | offset calibration at the start weights | 8192 |
| 2 | spacing search, its first training included | 65536 |
| 3 | main LMS | 32768 |
| 4 | second calibration at the trained weights | 8192 |
| 5 | short LMS and lock check | 16384 |
| 6 | locked | |
| 7 | retrain with c-1 frozen at zero, after a failed lock check | 32768 |
| 8 | a trim or an amplifier code reached a rail in the first calibration | |
| 9 | a trim or an amplifier code reached a rail in the second calibration | |
| 10 | time-out in the first calibration | |
| 11 | time-out in the spacing search | |
| 12 | time-out in the main LMS or the retrain | |
| 13 | time-out in the second calibration | |
| 14 | time-out in the short LMS and lock check | |
| 15 | the lock check failed again after the retrain | |

## Electrical characteristics

The corners are those of the specification: typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, worst-case resistors and capacitors) and fast (ff, 1.26 V, -20 C, best-case resistors and capacitors). Unless another run is named, the figures come from `.ci/run` on a clean clone of commit 2c3f174, which ran `signoff run` on `signoff/mekar.toml` and `signoff/ffe_taps.toml`.

The source column says what was simulated. "Extracted" is the transistor lane or a block bench with the FFE tap cells from their extracted layout and every other block from its schematic. "Schematic" is every block from its schematic. "Model" is the C++ lane model, whose parameters are measured from the transistor blocks at that corner in the same run. A lane run compares 128 bits of PRBS7, which proves no low error rate, and an error rate from the model is an estimate under the 1 mV rms noise at the pads and 8 ps rms jitter that the model assumes.

| Parameter | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors through the 16 dB channel at 2 Gb/s, bits compared | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | lane, extracted |
| Inner eye at the slicer inputs after h1, trained codes | 225.9 mV | 195.3 mV | 284.0 mV | at least 50 mV at slow | lane, extracted |
| Energy per bit, clock buffer included | 14.4 pJ/bit | 13.0 pJ/bit | 16.0 pJ/bit | at most 40 pJ/bit at typical | lane, extracted |
| Power at 2 Gb/s (energy per bit times the bit rate) | 28.8 mW | 26.1 mW | 32.0 mW | | lane, extracted |
| Timing margin at an estimated BER of 1e-12, 16 dB channel | 0.44 UI | 0.28 UI | 0.45 UI | at least 0.2 UI | model |
| Timing margin at an estimated BER of 1e-12, 19 dB channel (2.4 m) | 0.32 UI | 0.31 UI | 0.39 UI | at least 0.2 UI (stretch) | model |
| Model's inner eye against the transistors' | 6.6 % | 6.9 % | 12.4 % | at most 20 % | lane, model against extracted |
| AMI library's inner eye against the transistors' | 6.2 % | 6.9 % | 12.4 % | at most 20 % | lane, AMI library against extracted |
| Training from reset to lock | 103.0 us | 111.6 us | 111.6 us | at most 150 us (stretch) | model, logic on the model |
| Trained codes: pre, main, post, h1, dlev, spacing | -8, 35, -15, 9, 91, 0 | -8, 32, -10, 20, 89, 7 | -9, 47, -16, 9, 85, 5 | | model, logic on the model |
| FFE boost, main +63, post -63, pre 0, 1 GHz over 1 MHz | 23.73 dB | 14.18 dB | 27.92 dB | at least 9 dB | ffe bench, extracted, both amplifiers on the summing node |
| Tap spacing after trim | 496.6 ps | 504.1 ps | 498.7 ps | 460 to 540 ps | ffe bench, extracted |
| Summing-node common mode, reset to retrain weights | 0.841 to 0.861 V | 0.818 to 0.841 V | 0.867 to 0.886 V | 0.85 +-0.05 V | ffe bench, extracted |
| Slicer amplifier gain, summing node to slicer inputs | 2.08 | 2.06 | 2.13 | 2 to 3 | make slicer-amp on commit ee5ab78, schematic |
| Slicer offset after trim, worst of 20 mismatch seeds | 1.0 mV | | | at most 10 mV | slicer bench, schematic |
| Slicer offset trim range, smaller direction, worst of 20 seeds | 246 mV | | | at least 40 mV | slicer bench, schematic |
| Differential input return loss up to 1 GHz, pads and ESD included | 23.6 dB | 21.9 dB | 22.8 dB | at least 10 dB | rx_input bench, schematic |
| Pad capacitance C_comp, 100 MHz to 1 GHz | 397.7 fF | 421.7 fF | 377.1 fF | | IBIS sweeps, schematic |
| Termination, each leg to the centre tap | 49.96 ohm | 54.15 ohm | 45.97 ohm | | IBIS sweeps, schematic |
| Noise at the summing node over the model's allowance | 1.41 | 1.82 | 1.19 | at most 1 (not met) | budget bench, front end extracted, amplifier and slicer schematic |
| Clock-path jitter over the model's 8 ps rms, device noise only (the row's 10 mV rms of supply noise is not counted yet) | 0.024 | 0.032 | 0.016 | at most 1 | budget bench, clock buffer schematic |
| FFE tap cells: area, wiring capacitance | 27,359 um2, 3,597 fF | | | | layout, extracted |

The power row is the lane bench's energy per bit times 2 Gb/s. The lane's eyes, the model's margins and the trained codes belong to the 16 dB channel unless the row names the 19 dB channel.

### Supply current by block

The lane bench reads each block's current through the 0 V sources of `mekar_slice` and prints its mean over the compared words (`current_*_ma`). The figures are from the lane bench of the CI run on commit 2c3f174, tap cells extracted.

| Block | Typical | Slow | Fast |
|---|---|---|---|
| FFE (`ffe_buf`, both `ffe_delay` sections, `ffe_taps`) | 18.65 mA | 17.73 mA | 19.58 mA |
| Amplifiers (`slicer_amp`, both) | 3.36 mA | 3.35 mA | 3.61 mA |
| Slicers (all six) | 0.80 mA | 0.74 mA | 0.89 mA |
| Clock buffer (`clk_buf`) | 0.50 mA | 0.44 mA | 0.63 mA |
| Bias (`bias`) | 0.41 mA | 0.39 mA | 0.46 mA |
| Demux (`demux`) | 0.16 mA | 0.14 mA | 0.17 mA |
| Selection latches (`dfe_select`) | 0.08 mA | 0.08 mA | 0.09 mA |
| Termination (`rx_term`) | below 1 nA | below 1 nA | below 1 nA |
| Total | 23.97 mA | 22.88 mA | 25.43 mA |

## Board models

The board package contains the IBIS model of the pads and an IBIS-AMI receiver library. `make views` gathers it under `build/views/`:

| File | Contents |
|---|---|
| `mekar_rx.ibs` | pins, `[Diff Pin]`, C_comp, GND and POWER clamp curves, the on-die termination, and the `[Algorithmic Model]` |
| `mekar_rx_ami.so` | the AMI receiver library for Linux, 64 bit, built from the lane model's own C++ sources |
| `mekar_rx.ami` | its parameter file, with the trained codes as parameters |
| `mekar_rx_typical.txt`, `mekar_rx_slow.txt`, `mekar_rx_fast.txt` | the receiver's measured responses at each corner |

The IBIS file comes from ngspice sweeps of the schematic of `rx_term` with the FFE input attached (`make ibis`). Its typ, min and max columns hold the typical, slow and fast corners, except C_comp, whose min and max are the smallest and largest value.

| IBIS figure | Typical | Slow | Fast |
|---|---|---|---|
| C_comp per pad, 100 MHz to 1 GHz | 397.7 fF | 421.7 fF | 377.1 fF |
| Termination leg to vcm | 49.96 ohm | 54.15 ohm | 45.97 ohm |
| vcm | 0.857 V | 0.814 V | 0.900 V |
| GND Clamp current at -1.2 V | -59.5 mA | -84.0 mA | -51.0 mA |

The AMI library takes the channel's impulse at the pads and adds the three FFE taps at their trained weights and spacing (Init), and in GetWave also the large-signal curves of each tap and of the buffer and delay sections that feed it, and the one-tap DFE. It leaves out noise, jitter and offsets. Its parameters are the codes that the logic holds at lock:

| Parameter | Range | Register |
|---|---|---|
| `tap_m1`, `tap_0`, `tap_p1` | -63 to 63 | 0x02 to 0x04, sign and magnitude, bit 6 the sign |
| `h1` | 0 to 127 | 0x05 |
| `dlev` | 0 to 127 | 0x06 |
| `spacing` | 0 to 15 | 0x07 |
| `rx_data` | file name | the corner's receiver data, `mekar_rx_typical.txt` by default |

The library refuses a missing or out-of-range parameter and a missing or garbled data file with a message. On the 16 dB channel its GetWave eye lies within 18 % of the transistor lane's inner eye at the three corners (`ami_eye_error_pct` in the table above).

## Logic implementation

The logic goes through the stock OpenROAD flow for IHP SG13G2 (`make flow`) at 4 ns with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate. The inputs `dout` and `eout` are constrained from the demux's output delay after the falling edge of `clk_word`, 34 to 137 ps over the fast and slow corners (backend bench, schematic, with 20 fF on `clk_word` and 5 fF on each output). The host port and the outputs get a quarter of the period outside the block. `rst` is asynchronous and goes through two-stage synchronisers.

| Logic figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack, routed, 5 % derate | 0.326 ns | 1.881 ns | at least 0 |
| Worst hold slack, routed, 5 % derate | 0.230 ns | 0.067 ns | at least 0 |
| Routing DRC, antenna and unrouted-net violations | 0 | | 0 |
| Cells after routing, without fill | 5,544 (763 registers) | | |
| Die and core area | 464.5 um square (215,760 um2), core 183,290 um2 at 50.0 % utilisation | | |

These figures come from the `flow` bench of the same CI run, read from the flow's own reports.

![The routed logic](img/logic_routed.png)

## Plots

The channel's loss, from ngspice AC runs of the project's channel models. The 16 dB channel is 2.0 m of stripline with two via-and-connector sections, and the 19 dB channel, 2.4 m of the same construction, loses 18.7 dB at 1 GHz in our model.

![Channel loss](img/channel_loss.png)

The summing node in the transistor lane at the three corners, with the codes that the logic trained on the model at each corner.

![Eyes at three corners](img/eye_corners.png)

Bathtubs of the model at typical on both channels, under 1 mV rms noise at the pads and 8 ps rms jitter.

![Bathtubs](img/bathtub_typical.png)

Bring-up on the model at typical: the tap codes, h1, dlev and the spacing code from reset to lock.

![Training trace](img/training_typical.png)

The layout of the FFE tap cells (`ffe_taps`, 27,359 um2), drawn in Magic. The pair array of the three taps sits beside the summing load along the bottom edge, with the input-swap switches to its left, and the three rows of mirror legs fill the top under the loops' compensation capacitors.

![Tap cells](img/ffe_taps_layout.png)

## Limitations

Every figure of the specification that is not met is listed in `signoff/pending` with its reason. For an integrator these matter most:

- The noise at the summing node is 1.41, 1.82 and 1.19 times what the model's 1 mV rms at the pads gives there, at typical, slow and fast, against a ratio of 1. The front end's own 0.57 to 0.61 mV rms alone exceeds the allowance (0.41 to 0.60 mV rms) at typical and slow, and the slicers add 0.36 to 0.44 mV through the amplifiers. The timing margin at that simulated noise is still 0.28 to 0.44 UI, because the eye is large.
- Training takes 103 to 112 us from reset on the model. The trained codes lie up to 8 steps from the codes that the model rates best along the line where c+1 and h1 share the first post-cursor, and the spacing search can keep a code whose eye is up to 17 mV below the best one's; the margins at those codes are 0.37 UI or more. A host that knows the channel can force the spacing code and lock in about 66 us.
- The main tap's bandwidth to the summing node with both amplifiers attached is 1.19 to 1.32 GHz on the extracted cells against the plan's 2 GHz; the boost at 1 GHz still meets its row.
- The data level's target is bound by the slicers' 8-bit threshold word (89 steps of 2.0 to 2.3 mV at the slicer inputs), since the slicers' threshold circuit has not been revised for the amplifiers' gain.
- Some block budgets of the plan are missed without a miss in the lane: the slicer resolves a 20 mV input in 314 ps at slow against 250 ps, which costs the model's slow margin about 0.07 UI, the first delay section compresses 1.02 dB at 350 mVppd at fast against 1 dB, and the CML common modes follow the supply.
- Four crossed corners were run by hand on typical's codes (slow devices at -20 C, fast devices at 1.14 V and 105 C, and slow and fast devices each with the other corner's resistors and capacitors). The lane carried PRBS7 without error at three of them. At slow devices and -20 C its clock-latency search stopped, so that lane did not run.
- The IBIS file leaves out the package and the termination's common-mode path, and the AMI library leaves out noise, jitter and offsets.
- Only the FFE tap cells are drawn. Every other block is a schematic with estimated wire loads.

## Deliverables

| Folder | Contents |
|---|---|
| `spice/` | one hand-written SPICE subcircuit for each analog block, and the levels `ffe.sp` and `slice.sp` that wire them |
| `layout/` | the FFE tap cells in Magic Tcl (`make layout` writes the GDS) |
| `rtl/` | the training logic in SystemVerilog, top `mekar_logic` |
| `flow/` | the OpenROAD flow script, its configuration and the SDC |
| `model/` | the C++ lane model, its parameter files at each corner and its evaluator |
| `ibis/`, `ami/` | the IBIS file, the AMI library's source, parameter file and receiver data |

The documents in `doc/` describe each block's ports (`blocks.md`), the logic (`logic.md`), the model (`model.md`), the layout (`layout.md`), the flow (`flow.md`), the IBIS file (`ibis.md`) and the AMI library (`ami.md`).
