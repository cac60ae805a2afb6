# Fit: gmin stepping with the amplifiers on the summing node

The first `model` bench with both amplifiers in the fit's AC runs took about 30 s for each spacing code of a tap run, against 2 s before, and had not finished the tap runs after 7 minutes. Every operating point fell back on gmin stepping: one took 22.6 s of CPU at typical on the extracted tap cells. The FFE's hints do not reach the amplifiers, whose regulated top node, common-mode loop and tail line all start from 0 V.

`decks.amp_hints` now sets nodesets on each amplifier's internal nodes and outputs at their typical values, in the front-end decks (`decks.amp_stage`) and the lane deck. The same operating point then converged without gmin stepping in 5.4 s of CPU, most of it reading the models. A renamed node is ignored by ngspice with a warning, so the hints must follow the cell when it changes.
