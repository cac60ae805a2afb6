# ffe_taps redraw: the first drawing cost 2.1 dB of boost

The first extraction of the redrawn cells gave 22.4 dB of boost at typical on the `ffe` bench against 24.5 dB on the schematic, where 1 dB was the target. Each summing net held about 88 fF of wiring and each tap's two gate nets about 50 fF each. Runs at typical with the wiring of one kind of net removed from the extracted netlist gave 23.8 dB without the summing nets' and 24.4 dB without the gate nets', so the gates cost more than the summing node, although they carry less wiring: they load the delay sections' outputs, and most of their coupling is to nodes that move against them.

The wiring of both came mainly from coupling between neighbouring columns of one device, which the kit's extraction counts from Metal1 and Metal2 sidewalls and their fringe to the diffusion, and which no device model holds. These changes followed, each checked on the extracted capacitance and then on the bench:

- Gate nets. The bars are Metal1 alone instead of poly and Metal1, 0.16 um wide. The switches' PMOS columns have no Metal2 strips, and their inputs leave above the device, so no input runs beside an output. The swap cell's straps are 1.2 um apart, the gate band's verticals 1.5 um, and the strips 2.6 um instead of 2.4, which moves the facing bars of neighbouring strips apart. A bug that ran some bars past the array, found when it shorted the summing nodes at the load, had added 12 fF. Each gate net now holds 23 to 28 fF.
- Summing nets. In the pair array a source takes a short 0.5 um pad and a drain its via1 at the end of its column away from the source's pad, so the two Metal2 shapes run side by side for 0.15 um instead of 0.6 um. The columns are narrower, the spines 2.4 um apart and the outer straps 0.3 um wide. Each summing net now holds about 77 fF, of which 29 fF are to the tails (the columns' own coupling), 16 fF to vdd (the summing sources' columns, which carry 0.5 mA each and keep their full Metal2) and 7 fF to the other summing net.

With the schematic's 0.95 kohm load resistors the `ffe` bench then gave 23.5 dB at typical against 24.5 dB, and 0.65 and 0.85 dB less than the schematic at slow and fast. Later the 16 fF to vdd turned out to come from the summing sources' full-length Metal2 over contact columns 0.56 um apart, not from their Metal1, and with contacts and via1 on a fifth of each column it fell to 4 fF. The layout document gives the final drawing's figures on the schematic's later 0.45 kohm loads.
