# Fit: the threshold DAC's step from the slicers' decisions

The fit read the threshold from the ladder's nodes (`dac_p - dac_n`), which is the input-referred step only while the threshold pair equals the input pair. The slicer of release six may use a smaller threshold pair or inject the threshold as current, so the step is now taken where the model uses it, at the slicer input, from the decisions of slicers on input staircases.

The first version had two slicers at shares 0.5 and 0.8 of the code step in each direction beside the two fine staircases, on a 20 ps maximum step. It gave 2.154 mV and a tau of 11.4 ns at typical (schematic), but took 63 s of CPU, against 2.4 s for the ladder run, and a CI run fits twelve times. With one settling slicer in each direction at a share of 0.63 and a 100 ps maximum step, the decisions were the same and the run took 24 s. Tau is then 10.5 ns against 11.3 ns from the ladder's nodes, because the crossing is known to half a clock period and the delay is taken as zero. The step at the slicer input is 5.6 % larger than the ladder's, 2.154 against 2.039 mV, since the two pairs sit at different common modes.
