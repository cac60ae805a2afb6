# ffe_taps_load: resistor layers added after Magic's GDS

Magic writes rppd and rhigh with GatPoly heads, a PolyRes (128/0) body, pSD and SalBlock, but without EXTBlock (111/0). It also leaves out nSD (7/0) on rhigh. The kit's deck then reads rhigh as rppd and fails both kinds on Rppd.d or Rhi.e (EXTBlock must enclose the resistor's GatPoly by 0.18 um) and Rhi.b (pSD and nSD must be identical over rhigh).

`layout/gds_fix.py` is run on the GDS after `gds write`. In every cell that holds a resistor body (PolyRes over pSD and SalBlock), it adds EXTBlock over the body and its heads, grown by 0.18 um. In cells whose name matches `rhigh` (ld_rhigh, ld_rhigh_sense), it also copies that resistor's pSD to nSD. The resistors' pSD is also the poly grown by 0.18 um, so EXTBlock lands on pSD and EXTB.c (0.31 um to pSD) is not touched by the resistor itself. A substrate tie must still keep 0.31 um from a resistor's EXTBlock.

```
python3 layout/gds_fix.py build/gds/ffe_taps_load.gds
```
