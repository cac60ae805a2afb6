# ffe_taps: the summing CM loop missed its reference at the corners and rang at fast

The first common-mode loop used a five-transistor error amplifier whose output drove an NMOS that set the summing sources' PMOS diode. That output had to sit at the NMOS gate voltage while the mirror's diode node sat at a PMOS gate voltage, and the two moved apart by up to 0.2 V at slow and fast. The kit's long devices have low output resistance (an l = 2u NMOS in the pair showed gm/gds near 4 at slow), so the Vds difference across the pair appeared as 11 to 25 mV of CM error, and at fast the pair's output device went into triode.

The output stage is now a copy of the mirror's PMOS (xmx), so the output node tracks the diode node at every corner, and the NMOS mirror after it runs 1:4 so that xmx stays near the mirror's current. The remaining error is under 3 mV.

A CM current step then rang at fast (about 25 degrees of phase margin). The mirror's PMOS were 40 um by 2 um, and their gate capacitance put a pole near 70 MHz. They are now 10 um by 0.5 um, and the dominant capacitor grew from 2.4 to 5.4 pF, which gives about 50 degrees at fast, 63 at typical and 79 at slow.

The reference first took 0.708 of vdd, which left only 7 mV of margin to the 0.80 to 0.90 V window at slow and fast. It now mixes vdd with an nbias replica, which falls where vdd rises.
