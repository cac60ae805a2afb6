# Model evaluator: too few digits for the known answers

The first known-answer tests of `mekar_eval` failed by a few microvolts (191.937 mV printed against 191.9375 mV expected), because the figures were printed with six significant digits. The evaluator now prints ten, which leaves the tests' 1 nV tolerance well above the rounding.
