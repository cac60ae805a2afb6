MEKAR slicer_amp offset: input-referred offset at code 0 and the code that cancels it, one mismatch sample
.include spice/bias.sp
.include spice/slicer_amp.sp
.csparam vdd_value={vdd}

vvdd vdd 0 {vdd}
xbias vcm nbias pbias vdd 0 bias

* input at the summing node's common mode, zero differential
vsum_cm scm 0 {0.849 + 0.41 * (vdd - 1.2)}
vdc vin 0 dc 0 ac 1
esrc_p in_p scm vin 0 0.5
esrc_n in_n scm vin 0 -0.5

va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
vaneg a_neg 0 0
xamp in_p in_n out_p out_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd 0 slicer_amp

* three slicers' input capacitance a side
cs_p out_p 0 25f
cs_n out_n 0 25f

.control
set noaskquit
setplot const
let supply = 0
let gain = 0
let output = 0
let step = 0
let residual = 0

ac lin 1 1e6 1e6
let const.gain = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
destroy all
setplot const

op
let const.supply = v(vdd)
let const.output = v(out_p) - v(out_n)
destroy all
setplot const
let offset_mv = output / gain * 1e3

* cancelling code
* The offset DAC raises out_p - out_n with the code, so a positive output offset is cancelled by a negative
* code. The step is taken between code 0 and the code next to it on that side, and the nearest code from it
* is run once more for the residual.
let side = 1
if output > 0
  let side = -1
  alter vaneg dc = $&supply
end
alter va0 dc = $&supply
op
let const.step = (v(out_p) - v(out_n) - const.output) * side
destroy all
setplot const
let trim = -output / step
let trim = floor(trim + 0.5)
if trim > 31
  let trim = 31
end
if trim < -31
  let trim = -31
end
let sign = 0
if trim < 0
  let sign = supply
end
alter vaneg dc = $&sign
let value = abs(trim)
let bit = 0
while bit < 5
  let level = value - 2 * floor(value / 2)
  let value = floor(value / 2)
  let drive = level * supply
  alter va$&bit dc = $&drive
  let bit = bit + 1
end
op
let const.residual = v(out_p) - v(out_n)
destroy all
setplot const
let residual_mv = residual / gain * 1e3
echo offset_mv = $&offset_mv
echo trim_code = $&trim
echo residual_mv = $&residual_mv
.endc
.end
