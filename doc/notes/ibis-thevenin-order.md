# IBIS termination: Rgnd and Rpower the wrong way round

The first generator wrote Rgnd = leg vdd / vcm and Rpower = leg vdd / (vdd - vcm). Their parallel is the leg, so the model's input impedance in pyibis-ami came out right (49.96 ohm at typical), but the divider they form puts the pad at vdd - vcm, 0.343 V instead of 0.857 V. The unit test of a known divider caught it. A resistor to ground larger than the one to vdd pulls the pad above mid-rail, so Rgnd = leg vdd / (vdd - vcm) and Rpower = leg vdd / vcm. A test now also checks that the committed file's termination tables divide to each corner's vcm.
