MEKAR slicer_amp: gain, bandwidth with its slicers, linear range, offset DAC, common mode, noise, kickback and current
.include spice/bias.sp
.include spice/slicer.sp
.include spice/slicer_amp.sp
.csparam vdd_value={vdd}

* supplies
vvdd vdd 0 {vdd}
vamp vdd_amp vdd 0

xbias vcm nbias pbias vdd 0 bias

* differential source behind the summing load
* Its common mode follows the reference of the ffe_taps common-mode loop. vdc holds the DC input and the AC
* and noise source, vstep the step of the bandwidth run.
vsum_cm scm 0 {0.849 + 0.41 * (vdd - 1.2)}
vdc vin mid dc 0 ac 1
vstep mid 0 pulse(0 0 1.1n 1p 1p 10n 20n)
esrc_p src_p scm vin 0 0.5
esrc_n src_n scm vin 0 -0.5
rsum_p src_p sum_p 950 noisy=0
rsum_n src_n sum_n 950 noisy=0
csum_p sum_p 0 200f
csum_n sum_n 0 200f

* even amplifier, under test, and its slicers on clk
vprobe_p sum_p in_p 0
vprobe_n sum_n in_n 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
vaneg a_neg 0 0
xamp_e in_p in_n se_p se_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd_amp 0 slicer_amp
xs_ehp se_p se_n clk q_ehp qb_ehp 0 0 0 0 0 0 0 0 nbias vdd 0 slicer
xs_ehn se_p se_n clk q_ehn qb_ehn 0 0 0 0 0 0 0 0 nbias vdd 0 slicer
xs_ee se_p se_n clk q_ee qb_ee 0 0 0 0 0 0 0 0 nbias vdd 0 slicer

* odd amplifier and its slicers on clkb
xamp_o sum_p sum_n so_p so_n 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
xs_ohp so_p so_n clkb q_ohp qb_ohp 0 0 0 0 0 0 0 0 nbias vdd 0 slicer
xs_ohn so_p so_n clkb q_ohn qb_ohn 0 0 0 0 0 0 0 0 nbias vdd 0 slicer
xs_oe so_p so_n clkb q_oe qb_oe 0 0 0 0 0 0 0 0 nbias vdd 0 slicer

* 1 GHz clocks, 30 ps edges through 100 ohm
* Both are low at the operating point, so the AC and noise runs see every slicer in precharge. clk rises at
* 0.1 ns + k ns and clkb at 0.6 ns + k ns.
vclk ck 0 pulse(0 {vdd} 0.1n 30p 30p 470p 1n)
vclkb ckb 0 pulse(0 {vdd} 0.6n 30p 30p 470p 1n)
rclk ck clk 100
rclkb ckb clkb 100

* selection latch and demux inputs
cq_ehp q_ehp 0 3f
cq_ehn q_ehn 0 3f
cq_ee q_ee 0 3f
cq_ohp q_ohp 0 3f
cq_ohn q_ohn 0 3f
cq_oe q_oe 0 3f

.control
set noaskquit
setplot const
let supply = 0
let gain = 0
let zero = 0
let codes = vector(63) - 31
let outs = vector(63)
let cms = vector(63)
let step_in = 0.01
let base_in = 0.06
let kick_in = 0.01
let tstep = 1e-12
let found = 0

* gain, input capacitance and bandwidth at code 0, slicers in precharge, summing load shorted
alter rsum_p = 1m
alter rsum_n = 1m
ac dec 40 1e6 20e9
let response = (v(se_p) - v(se_n)) / (v(in_p) - v(in_n))
let const.gain = mag(response[0])
let flat = mag(response) / const.gain
meas ac bw_ac when flat=0.7071 fall=1
let bandwidth_ac_ghz = bw_ac / 1e9
let cin = imag(i(vprobe_p)) / (2 * pi * frequency * real(v(in_p)))
meas ac cin_1g find cin at=1e9
let input_cap_ff = cin_1g * 1e15
echo gain = $&const.gain
echo bandwidth_ac_ghz = $&bandwidth_ac_ghz
echo input_cap_ff = $&input_cap_ff
destroy all
setplot const

* operating point at code 0
op
let const.supply = v(vdd)
let const.zero = v(se_p) - v(se_n)
let current_ma = -i(vamp) * 1e3
let cm_v = (v(se_p) + v(se_n)) / 2
let offset_mv = const.zero / const.gain * 1e3
echo current_ma = $&current_ma
echo cm_v = $&cm_v
echo offset_mv = $&offset_mv
destroy all
setplot const

* offset DAC, every code from -31 to 31
* a_neg high makes the code negative, and a positive code raises se_p - se_n.
let index = 0
while index < 63
  let code = codes[index]
  let sign = 0
  if code < 0
    let sign = supply
  end
  alter vaneg dc = $&sign
  let value = abs(code)
  let bit = 0
  while bit < 5
    let level = value - 2 * floor(value / 2)
    let value = floor(value / 2)
    let drive = level * supply
    alter va$&bit dc = $&drive
    let bit = bit + 1
  end
  op
  let const.outs[index] = v(se_p) - v(se_n)
  let const.cms[index] = (v(se_p) + v(se_n)) / 2
  destroy all
  setplot const
  let index = index + 1
end
let steps = outs[1,62] - outs[0,61]
let dac_step_mv = (outs[62] - outs[0]) / 62 / gain * 1e3
let dac_step_min_mv = vecmin(steps) / gain * 1e3
let dac_step_max_mv = vecmax(steps) / gain * 1e3
let dac_range_mv = (outs[62] - outs[31]) / gain * 1e3
let down_mv = (outs[31] - outs[0]) / gain * 1e3
if down_mv < dac_range_mv
  let dac_range_mv = down_mv
end
let cm_dac_min_v = vecmin(cms)
let cm_dac_max_v = vecmax(cms)
echo dac_step_mv = $&dac_step_mv
echo dac_step_min_mv = $&dac_step_min_mv
echo dac_step_max_mv = $&dac_step_max_mv
echo dac_range_mv = $&dac_range_mv
echo cm_dac_min_v = $&cm_dac_min_v
echo cm_dac_max_v = $&cm_dac_max_v

* noise and gain at the largest positive code, which the loop above left applied
ac lin 1 1e6 1e6
let gain_full_code = mag((v(se_p) - v(se_n)) / (v(in_p) - v(in_n)))
echo gain_full_code = $&gain_full_code
set gain_full = "$&gain_full_code"
destroy all
setplot const
noise v(se_p, se_n) vdc dec 50 1e6 4e9
let noise_full_code_mv = noise2.onoise_total / $gain_full * 1e3
echo noise_full_code_mv = $&noise_full_code_mv
destroy all
setplot const

* input-referred noise to 4 GHz at code 0
alter vaneg dc = 0
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter va4 dc = 0
noise v(se_p, se_n) vdc dec 50 1e6 4e9
let noise_mv = noise2.onoise_total / const.gain * 1e3
echo noise_mv = $&noise_mv
destroy all
setplot const

* 1 dB range, input peak differential where the static gain has fallen by 1 dB, either polarity
dc vdc 0.004 0.6 0.002
let ratio = (v(se_p) - v(se_n) - const.zero) / (v(vin) * const.gain)
meas dc reach_up when ratio=0.8913 fall=1
set reach_up = "$&reach_up"
destroy all
setplot const
dc vdc -0.004 -0.6 -0.002
let ratio = (v(se_p) - v(se_n) - const.zero) / (v(vin) * const.gain)
meas dc reach_down when ratio=0.8913 fall=1
let linear_mv = $reach_up * 1e3
if -reach_down < $reach_up
  let linear_mv = -reach_down * 1e3
end
echo linear_mv = $&linear_mv
destroy all
setplot const

* bandwidth with the slicers clocked
* Two runs from the same DC input differ only by a step at the even clock's edge at 1.1 ns, so the slicers'
* own disturbance cancels in their difference. The derivative of the difference over the next 400 ps is the
* impulse response, and its transform falls to 0.7071 of its DC value at the bandwidth.
alter vdc dc = $&base_in
tran $&tstep 1.6n
linearize v(se_p) v(se_n)
set quiet = $curplot
alter @vstep[pulse] = [ 0 $&step_in 1.1n 1p 1p 10n 20n ]
tran $&tstep 1.6n
linearize v(se_p) v(se_n)
let moved = v(se_p) - v(se_n) - {$quiet}.se_p + {$quiet}.se_n
let window = (time ge 1.08e-9) * (time le 1.5e-9)
let pulse = deriv(moved) * window
let dc_part = mean(pulse)
let previous = 1
let frequency_now = 0
let const.found = 0
let f = 0.25e9
while f <= 30e9
  if const.found = 0
    let real_part = mean(pulse * cos(2 * pi * f * time)) / dc_part
    let imag_part = mean(pulse * sin(2 * pi * f * time)) / dc_part
    let level = sqrt(real_part * real_part + imag_part * imag_part)
    if level < 0.7071
      let const.found = f - 0.25e9 * (0.7071 - level) / (previous - level)
    end
    let previous = level
  end
  let f = f + 0.25e9
end
let bandwidth_ghz = const.found / 1e9
echo bandwidth_ghz = $&bandwidth_ghz
destroy all
setplot const
alter @vstep[pulse] = [ 0 0 1.1n 1p 1p 10n 20n ]

* kickback at the summing node at the odd phase's instants
* Only the even slicers clock, and the odd phase samples as clk falls (0.6 ns + k ns). The differential summing
* node is read against the DC input over the 100 ps after the second and third of those edges, for inputs of
* either sign.
alter rsum_p = 950
alter rsum_n = 950
alter @vclkb[pulse] = [ 0 0 0.6n 30p 30p 470p 1n ]
let kickback_mv = 0
let polarity = 1
while polarity > -2
  let drive = polarity * kick_in
  alter vdc dc = $&drive
  tran $&tstep 2.8n
  let kick = abs(v(sum_p) - v(sum_n) - v(vin))
  meas tran kick_a max kick from=1.6n to=1.7n
  meas tran kick_b max kick from=2.6n to=2.7n
  let worst = kick_a
  if kick_b > kick_a
    let worst = kick_b
  end
  set worst = "$&worst"
  destroy all
  setplot const
  if $worst * 1e3 > kickback_mv
    let kickback_mv = $worst * 1e3
  end
  let polarity = polarity - 2
end
echo kickback_mv = $&kickback_mv
.endc
.end
