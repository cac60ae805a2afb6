# ffe_taps_load: a 0.42 um via5 gives no TopVia1

The compensation capacitor's top plate comes down to o1 through TopMetal1, TopVia1, a Metal5 island and Via4. Painted at the cut's own size (0.42 um), Magic's `via5` wrote no TopVia1, and LVS found the capacitor's top plate on a net of its own. Magic cuts a 0.42 um TopVia1 only from a `via5` of 0.62 um or more. The via is now painted 0.62 um square, with the Metal5 island at 1.2 um and a 2 um TopMetal1 pad around it.
