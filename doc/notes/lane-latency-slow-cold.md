# Lane: clock-latency search stops at slow_cold

At the `slow_cold` crossing (ss devices, 1.14 V, -20 C, wcs passives) the lane's clock-latency search stopped before the lane ran. One slicer gave 1 for a 20 mV step that came later than a step which had already given 0, so the decisions against step time were not monotonic and the search refused them. The other three crossings and the locked corners search cleanly.

The same failure appeared at slow with 50 fF integration capacitors in the slicer, which lengthen its integration. We think the slicer then acts as a wide-aperture sampler whose latch-state hysteresis decides a marginal step, and `slow_cold` is the crossing with the slowest clock insertion (311 ps). It is not fixed. The crossing stays on the pending list (`crossed_lane`).
