* ffe bench: tap spacing trim, boost at the largest weights, the summing node's linear range, common mode and load noise
.include spice/ffe.sp
.csparam vdd_value={vdd}

vdd vdd 0 {vdd}

xbias vcm nbias pbias vdd 0 bias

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

* tap codes at the largest weights (main +63, post -63, pre 0)
vcm0 cm0 0 0
vcm1 cm1 0 0
vcm2 cm2 0 0
vcm3 cm3 0 0
vcm4 cm4 0 0
vcm5 cm5 0 0
vcmn cm_neg 0 0
vc00 c00 0 {vdd}
vc01 c01 0 {vdd}
vc02 c02 0 {vdd}
vc03 c03 0 {vdd}
vc04 c04 0 {vdd}
vc05 c05 0 {vdd}
vc0n c0_neg 0 0
vcp0 cp0 0 {vdd}
vcp1 cp1 0 {vdd}
vcp2 cp2 0 {vdd}
vcp3 cp3 0 {vdd}
vcp4 cp4 0 {vdd}
vcp5 cp5 0 {vdd}
vcpn cp_neg 0 {vdd}

xffe pad_p pad_n sum_p sum_n cal sp0 sp1 sp2 sp3
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ vcm nbias pbias vdd 0 ffe

* both amplifiers at offset code 0, each with its three slicers' inputs
xamp_e sum_n sum_p se_n se_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
xamp_o sum_n sum_p so_n so_p 0 0 0 0 0 0 nbias pbias vdd 0 slicer_amp
cse_p se_p 0 23f
cse_n se_n 0 23f
cso_p so_p 0 23f
cso_n so_n 0 23f

* operating-point hints for the tap cells' common-mode loop
.nodeset v(sum_p)=0.85 v(sum_n)=0.85 v(xffe.xtaps.pg)=0.33 v(xffe.xtaps.o1)=0.7
.nodeset v(xffe.xtaps.od)=0.7 v(xffe.xtaps.ct)=0.22 v(xffe.xtaps.vamp)=0.44
.nodeset v(xffe.xtaps.cms)=0.85 v(xffe.xtaps.ref)=0.85 v(xffe.xtaps.line)=0.38
.nodeset v(xffe.xtaps.ref2)=0.85 v(xffe.xtaps.ko)=1.1 v(xffe.xtaps.n3)=0

* Start the buffer and section outputs near their CM. Without this the
* first Newton step meets a singular rppd node in the delay cells, and
* every operating point falls back on gmin stepping at about 4 s each.
.nodeset v(xffe.xm_p)=1.0 v(xffe.xm_n)=1.0 v(xffe.xp_p)=1.0 v(xffe.xp_n)=1.0
.nodeset v(xffe.x0_p)=1.0 v(xffe.x0_n)=1.0

* Start each tap's sign inverter at its output for the codes above, and
* change these hints with the codes. Without them every operating point
* of the extracted tap cells falls back on gmin stepping, about 620
* Newton iterations against 40 to 90. The output is xt0.pos in the
* schematic and xt0_pos in the extraction, and ngspice ignores the name
* that is absent, with a warning.
.nodeset v(xffe.xtaps.xtm_pos)=1.2 v(xffe.xtaps.xt0_pos)=1.2 v(xffe.xtaps.xtp_pos)=0
.nodeset v(xffe.xtaps.xtm.pos)=1.2 v(xffe.xtaps.xt0.pos)=1.2 v(xffe.xtaps.xtp.pos)=0

* KLU takes about a quarter off the run and gives the same figures to the digit
.option klu

.control
set noaskquit

* spacing code search
* The spacing is section one's group delay at 500 MHz (the Nyquist
* frequency at 2 Gb/s) from the pre tap's input to the main tap's input,
* both loaded by the tap cells, taken from the phase step between 490
* and 510 MHz. The same code goes to both sections.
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
let result = delay[$&best]
echo spacing_ps = $&result

* boost, summing node over the pads, 1 GHz over 1 MHz
* The last point of this sweep lies a fraction of a hertz below 1 GHz,
* where meas ... at=1e9 would fail, so the end points are read directly.
ac dec 1 1e6 1e9
let gsum = db((v(sum_p) - v(sum_n)) / (v(pad_p) - v(pad_n)))
let last = length(gsum) - 1
let result = gsum[$&last] - gsum[0]
echo boost_db = $&result
destroy

* summing node's linear range, main tap alone at +63
* The post tap's sign bit stays set, so its sign inverter keeps the hint
* above. With every leg open the sign carries no current.
alter vcp0 dc = 0
alter vcp1 dc = 0
alter vcp2 dc = 0
alter vcp3 dc = 0
alter vcp4 dc = 0
alter vcp5 dc = 0

* The slope at the origin comes from an AC run at 1 Hz at zero input,
* since DC points a few mV apart carry the sweep's convergence error. The
* 1 dB point on each side is where the output over that line first falls
* to 0.891251 going outward from zero, interpolated on that ratio, which is
* smoother than the output. The sweep runs at reltol 1e-4, because the
* default left about 1 mV of error on the summing node near the 1 dB point.
alter vsig dc = 0
ac lin 1 1 1
let result = abs(real((v(sum_p) - v(sum_n)) / (v(pad_p) - v(pad_n))))
set r_slope = "$&result"
destroy
option reltol=1e-4
dc vsig -1.2 1.2 0.06
let vi = v(pad_p) - v(pad_n)
let vo = v(sum_p) - v(sum_n)
let middle = 0
let k = 1
while k lt length(vi)
  if abs(vi[$&k]) lt abs(vi[$&middle])
    let middle = k
  end
  let k = k + 1
end
let ratio = abs(vo) / (abs($r_slope * vi) + 1e-30)
let ratio[$&middle] = 1
let found = vector(2) * 0
let at = vector(2) * 0
let side = 0
while side < 2
  let direction = 2 * side - 1
  let k = middle + direction
  while k ge 0 and k lt length(vi)
    if found[$&side] = 0
      if ratio[$&k] lt 0.891251
        let before = k - direction
        let fraction = (ratio[$&before] - 0.891251) / (ratio[$&before] - ratio[$&k])
        let input = abs(vi[$&before]) + fraction * (abs(vi[$&k]) - abs(vi[$&before]))
        let at[$&side] = 0.891251 * $r_slope * input
        let found[$&side] = 1
      end
    end
    let k = k + direction
  end
  let side = side + 1
end
if found[0] * found[1] = 0
  echo "ffe: error: the summing node stays within 1 dB of its small-signal line on one side of the sweep"
  quit 1
end
let result = 1e3 * ((at[0] lt at[1]) * at[0] + (at[0] ge at[1]) * at[1])
echo linear_mv = $&result

* summing node's common mode over the weights that training can reach
* Codes and signs of pre, main and post: reset, start, the trained
* weights of the three corners, two light ones (a weight sum of 40) and
* the retrain with the pre tap at 0. Each group after the first two
* prints the case farthest from 0.85 V. Signs are vectors of their own,
* since compose reads "0 -13" as one difference.
destroy
setplot const
compose case_m values 0 0 13 12 13 0 5 0 0 13
compose case_0 values 0 63 63 63 63 40 30 63 63 63
compose case_p values 0 0 18 22 22 0 5 18 22 22
compose neg_m values 0 0 1 1 1 0 1 0 0 1
compose neg_0 values 0 0 0 0 0 0 0 0 0 0
compose neg_p values 0 0 1 1 1 0 1 1 1 1
let cmv = vector(10) * 0
let ncase = 0
while ncase < 10
  setplot const
  let magnitude = case_m[$&ncase]
  let b0 = (floor(magnitude / 1) % 2) * vdd_value
  let b1 = (floor(magnitude / 2) % 2) * vdd_value
  let b2 = (floor(magnitude / 4) % 2) * vdd_value
  let b3 = (floor(magnitude / 8) % 2) * vdd_value
  let b4 = (floor(magnitude / 16) % 2) * vdd_value
  let b5 = (floor(magnitude / 32) % 2) * vdd_value
  let bn = neg_m[$&ncase] * vdd_value
  alter vcm0 dc = $&b0
  alter vcm1 dc = $&b1
  alter vcm2 dc = $&b2
  alter vcm3 dc = $&b3
  alter vcm4 dc = $&b4
  alter vcm5 dc = $&b5
  alter vcmn dc = $&bn
  let magnitude = case_0[$&ncase]
  let b0 = (floor(magnitude / 1) % 2) * vdd_value
  let b1 = (floor(magnitude / 2) % 2) * vdd_value
  let b2 = (floor(magnitude / 4) % 2) * vdd_value
  let b3 = (floor(magnitude / 8) % 2) * vdd_value
  let b4 = (floor(magnitude / 16) % 2) * vdd_value
  let b5 = (floor(magnitude / 32) % 2) * vdd_value
  let bn = neg_0[$&ncase] * vdd_value
  alter vc00 dc = $&b0
  alter vc01 dc = $&b1
  alter vc02 dc = $&b2
  alter vc03 dc = $&b3
  alter vc04 dc = $&b4
  alter vc05 dc = $&b5
  alter vc0n dc = $&bn
  let magnitude = case_p[$&ncase]
  let b0 = (floor(magnitude / 1) % 2) * vdd_value
  let b1 = (floor(magnitude / 2) % 2) * vdd_value
  let b2 = (floor(magnitude / 4) % 2) * vdd_value
  let b3 = (floor(magnitude / 8) % 2) * vdd_value
  let b4 = (floor(magnitude / 16) % 2) * vdd_value
  let b5 = (floor(magnitude / 32) % 2) * vdd_value
  let bn = neg_p[$&ncase] * vdd_value
  alter vcp0 dc = $&b0
  alter vcp1 dc = $&b1
  alter vcp2 dc = $&b2
  alter vcp3 dc = $&b3
  alter vcp4 dc = $&b4
  alter vcp5 dc = $&b5
  alter vcpn dc = $&bn
  if ncase lt 9
    op
    let result = (v(sum_p) + v(sum_n)) / 2
    set r_cm = "$&result"
    destroy
    setplot const
    let cmv[$&ncase] = $r_cm
  end
  let ncase = ncase + 1
end
let result = cmv[0]
echo cm_reset_v = $&result
let result = cmv[1]
echo cm_start_v = $&result
let away = abs(cmv - 0.85)
let worst = 2 + (away[3] gt away[2])
let worst = (away[4] gt away[$&worst]) * 4 + (away[4] le away[$&worst]) * worst
let result = cmv[$&worst]
echo cm_trained_v = $&result
let worst = 5 + (away[6] gt away[5])
let result = cmv[$&worst]
echo cm_light_v = $&result
let worst = 7 + (away[8] gt away[7])
let result = cmv[$&worst]
echo cm_retrain_v = $&result

* noise at the summing node, 1 MHz to 4 GHz
* At the heaviest trained weights of the list above (pre -13, main 63,
* post -22), which the loop above left applied. KLU breaks .noise, so the
* run switches to the sparse solver first. Every contribution goes to
* ffe_noise_parts.txt, where the bench's post script sorts out the tap
* cells' own devices.
option sparse
noise v(sum_p, sum_n) vsig dec 20 1e6 4e9 1
setplot noise2
let result = 1e3 * onoise_total
echo sum_noise_mv = $&result
print all > ffe_noise_parts.txt
.endc

.end
