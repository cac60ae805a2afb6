* Behavioural dfe_select and demux with known delays, for the backend testbench's measurements

* Each phase: an ideal mux and track-and-hold, then an exact delay (a matched line)
.subckt dfe_select ehp ehn ohp ohn clk clkb d_even d_odd vdd vss even_delay=100p odd_delay=150p
bmux_even mux_even vss v = v(d_odd) > 0.6 ? v(ehp) : v(ehn)
shold_even mux_even held_even clk vss track
chold_even held_even vss 0.1p
esend_even send_even vss held_even vss 2
rsend_even send_even line_even 100
tline_even line_even vss far_even vss z0=100 td={even_delay}
rfar_even far_even vss 100
eout_even d_even vss far_even vss 1

bmux_odd mux_odd vss v = v(d_even) > 0.6 ? v(ohp) : v(ohn)
shold_odd mux_odd held_odd clkb vss track
chold_odd held_odd vss 0.1p
esend_odd send_odd vss held_odd vss 2
rsend_odd send_odd line_odd 100
tline_odd line_odd vss far_odd vss z0=100 td={odd_delay}
rfar_odd far_odd vss 100
eout_odd d_odd vss far_odd vss 1

* 100 uA from vdd
rsupply vdd vss 12k
.model track sw vt=0.6 vh=0 ron=50 roff=1e12
.ends dfe_select

* Divider, shift registers and output register as in the cell, with ideal flops.
* Each output's flop delay less the word clock inverter's is its delay after
* the falling edge of clk_word.
.subckt demux d_even d_odd e_even e_odd clk clkb rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd vss
abridge [d_even d_odd e_even e_odd clk clkb rst] [de do ee eo ck ckb rs] sense

* divider
arst_b rs rs_b inverter
aq1_b q1 q1_b inverter
aq0_next [q1_b rs_b] q0_next and
aq0 q0_next ck null null q0 q0_b flop
aq1_next [q0 rs_b] q1_next and
aq1 q1_next ck null null q1 q1_bx flop
aodd q0 ckb null null q0_odd q0_odd_b flop

* shift registers
ae1 de ckb null null e1 e1_b flop
ae2 e1 ckb null null e2 e2_b flop
ae3 e2 ckb null null e3 e3_b flop
ae4 e3 ckb null null e4 e4_b flop
aee ee ckb null null ex ex_b flop
ao1 do ck null null o1 o1_b flop
ao2 o1 ck null null o2 o2_b flop
ao3 o2 ck null null o3 o3_b flop
ao4 o3 ck null null o4 o4_b flop
aoe eo ck null null ox ox_b flop

* even load
aw0 e4 q0 null null w0 w0_b flop
aw2 e3 q0 null null w2 w2_b flop
aw4 e2 q0 null null w4 w4_b flop
aw6 e1 q0 null null w6 w6_b flop
awe ex q0 null null wx wx_b flop

* output register
ax0 w0 q0_odd null null x0 x0_b first
ax1 o4 q0_odd null null x1 x1_b output
ax2 w2 q0_odd null null x2 x2_b output
ax3 o3 q0_odd null null x3 x3_b output
ax4 w4 q0_odd null null x4 x4_b output
ax5 o2 q0_odd null null x5 x5_b output
ax6 w6 q0_odd null null x6 x6_b output
ax7 o1 q0_odd null null x7 x7_b output
axe0 wx q0_odd null null xe0 xe0_b output
axe1 ox q0_odd null null xe1 xe1_b last
aword q0_odd word word_clock

adrive [x0 x1 x2 x3 x4 x5 x6 x7 xe0 xe1 word]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word] drive

.model sense adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model word_clock d_inverter(rise_delay=10p fall_delay=10p)
.model output d_dff(clk_delay=50p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model first d_dff(clk_delay=90p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model last d_dff(clk_delay=25p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.ends demux
