# Spacing search: a level at three quarters of dlev ranks nothing

The search first counted misses at three quarters of dlev after its first training. On the committed parameter files the worst PRBS7 patterns of the trained lanes lie about 18 % below dlev, so every code except 15 (and 10 at slow) scored no miss, and the tie rule kept code 7 at every corner. At the trained taps and h1 the eye at code 7 was 2.6, 9.3 and 2.8 mV below the best of the 16 codes at typical, slow and fast, against one DAC step (about 2 mV) allowed by the bench's spacing case (logic bench bring-ups with that level and the RTL of commit e273ede otherwise, eyes from the evaluator's `inner_eye` at the trained codes).

The level is now seven eighths of dlev, inside the lower tail of the ones at every code, so the count grows as the eye closes. Slow and fast then came within a step of the best eye. Typical still misses, for the reason in the note on c+1 against the widest eye.
