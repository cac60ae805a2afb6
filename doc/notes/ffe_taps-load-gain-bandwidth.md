# ffe_taps: without the dummy pair the main tap's gain doubled and the summing pole fell

With the release-five load (0.95 kohm rppd a side) the new tap cells gave a main-tap gain of 3.6 from its input to the summing node at code 63, against 1.8 before, and a summing-node bandwidth of 1.3 GHz with the bench's 80 fF a side. The release-five sources carried about 1.8 mA each to feed the dummy pair, and their output conductance halved the load. Now they carry only what the weights need beyond the resistors, so the load is the resistors alone.

The load resistors are now 0.45 kohm at typical (rppd 2u by 3.2u, 0.49 and 0.41 kohm at slow and fast). Hand runs of the main tap at code 63 with ideal inputs gave 2.09, 1.90 and 2.36 GHz at typical, slow and fast and a gain of 2.3, and a `.noise` run of the whole FFE at the heaviest trained weights gave 0.24 mV from the load, sources and loops at typical against 0.35 mV at 0.95 kohm. The resistors now carry 1.3 to 2.0 mA in all, so with the main tap alone the sinks stay on up to code 60 at slow and through code 63 at typical and fast, where they carry 35 and 134 uA a side at the start weights.
