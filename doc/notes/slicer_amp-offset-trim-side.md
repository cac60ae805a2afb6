# slicer_amp offset bench: the cancelling code used the positive side's step

The offset bench first took the DAC's step between codes 0 and 1 and divided the offset by it, whatever the offset's sign. Its test with a stand-in whose DAC has unequal steps on the two sides found code -2 for an offset that code -3 cancels better.

The step is now taken between code 0 and the code next to it on the side that cancels the offset.
