* ffe_sweeps bench: section gains and losses, bandwidth, r, summing CM, weight and range over code, full-scale currents
.include spice/ffe.sp
.csparam vdd_value={vdd}

* supplies, one sense source per block
vdd vdd 0 {vdd}
vdd_ffe vdd_f vdd 0
vdd_bias vdd_b vdd 0

xbias vcm nbias pbias vdd_b 0 bias

* 100 ohm differential source at vcm, into the pad termination
vsig sig 0 dc 0 ac 1
esig_p src_p vcm sig 0 0.5
esig_n src_n vcm sig 0 -0.5
rs_p src_p pad_p 50
rs_n src_n pad_n 50
xterm pad_p pad_n vcm vdd 0 rx_term

vcal cal 0 0

* spacing code, both sections
vsp0 sp0 0 0
vsp1 sp1 0 0
vsp2 sp2 0 0
vsp3 sp3 0 0

* tap codes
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

xffe pad_p pad_n sum_p sum_n cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ vcm nbias pbias vdd_f 0 ffe

* both amplifiers at offset code 0, each with its three slicers' inputs
xamp_e sum_n sum_p se_n se_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
xamp_o sum_n sum_p so_n so_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
cse_p se_p 0 23f
cse_n se_n 0 23f
cso_p so_p 0 23f
cso_n so_n 0 23f

* a second tap block for each tap's own large-signal curve
* Its inputs come from ideal sources at the CM of the buffer and section
* outputs, and its summing nodes are held at 0.85 V, so the curve is the
* tap's alone; the delay line itself saturates near 380 mVppd, below the
* taps' compression point.
vdd_alone vdd_a vdd 0
vcm_am am_cm 0 1.0
vcm_a0 a0_cm 0 1.0
vcm_ap ap_cm 0 1.0
vsw_m swm 0 0
vsw_0 sw0 0 0
vsw_p swp 0 0
eam_p am_p am_cm swm 0 0.5
eam_n am_n am_cm swm 0 -0.5
ea0_p a0_p a0_cm sw0 0 0.5
ea0_n a0_n a0_cm sw0 0 -0.5
eap_p ap_p ap_cm swp 0 0.5
eap_n ap_n ap_cm swp 0 -0.5
xalone am_p am_n a0_p a0_n ap_p ap_n held_p held_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd_a 0 ffe_taps
vheld_p held_p 0 0.85
vheld_n held_n 0 0.85

* operating-point hints for the tap cells' common-mode loop
.nodeset v(sum_p)=0.85 v(sum_n)=0.85 v(xffe.xtaps.pg)=0.33 v(xffe.xtaps.o1)=0.7
.nodeset v(xffe.xtaps.od)=0.7 v(xffe.xtaps.ct)=0.22 v(xffe.xtaps.vamp)=0.44
.nodeset v(xffe.xtaps.cms)=0.85 v(xffe.xtaps.ref)=0.85 v(xffe.xtaps.line)=0.38
.nodeset v(xffe.xtaps.ref2)=0.85 v(xffe.xtaps.ko)=1.1 v(xffe.xtaps.n3)=0
.nodeset v(xalone.vamp)=0.44 v(xalone.ref)=0.85 v(xalone.line)=0.38

* Start the buffer and section outputs near their CM. Without this the
* first Newton step meets a singular rppd node in the delay cells, and
* every operating point falls back on gmin stepping at about 4 s each.
.nodeset v(xffe.xm_p)=1.0 v(xffe.xm_n)=1.0 v(xffe.x0_p)=1.0 v(xffe.x0_n)=1.0
.nodeset v(xffe.xp_p)=1.0 v(xffe.xp_n)=1.0

.control
set noaskquit

* tap settings, one case each
* 0 boost (main +63, post -63, pre 0), 1 main +63 alone, 2 post +63 alone,
* 3 all taps at 0, 4 all at +63, 5 all at -63
compose code_m values 0 0 0 0 63 63
compose code_0 values 63 63 0 0 63 63
compose code_p values 63 0 63 0 63 63
compose neg_0 values 0 0 0 0 0 1
compose neg_p values 1 0 0 0 0 1
compose neg_m values 0 0 0 0 0 1
let cm_min = 10
let cm_max = 0

let ncase = 0
while ncase < 6
  setplot const
  let codev = code_m[$&ncase]
  let b0 = (floor(codev / 1) % 2) * vdd_value
  let b1 = (floor(codev / 2) % 2) * vdd_value
  let b2 = (floor(codev / 4) % 2) * vdd_value
  let b3 = (floor(codev / 8) % 2) * vdd_value
  let b4 = (floor(codev / 16) % 2) * vdd_value
  let b5 = (floor(codev / 32) % 2) * vdd_value
  let bn = neg_m[$&ncase] * vdd_value
  alter vcm0 dc = $&b0
  alter vcm1 dc = $&b1
  alter vcm2 dc = $&b2
  alter vcm3 dc = $&b3
  alter vcm4 dc = $&b4
  alter vcm5 dc = $&b5
  alter vcmn dc = $&bn
  let codev = code_0[$&ncase]
  let b0 = (floor(codev / 1) % 2) * vdd_value
  let b1 = (floor(codev / 2) % 2) * vdd_value
  let b2 = (floor(codev / 4) % 2) * vdd_value
  let b3 = (floor(codev / 8) % 2) * vdd_value
  let b4 = (floor(codev / 16) % 2) * vdd_value
  let b5 = (floor(codev / 32) % 2) * vdd_value
  let bn = neg_0[$&ncase] * vdd_value
  alter vc00 dc = $&b0
  alter vc01 dc = $&b1
  alter vc02 dc = $&b2
  alter vc03 dc = $&b3
  alter vc04 dc = $&b4
  alter vc05 dc = $&b5
  alter vc0n dc = $&bn
  let codev = code_p[$&ncase]
  let b0 = (floor(codev / 1) % 2) * vdd_value
  let b1 = (floor(codev / 2) % 2) * vdd_value
  let b2 = (floor(codev / 4) % 2) * vdd_value
  let b3 = (floor(codev / 8) % 2) * vdd_value
  let b4 = (floor(codev / 16) % 2) * vdd_value
  let b5 = (floor(codev / 32) % 2) * vdd_value
  let bn = neg_p[$&ncase] * vdd_value
  alter vcp0 dc = $&b0
  alter vcp1 dc = $&b1
  alter vcp2 dc = $&b2
  alter vcp3 dc = $&b3
  alter vcp4 dc = $&b4
  alter vcp5 dc = $&b5
  alter vcpn dc = $&bn

  if ncase = 0
    * spacing code search
    * The spacing is section one's group delay at 500 MHz (the Nyquist
    * frequency at 2 Gb/s) from the pre tap's input to the main tap's
    * input, both loaded by the tap cells, taken from the phase step
    * between 490 and 510 MHz. The same code goes to both sections.
    setplot const
    let delay = vector(16) * 0
    let spc = 0
    while spc < 16
      setplot const
      let s0 = (floor(spc / 1) % 2) * vdd_value
      let s1 = (floor(spc / 2) % 2) * vdd_value
      let s2 = (floor(spc / 4) % 2) * vdd_value
      let s3 = (floor(spc / 8) % 2) * vdd_value
      alter vsp0 dc = $&s0
      alter vsp1 dc = $&s1
      alter vsp2 dc = $&s2
      alter vsp3 dc = $&s3
      ac lin 3 490e6 510e6
      let hm = v(xffe.xm_p) - v(xffe.xm_n)
      let h0 = v(xffe.x0_p) - v(xffe.x0_n)
      let turn = (h0[2] / hm[2]) / (h0[0] / hm[0])
      let result = -cph(turn) / (2 * pi * 20e6) * 1e12
      set r_delay = "$&result"
      destroy
      setplot const
      let delay[$&spc] = $r_delay
      let spc = spc + 1
    end
    let miss = abs(delay - 500)
    let best = 0
    let spc = 1
    while spc < 16
      if miss[$&spc] lt miss[$&best]
        let best = spc
      end
      let spc = spc + 1
    end
    let s0 = (floor(best / 1) % 2) * vdd_value
    let s1 = (floor(best / 2) % 2) * vdd_value
    let s2 = (floor(best / 4) % 2) * vdd_value
    let s3 = (floor(best / 8) % 2) * vdd_value
    alter vsp0 dc = $&s0
    alter vsp1 dc = $&s1
    alter vsp2 dc = $&s2
    alter vsp3 dc = $&s3
    echo spacing_code = $&best
    let result = delay[0]
    echo spacing_code0_ps = $&result
    let result = delay[15]
    echo spacing_code15_ps = $&result

    * operating point at the boost setting
    * current_ma is the whole ffe level (buffer, both sections, taps).
    op
    let result = -i(vdd_ffe) * 1e3
    echo current_ma = $&result
    let result = -i(vdd_bias) * 1e3
    echo bias_current_ma = $&result
    let cmv = (v(sum_p) + v(sum_n)) / 2
    echo sum_cm_v = $&cmv
    set r_cm = "$&cmv"
    let cm_in = (v(xffe.xm_p) + v(xffe.xm_n)) / 2
    alter vcm_am dc = $&cm_in
    set r_in_m = "$&cm_in"
    let cm_in = (v(xffe.x0_p) + v(xffe.x0_n)) / 2
    alter vcm_a0 dc = $&cm_in
    set r_in_0 = "$&cm_in"
    let cm_in = (v(xffe.xp_p) + v(xffe.xp_n)) / 2
    alter vcm_ap dc = $&cm_in
    set r_in_p = "$&cm_in"
    destroy
    setplot const
    let cm_min = $r_cm
    let cm_max = $r_cm

    * each section's gain and loss
    * Gains are DC (1 MHz) and losses are the drop from DC to 1 GHz, in dB.
    ac dec 10 1e6 1e9
    let hpad = v(pad_p) - v(pad_n)
    let hm = v(xffe.xm_p) - v(xffe.xm_n)
    let h0 = v(xffe.x0_p) - v(xffe.x0_n)
    let hp = v(xffe.xp_p) - v(xffe.xp_n)
    let gbuf = db(hm / hpad)
    let gsec1 = db(h0 / hm)
    let gsec2 = db(hp / h0)
    meas ac buf_dc find gbuf at=1e6
    meas ac buf_1g find gbuf at=1e9
    meas ac sec1_dc find gsec1 at=1e6
    meas ac sec1_1g find gsec1 at=1e9
    meas ac sec2_dc find gsec2 at=1e6
    meas ac sec2_1g find gsec2 at=1e9
    echo gain1_db = $&sec1_dc
    let result = sec1_dc - sec1_1g
    echo loss1_db = $&result
    echo gain2_db = $&sec2_dc
    let result = sec2_dc - sec2_1g
    echo loss2_db = $&result
    echo buf_gain_db = $&buf_dc
    let result = buf_1g - buf_dc
    echo buf_boost_db = $&result
    destroy
  end

  if ncase = 1
    * main tap alone at +63
    * bw_ghz is the -3 dB frequency of the main tap path, from the main
    * tap's input to the summing node, relative to its own DC gain.
    ac dec 40 1e6 20e9
    let hpad = v(pad_p) - v(pad_n)
    let h0 = v(xffe.x0_p) - v(xffe.x0_n)
    let hs = v(sum_p) - v(sum_n)
    let hmain = mag(hs / h0)
    let hmain_dc = hmain[0]
    meas ac bw when hmain=0.7071*hmain_dc fall=1
    let result = bw / 1e9
    echo bw_ghz = $&result
    echo main_gain_full = $&hmain_dc
    let hpath = mag(hs / hpad)
    meas ac pad_sum_1g find hpath at=1e9
    let result = db(pad_sum_1g)
    echo pad_to_sum_1g_db = $&result
    let result = mag(hs[0])
    set r_main = "$&result"
    destroy
  end

  if ncase = 2
    * post tap alone at +63
    * r is the post tap's DC response at the summing node over the main
    * tap's, both driven from the pads, which is g x post full scale over
    * main full scale.
    ac lin 1 1e6 1e6
    let result = mag(v(sum_p) - v(sum_n)) / $r_main
    echo r = $&result
    destroy
  end

  if ncase ge 3
    if ncase le 5
      op
      let cmv = (v(sum_p) + v(sum_n)) / 2
      set r_cm = "$&cmv"
      destroy
      setplot const
      let cm_min = cm_min * (cm_min le $r_cm) + $r_cm * (cm_min gt $r_cm)
      let cm_max = cm_max * (cm_max ge $r_cm) + $r_cm * (cm_max lt $r_cm)
    end
  end

  let ncase = ncase + 1
end

* weight over code
* One tap at a time at positive sign, the others at 0. The weight is the
* summing node's response at 1 MHz over the tap's own input, driven from
* the pads. The legs are binary, so the codes on each side of every carry
* are enough for the monotonic check.
compose steps values 0 1 2 3 4 7 8 15 16 31 32 63
setplot const
let weight = vector(192) * 0
let tap = 0
while tap < 3
  let k = 0
  while k < 12
    let code = steps[$&k]
    setplot const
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
    alter vcmn dc = 0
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
    alter vc0n dc = 0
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
    alter vcpn dc = 0
    ac lin 1 1e6 1e6
    let hs = v(sum_p) - v(sum_n)
    let hi = v(xffe.xm_p) - v(xffe.xm_n)
    if tap = 1
      let hi = v(xffe.x0_p) - v(xffe.x0_n)
    end
    if tap = 2
      let hi = v(xffe.xp_p) - v(xffe.xp_n)
    end
    let result = real(hs / hi)
    set r_weight = "$&result"
    destroy
    setplot const
    let index = tap * 64 + code
    let weight[$&index] = $r_weight
    let k = k + 1
  end
  let tap = tap + 1
end

* monotonic
* Every carry must raise the weight by more than a tenth of the tap's
* mean step.
let step_min = vector(3) * 0
let tap = 0
while tap < 3
  let base = tap * 64
  let lsb = (weight[base + 63] - weight[base]) / 63
  let low = weight[base + 0] + 0 * steps
  let high = low
  let k = 1
  while k < 12
    let code = steps[$&k]
    let before = steps[$&k - 1]
    let high[$&k] = weight[base + code]
    let low[$&k] = weight[base + before]
    let k = k + 1
  end
  let result = vecmin(high[1, 11] - low[1, 11]) / lsb
  set r_step = "$&result"
  let step_min[$&tap] = $r_step
  let tap = tap + 1
end

* each tap at codes 1, 8, 16, 32 and 63
* The range is the tap's 1 dB compression point on the second tap block,
* found as the zero of |io| - 0.891 |g0 vi|, the smaller polarity, in
* mVppd. The summing CM and the held nodes' current are read at zero
* input. At code 63 the tap's input CM is then pulled to 0 V, and the held
* nodes lose exactly the tap's tail current, since the loops see the same
* held common mode in both runs.
compose codes values 1 8 16 32 63
let p1db = vector(15) * 0
let fullscale = vector(3) * 0
let tap = 0
while tap < 3
  let k = 0
  while k < 5
    setplot const
    let code = codes[$&k]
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
    alter vcmn dc = 0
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
    alter vc0n dc = 0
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
    alter vcpn dc = 0
    if tap = 0
      dc vsw_m -0.4 0.4 0.005
      let vi = v(am_p) - v(am_n)
    end
    if tap = 1
      dc vsw_0 -0.4 0.4 0.005
      let vi = v(a0_p) - v(a0_n)
    end
    if tap = 2
      dc vsw_p -0.4 0.4 0.005
      let vi = v(ap_p) - v(ap_n)
    end
    let io = i(vheld_p) - i(vheld_n)
    let slope = deriv(io)
    let g0 = slope[80]
    let excess = abs(io) - 0.891 * abs(g0 * vi)
    meas dc vneg find vi when excess=0 cross=1
    meas dc vpos find vi when excess=0 cross=last
    let result = 2e3 * (abs(vneg) lt abs(vpos)) * abs(vneg) + 2e3 * (abs(vneg) ge abs(vpos)) * abs(vpos)
    set r_p1 = "$&result"
    let both = v(sum_p) + v(sum_n)
    let result = both[80] / 2
    set r_cm = "$&result"
    let held = i(vheld_p) + i(vheld_n)
    let result = held[80]
    set r_on = "$&result"
    destroy
    setplot const
    let index = tap * 5 + k
    let p1db[$&index] = $r_p1
    let cm_min = cm_min * (cm_min le $r_cm) + $r_cm * (cm_min gt $r_cm)
    let cm_max = cm_max * (cm_max ge $r_cm) + $r_cm * (cm_max lt $r_cm)

    if k = 4
      if tap = 0
        alter vcm_am dc = 0
      end
      if tap = 1
        alter vcm_a0 dc = 0
      end
      if tap = 2
        alter vcm_ap dc = 0
      end
      op
      let result = (i(vheld_p) + i(vheld_n) - $r_on) * 1e6
      set r_full = "$&result"
      destroy
      setplot const
      let fullscale[$&tap] = $r_full
      alter vcm_am dc = $r_in_m
      alter vcm_a0 dc = $r_in_0
      alter vcm_ap dc = $r_in_p
    end
    let k = k + 1
  end
  let tap = tap + 1
end

echo sum_cm_min_v = $&cm_min
echo sum_cm_max_v = $&cm_max

* pre tap
let result = weight[1]
echo weight_pre_c1 = $&result
let result = weight[8]
echo weight_pre_c8 = $&result
let result = weight[16]
echo weight_pre_c16 = $&result
let result = weight[32]
echo weight_pre_c32 = $&result
let result = weight[63]
echo weight_pre_c63 = $&result
let result = p1db[0]
echo p1db_pre_c1_mv = $&result
let result = p1db[1]
echo p1db_pre_c8_mv = $&result
let result = p1db[2]
echo p1db_pre_c16_mv = $&result
let result = p1db[3]
echo p1db_pre_c32_mv = $&result
let result = p1db[4]
echo p1db_pre_c63_mv = $&result
let result = p1db[4]
echo p1db_pre_full_mv = $&result
let result = p1db[2]
echo p1db_pre_quarter_mv = $&result
let result = vecmin(20 * log10(p1db[0, 3] / p1db[4]))
echo p1db_pre_vs_full_db = $&result
let result = step_min[0]
echo weight_pre_step_min_lsb = $&result
let result = step_min[0] gt 0.1
echo weight_pre_monotonic = $&result
let result = fullscale[0]
echo tap_fullscale_pre_ua = $&result

* main tap
let result = weight[65]
echo weight_main_c1 = $&result
let result = weight[72]
echo weight_main_c8 = $&result
let result = weight[80]
echo weight_main_c16 = $&result
let result = weight[96]
echo weight_main_c32 = $&result
let result = weight[127]
echo weight_main_c63 = $&result
let result = p1db[5]
echo p1db_main_c1_mv = $&result
let result = p1db[6]
echo p1db_main_c8_mv = $&result
let result = p1db[7]
echo p1db_main_c16_mv = $&result
let result = p1db[8]
echo p1db_main_c32_mv = $&result
let result = p1db[9]
echo p1db_main_c63_mv = $&result
let result = p1db[9]
echo p1db_main_full_mv = $&result
let result = p1db[7]
echo p1db_main_quarter_mv = $&result
let result = vecmin(20 * log10(p1db[5, 8] / p1db[9]))
echo p1db_main_vs_full_db = $&result
let result = step_min[1]
echo weight_main_step_min_lsb = $&result
let result = step_min[1] gt 0.1
echo weight_main_monotonic = $&result
let result = fullscale[1]
echo tap_fullscale_main_ua = $&result

* post tap
let result = weight[129]
echo weight_post_c1 = $&result
let result = weight[136]
echo weight_post_c8 = $&result
let result = weight[144]
echo weight_post_c16 = $&result
let result = weight[160]
echo weight_post_c32 = $&result
let result = weight[191]
echo weight_post_c63 = $&result
let result = p1db[10]
echo p1db_post_c1_mv = $&result
let result = p1db[11]
echo p1db_post_c8_mv = $&result
let result = p1db[12]
echo p1db_post_c16_mv = $&result
let result = p1db[13]
echo p1db_post_c32_mv = $&result
let result = p1db[14]
echo p1db_post_c63_mv = $&result
let result = p1db[14]
echo p1db_post_full_mv = $&result
let result = p1db[12]
echo p1db_post_quarter_mv = $&result
let result = vecmin(20 * log10(p1db[10, 13] / p1db[14]))
echo p1db_post_vs_full_db = $&result
let result = step_min[2]
echo weight_post_step_min_lsb = $&result
let result = step_min[2] gt 0.1
echo weight_post_monotonic = $&result
let result = fullscale[2]
echo tap_fullscale_post_ua = $&result
.endc

.end
