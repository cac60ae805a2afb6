# ffe_taps redraw: the load painted into its resistor cell

The first build of the load wrote an empty `ffe_taps_load`, and signoff found no cell with shapes. `draw_load` opened its own cell first and then created its resistor and transistor cells, and the procedure that draws a kit device leaves Magic editing the new device's cell, so everything after it was painted into the last resistor.

The device procedure now returns to the cell that was being edited when it was called. The load then built as planned.
