# Logic: setup at the slow corner

The first run of the stock flow at 4 ns (slow and fast corners, 5 % derate) routed the logic cleanly but ended with a worst setup slack of -1.03 ns at slow and 167 failing endpoints, with hold met (+0.07 ns at fast). Timing repair after the clock tree had already spent 150 s and 310 buffers on it. The worst paths were whole sums in one word: the PRBS checker's sixteen predictions, their population count and the error sum, the calibration's midpoint, its next bounds and the end-of-search test, the LMS votes into 13-bit sums, and the error thresholds (trim plus level plus h1 step, saturated) that went straight to the pins and into the host's read multiplexer. At slow (1.08 V, 125 C) one such word took 4.5 to 5.5 ns.

A second cause was the port budgets. Output delays counted from the clock at the `clk_word` pin charged the outputs with the whole tree latency (about 0.8 ns at slow), while the host's and the slice's registers sit on their own branches. The SDC now counts the host port and code outputs from the mean clock arrival at the registers once the tree is built, and leaves `dout` and `eout` on the pin's falling edge, because the demux launches them from the same clock at the pin.

The fix was a register in each of those paths (`doc/logic.md`, Timing). The thresholds, `cal_short` and `status` leave through one output register, so the bench's check that a data threshold pair sits on a rail whenever `cal_short` is asserted still holds word by word. With only the thresholds registered it failed on the first word of every calibration. `latency_words` went from 3 to 6, because a threshold now reaches its pin up to three words after the loop state that sets it. On the placed design with ideal clocks the worst slack went from -1.17 ns to +0.06 ns, and the flow bench on commit f5f6201 ended at +0.133 ns of setup slack at slow and +0.067 ns of hold slack at fast (`doc/flow.md`). The logic bench still passes all eight cases, with trained codes within about one step of those before.

Asking ABC for half the period (2 ns against the typical library) gave the same netlist and was dropped.

The lane bench on the pipelined logic's codes (by hand, tap cells extracted, `doc/runs/lane_pipelined.txt`) carried PRBS7 with no error in 152 bits at every corner, with inner eyes of 119.0, 94.0 and 112.5 mV at typical, slow and fast (116.9, 99.1 and 110.7 mV before) and the model's eye within 7.6, 8.3 and 17.9 % of the transistors' (5.2, 12.9 and 16.7 % before).
