# ffe_taps redraw: the first DRC faults of each new part

Each part of the redrawn tap cells was first checked on its own against the kit's KLayout deck, and each failed at first.

- Pair strip. The gate bars ended at the outer fingers' poly, so the end contacts lacked their Metal1 endcap (M1.c1) and poly enclosure (Cnt.d), and the drain columns' Metal2 stopped at the edge of their vias (M2.c1, V2.c1). The bars now run 0.15 um past the outer fingers and each drain's Metal2 0.1 um past its vias.
- Leg row. The vss tie stack at a slot's left edge came within 0.18 um of the previous slot's last switch column (M2.b). It now sits 0.5 um into the slot, under the first tail track. When the vss strap was later widened for current, bit 0's via onto its band track came 0.2 um from it (M3.b), so the strap is 0.9 um and not 1 um.
- Switches. The inverter's 0.3 um NMOS had contact columns below the Metal1 area rule (M1.d), and its generator gate contacts sat too close to them (M1.b). The inverter now joins its two gates in poly with one contact between the rows, and its columns' Metal1 is grown. The tie stacks sat next to the inverter's columns (M2.b) and moved into the cell. The PMOS inputs' Metal2, later brought out above the device, came 0.2 um from the gate contact stack (M2.b) and is now 0.2 um wide.
- Load. Tie stacks in the 0.8 um gaps between NMOS devices met their vss columns (M2.b), so the vss tie is now reached at three free places. A trunk that reaches one terminal only was under the Metal3 area rule (M3.d), and trunks are now at least 1 um long. A divider head's 0.35 um drop was under the Metal2 area rule (M2.d), and drops are now at least 0.5 um.
- Top level. The first summing spines, 0.4 um wide and 0.7 um apart, and the two left supply spines were 0.2 um apart (M4.b).

After these changes the whole block passed the deck with no fault.
