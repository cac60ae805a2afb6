# ffe bench: ngspice's noise total of an OSDI device is wrong

The tap cells' share of the summing node's noise is read from ngspice's `noise2` plot, which lists every device's integrated output noise and each of its noise sources. For the kit's PSP and resistor models (OSDI) the device's own entry holds a wrong number: in a test deck of one PMOS and one rppd, `onoise_total_n.xp.nsg13_lv_pmos` read 85.6, which is the input-referred figure of the PMOS's channel noise, while the PMOS's noise sources gave 5.0e-5 V together. Summing those entries made the tap cells' noise larger than the total at the summing node.

The bench's post script drops every entry that another entry extends with an underscore, so each device counts only through its own sources, and it fails when the sources do not add up to `onoise_total` within 2 %. In the test deck they added up to 1.0555e-4 V against 1.0555e-4 V.
