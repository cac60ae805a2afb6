# IBIS clamp sweeps: gate leakage into cal

The first clamp sweeps split the pad current by the currents of the pad circuit's vss and vdd sources alone. At fast the generator's own check stopped: at 1.5 V the pad took 143 nA, but the vss and vdd parts added up to 141.5 nA. The missing current was gate leakage of the thin-oxide series switches into `cal`, whose bench source was not among the rails read, and it grows with the pad voltage under the switches (0.5 nA with the pad open, 9 nA at 2.3 V). The deck now reads the `cal` source too and books its current to vss, since the logic holds `cal` low through an NMOS. The check stays: the two parts must add up to the pad current within 1 nA and 0.1 % at every point.
