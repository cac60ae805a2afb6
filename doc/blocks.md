# MEKAR blocks and ports

Each leaf cell is one hand-written SPICE subcircuit in `spice/CELL.sp`. The two levels above them, `spice/ffe.sp` and `spice/slice.sp`, only wire leaf cells together and are pulled into decks with `.include`. Port order is exactly as listed here.

## Conventions

| Item | Rule |
|---|---|
| Supplies | `vdd` (1.2 V nominal, 1.14 to 1.26 V), `vss` (0 V) |
| Polarity | every analog block is non-inverting: `out_p - out_n` has the sign of `in_p - in_n` |
| Logic levels | full swing, 1 is `vdd` |
| Codes | bit 0 is the LSB; a tap's `*_neg` bit set to 1 makes its weight negative |
| Thresholds | 8-bit two's complement (`t7` is the sign bit), about 2 mV per LSB; a slicer's `q` is 1 when `in_p - in_n` exceeds the threshold |
| Bias | `nbias` is the gate of an NMOS unit `sg13_lv_nmos w=2u l=1u` and `pbias` the gate of a PMOS unit `sg13_lv_pmos w=4u l=1u`; each unit carries `Iu` = 50 uA at typical, set by the constant-gm loop |
| Common mode | `vcm` is 0.85 V at typical; it feeds the pad and clock terminations' centre taps, which carry no DC current |
| Devices | kit MOS with `ad as pd ps`, `rppd` or `rhigh` resistors, `cap_cmim` capacitors, `diodevdd_2kv` and `diodevss_2kv`; wire loads as plain capacitors named `cw*` |

## Leaf cells

| Cell | Ports |
|---|---|
| `rx_term` | `pad_p pad_n vcm vdd vss` |
| `bias` | `vcm nbias pbias vdd vss` |
| `ffe_buf` | `in_p in_n out_p out_n cal vcm nbias vdd vss` |
| `ffe_delay` | `in_p in_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss` |
| `ffe_taps` | `xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg nbias pbias vdd vss` |
| `slicer_amp` | `in_p in_n out_p out_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd vss` |
| `slicer` | `in_p in_n clk q qb t0 t1 t2 t3 t4 t5 t6 t7 nbias vdd vss` |
| `dfe_select` | `ehp ehn ohp ohn clk clkb d_even d_odd vdd vss` |
| `demux` | `d_even d_odd e_even e_odd clk clkb rst dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd vss` |
| `clk_buf` | `ck_p ck_n clk clkb vcm vdd vss` |

The pads are the terminated nodes themselves, so `rx_term` has no separate output: `ffe_buf` connects to `pad_p` and `pad_n`.

## Signals between cells

| Net | From | To | Level |
|---|---|---|---|
| `pad_p`, `pad_n` | channel | `rx_term`, `ffe_buf` | CM at `vcm`, up to 800 mVppd differential |
| buffer and delay outputs | `ffe_buf`, `ffe_delay` | next section, taps | CML, CM about 0.95 to 1.05 V |
| `sum_p`, `sum_n` | `ffe_taps` | both `slicer_amp` | CM 0.85 +-0.05 V, linear to 400 mVppd |
| `se_p`, `se_n`, `so_p`, `so_n` | `slicer_amp` of the even and the odd phase | that phase's three slicers | CM 0.83 to 0.88 V, gain 2.06 to 2.13 from the summing node |
| `clk`, `clkb` | `clk_buf` | slicers, `dfe_select`, `demux` | 1 GHz CMOS, 50 % duty |
| slicer `q` | slicer | `dfe_select`, `demux` (error slicers) | CMOS, held through precharge |
| `d_even`, `d_odd` | `dfe_select` | `demux` | CMOS, one decision per 1 ns |
| `dout[7:0]`, `eout[1:0]`, `clk_word` | `demux` | logic | CMOS, word at 250 MHz, changes on the falling edge of `clk_word` |

## Timing

The even phase samples on the rising edge of `clk` and the odd phase on the rising edge of `clkb`. A StrongARM evaluates while its clock is high and precharges while it is low, and its NAND latch holds the decision through precharge. The even selection latch is transparent while `clk` is high and selects the +h1 slicer when the last odd decision was 1; the odd latch mirrors this on `clkb`.

Within a word, `dout0` is the earliest bit. Even decisions go to even indices, so bits alternate even, odd, even, and so on. `eout0` is an even error sample and `eout1` an odd one.

`rst` is the demux divider's synchronous reset, active high, sampled on `clk`. The bench releases it; it is not held in any register of the logic, because stopping the divider stops `clk_word`.

## Slicer amplifier

`slicer_amp` takes the summing node to one phase's three slicers, so the slicers' noise is divided by its gain and their kickback and input capacitance stay off the summing node. It is a CML pair on rppd loads with light source degeneration to a common tail. The pair's current comes from the constant-gm bias through an NMOS unit turned round by a PMOS pair, so its gm follows the rppd sheet and the gain, which is mostly gm x RL, stays within 2.4 % of typical over the corners. The loads meet at one node that a single PMOS feeds under a common-mode loop, whose reference is the same divider as the summing node's loop. The loop's own noise therefore reaches the outputs in common mode only, and the slicers keep the input common mode they had. A 20 fF capacitor from each input to the output that its own device does not drive cancels the slicers' differential kickback and the Miller part of the input capacitance.

The offset DAC is sign and magnitude. Each step is a leg of three eighths of the bias unit current, so that its range holds the FFE's offset at the start weights. A leg whose bit is clear sinks its current from the tail, and a set bit takes it from `out_n` for a positive code or from `out_p` while `a_neg` is high, so the output common mode is the same at every code and a positive code raises `out_p - out_n`. A set bit's current no longer flows through the pair, so the gain falls with the code's magnitude, to 1.62 to 1.66 at code 31.

| Pin | Direction | Meaning |
|---|---|---|
| `in_p`, `in_n` | in | summing node |
| `out_p`, `out_n` | out | inputs of the phase's three slicers |
| `a0` to `a4` | in | offset code magnitude, `a0` the LSB |
| `a_neg` | in | high makes the offset code negative, codes -31 to 31 |
| `nbias`, `pbias` | in | bias unit gates |
| `vdd`, `vss` | | supply |

The figures below are the schematic's, from `make slicer-amp` on commit ee5ab78 (`doc/runs/slicer_amp.txt`), with three clocked slicers on the amplifier under test and the other phase's amplifier and slicers on the same summing node.

| Figure | Typical | Slow | Fast | Budget |
|---|---|---|---|---|
| Gain, slicer input over summing node (`gain`) | 2.084 | 2.058 | 2.133 | 2 to 3, within 5 % |
| Bandwidth with the slicers clocked (`bandwidth_ghz`) | 3.98 GHz | 3.83 GHz | 3.66 GHz | 2.5 GHz |
| Bandwidth with the slicers in precharge (`bandwidth_ac_ghz`) | 5.41 GHz | 4.96 GHz | 5.91 GHz | |
| Input capacitance a side at 1 GHz (`input_cap_ff`) | 75.4 fF | 69.0 fF | 82.4 fF | |
| 1 dB range, peak differential at the input (`linear_mv`) | 207.0 mV | 232.6 mV | 194.9 mV | about 200 mV |
| Offset DAC step at the input (`dac_step_mv`) | 2.77 mV | 2.96 mV | 2.72 mV | |
| Offset DAC range at the input (`dac_range_mv`) | 85.8 mV | 91.7 mV | 84.5 mV | 47.9 mV at trained weights, 49.2 mV at the start weights with the error slicer's own over G |
| Output common mode (`cm_v`) | 0.856 V | 0.829 V | 0.879 V | 0.80 to 0.90 V |
| Noise to 4 GHz at the input, code 0 (`noise_mv`) | 0.147 mV | 0.171 mV | 0.128 mV | 0.2 mV |
| The same at code 31 (`noise_full_code_mv`) | 0.220 mV | 0.245 mV | 0.198 mV | 0.2 mV |
| Kickback at the other phase's instant (`kickback_mv`) | 0.031 mV | 0.014 mV | 0.088 mV | 0.5 mV |
| Supply current (`current_ma`) | 1.68 mA | 1.67 mA | 1.80 mA | |

Over 20 mismatch samples at typical the amplifier's own offset has a sigma of 4.2 mV and reaches -9.25 mV, and the code nearest to cancelling it leaves at most 1.29 mV with the wider steps. The DAC's range must hold the FFE's worst offset over 20 seeds (38.6 mV) and the amplifier's own, 47.9 mV at the input. The noise at the largest codes is over budget at slow, as the failure note "slicer_amp: noise at the DAC's largest codes is over budget" describes. The model's keys `amp_gain`, `amp_dac_lsb_v` and `amp_offset_sigma_v` are the bench's `gain`, `dac_step_mv` and the offset's sigma.

The bench (`benches/slicer_amp.sp`) drives the summing node from an ideal differential source. The gain, static bandwidth, input capacitance and noise come from AC and `.noise` runs with the slicers in precharge, the noise integrated from 1 MHz to 4 GHz at the output and divided by that code's gain. The 1 dB range is the smaller input of either sign at which the static gain has fallen by 1 dB. The DAC's step is the mean over all 63 codes, and its range the smaller of its two ends, both referred to the input through the gain at code 0. The clocked bandwidth is where the transform of the impulse response, taken from two runs that differ by a 10 mV step at the clock edge on a 60 mV input, falls to 0.7071 of its DC value. For the kickback the summing node is driven through 950 ohm and 200 fF a side, only the amplifier under test has its slicers clocked, and the differential summing node is read against the source over the 100 ps after each of the other phase's clock edges, for inputs of 10 mV of either sign. The offset bench (`benches/slicer_amp_offset.sp`) gives each sample's offset at code 0, the code nearest to cancelling it and what is left.

## Tap cells (`ffe_taps`)

The tap cells turn the three delay-line taps into currents and sum them in one resistive load, the summing node. Each tap is one set of NMOS pair fingers (0.36u by 0.13u) in binary groups of 1, 2, 4, 8, 16 and 32 fingers. Each group's tail is fed by its own leg of a switched-resistor mirror, and a code bit closes that leg's switch and nothing else. A leg under n fingers is 2n mirror units (8u by 1u) above n rppd resistors (1u by 8u) and n switches (2u by 0.13u), so every finger runs at Iu / 2 (25 uA at typical) at every code and a leg's current is a resistor ratio to the reference leg. The reference leg is a closed copy of two fingers' legs, fed with Iu from an NMOS unit on `nbias` through a PMOS mirror.

The sign bit swaps the tap's two inputs ahead of the fingers' gates, so one set of fingers serves both signs. Four pass gates per tap do it (PMOS 16u by 0.13u beside NMOS 2u by 0.13u). At the delay line's common mode of 0.9 to 1.1 V the PMOS carries the signal, and the NMOS passes an input pulled low. The fingers on the first gate node drain into `sum_n` and those on the second into `sum_p`, so a positive weight is non-inverting.

An rppd resistor of 0.45 kohm at typical (2u by 3.2u) runs from `vdd` to each summing node. The weights' current beyond what the resistors carry comes from a PMOS source on each node (60u by 0.18u), which the source loop sets so that the common mode, sensed through two 41 kohm resistors, sits at `ref`. When the weights are too light for the resistors (always at reset, and with the main tap alone up to code 60 at slow and beyond code 63 at typical and fast), the sources turn off and the node rises until the sink loop, referred to `ref2`, turns on an NMOS sink on each node (8u by 0.13u) and holds it there. The two references come from one divider of `vdd`, an `nbias` replica and `vss`, with `ref2` one fifth of a 33 kohm unit (about 18 mV) above `ref`, so the two loops never act together. Each loop is a five-transistor amplifier on a quarter-density tail mirror, whose output drives a mirror onto the sources' or the sinks' gates, with a MIM capacitor on its output for the dominant pole (5.5 pF and 2.7 pF). A keeper of Iu / 4 holds the sinks' gate at `vss` while the sink amplifier's output stays near `vdd`, so at the trained weights no current flows through the summing node beyond what the taps and the sources need.

| Port | Direction | Meaning |
|---|---|---|
| `xm_p`, `xm_n` | in | pre tap's input, the buffer's output |
| `x0_p`, `x0_n` | in | main tap's input, the first section's output |
| `xp_p`, `xp_n` | in | post tap's input, the second section's output |
| `sum_p`, `sum_n` | out | the summing node |
| `cm0` to `cm5`, `cm_neg` | in | pre tap's weight, bit 0 the LSB, `cm_neg` high for a negative weight |
| `c00` to `c05`, `c0_neg` | in | main tap's weight, as above |
| `cp0` to `cp5`, `cp_neg` | in | post tap's weight, as above |
| `nbias`, `pbias` | in | the constant-gm bias's NMOS and PMOS unit gates |
| `vdd`, `vss` | supply | |

### Results

Every figure below is from the tap cells' schematic, since the redrawn layout and its extraction are not back yet. The `ffe` bench's figures come from `make ffe-linear-range SCHEMATIC=1` on commit 1ed7530 (`doc/runs/ffe_linear_range_schematic.txt`), which runs the bench of `signoff/mekar.toml` with `--schematic` at each corner. The common mode is read at reset (all weights 0), at the start weights (main 63, others 0), at three trained sets (pre, main, post of -13, 63, -18 and -12, 63, -22 and -13, 63, -22), at two light sets with a weight sum of 40 (0, 40, 0 and -5, 30, -5) and at the retrain with the pre tap at 0 (0, 63, -18 and 0, 63, -22). Each group prints its case farthest from 0.85 V. The noise is a `.noise` run from 1 MHz to 4 GHz at -13, 63, -22 with the bench's 60 fF of slicer inputs on each summing node. Its post script (`python3 -m mekar.load_noise`) sorts the tap cells' devices by what they connect to: pass gates have a diffusion on a tap input, fingers a diffusion on the summing node and the other off the supplies, and the rest is the load, its sources, both loops and the mirror.

| Figure | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| Common mode at reset | 0.861 V | 0.841 V | 0.886 V | 0.85 +-0.05 V |
| at the start weights | 0.850 V | 0.826 V | 0.878 V | |
| at the trained weights, farthest | 0.841 V | 0.818 V | 0.867 V | |
| at a weight sum of 40, farthest | 0.855 V | 0.832 V | 0.882 V | |
| at the retrain, farthest | 0.843 V | 0.820 V | 0.870 V | |
| Noise of the load, sources and loops | 0.243 mV | 0.287 mV | 0.208 mV | 0.25 mV |
| Noise of the pass gates | 0.298 mV | 0.370 mV | 0.234 mV | |
| Noise of the fingers | 0.246 mV | 0.276 mV | 0.220 mV | |
| Noise at the summing node, whole FFE | 0.926 mV | 0.996 mV | 0.820 mV | |
| Summing node's 1 dB linear range (`linear_mv`) | 299.5 mV | 300.5 mV | 266.3 mV | |
| FFE boost at 1 GHz, main 63, post -63 | 25.1 dB | 15.6 dB | 29.2 dB | 9 dB |
| Tap spacing after trim | 496.8 ps | 503.5 ps | 499.2 ps | 460 to 540 ps |

The tap-cell deck (`benches/ffe_taps.sp`, ideal tap inputs at 1 V, 80 fF a side on the summing node) comes from `make ffe-taps-bench SCHEMATIC=1` on commit 1ed7530 (`doc/runs/ffe_taps_bench_schematic.txt`). The weights over code, each tap's range and its full-scale current come from `make ffe-sweeps SCHEMATIC=1 SWEEPS_JOBS=1` on commit 84d5bb8, whose only local change was a comment in the tap cells' netlist (`doc/runs/ffe_sweeps_schematic.txt`). There each tap's range is its 1 dB input range with the summing nodes held at 0.85 V, and its full-scale current is what the held nodes lose at code 63 when its inputs are pulled to 0 V.

| Figure | Typical | Slow | Fast | Target |
|---|---|---|---|---|
| Summing node's bandwidth, main tap at code 63 (tap-cell deck) | 2.07 GHz | 1.88 GHz | 2.34 GHz | 2 GHz with both amplifiers |
| Main tap's gain at code 63, its input to the summing node | 2.30 | 2.23 | 2.27 | |
| A tap's input capacitance at 1 GHz | 85 fF | 85 fF | 86 fF | |
| Least and largest step between codes, one tap alone, in mean steps (tap-cell deck) | 0.93, 1.11 | 0.70, 1.14 | 0.92, 1.11 | monotonic |
| Least step at a carry, worst tap (FFE) | 0.99 | 1.00 | 0.99 | monotonic |
| 1 dB range at codes 1, 8, 16 and 32 against code 63, worst tap | -0.007 dB | -0.023 dB | -0.004 dB | within 1 dB |
| Range at code 63, pre, main, post | 389, 391, 391 mV | 445, 441, 441 mV | 386, 388, 388 mV | |
| Full-scale current, pre, main, post | 1524, 1533, 1533 uA | 1459, 1498, 1498 uA | 1642, 1649, 1649 uA | within 10 % of typical |

The load's noise misses its target at slow by 15 %. Its sources carry the weights' current beyond the resistors, 0.39, 0.55 and 0.29 mA each at typical, slow and fast at the trained weights of the noise run, and their channel noise makes up most of it. A lower load resistance moves current from the sources to the resistors, and 0.40 kohm gave 0.266 mV at slow in a hand run, but it lowers the gain, moves the sinks' threshold to heavier weights and leaves the front end's noise over its allowance where it was. The pass gates are new in the front end's noise. Release five's tap cells had no pass gates but carried a dummy pair and about 1.8 mA in each source. In hand `.noise` runs of the whole FFE at typical (not a bench), the front end's noise over what 1 mV at the pads gives at the summing node was 1.055 and 1.064 with release five's tap cells at the trained weights -13, 63, -18 and -13, 63, -22, against 1.084 and 1.101 with these.

Without the dummy pair the sources no longer load the summing node, so the main tap's gain at code 63 is 2.3 against 1.8 in release five, and the summing node's linear range rose from 180, 160 and 190 mV (extracted, release five) to the figures above. The gain loop's `swing` in the record is counted in release five's threshold steps at the summing node, which release six's amplifier changes, so it is not a value for the register.

All three taps at code 63 at once, which training cannot reach, take the common mode to 0.835, 0.810 and 0.861 V. With one tap alone, a weight's step from one code to the next runs from 0.70 to 1.14 mean steps at slow in the tap-cell deck, because the sources' and sinks' output conductance, and with it the load, moves with the sum of the weights.

The pass gates' junctions and the fingers' gates behind them load the delay line with about 85 fF a tap input. On the schematic the spacing code that the `ffe` bench trims to fell from 6 to 3 at typical (release five's tap cells against these, `signoff sim signoff/mekar.toml ffe --schematic` by hand). At slow it is 1, as with release five's extracted cells, one code from the end of the trim range.

## Levels

A level wires leaf cells together and holds no devices of its own other than estimated wire loads (`cw*`) and, in `mekar_slice`, the 0 V sources through which each kind of block takes `vdd`. Port order is exactly as listed.

| Level | Ports |
|---|---|
| `ffe` | `in_p in_n sum_p sum_n cal sp0 sp1 sp2 sp3 cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg vcm nbias pbias vdd vss` |
| `mekar_slice` | `pad_p pad_n ck_p ck_n rst cal sp0 sp1 sp2 sp3`, the 21 tap code bits as in `ffe`, `t_ehp0` to `t_ehp7`, `t_ehn0` to `t_ehn7`, `t_ee0` to `t_ee7`, `t_ohp0` to `t_ohp7`, `t_ohn0` to `t_ohn7`, `t_oe0` to `t_oe7`, `amp_e0 amp_e1 amp_e2 amp_e3 amp_e4 amp_e_neg amp_o0 amp_o1 amp_o2 amp_o3 amp_o4 amp_o_neg`, `dout0` to `dout7`, `eout0 eout1 clk_word vdd vss` |

In `ffe` the buffer takes the pads (`in_p`, `in_n`), the two `ffe_delay` sections follow it in series on one spacing code, and the pre, main and post taps take the buffer output, the first section's output and the second section's output.

In `mekar_slice` each phase has its own amplifier on the summing node (`xamp_e`, `xamp_o`), and that phase's three slicers sit on its outputs (`se_p`, `se_n` and `so_p`, `so_n`). The amplifier's `amp_*` pins are its offset code in sign and magnitude, `amp_e_neg` set for a negative code. Each amplifier is wired crossed at both ports (`in_p` on `sum_n`, `out_p` on `se_n`), which keeps the signal's sign and makes a positive code lower the slicer input, as a higher threshold does (`doc/notes/slice-amp-dac-sign.md`). The supply meters are `vi_bias`, `vi_term`, `vi_ffe`, `vi_clk`, `vi_amp` (both amplifiers), `vi_slicer` (all six), `vi_select` and `vi_demux`.

## Logic

The training logic is SystemVerilog in `rtl/`, one module a file, with `mekar_logic` at the top. Every register runs on `clk_word`. The slice's `rst` pin clears the logic asynchronously, and the logic leaves reset on the second rising edge of `clk_word` after the divider runs again. A host restart (bit 0 of `control`) passes through the same synchroniser but leaves the register block as it is.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clk_word` | in | 1 | word clock from the demux, 250 MHz |
| `rst` | in | 1 | the slice's reset pin, active high |
| `dout` | in | 8 | demux data, captured on the rising edge of `clk_word` |
| `eout` | in | 2 | error samples taken with `dout6` and `dout7` |
| `host_address` | in | 6 | register address |
| `host_write` | in | 1 | writes `host_write_data` on the next rising edge |
| `host_write_data` | in | 16 | write data |
| `host_read_data` | out | 16 | the word at `host_address`, one cycle later |
| `tap_m1`, `tap_0`, `tap_p1` | out | 7 | FFE weights to `ffe_taps`, bit 6 the sign (`cm_neg`, `c0_neg`, `cp_neg`) |
| `spacing` | out | 4 | `sp0` to `sp3` of both delay sections |
| `cal_short` | out | 1 | `cal` of `ffe_buf` |
| `thr_ehp`, `thr_ehn`, `thr_ee`, `thr_ohp`, `thr_ohn`, `thr_oe` | out | 8 | `t0` to `t7` of the six slicers |
| `amp_e`, `amp_o` | out | 6 | `a0` to `a4` and `a_neg` of the even and odd amplifiers, bit 5 the sign |
| `word` | out | 16 | gearbox output, bit 0 the earliest (`dout0` of the earlier word) |
| `word_valid` | out | 1 | high for the one `clk_word` cycle in two that follows a new `word` (125 MHz) |
| `prbs_pattern` | out | 16 | PRBS generator word in the mode of `prbs_mode`, bit 0 the earliest |
| `status` | out | 4 | sequencer state or failure code |
| `locked` | out | 1 | high in lock, one `clk_word` ahead of `status` reading 6; it also falls one `clk_word` before `status` leaves 6, except at `rst`, which clears both at once |

### Registers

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
| 0x23 | `swing` | 7 | read, write | `SWING_RESET` | target of the main cursor, in DAC steps; dlev starts at it |
| 0x24 | `search_misses` | 12 | read | 0 | misses of the chosen spacing code at the search's level |
| 0x25, 0x26 | `amp_trim[0..1]` | 6 | read, write | 0 | offset codes of the even and odd amplifiers, -31 to 31; a read returns the code applied now, and a write sets it while no calibration runs, until the next calibration (-32 is taken as -31) |

`SWING_RESET` is the one place in `rtl/regs.sv` that holds the reset of `swing`, 89 steps, the threshold word less room for h1 and a trim (Training logic, section The reset value of swing).

The settling wait of 20 words (80 ns) covers the threshold DAC's settling to 1 LSB after a full-range step, 65, 79 and 54 ns at typical, slow and fast (`python3 -m mekar.fit`, schematic). The latency of 6 words counts the input capture, the one word the LMS holds to see d(k+1), the word in flight in the demux and the three register stages from the loop state to the pin.

### Status codes

Each state has a time-out counted in words from its entry. A failure code holds until `rst` or a restart, with the codes left as they were.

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

After a retrain the sequence passes through codes 4 and 5 again, with c-1 still frozen, before 6 or 15.
