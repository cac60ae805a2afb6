# ffe_taps layout: dummies at the row ends

The first end dummy was a leg whose gate sat on the row's line strap, like its neighbours, with its source and drain on vss. LVS counted it as a thirteenth transistor with a gate on line: the match drops a dummy only when every terminal is on one net.

The end columns now short every terminal of each dummy leg and input finger to vss with metal1 over the whole device, tied to a metal2 spine on the vss straps. Because the dummies' gate contacts sit at the heights of the row's metal1 gate straps, those straps (x_p and x_n at the left end, line at the right) are lifted to metal4 across the column. The dummy fingers' contact columns also needed metal2 grown to the minimum area (M2.d). The main row with both end columns and the reference halves then matched its schematic and passed the kit's deck.
