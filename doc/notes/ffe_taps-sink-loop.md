# ffe_taps: the first sink loop left the sinks on at trained weights

Without the dummy pair the summing node has nothing to pull it down at reset, so a second loop drives an NMOS sink on each summing node. It is a copy of the source loop's amplifier with the sense on the output side, referred to ref2, 18 mV above the source loop's ref. While the sources hold the node at ref, the amplifier should sit at vdd and leave the sinks off.

In the first hand runs (ideal tap inputs at 1 V, typical) it did not. With the summing node 12 mV below ref2, the amplifier's output sat at 0.86 V instead of vdd, since the kit's long devices leave it little gain. xky then conducted in weak inversion, n3 sat at 0.23 to 0.36 V and each sink carried 28 nA at the trained weights, 0.1 uA at the start weights and 1.1 uA at a weight sum of 40, current that the sources then had to make up at weights where the sinks should carry nothing. At reset the sinks were also too narrow: 2u by 0.13u held the node at 0.92 V, outside the window.

A keeper (xkk, Iu / 4 from the amplifier's tail line) now takes whatever xky leaks, so n3 stays within a few millivolts of vss until xky carries more than the keeper. The sinks at trained weights fell to 0.1 to 1 nA. The diode under the sinks was lengthened to 2u so that the sinks run far above it, which brought the loop's own error at reset from 27 mV to 10 mV, and the sinks were widened to 8u when the load resistors fell to 0.45 kohm.
