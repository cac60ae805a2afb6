# ffe_taps: a wider dummy pair cost 11 % of tap gain

With the twin legs the dummy pair carries the tap's whole current at code 0, and at first its source sat near 0.2 V, which leaves the twins little Vds. We widened the dummy pair from 4u to 12u to lift that node to about 0.4 V. The ffe bench then gave a main-tap gain of 1.58 at full code against 1.77 for the old cell, although the tap's transconductance with the summing nodes held had risen from 5.9 to 6.2 mS. The wide dummy at low overdrive has a low output resistance, and the pre and post dummies sit on the summing nodes at full current while the main tap is measured.

The dummy pair is back at 4u, which gives 1.79 at typical. The twins then run a little below the signal legs at code 0, and the common-mode loop takes up the difference.
