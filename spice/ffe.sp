* ffe: input buffer, two delay sections and the tap cells

.subckt ffe in_p in_n sum_p sum_n cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ vcm nbias pbias vdd vss

xbuf in_p in_n xm_p xm_n cal vcm nbias vdd vss ffe_buf
xsec1 xm_p xm_n x0_p x0_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay
xsec2 x0_p x0_n xp_p xp_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay
xtaps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd vss ffe_taps

* wires from the buffer and section outputs to the tap cells, about 100 um
cw_xm_p xm_p vss 10f
cw_xm_n xm_n vss 10f
cw_x0_p x0_p vss 10f
cw_x0_n x0_n vss 10f
cw_xp_p xp_p vss 10f
cw_xp_n xp_n vss 10f

* summing bus to the six slicers, about 200 um
cw_sum_p sum_p vss 20f
cw_sum_n sum_n vss 20f

.ends ffe
