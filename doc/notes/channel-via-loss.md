# Channel: via sections could not supply their share of loss

At 0.17 dB/inch the 2.0 m line loses 13.4 dB at 1 GHz, so the two via-and-connector sections must add about 1.3 dB each. The first via model (0.3 pF pad and a lossy 1 pF shunt branch between two 1 nH halves) reached at most 0.65 dB, so the generator could not reach 16 dB.

Each via now has 1.5 nH halves with a damping resistor across them, a 0.5 pF pad and a 100 ohm plus 1 pF shunt loss branch. The generator solves the damping resistor (18 ohm) for 16.00 dB, which gives 1.32 dB per via at 1 GHz.
