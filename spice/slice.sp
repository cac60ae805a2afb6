* MEKAR receive slice, top level of leaf cells

.subckt mekar_slice
+ pad_p pad_n ck_p ck_n rst cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ t_ehp0 t_ehp1 t_ehp2 t_ehp3 t_ehp4 t_ehp5 t_ehp6 t_ehp7
+ t_ehn0 t_ehn1 t_ehn2 t_ehn3 t_ehn4 t_ehn5 t_ehn6 t_ehn7
+ t_ee0 t_ee1 t_ee2 t_ee3 t_ee4 t_ee5 t_ee6 t_ee7
+ t_ohp0 t_ohp1 t_ohp2 t_ohp3 t_ohp4 t_ohp5 t_ohp6 t_ohp7
+ t_ohn0 t_ohn1 t_ohn2 t_ohn3 t_ohn4 t_ohn5 t_ohn6 t_ohn7
+ t_oe0 t_oe1 t_oe2 t_oe3 t_oe4 t_oe5 t_oe6 t_oe7
+ amp_e0 amp_e1 amp_e2 amp_e3 amp_e4 amp_e_neg amp_o0 amp_o1 amp_o2 amp_o3 amp_o4 amp_o_neg
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd vss

* supply meters
* Each kind of block takes vdd through its own 0 V source, so a transient can read the current of every block.
vi_bias vdd vdd_bias 0
vi_term vdd vdd_term 0
vi_ffe vdd vdd_ffe 0
vi_clk vdd vdd_clk 0
vi_amp vdd vdd_amp 0
vi_slicer vdd vdd_slicer 0
vi_select vdd vdd_select 0
vi_demux vdd vdd_demux 0

* bias and input
xbias vcm nbias pbias vdd_bias vss bias
xterm pad_p pad_n vcm vdd_term vss rx_term
xffe pad_p pad_n sum_p sum_n cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ vcm nbias pbias vdd_ffe vss ffe

* clocks
xclk ck_p ck_n clk clkb vcm vdd_clk vss clk_buf

* amplifiers, one per phase
* Each amplifier is wired crossed at both ports, which keeps the signal's sign and reverses its offset DAC's.
* A positive code raises out_p - out_n of slicer_amp, while the logic takes a positive code to lower the
* slicer input, as a higher threshold does.
xamp_e sum_n sum_p se_n se_p amp_e0 amp_e1 amp_e2 amp_e3 amp_e4 amp_e_neg nbias pbias vdd_amp vss slicer_amp
xamp_o sum_n sum_p so_n so_p amp_o0 amp_o1 amp_o2 amp_o3 amp_o4 amp_o_neg nbias pbias vdd_amp vss slicer_amp

* wires from each amplifier to its three slicers, about 50 um
cw_se_p se_p vss 5f
cw_se_n se_n vss 5f
cw_so_p so_p vss 5f
cw_so_n so_n vss 5f

* slicers: data at +h1 and -h1, error at the data level
xs_ehp se_p se_n clk q_ehp qb_ehp t_ehp0 t_ehp1 t_ehp2 t_ehp3 t_ehp4 t_ehp5 t_ehp6 t_ehp7 nbias vdd_slicer vss slicer
xs_ehn se_p se_n clk q_ehn qb_ehn t_ehn0 t_ehn1 t_ehn2 t_ehn3 t_ehn4 t_ehn5 t_ehn6 t_ehn7 nbias vdd_slicer vss slicer
xs_ee se_p se_n clk q_ee qb_ee t_ee0 t_ee1 t_ee2 t_ee3 t_ee4 t_ee5 t_ee6 t_ee7 nbias vdd_slicer vss slicer
xs_ohp so_p so_n clkb q_ohp qb_ohp t_ohp0 t_ohp1 t_ohp2 t_ohp3 t_ohp4 t_ohp5 t_ohp6 t_ohp7 nbias vdd_slicer vss slicer
xs_ohn so_p so_n clkb q_ohn qb_ohn t_ohn0 t_ohn1 t_ohn2 t_ohn3 t_ohn4 t_ohn5 t_ohn6 t_ohn7 nbias vdd_slicer vss slicer
xs_oe so_p so_n clkb q_oe qb_oe t_oe0 t_oe1 t_oe2 t_oe3 t_oe4 t_oe5 t_oe6 t_oe7 nbias vdd_slicer vss slicer

* unrolled tap and demux
xsel q_ehp q_ehn q_ohp q_ohn clk clkb d_even d_odd vdd_select vss dfe_select
xdmx d_even d_odd q_ee q_oe clk clkb rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 clk_word vdd_demux vss demux
.ends mekar_slice
