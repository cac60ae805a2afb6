# ffe_taps layout: summing nodes shorted in the first slice

The first slice (two units of one group, both signs and the twin) failed LVS with sum_p and sum_n shorted. The input pairs of the positive half sit above the summing straps and those of the negative half below, in the same columns. Both halves took their drains from the left contact column of each finger, so the metal2 drop of a positive-half drain running down to sum_n overlapped the drop of the negative-half drain running up to sum_p.

The two halves now take their drains from opposite columns of each finger, so no two drops to the summing straps share an x. The slice then matched its schematic (k = 1, 2 and 16, `signoff extract` on a scratch configuration).
