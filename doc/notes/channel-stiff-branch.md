# Channel: time step collapse in the 19 dB channel

The first ladder fit placed its fastest skin branch at 56 GHz (a time constant of 2.8 ps). The 16 dB channel ran, but the 2.4 m channel aborted its transient at 95 ns with "Timestep too small" at a node of that branch, under the default trapezoidal method with a 10 ps maximum step. The same deck ran with Gear integration, which points at trapezoidal ringing in a branch much faster than the step.

The branch corners now span 10 MHz to 10 GHz (4 times apart, fit to 8 GHz), so no branch is faster than 16 ps. Both channels run 150 ns of random NRZ at maximum steps of 5, 10 and 20 ps, and the ladder stays within 0.3 dB and 3 degrees of the distributed line to 5 GHz.
