* ffe_delay bench: input buffer and two delay sections against the spacing code

.include spice/bias.sp
.include spice/ffe_buf.sp
.include spice/ffe_delay.sp
.csparam vdd_value={vdd}

* supplies, one sense source per block
vdd vdd 0 {vdd}
vdd_buf vdd_b vdd 0
vdd_sec1 vdd_1 vdd 0
vdd_sec2 vdd_2 vdd 0

xbias vcm nbias pbias vdd 0 bias

* 100 ohm differential source at 0.85 V CM
vcm_src cm_src 0 0.85
vsig sig 0 dc 0 ac 1
esig_p src_p cm_src sig 0 0.5
esig_n src_n cm_src sig 0 -0.5
rs_p src_p pad_p 50
rs_n src_n pad_n 50

vcal cal 0 0

* spacing code, shared by both sections
vsp0 sp0 0 0
vsp1 sp1 0 0
vsp2 sp2 0 0
vsp3 sp3 0 0

xbuf pad_p pad_n b_p b_n cal vcm nbias vdd_b 0 ffe_buf
xsec1 b_p b_n d1_p d1_n sp0 sp1 sp2 sp3 nbias vdd_1 0 ffe_delay
xsec2 d1_p d1_n d2_p d2_n sp0 sp1 sp2 sp3 nbias vdd_2 0 ffe_delay

* tap inputs, estimated
ctap_m_p b_p 0 15f
ctap_m_n b_n 0 15f
ctap_0_p d1_p 0 15f
ctap_0_n d1_n 0 15f
ctap_1_p d2_p 0 15f
ctap_1_n d2_n 0 15f

.control
set noaskquit

* operating point
op
let buf_ma = -i(vdd_buf) * 1e3
let sec_ma = -(i(vdd_sec1) + i(vdd_sec2)) * 1e3
let total_ma = buf_ma + sec_ma
let cm_buf = (v(b_p) + v(b_n)) / 2
let cm_sec1 = (v(d1_p) + v(d1_n)) / 2
let cm_sec2 = (v(d2_p) + v(d2_n)) / 2
let cm_pad = (v(pad_p) + v(pad_n)) / 2
echo current_ma = $&total_ma
echo buf_current_ma = $&buf_ma
echo sections_current_ma = $&sec_ma
echo pad_cm_v = $&cm_pad
echo buf_out_cm_v = $&cm_buf
echo sec1_out_cm_v = $&cm_sec1
echo sec2_out_cm_v = $&cm_sec2

* large-signal gain
* Buffer at 700 mVppd on the pads, section 1 at 350 mVppd on its input,
* each against its gain for 20 mVppd, at code 0.
dc vsig -0.4 0.4 0.01
let vpad = v(pad_p) - v(pad_n)
let vb = v(b_p) - v(b_n)
let v1 = v(d1_p) - v(d1_n)
meas dc b_small_hi find vb when vpad=0.01
meas dc b_small_lo find vb when vpad=-0.01
meas dc b_large_hi find vb when vpad=0.35
meas dc b_large_lo find vb when vpad=-0.35
meas dc s_small_hi find v1 when vb=0.01
meas dc s_small_lo find v1 when vb=-0.01
meas dc s_large_hi find v1 when vb=0.175
meas dc s_large_lo find v1 when vb=-0.175
let result = 20 * log10(((b_large_hi - b_large_lo) / 0.7) / ((b_small_hi - b_small_lo) / 0.02))
echo buf_compression_db = $&result
let result = 20 * log10(((s_large_hi - s_large_lo) / 0.35) / ((s_small_hi - s_small_lo) / 0.02))
echo sec1_compression_db = $&result

setplot const
let delay1 = vector(16) * 0
let delay2 = vector(16) * 0
let gain1 = vector(16) * 0
let gain2 = vector(16) * 0
let loss1 = vector(16) * 0
let loss2 = vector(16) * 0
let bufgain = vector(16) * 0
let bufboost = vector(16) * 0

* code loop
* A section's delay is its group delay at 500 MHz (the Nyquist frequency
* at 2 Gb/s), taken from the phase step between 490 and 510 MHz. A step
* delay would depend on the edge that reaches each section.
let code = 0
while code < 16
  setplot const
  let bit0 = (code % 2) * vdd_value
  let bit1 = (floor(code / 2) % 2) * vdd_value
  let bit2 = (floor(code / 4) % 2) * vdd_value
  let bit3 = (floor(code / 8) % 2) * vdd_value
  alter vsp0 dc = $&bit0
  alter vsp1 dc = $&bit1
  alter vsp2 dc = $&bit2
  alter vsp3 dc = $&bit3

  ac lin 3 490e6 510e6
  let h0 = v(b_p) - v(b_n)
  let h1 = v(d1_p) - v(d1_n)
  let h2 = v(d2_p) - v(d2_n)
  let turn1 = (h1[2] / h0[2]) / (h1[0] / h0[0])
  let turn2 = (h2[2] / h1[2]) / (h2[0] / h1[0])
  let result = -cph(turn1) / (2 * pi * 20e6) * 1e12
  set r_delay1 = "$&result"
  let result = -cph(turn2) / (2 * pi * 20e6) * 1e12
  set r_delay2 = "$&result"

  ac lin 1 1e6 1e6
  let result = mag((v(b_p) - v(b_n)) / (v(pad_p) - v(pad_n)))
  set r_bufgain = "$&result"
  let result = mag((v(d1_p) - v(d1_n)) / (v(b_p) - v(b_n)))
  set r_sec1 = "$&result"
  let result = mag((v(d2_p) - v(d2_n)) / (v(d1_p) - v(d1_n)))
  set r_sec2 = "$&result"

  ac lin 1 1e9 1e9
  let result = 20 * log10(mag((v(b_p) - v(b_n)) / (v(pad_p) - v(pad_n))) / $r_bufgain)
  set r_bufboost = "$&result"
  let result = 20 * log10($r_sec1)
  set r_gain1 = "$&result"
  let result = 20 * log10($r_sec2)
  set r_gain2 = "$&result"
  let result = 20 * log10($r_sec1 / mag((v(d1_p) - v(d1_n)) / (v(b_p) - v(b_n))))
  set r_loss1 = "$&result"
  let result = 20 * log10($r_sec2 / mag((v(d2_p) - v(d2_n)) / (v(d1_p) - v(d1_n))))
  set r_loss2 = "$&result"

  setplot const
  let delay1[code] = $r_delay1
  let delay2[code] = $r_delay2
  let bufgain[code] = $r_bufgain
  let bufboost[code] = $r_bufboost
  let gain1[code] = $r_gain1
  let gain2[code] = $r_gain2
  let loss1[code] = $r_loss1
  let loss2[code] = $r_loss2
  destroy all
  let code = code + 1
end

* code table
setplot const
echo spacing code table: code, delay1 ps, delay2 ps, loss1 dB, loss2 dB
let code = 0
while code < 16
  let a = delay1[code]
  let b = delay2[code]
  let c = loss1[code]
  let d = loss2[code]
  echo code $&code: $&a $&b $&c $&d
  let code = code + 1
end

* code nearest 500 ps, by the mean of the two sections
let spacing = (delay1 + delay2) / 2
let miss = abs(spacing - 500)
let best = 0
let code = 1
while code < 16
  if miss[code] < miss[best]
    let best = code
  end
  let code = code + 1
end

let out = spacing[best]
echo spacing_code = $&best
echo spacing_ps = $&out
let out = delay1[best]
echo delay1_ps = $&out
let out = delay2[best]
echo delay2_ps = $&out
let out = gain1[best]
echo gain1_db = $&out
let out = loss1[best]
echo loss1_db = $&out
let out = gain2[best]
echo gain2_db = $&out
let out = loss2[best]
echo loss2_db = $&out
let out = bufgain[best]
echo buf_dc_gain = $&out
let out = bufboost[best]
echo buf_boost_db = $&out

let out = delay1[0]
echo delay1_ps_code0 = $&out
let out = delay2[0]
echo delay2_ps_code0 = $&out
let out = gain1[0]
echo gain1_db_code0 = $&out
let out = loss1[0]
echo loss1_db_code0 = $&out
let out = gain2[0]
echo gain2_db_code0 = $&out
let out = loss2[0]
echo loss2_db_code0 = $&out
let out = delay1[15]
echo delay1_ps_code15 = $&out
let out = delay2[15]
echo delay2_ps_code15 = $&out
let out = gain1[15]
echo gain1_db_code15 = $&out
let out = loss1[15]
echo loss1_db_code15 = $&out
let out = gain2[15]
echo gain2_db_code15 = $&out
let out = loss2[15]
echo loss2_db_code15 = $&out

* calibration switch closed
* With 200 mV across the pads both pair gates must sit at vcm.
alter vcal dc = $&vdd_value
alter vsig dc = 0.2
op
let result = (v(xbuf.g_p) - v(xbuf.g_n)) * 1e3
echo cal_gate_diff_mv = $&result
let result = (v(b_p) - v(b_n)) * 1e3
echo cal_out_diff_mv = $&result
alter vsig dc = 0
ac lin 1 1e9 1e9
let result = 20 * log10(mag((v(b_p) - v(b_n)) / (v(pad_p) - v(pad_n))))
echo cal_feedthrough_db = $&result

let step = delay1[1] - delay1[0]
let code = 2
while code < 16
  let here = delay1[code] - delay1[code - 1]
  if here > step
    let step = here
  end
  let code = code + 1
end
echo max_code_step_ps = $&step
.endc

.end
