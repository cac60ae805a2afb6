# Lane: no operating point for the clock latency deck

The deck that measures the clock-to-sample delay failed its operating point ("trouble with node xbias.su") after gmin stepping and true gmin stepping both failed. The full lane deck, with the same bias cell, found its point.

Cause: the constant-gm loop has a second, zero-current solution, and with only slicers around it the stepping landed there and then lost the start-up node.

Fix: a `.nodeset` of `nbias` and `pbias` near their working values in both decks. The start-up circuit still has to work from a supply ramp, which the `bias` bench checks.

At the fast corner the operating point still failed, on an ESD diode at the pad, after source stepping. The trim capacitors' switch nodes in `ffe_delay` float at DC while their switch is off, which leaves the matrix close to singular. `.option rshunt=1e12` (1 Tohm from every node to ground) fixed it; at that value the shunts carry picoamperes.
