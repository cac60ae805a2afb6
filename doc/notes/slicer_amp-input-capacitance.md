# slicer_amp: the first pair loaded the summing node with 177 fF a side

The first cut used a 96 um pair with a quarter unit of degeneration a side, so that the resistor ratio set most of the gain. With a 229 ohm unit and the 0.23 V that the load may drop at slow, the pair must reach a gm/Id near 14 to give a gain of 2, which put it in moderate inversion at about 7 uA/um. Its input capacitance was 177 fF a side at typical, of which about 80 fF was the gate-drain capacitance multiplied by the gain. A slicer shows 8 fF a side in precharge and 13 fF while evaluating, so the three slicers that the amplifier replaces on the summing node come to 23 to 39 fF.

The gain that the load's headroom allows is (gm/Id) x (Id x RL), so a narrower pair at a higher current density can only keep the gain with less degeneration. The pair is now 48 um with a twelfth of a unit a side, and the load 1.5 units. That gave 96 fF a side at typical with the gain within +2.4 and -1.2 % of typical over the corners, the noise at code 0 within its budget and the 1 dB range near 200 mV. The neutralization capacitors that were added against the kickback (note "slicer_amp: kickback at fast was over its 0.5 mV budget") also cancel the Miller part, and the input capacitance is now 69 to 83 fF a side. A cascode would have removed the Miller part as well, but at slow it leaves the input devices too little Vds at the edges of the 1 dB range. The remaining capacitance is still two to three and a half times that of three slicers, so the summing node's bandwidth with both amplifiers attached belongs to the tap cells' budget.
