# Model tests: the synthetic lane was not quite linear

The synthetic parameter files meant to give a linear lane set every tap's saturation to 1 kV, and the inner eye with a 30 mV post-cursor came out 1.2 nV short of the linear answer. That is the tanh curve's cubic term, (W y)^3 / (3 S^2), at y = 130 mV. The synthetic files now use 1 MV, which puts the term far below the test tolerance. In the same run the jitter test's own reference took the logarithm of an error ratio that had underflowed to zero in the eye's centre, so it now finds the crossing on the ratio itself.
