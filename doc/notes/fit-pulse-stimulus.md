# fit: the first pulse run was slow and its buffer curve did not fit

The first `pulses` run drove the pads with four bipolar pulses (10, 150, 300 and 450 mV) with 300 ps ramps and 1.6 ns holds, on a 10 ps time step. At typical with the extracted tap cells it took 97 CPU s, against a budget of well under a minute for all the new runs, and the buffer's curve missed its samples by up to 124 mV on a 546 mV peak. The buffer's settled levels were nearly linear (0.97 of the scaled reference at 450 mV), but on the 0.9 V swing from +450 to -450 mV its output reached only 0.62 of the reference. Its degeneration capacitor bypasses the degeneration on fast edges, so a 300 ps ramp compresses it far more than the lane does, whose pads see the channel's slow edges.

The ramps now take 600 ps, about the 16 dB channel's step from 10 to 60 % at the pads, and one level of 350 mV stands beside the 10 mV reference. Levels of 0.2 and 0.4 V together had given every node's saturation within 0.5 % of 0.4 V alone. A 25 ps limit on the time step moved no node by more than 0.3 % of its peak against 10 ps (0.4 mV on the buffer's 146 mV), and halved the run's time. The run now takes about 20 CPU s, of which 5 s are the operating point, and the largest misfit is 27 mV on a 368 mV peak at the buffer. These runs were made by hand on the working tree, with the netlist of a fit bench run at typical.
