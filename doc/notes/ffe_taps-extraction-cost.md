# ffe_taps: simulation time of the extracted netlist

Magic extracts every finger as a device of its own, so the drawn tap cells come out as about 3,600 transistors and resistors where the schematic has about 600 instances with `m`. Before the layout existed, the schematic's groups were written out finger by finger and the `ffe` bench was run at typical: it had not finished after 50 minutes, against 2 min 10 s on the schematic.

The project's own extraction (`mekar/extract.py`) therefore merges parallel fingers with the same terminals and sizes into one instance with `m`, which is exact for identical fingers; the junction areas and perimeters are shared out per net. The first merged netlist still ran the `ffe` bench past signoff's 30-minute limit at typical. It held 596 nets that only capacitors reached, one for each resistor body, which Magic ties to ground through 1e15 ohm, and 5,957 wiring capacitors. A profile of the bench's first operating point, AC sweep and DC sweep on the schematic and on the extraction gave 0.8, 1.3 and 4.3 s against 9.4, 10.3 and 6.6 s, and the extraction's operating point fell back to gmin stepping.

Three changes followed.

- Each capacitor-only net is folded into its neighbours by the star-mesh transform (c_i c_j / sum c between every two of them), which is exact at every frequency for a net that only capacitors reach.
- A coupling capacitor under 0.1 fF between two nets that are not supplies is moved to ground at both of its ends, so each net keeps its total capacitance. This moved 3,088 of the capacitors, which held about 0.15 pF of the block's 7.6 pF of wiring.
- `rshunt=1e12` (1 pA/V to ground at every node) in both configurations. Several nodes of the tap cells reach a supply only through switches that are off, and without the shunt the operating point needed gmin stepping.

On the profile these took the operating point to 1.8 s and the AC sweep to 2.5 s.

The groups were also split into halves for the centred rows, which adds instances: the `ffe` bench on the schematic went from 2 min 10 s to 2 min 49 s at typical, with the same boost (25.88 dB) and tap spacing (498 ps).
