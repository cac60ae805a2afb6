# Block benches at the crossed corners

The locked corners pair slow devices with low supply, high temperature and wcs passives, and fast devices with the opposite. The specification's ranges (1.14 to 1.26 V, -20 to 105 C) also allow the four crossings below, which CI does not run. We ran each block's shortest bench once at each of them, on the schematic with nominal devices (no mismatch). Each crossing is compared with the locked corner nearest to it, which shares its process.

| Crossing | Devices | Supply | Temperature | Passives | Nearest locked corner |
|---|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -20 C | wcs | `slow` |
| `fast_hot` | ff | 1.14 V | 105 C | bcs | `fast` |
| `slow_bcs` | ss | 1.14 V | 105 C | bcs | `slow` |
| `fast_wcs` | ff | 1.26 V | -20 C | wcs | `fast` |

The runs were made by `make crossed` on the circuits of commit 461dc88 (the mirror tap cells and the gain-early buffer and sections), and every figure printed is in `crossed_corners.txt` beside this file. That command also runs the locked corners through the same deck assembly. Their bias, clk_buf, delay and backend figures agree with `design_benches.txt` (made by `signoff sim` on the same circuits) to every digit printed there, so the hand runs build the same decks as the sign-off.

## Results

A figure in bold misses its budget or limit. Budgets are the design targets of the block table in the architecture, and the locked rows are marked as such.

| Bench | Figure | Budget or limit | `slow_cold` | `fast_hot` | `slow_bcs` | `fast_wcs` | slow | fast | typical |
|---|---|---|---|---|---|---|---|---|---|
| bias | unit current (uA) |  | 35.4 | 69.6 | 62.4 | 42.0 | 52.6 | 50.2 | 49.8 |
| bias | `vcm` (V) | 0.80 to 0.92 | 0.814 | 0.814 | 0.814 | 0.900 | 0.814 | 0.900 | 0.857 |
| delay | section gain against typical's (%) | +-15 | -6.4 | **-16.4** | **-28.0** | +13.1 | -11.6 | +2.7 | +0.0 |
| delay | buffer boost less section loss at 1 GHz (dB) | at least 0 | **-0.34** | **-2.26** | **-2.47** | **-0.25** | **-1.00** | **-1.79** | **-0.99** |
| delay | section compression at 350 mVppd (dB) | at most 1 | **1.33** | 0.50 | 0.53 | **1.06** | 0.56 | **1.02** | -0.80 |
| delay | buffer compression at 700 mVppd (dB) | at most 1 | 0.33 | 0.10 | 0.27 | 0.17 | 0.18 | 0.16 | -0.09 |
| ffe | spacing code, spacing (ps) | 460 to 540, locked | 1, 496.7 | 12, 499.7 | 13, 500.9 | 1, 505.7 | 3, 502.7 | 10, 499.7 | 6, 497.8 |
| ffe | boost at 1 GHz (dB) | at least 9, locked | 20.02 | 13.90 | 9.29 | 27.28 | 16.80 | 29.66 | 25.87 |
| ffe | main tap bandwidth (GHz) | at least 2 | **1.70** | 3.76 | 2.87 | 2.05 | 2.50 | 2.45 | 2.43 |
| ffe | summing-node CM (V) | 0.80 to 0.90 | 0.807 | 0.817 | 0.826 | 0.870 | 0.824 | 0.875 | 0.848 |
| ffe | pads to summing node at 1 GHz, main tap (dB) |  | 1.2 | -4.8 | -5.1 | 3.0 | -1.6 | 0.4 | 0.3 |
| rx_input | return loss to 1 GHz (dB) | at least 14, locked 10 | 21.9 | 22.6 | 22.5 | 21.5 | 21.9 | 22.8 | 23.6 |
| clk_buf | duty cycle (%) | 47.5 to 52.5 | 49.92 | 50.14 | 49.77 | 50.14 | 49.83 | 50.10 | 49.99 |
| clk_buf | skew (ps) | at most 10 | 0.9 | 1.4 | 2.3 | 1.2 | 1.7 | 1.0 | 0.1 |
| clk_buf | insertion delay (ps) |  | 311.0 | 145.8 | 247.7 | 134.3 | 255.3 | 126.9 | 180.3 |
| slicer | offset after trim, no mismatch (mV) | at most 10, locked | 0.89 | 0.91 | 0.77 | 1.22 | 0.85 | 1.16 | 1.03 |
| slicer | trim range (mV) | at least 200, locked 40 | 226 | 248 | 236 | 289 | 236 | 290 | 263 |
| backend | bit errors, and after the late reset | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| backend | select delay (ps) | at most 400 | 321.6 | 283.2 | 324.6 | 267.1 | 324.6 | 267.1 | 291.0 |

The section gain is the delay bench's DC gain of section one at the chosen spacing code. The ffe bench finds its spacing code with the tap cells loading the line, and the delay bench with the sections alone, so the two codes differ. A code of 0 or 15 means the trim sits at the end of its range. The backend figures at `slow_bcs` and `fast_wcs` equal those at `slow` and `fast`, because the backend holds no kit resistor or capacitor.

## What missed, and why

Every bench ran and printed its figures at every crossing, and every locked block row holds there (the slicer's without mismatch). The misses are block budgets.

Most of them trace back to the bias. The constant-gm loop holds gm x R, so the unit current goes as 1 / (mobility x R^2) with R the rppd sheet resistance. At the locked corners the two cancel (hot with wcs, cold with bcs) and the unit current stays within 49.8 to 52.6 uA. At the crossings they add, and the current spans 35.4 uA at `slow_cold` to 69.6 uA at `fast_hot`.

- Section gain is 16 % low at `fast_hot` and 28 % low at `slow_bcs`. Both run at 1.14 V and 105 C with 62 to 70 uA units, and we expect the sections' tails and pairs to have the least headroom of any corner there. The slow corner already shows this at -11.6 % (pending row `section_gain`), and the bcs passives alone take `slow` to `slow_bcs`. The same drop takes the FFE boost at `slow_bcs` down to 9.29 dB, only 0.29 dB above the specification's limit, and the pad to summing node gain at 1 GHz down to about -5 dB.
- The buffer's zero now falls short of one section's loss at every corner, by 0.25 to 0.34 dB at the wcs crossings, 1.0 to 1.8 dB at the locked corners and 2.3 to 2.5 dB at the bcs crossings. The buffer's lower degeneration (the gain-early change) took part of its boost, and the bcs passives move the zero of its rppd and cap_cmim degeneration up in frequency (pending row `buffer_boost`).
- Section one compresses 1.33 dB at `slow_cold` and 1.06 dB at `fast_wcs` for 350 mVppd. These are the two crossings with the smallest unit current (35 and 42 uA). At fixed gm a smaller current means a smaller overdrive, and so a smaller linear range. The fast corner's 1.02 dB is pending (`section_linearity`).
- In the loaded line the spacing trim reaches 496.7 ps at `slow_cold` (code 1) and 505.7 ps at `fast_wcs` (code 1), inside the specification's 460 to 540 ps. The section delay follows the RC of its rppd loads and cap_cmim trim, so the wcs passives push the low end of the trim up at the fast crossing.
- The main tap's bandwidth with six slicers attached is 1.70 GHz at `slow_cold`, against 2 GHz. Its gain from the pads rises there (1.2 dB at 1 GHz against 0.3 dB at typical), so the summing node's resistance has risen (wcs rppd load, and the PMOS load sources at 35 uA units and -20 C). We have not separated the two.

The bias budget of a CML gain within +-5 % over corners is missed at all four crossings (-6.4, -16.4, -28.0 and +13.1 %), as it already is at `slow` (-11.6 %).

Figures with no budget that moved beyond the locked corners: the clock insertion delay reaches 311 ps at `slow_cold` (255 ps at `slow`), and the buffer's output common mode falls to 0.87 V at `fast_hot` (0.90 V at `slow`, pending row `delay_output_cm`). The lane measures the clock latency at its own corner and places the clock by it, so the longer insertion delay is taken up there.

## Lane at the crossings

`make crossed-lane` ran the transistor lane at each crossing on the codes that the logic trained at typical (from the `lane` bench of the clean-clone run of commit 461dc88), each run measuring its own clock latency. Every figure it printed is in `crossed_lane.txt` beside this file.

| Crossing | Errors in 152 bits | Inner eye (mV) | Main cursor (mV) | Energy (pJ/bit) |
|---|---|---|---|---|
| `slow_cold` | not run: the clock-latency search stopped | | | |
| `fast_hot` | 0 | 55.8 | 40.7 | 17.3 |
| `slow_bcs` | 0 | 52.3 | 40.4 | 14.5 |
| `fast_wcs` | 0 | 142.1 | 103.0 | 13.3 |

At `slow_cold` the latency search found a slicer decision that flipped back to 1 for a 20 mV step later than one that had given 0, so its decisions against step time were not monotonic and the run stopped before the lane. The same failure was met at slow with larger integration capacitors in the slicer (`doc/notes/slicer-integration-capacitors.md`), and points at the slicer's latch-state hysteresis deciding marginal steps. It was not looked into further. At `fast_hot` and `slow_bcs` the eye is less than half of typical's, because the lane keeps typical's codes while the section gain there is 16 and 28 % low, so the main cursor falls to about 40 mV. A lane trained at its own corner would raise the main tap.

## Not run

- Mismatch. Each bench ran once with nominal devices. The slicer offset above is therefore the systematic part only, whereas the locked row takes the worst of 20 fixed seeds.
- The other benches (`ffe_taps`, `slicer_timing`, `ffe_offset`, `noise`, `cal_feedthrough`) were not run at the crossings.
- Layout. Every figure is from the schematic, since the tap cells are not drawn yet.
