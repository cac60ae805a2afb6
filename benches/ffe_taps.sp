* ffe_taps bench: tap weights over code, linear range, summing node

.include spice/bias.sp
.include spice/ffe_taps.sp
.csparam vdd_value={vdd}

* supplies
vdd vdd 0 {vdd}
vdd_taps vdd_t vdd 0

xbias vcm nbias pbias vdd 0 bias

* tap inputs, ideal, at the delay line's output CM
vin_cm in_cm 0 1.0
vsig_m sig_m 0 0
vsig_0 sig_0 0 0
vsig_p sig_p 0 0
em_p xm_p in_cm sig_m 0 0.5
em_n xm_n in_cm sig_m 0 -0.5
e0_p x0_p in_cm sig_0 0 0.5
e0_n x0_n in_cm sig_0 0 -0.5
ep_p xp_p in_cm sig_p 0 0.5
ep_n xp_n in_cm sig_p 0 -0.5

* tap input current probes, zero in DC
vprobe_m xm_p xm_pi 0

* codes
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
vc05 c05 0 0
vc0n c0_neg 0 0
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 0
vcp4 cp4 0 0
vcp5 cp5 0 0
vcpn cp_neg 0 0

xdut xm_pi xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd_t 0 ffe_taps

* both amplifiers at offset code 0, each with its three slicers' inputs
xamp_e sum_n sum_p se_n se_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
xamp_o sum_n sum_p so_n so_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
cse_p se_p 0 23f
cse_n se_n 0 23f
cso_p so_p 0 23f
cso_n so_n 0 23f
cw_bus_p sum_p 0 20f
cw_bus_n sum_n 0 20f

* hold switches: for each tap's own large-signal curve the summing nodes
* are tied to 0.85 V, so the curve is the tap's and not the summing load's
shold_p sum_p held_p hold 0 hold_switch
shold_n sum_n held_n hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
vhold hold 0 0
vheld_p held_p 0 0.85
vheld_n held_n 0 0.85

* operating-point hints, so each code's operating point converges
* without gmin stepping
.nodeset v(sum_p)=0.85 v(sum_n)=0.85 v(xdut.pg)=0.33 v(xdut.o1)=0.7 v(xdut.od)=0.7
.nodeset v(xdut.ct)=0.22 v(xdut.vamp)=0.44 v(xdut.cms)=0.85 v(xdut.ref)=0.85 v(xdut.line)=0.38
.nodeset v(xdut.ref2)=0.85 v(xdut.ko)=1.1 v(xdut.n3)=0

* sparse solver, as in the ffe bench
.option klu

.control
set noaskquit

op
let taps_ma = -i(vdd_taps) * 1e3
echo current_ma = $&taps_ma

* weight of every tap at every code and sign
* One tap at a time, the others at code 0. The weight is the summing
* node's small-signal response at 1 MHz to that tap's input. The CM is
* taken at every ninth code.
setplot const
let weight = vector(384) * 0
let cmv = vector(48) * 0
let cmindex = 0
let tap = 0
while tap < 3
  let sgn = 0
  while sgn < 2
    let code = 0
    while code < 64
      setplot const
      let cm = (tap = 0) * code
      let c0 = (tap = 1) * code
      let cp = (tap = 2) * code
      let nm = (tap = 0) * sgn * vdd_value
      let n0 = (tap = 1) * sgn * vdd_value
      let np = (tap = 2) * sgn * vdd_value
      let b0 = (floor(cm / 1) % 2) * vdd_value
      let b1 = (floor(cm / 2) % 2) * vdd_value
      let b2 = (floor(cm / 4) % 2) * vdd_value
      let b3 = (floor(cm / 8) % 2) * vdd_value
      let b4 = (floor(cm / 16) % 2) * vdd_value
      let b5 = (floor(cm / 32) % 2) * vdd_value
      alter vcm0 dc = $&b0
      alter vcm1 dc = $&b1
      alter vcm2 dc = $&b2
      alter vcm3 dc = $&b3
      alter vcm4 dc = $&b4
      alter vcm5 dc = $&b5
      alter vcmn dc = $&nm
      let b0 = (floor(c0 / 1) % 2) * vdd_value
      let b1 = (floor(c0 / 2) % 2) * vdd_value
      let b2 = (floor(c0 / 4) % 2) * vdd_value
      let b3 = (floor(c0 / 8) % 2) * vdd_value
      let b4 = (floor(c0 / 16) % 2) * vdd_value
      let b5 = (floor(c0 / 32) % 2) * vdd_value
      alter vc00 dc = $&b0
      alter vc01 dc = $&b1
      alter vc02 dc = $&b2
      alter vc03 dc = $&b3
      alter vc04 dc = $&b4
      alter vc05 dc = $&b5
      alter vc0n dc = $&n0
      let b0 = (floor(cp / 1) % 2) * vdd_value
      let b1 = (floor(cp / 2) % 2) * vdd_value
      let b2 = (floor(cp / 4) % 2) * vdd_value
      let b3 = (floor(cp / 8) % 2) * vdd_value
      let b4 = (floor(cp / 16) % 2) * vdd_value
      let b5 = (floor(cp / 32) % 2) * vdd_value
      alter vcp0 dc = $&b0
      alter vcp1 dc = $&b1
      alter vcp2 dc = $&b2
      alter vcp3 dc = $&b3
      alter vcp4 dc = $&b4
      alter vcp5 dc = $&b5
      alter vcpn dc = $&np
      if tap = 0
        alter vsig_m ac = 1
      end
      if tap = 1
        alter vsig_0 ac = 1
      end
      if tap = 2
        alter vsig_p ac = 1
      end
      ac lin 1 1e6 1e6
      let result = real(v(sum_p) - v(sum_n))
      set r_weight = "$&result"
      destroy
      alter vsig_m ac = 0
      alter vsig_0 ac = 0
      alter vsig_p ac = 0
      setplot const
      let index = tap * 128 + sgn * 64 + code
      let weight[$&index] = $r_weight
      if code % 9 = 0
        op
        let result = (v(sum_p) + v(sum_n)) / 2
        set r_cm = "$&result"
        destroy
        setplot const
        let cmv[$&cmindex] = $r_cm
        let cmindex = cmindex + 1
      end
      let code = code + 1
    end
    let sgn = sgn + 1
  end
  let tap = tap + 1
end

* monotonic: every code step moves the weight in the direction of the
* sign, by more than a tenth of the mean step
let step_min = 1e3
let step_max = -1e3
let tap = 0
while tap < 3
  let sgn = 0
  while sgn < 2
    let base = tap * 128 + sgn * 64
    let polarity = 1 - 2 * sgn
    let steps = polarity * (weight[base + 1, base + 63] - weight[base, base + 62])
    let lo = vecmin(steps)
    let hi = vecmax(steps)
    let step_min = (lo lt step_min) * lo + (lo ge step_min) * step_min
    let step_max = (hi gt step_max) * hi + (hi le step_max) * step_max
    let sgn = sgn + 1
  end
  let tap = tap + 1
end
let lsb_mean = (weight[63] + weight[191] + weight[319]) / (3 * 63)
let monotonic = step_min gt 0.1 * lsb_mean
let result = step_min / lsb_mean
echo step_min_lsb = $&result
let result = step_max / lsb_mean
echo step_max_lsb = $&result
echo monotonic = $&monotonic
let result = weight[63]
echo pre_gain_full = $&result
let result = weight[191]
echo main_gain_full = $&result
let result = weight[319]
echo post_gain_full = $&result
let result = weight[127]
echo pre_gain_full_neg = $&result
let result = weight[255]
echo main_gain_full_neg = $&result
let result = weight[383]
echo post_gain_full_neg = $&result
let result = weight[319] / weight[191]
echo post_over_main = $&result
let result = vecmin(cmv)
echo sum_cm_min_v = $&result
let result = vecmax(cmv)
echo sum_cm_max_v = $&result

* all three taps at +63, then all at -63
let ones = vdd_value
alter vcm0 dc = $&ones
alter vcm1 dc = $&ones
alter vcm2 dc = $&ones
alter vcm3 dc = $&ones
alter vcm4 dc = $&ones
alter vcm5 dc = $&ones
alter vc00 dc = $&ones
alter vc01 dc = $&ones
alter vc02 dc = $&ones
alter vc03 dc = $&ones
alter vc04 dc = $&ones
alter vc05 dc = $&ones
alter vcp0 dc = $&ones
alter vcp1 dc = $&ones
alter vcp2 dc = $&ones
alter vcp3 dc = $&ones
alter vcp4 dc = $&ones
alter vcp5 dc = $&ones
alter vcmn dc = 0
alter vc0n dc = 0
alter vcpn dc = 0
op
let result = (v(sum_p) + v(sum_n)) / 2
echo sum_cm_all_full_v = $&result
let result = -i(vdd_taps) * 1e3
echo current_all_full_ma = $&result
destroy
alter vcmn dc = $&ones
alter vc0n dc = $&ones
alter vcpn dc = $&ones
op
let result = (v(sum_p) + v(sum_n)) / 2
echo sum_cm_all_full_neg_v = $&result
destroy

* main tap alone at +63: bandwidth, input capacitance, summing-node range
alter vcm0 dc = 0
alter vcm1 dc = 0
alter vcm2 dc = 0
alter vcm3 dc = 0
alter vcm4 dc = 0
alter vcm5 dc = 0
alter vcp0 dc = 0
alter vcp1 dc = 0
alter vcp2 dc = 0
alter vcp3 dc = 0
alter vcp4 dc = 0
alter vcp5 dc = 0
alter vcmn dc = 0
alter vc0n dc = 0
alter vcpn dc = 0
alter vsig_0 ac = 1
ac dec 40 10e6 20e9
let gain = vm(sum_p, sum_n)
let gain_dc = gain[0]
meas ac bw when gain=0.7071*gain_dc fall=1
let result = bw / 1e9
echo bw_ghz = $&result
destroy
alter vsig_0 ac = 0
alter vsig_m ac = 1
ac lin 1 1e9 1e9
let result = imag(i(vprobe_m)) / (2 * pi * 1e9) / 0.5 * 1e15
echo tap_cin_ff = $&result
destroy
alter vsig_m ac = 0

* summing node range: main at +63, output amplitude at 1 dB compression
dc vsig_0 -0.3 0.3 0.005
let vo = v(sum_p) - v(sum_n)
let vi = v(x0_p) - v(x0_n)
let slope = deriv(vo)
let g0 = slope[60]
let excess = abs(vo) - 0.891 * abs(g0 * vi)
meas dc vneg find vo when excess=0 cross=1
meas dc vpos find vo when excess=0 cross=last
let result = 1e3 * (abs(vneg) lt abs(vpos)) * 2 * abs(vneg) + 1e3 * (abs(vneg) ge abs(vpos)) * 2 * abs(vpos)
echo sum_p1db_out_mvpp = $&result
destroy

* each tap's own 1 dB compression at codes 8, 16 and 63, summing nodes held
alter vhold dc = 1
setplot const
let p1 = vector(9) * 0
let tap = 0
while tap < 3
  let k = 0
  while k < 3
    setplot const
    let code = 8 * (k = 0) + 16 * (k = 1) + 63 * (k = 2)
    let cm = (tap = 0) * code
    let c0 = (tap = 1) * code
    let cp = (tap = 2) * code
    let b0 = (floor(cm / 1) % 2) * vdd_value
    let b1 = (floor(cm / 2) % 2) * vdd_value
    let b2 = (floor(cm / 4) % 2) * vdd_value
    let b3 = (floor(cm / 8) % 2) * vdd_value
    let b4 = (floor(cm / 16) % 2) * vdd_value
    let b5 = (floor(cm / 32) % 2) * vdd_value
    alter vcm0 dc = $&b0
    alter vcm1 dc = $&b1
    alter vcm2 dc = $&b2
    alter vcm3 dc = $&b3
    alter vcm4 dc = $&b4
    alter vcm5 dc = $&b5
    let b0 = (floor(c0 / 1) % 2) * vdd_value
    let b1 = (floor(c0 / 2) % 2) * vdd_value
    let b2 = (floor(c0 / 4) % 2) * vdd_value
    let b3 = (floor(c0 / 8) % 2) * vdd_value
    let b4 = (floor(c0 / 16) % 2) * vdd_value
    let b5 = (floor(c0 / 32) % 2) * vdd_value
    alter vc00 dc = $&b0
    alter vc01 dc = $&b1
    alter vc02 dc = $&b2
    alter vc03 dc = $&b3
    alter vc04 dc = $&b4
    alter vc05 dc = $&b5
    let b0 = (floor(cp / 1) % 2) * vdd_value
    let b1 = (floor(cp / 2) % 2) * vdd_value
    let b2 = (floor(cp / 4) % 2) * vdd_value
    let b3 = (floor(cp / 8) % 2) * vdd_value
    let b4 = (floor(cp / 16) % 2) * vdd_value
    let b5 = (floor(cp / 32) % 2) * vdd_value
    alter vcp0 dc = $&b0
    alter vcp1 dc = $&b1
    alter vcp2 dc = $&b2
    alter vcp3 dc = $&b3
    alter vcp4 dc = $&b4
    alter vcp5 dc = $&b5
    if tap = 0
      dc vsig_m -0.4 0.4 0.005
      let vi = v(xm_p) - v(xm_n)
    end
    if tap = 1
      dc vsig_0 -0.4 0.4 0.005
      let vi = v(x0_p) - v(x0_n)
    end
    if tap = 2
      dc vsig_p -0.4 0.4 0.005
      let vi = v(xp_p) - v(xp_n)
    end
    let io = i(vheld_p) - i(vheld_n)
    let slope = deriv(io)
    let g0 = slope[80]
    let excess = abs(io) - 0.891 * abs(g0 * vi)
    meas dc vneg find vi when excess=0 cross=1
    meas dc vpos find vi when excess=0 cross=last
    let result = 1e3 * (abs(vneg) lt abs(vpos)) * 2 * abs(vneg) + 1e3 * (abs(vneg) ge abs(vpos)) * 2 * abs(vpos)
    set r_p1 = "$&result"
    destroy
    setplot const
    let index = tap * 3 + k
    let p1[$&index] = $r_p1
    let k = k + 1
  end
  let tap = tap + 1
end
let result = p1[0]
echo p1db_pre_code8_mv = $&result
let result = p1[1]
echo p1db_pre_code16_mv = $&result
let result = p1[2]
echo p1db_pre_code63_mv = $&result
let result = p1[3]
echo p1db_main_code8_mv = $&result
let result = p1[4]
echo p1db_main_code16_mv = $&result
let result = p1[5]
echo p1db_main_code63_mv = $&result
let result = p1[6]
echo p1db_post_code8_mv = $&result
let result = p1[7]
echo p1db_post_code16_mv = $&result
let result = p1[8]
echo p1db_post_code63_mv = $&result
.endc

.end
