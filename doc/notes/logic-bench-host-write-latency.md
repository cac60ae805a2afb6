# Logic bench: the host's amplifier code read at the pins too early

The first run of the `amp_cal_fail` case read the odd amplifier's pins two words after the host's write and found the old code (1) where the register already read 7. A host write passes three registers before it reaches the pins: the register block's write strobe, the calibration's code and the output register that the thresholds share. The case now waits three words and a falling edge before it reads the pins, and then finds -5 and 7 as written.
