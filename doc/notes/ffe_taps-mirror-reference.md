# ffe_taps: the mirror's full-scale current ran 11 % high at fast

The first mirror took its reference from a PMOS unit on `pbias`, into two unit legs with 0.1 V across their resistors. Hand runs of one tap at code 63 (inputs at 1.0, 0.92 and 1.07 V of CM, summing nodes held) gave a full-scale current of 0.81, 1 and 1.12 of typical at slow, typical and fast. Two causes added up. The PMOS unit on `pbias` delivers about 8 % more than typical at fast, because the bias cell's own PMOS diode and its NMOS units do not track there. And at slow the tails sit near 0.19 V, so a leg with 0.1 V on its resistor and its switches had only 0.1 V of Vds left, while the diode-connected reference kept about 0.45 V.

We now take Iu from an NMOS unit on `nbias` and turn it round with a wide PMOS pair (xnin, xpin, xpref), which is flat within a few per cent over corners. The legs run at an eighth of the unit's current density (8u by 1u for 12.5 uA), so they stay saturated at 0.12 V of Vds, and the resistor drop is down to 55 mV. The same runs now give 0.958, 1 and 1.074 of typical.

A longer leg (2u) and a larger resistor drop each gained a few per cent at fast and lost more at slow. Wider pair fingers (0.48u) raised the slow tails by 30 mV but add a third to the load on the delay line, so the fingers stay at 0.36u.
