# ffe_taps head: the well ties were 0.01 um short of their well

The first build of the tap head failed NW.e at six places on the well tie strips over the inverters' PMOS. The strip is painted as an `nsc` box, and the `nsd` painted around it (0.07 um larger) is what Magic writes as the tie's Activ. The well was drawn 0.3 um beyond the `nsc` box, which left 0.23 um of NWell around the Activ where the deck wants 0.24 um.

The `nsc` boxes are now 0.1 um shorter at each end and the well's top edge is 0.1 um higher, so the well encloses the tie's Activ by 0.33 um. The head then passed the kit's deck with its row.
