# Lane: clock latency search took too long

The first clock-to-sample measurement bisected one input step per ngspice run. With the clock buffer, six slicers, the latches and the demux each run took 90 s, so eleven steps would have cost more than the lane.

Fix: one run gives each of the three slicers of a phase a 40 mV step once a cycle at a different offset, so 18 offsets are tested at once. A coarse pass over -150 to 700 ps and a fine pass of 6 ps steps give both phases' delay in about 70 s. The demux's clock load is a 18 fF estimate in this deck, taken from the backend bench.
