# Lane: time step too small at the fast corner

The transistor lane at the fast corner, on the codes that the logic trained, stopped 60 ns into the run with "timestep too small" in the pad's `diodevdd_2kv`. The same deck had run with release one's codes and clock phase, so the stall depends on where the edges fall rather than on the circuit. A maximum step of 10 ps in place of 25 ps stalled earlier, at 8.8 ns, on the supply branch.

The lane deck now integrates with Gear (`.option method=gear`). The fast deck then ran to its end in about the same time. Gear damps the trapezoidal rule's ringing on the diodes' stiff junctions, which is where the step collapsed.
