# ffe bench: the common-mode loop lost its vectors to the sweep's plot

The common-mode cases first followed the linear-range sweep directly. Their code vectors were then made in the DC sweep's plot, while the loop switches to the `const` plot at each case, so ngspice found no `ncase` and stopped every `alter` with "no such variable". The bench now destroys the sweep's plot and makes its vectors in `const` before the loop.
