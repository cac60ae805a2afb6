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
| `sum_p`, `sum_n` | `ffe_taps` | six slicers | CM 0.85 +-0.05 V, linear to 400 mVppd |
| `clk`, `clkb` | `clk_buf` | slicers, `dfe_select`, `demux` | 1 GHz CMOS, 50 % duty |
| slicer `q` | slicer | `dfe_select`, `demux` (error slicers) | CMOS, held through precharge |
| `d_even`, `d_odd` | `dfe_select` | `demux` | CMOS, one decision per 1 ns |
| `dout[7:0]`, `eout[1:0]`, `clk_word` | `demux` | logic | CMOS, word at 250 MHz, changes on the falling edge of `clk_word` |

## Timing

The even phase samples on the rising edge of `clk` and the odd phase on the rising edge of `clkb`. A StrongARM evaluates while its clock is high and precharges while it is low, and its NAND latch holds the decision through precharge. The even selection latch is transparent while `clk` is high and selects the +h1 slicer when the last odd decision was 1; the odd latch mirrors this on `clkb`.

Within a word, `dout0` is the earliest bit. Even decisions go to even indices, so bits alternate even, odd, even, and so on. `eout0` is an even error sample and `eout1` an odd one.

`rst` is the demux divider's synchronous reset, active high, sampled on `clk`. The bench releases it; it is not held in any register of the logic, because stopping the divider stops `clk_word`.

## Levels

A level wires leaf cells together and holds no devices of its own other than estimated wire loads (`cw*`). Port order is exactly as listed.

| Level | Ports |
|---|---|
| `ffe` | `in_p in_n sum_p sum_n cal sp0 sp1 sp2 sp3 cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg vcm nbias pbias vdd vss` |

In `ffe` the buffer takes the pads (`in_p`, `in_n`), the two `ffe_delay` sections follow it in series on one spacing code, and the pre, main and post taps take the buffer output, the first section's output and the second section's output.
