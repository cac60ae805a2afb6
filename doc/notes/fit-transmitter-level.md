# Fit: transmitter level of the pulses

The first typical parameter file took a symbol as +-400 mV differential open-circuit, as doc/model.md words it. The cross-check against a transient of the lane's front end then found the transistor main cursor and h1 1.9 times the file's (109.0 mV against 57.4 mV). The lane's PWL moves each leg by the whole of TX_SWING / 2 (`lane.pwl` with a sign of 2), so its source is +-800 mV differential open-circuit, which is 800 mVppd into a matched load as the plan states. The fit now reads the symbol's level from the lane's own PWL, and a test rebuilds that PWL from symbols. The sentence in doc/model.md still gives +-400 mV.
