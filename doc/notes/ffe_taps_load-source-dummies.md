# ffe_taps_load: the summing sources' dummies are devices of their own

We first meant to draw xpsp and xpsn as one 18-finger device with a dummy finger at each end. At L = 0.18 um the generator puts a gate pad on every finger, 0.13 um from its neighbours, and the pads only pass M1.b once a Metal1 strap joins them. A dummy finger must keep its gate on vdd, so its pad would be left 0.13 um from a pg pad.

The 16 active fingers are one device, and each dummy is a one-finger device whose diffusion starts 0.34 um beyond theirs, in the same nwell, with its gate pad tied to a drain strip on Metal2. The dummies no longer share the sources' diffusion, so they shield the end fingers' gates but not their diffusion edges.
