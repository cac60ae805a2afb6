* MEKAR 1:4 demux of both phases, /4 divider and word clock

* inverter, minimum size
.subckt demux_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; light loads only
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice n for equal edges
.ends demux_inv

* inverter for the shift clocks
.subckt demux_clock a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; five flops
xmp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; twice n for equal edges
.ends demux_clock

* inverter for a strobe or the word clock
.subckt demux_buf a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; ten flops or the logic's clock pin
xmp y a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u  ; twice n for equal edges
.ends demux_buf

.subckt demux_nor2 a b y vdd vss
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; one flop input
xmn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; one flop input
xmp1 p1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; stack of two
xmp2 y b p1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; stack of two
.ends demux_nor2

* static master-slave flop, captures d on the rising edge of ck, ckb its complement
.subckt demux_dff d ck ckb q vdd vss

* master, open while ck is low
xmnm d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; pass gate into one node
xmpm d ck m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; pass gate into one node
xmi m mb vdd vss demux_inv
xmpmk1 pmk mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper
xmpmk2 m ckb pmk vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnmk2 m ck nmk vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnmk1 nmk mb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper

* slave, open while ck is high
xmns mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; pass gate into one node
xmps mb ckb s vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; pass gate into one node
xsi s q vdd vss demux_inv
xmpsk1 psk q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper
xmpsk2 s ck psk vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnsk2 s ckb nsk vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; keeper off while open
xmnsk1 nsk q vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak keeper
.ends demux_dff

.subckt demux d_even d_odd e_even e_odd clk clkb rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd vss

* divider, two-stage Johnson counter on clk, state 00 in reset
xq0_next q1 rst q0_next vdd vss demux_nor2
xq0 q0_next clk clkb q0 vdd vss demux_dff
xq0_inv q0 q0_b vdd vss demux_inv
xq1_next q0_b rst q1_next vdd vss demux_nor2
xq1 q1_next clk clkb q1 vdd vss demux_dff

* even load strobe, rises with q0
xle_b q0 load_even_b vdd vss demux_inv
xle load_even_b load_even vdd vss demux_inv

* odd load strobe, q0 retimed onto clkb half a clk period later
xqr q0 clkb clk q0_odd vdd vss demux_dff
xlo_b q0_odd load_odd_b vdd vss demux_buf
xlo load_odd_b load_odd vdd vss demux_buf

* word clock, falls as the outputs load
xwc1 q0_odd word_clock_1 vdd vss demux_inv
xwc2 word_clock_1 word_clock_2 vdd vss demux_inv
xwc3 word_clock_2 clk_word vdd vss demux_buf

* Shift clocks two gate delays late. The selection latches close a gate delay
* after their clock falls and their outputs hold a further 100 ps or more,
* so we sample late to give a slow slicer more setup time.
xshift_even_b clkb shift_even_b vdd vss demux_clock
xshift_even shift_even_b shift_even vdd vss demux_clock
xshift_odd_b clk shift_odd_b vdd vss demux_clock
xshift_odd shift_odd_b shift_odd vdd vss demux_clock

* even shift register, captures as clk falls
xse1 d_even shift_even shift_even_b even1 vdd vss demux_dff
xse2 even1 shift_even shift_even_b even2 vdd vss demux_dff
xse3 even2 shift_even shift_even_b even3 vdd vss demux_dff
xse4 even3 shift_even shift_even_b even4 vdd vss demux_dff
xsee e_even shift_even shift_even_b even_error vdd vss demux_dff

* odd shift register, captures as clk rises
xso1 d_odd shift_odd shift_odd_b odd1 vdd vss demux_dff
xso2 odd1 shift_odd shift_odd_b odd2 vdd vss demux_dff
xso3 odd2 shift_odd shift_odd_b odd3 vdd vss demux_dff
xso4 odd3 shift_odd shift_odd_b odd4 vdd vss demux_dff
xsoe e_odd shift_odd shift_odd_b odd_error vdd vss demux_dff

* even load as clk rises, half a clk period after the fourth even bit
xle0 even4 load_even load_even_b word0 vdd vss demux_dff
xle2 even3 load_even load_even_b word2 vdd vss demux_dff
xle4 even2 load_even load_even_b word4 vdd vss demux_dff
xle6 even1 load_even load_even_b word6 vdd vss demux_dff
xlee even_error load_even load_even_b word_error0 vdd vss demux_dff

* Output register, all ten bits on the odd strobe. Within a word dout0 is the
* earliest bit, and eout0 and eout1 are the error samples taken with dout6 and dout7.
xo0 word0 load_odd load_odd_b dout0 vdd vss demux_dff
xo1 odd4 load_odd load_odd_b dout1 vdd vss demux_dff
xo2 word2 load_odd load_odd_b dout2 vdd vss demux_dff
xo3 odd3 load_odd load_odd_b dout3 vdd vss demux_dff
xo4 word4 load_odd load_odd_b dout4 vdd vss demux_dff
xo5 odd2 load_odd load_odd_b dout5 vdd vss demux_dff
xo6 word6 load_odd load_odd_b dout6 vdd vss demux_dff
xo7 odd1 load_odd load_odd_b dout7 vdd vss demux_dff
xoe0 word_error0 load_odd load_odd_b eout0 vdd vss demux_dff
xoe1 odd_error load_odd load_odd_b eout1 vdd vss demux_dff

* wire loads
cw_clk clk vss 3f
cw_clkb clkb vss 3f
cw_shift_even shift_even vss 2f
cw_shift_even_b shift_even_b vss 2f
cw_shift_odd shift_odd vss 2f
cw_shift_odd_b shift_odd_b vss 2f
cw_load_even load_even vss 2f
cw_load_even_b load_even_b vss 2f
cw_load_odd load_odd vss 4f
cw_load_odd_b load_odd_b vss 4f
cw_clk_word clk_word vss 2f
.ends demux
