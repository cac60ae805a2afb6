# slicer_amp bench: the clocked step response carried the slicers' resolve time

The clocked bandwidth is taken from two runs that differ by a step at the input, so that the slicers' kickback cancels in their difference. With a step of 20 mV on 30 mV, the two runs resolved at noticeably different speeds, and the difference showed a dip and a bump of a few mV between 30 and 200 ps. The kickback no longer cancelled.

The step is now 10 mV on 60 mV. The resolve time goes with the logarithm of the input, so the two runs differ by about a sixth of a regeneration time constant instead of half of one. What remains in the difference within the first 50 ps is the evaluating slicers' own input current, which follows the input and belongs to the load.
