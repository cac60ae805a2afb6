* ffe_offset bench: summing-node offset with the calibration short, start and trained weights

.include spice/rx_term.sp
.include spice/bias.sp
.include spice/ffe_buf.sp
.include spice/ffe_delay.sp
.include spice/ffe_taps.sp
.include spice/ffe.sp
.csparam vdd_value={vdd}

* supplies and bias
vdd vdd 0 {vdd}
xbias vcm nbias pbias vdd 0 bias

* pads on their termination, as behind the AC-coupled channel
xterm pad_p pad_n vcm vdd 0 rx_term

* calibration short closed
vcal cal 0 {vdd}

* spacing code 8
vsp0 sp0 0 0
vsp1 sp1 0 0
vsp2 sp2 0 0
vsp3 sp3 0 {vdd}

* start weights: main 32, pre and post 0
vcm0 cm0 0 0
vcm1 cm1 0 0
vcm2 cm2 0 0
vcm3 cm3 0 0
vcm4 cm4 0 0
vcm5 cm5 0 0
vcmn cm_neg 0 0
vc00 c00 0 0
vc01 c01 0 0
vc02 c02 0 0
vc03 c03 0 0
vc04 c04 0 0
vc05 c05 0 {vdd}
vc0n c0_neg 0 0
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 0
vcp4 cp4 0 0
vcp5 cp5 0 0
vcpn cp_neg 0 0

xffe pad_p pad_n sum_p sum_n cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ vcm nbias pbias vdd 0 ffe

* six slicer inputs, estimated; the summing bus wire is in the ffe level
cslicer_p sum_p 0 60f
cslicer_n sum_n 0 60f

.control
set noaskquit

* start weights
op
let start_mv = (v(sum_p) - v(sum_n)) * 1e3
echo "offset_start_mv = $&start_mv"

* trained-like weights: main 63, post -21 (010101), pre -6 (000110)
alter vc00 dc = $&vdd_value
alter vc01 dc = $&vdd_value
alter vc02 dc = $&vdd_value
alter vc03 dc = $&vdd_value
alter vc04 dc = $&vdd_value
alter vcp0 dc = $&vdd_value
alter vcp2 dc = $&vdd_value
alter vcp4 dc = $&vdd_value
alter vcpn dc = $&vdd_value
alter vcm1 dc = $&vdd_value
alter vcm2 dc = $&vdd_value
alter vcmn dc = $&vdd_value
op
let trained_mv = (v(sum_p) - v(sum_n)) * 1e3
echo "offset_trained_mv = $&trained_mv"
.endc

.end
