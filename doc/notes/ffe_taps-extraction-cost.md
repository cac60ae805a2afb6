# ffe_taps: simulation time of a finger-by-finger netlist

Magic extracts every finger as a device of its own, so the drawn tap cells come out as about 3,400 transistors and resistors where the schematic has a few hundred instances with `m`. To see the cost before the layout existed, the schematic's groups were written out finger by finger and the `ffe` bench was run at typical: it had not finished after 50 minutes, against 2 min 10 s on the schematic. Every bench that includes the tap cells, the lane among them, would slow down in the same way.

Parallel fingers with the same terminals and sizes are therefore merged into one instance with `m`, in the project's own extraction (`mekar/extract.py`), which keeps every wiring capacitor of Magic's netlist. This is exact for identical fingers; the junction areas and perimeters are shared out per net, so the merged device carries the same total junction capacitance.

The groups were split into halves for the centred rows, which adds instances: the `ffe` bench on the schematic went from 2 min 10 s to 2 min 49 s at typical, with the same boost (25.88 dB) and tap spacing (498 ps).
