# Logic: threshold settling wait shorter than the slow corner's DAC

The logic dropped 16 words (64 ns) after each threshold change, sized from a scratch run of the threshold ladder at typical (about 54 ns to 1 LSB). The fit's DAC run then measured 65.3, 78.6 and 54.1 ns to 1 LSB after a full-range step at typical, slow and fast, so at typical and slow the first samples after a change could still see a threshold more than one step away.

The reset value of `settle_words` is now 20 words (80 ns), which covers the slow corner. The logic bench passes every case with it, and training takes a few microseconds longer.
