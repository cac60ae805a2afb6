# slicer bench: threshold search biased by the latch state

The first bench decided each input value with two evaluations at that value and read the second. Because the latch state moves the threshold by one to two millivolts, the second evaluation always followed a decision of the same sign, and every threshold came out pushed away from zero by half that amount. Codes 0 and -1 read +1.83 mV and -1.83 mV at typical, where the DAC alone puts them at +1.0 mV and -1.0 mV.

The first evaluation now gets a 20 mV push of a chosen sign, and each threshold is searched after a 1 and after a 0. Their mean is the point at which a calibration that counts ones at zero input sees half ones, and it is the figure the bench prints.
