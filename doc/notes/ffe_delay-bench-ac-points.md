# ffe_delay bench: a two-point linear AC sweep returns one point

`ac lin 2 490e6 510e6` in ngspice 45 returns a single frequency, so the group-delay expression that indexed the second point failed on every code. The bench uses `ac lin 3` and the first and last points.
