# ffe_taps layout: the summing node's wiring

The schematic gave the summing node 10 fF of wire inside the tap cells. Drawn, each summing net reaches 756 drains: the input fingers of 63 units, both signs and three taps, spread along three rows about 200 um long. The first extraction put 440 fF of wiring on each summing net, 250 fF of it between sum_p and sum_n, which counts twice for a differential signal. The summing node's pole fell from 2.5 GHz to 0.59 GHz, and the `ffe` bench's boost at 1 GHz from 25.9 to 19.7 dB at typical.

Two attempts were recorded.

1. The summing straps were moved from 0.3 um apart to 1.4 um apart and narrowed from 0.5 to 0.4 um. The coupling fell to 170 fF. Most of it was not between the straps but between the drain drops: in each unit the two drops that cross the other net's strap ran side by side 0.5 um apart for 2 um.
2. The positive half's input fingers were swapped in place, and each finger takes its drain from the column that puts those two long drops 1.55 um apart. The coupling fell to 100 fF and each summing net holds about 300 fF of wiring. The `ffe` bench then gave 21.7, 12.8 and 25.8 dB of boost at typical, slow and fast, against 25.9, 16.8 and 29.7 dB on the schematic.

The trained lane makes up much of the loss: at slow its inner eye on the extracted tap cells is 99.1 mV against 111.7 mV on the schematic with the same logic, 11.3 % less, just over the 10 % target. The boost at full code is what the 1 dB target is about, and it stays about 4 dB short of the schematic. The remedy is in the floorplan, not the straps: gather each group's pair fingers, drawn as a few wide fingers, next to the summing load, and feed them from the mirror rows through their tails, which carry no differential signal. That takes the summing node from 756 drains on 600 um of strap to about 130 drains on well under 200 um.
