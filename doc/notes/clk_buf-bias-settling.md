# Clock buffer: slow self-bias and early duty error

The first `clk_buf` coupled each leg through 255 fF into a self-biased inverter with 50 kohm of feedback. With a sine input it gave about 300 ps of insertion delay, and with a trapezoidal clock it printed 54 % and 48 % duty on clk and clkb at 8 ns. The trapezoid starts at its low level, so each coupling capacitor has to recharge by half the swing, and with a square input the inverter's average output moves little with its input offset. The loop then settles with about R C, near 13 ns, and the legs were still off balance when measured.

The feedback resistor is now 20 kohm and the coupling capacitor 200 fF, so the bias recovers in a few ns. The legs cross before the drivers, so three stages give clk in phase with ck_p, and a cross-coupled pair at the outputs holds clk and clkb complementary. The drivers' 1.8:1 ratio balances rise and fall. The bench measures from 16 ns on.
