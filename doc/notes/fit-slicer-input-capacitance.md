# Fit: the slicers' input capacitance read negative on one side

The first run of the `slicer_input` deck stopped on -7.67 fF. Each input's capacitance was taken as the imaginary part of its source's current over the source's amplitude, but the negative leg's source has a phase of 180 degrees, so its amplitude is -0.5 V and the sign of its current turns over. The negative leg's formula now carries the opposite sign, and the two sides read 7.67 fF each at typical. The fit checks that both are positive and within 10 % of each other.
