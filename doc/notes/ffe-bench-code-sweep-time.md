# ffe bench: a sweep of every code would take a quarter of an hour

Each operating point of the ffe bench deck needs gmin stepping, because an rppd internal node in the delay cells is singular at the first iteration. That costs about 4 s a point at typical, so an AC run at all 64 codes of all three taps would add about 13 minutes at every corner.

The legs are binary and independent, so the weight can only step backwards at a carry. The bench therefore runs the codes on each side of every carry (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63), which include the printed codes, and reads the summing CM and the held nodes' current from the range sweeps it runs anyway. A run takes about 7 minutes at typical.
