# Lane: time step too small at the first clock edge

The first lane decks drove `cal` and the code bits straight from DC sources. ngspice stopped with "Timestep too small ... trouble with node vcal#branch" at the first clock edge, or at time zero when the clock started mid-ramp.

Cause: a zero-impedance source on a net with many gate capacitances takes the whole coupled charge of every clock edge in one step, and the branch current never settled.

Fix: every static code bit and `cal` comes from its source through 1 kohm, as it would from a register. The lane then ran to the end.
