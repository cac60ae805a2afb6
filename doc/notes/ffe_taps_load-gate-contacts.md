# ffe_taps_load: the MOS generator's gate contacts fail the kit's DRC deck

Every transistor that Magic's `sg13_lv_nmos` and `sg13_lv_pmos` generators drew with their default rules failed the kit's KLayout deck, whatever its size. The gate contact sat 0.09 um off the diffusion, where Cnt.e asks for 0.14 um, and the gate pads came within 0.09 um of the source and drain strips on Metal1 and Metal2 (M1.b, M2.b). Devices with gate contacts on one side only (`topc 1 botc 0`) were worse, with contacts on the gate over Activ (Cnt.j).

The generator merges the caller's parameters over its rule set, so we pass `gate_to_polycont 0.30` with every MOS and keep contacts on both sides. The deck then finds nothing in the devices themselves. Two things are left to the layout script. At L = 0.18 um the gate pads are 0.13 um apart, so a Metal1 strap must run over all of them. Gate pads under 1 um of L are below the Metal2 area rule (M2.d), so each is lengthened outward to 0.75 um.
