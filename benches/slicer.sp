MEKAR slicer: threshold, trim search and residual offset of one mismatch sample
.include spice/slicer.sp

* supplies
vvdd vdd 0 {vdd}
vnbias nbias 0 0.64

* summing node: 200 ohm per side and the node's own capacitance, so kickback acts on the input
* Its common mode follows the reference of the ffe_taps common-mode loop (0.826, 0.849 and 0.875 V at slow, typical
* and fast), because the threshold DAC's gain moves with the common-mode difference between the pairs. The pulses add
* a 20 mV push during the first evaluation only, which sets the decision the second one follows.
vinp sp fp dc {0.849 + 0.41 * (vdd - 1.2)}
vinn sn fn dc {0.849 + 0.41 * (vdd - 1.2)}
vfp fp 0 pulse(0.01 0 0.65n 20p 20p 10n 20n)
vfn fn 0 pulse(-0.01 0 0.65n 20p 20p 10n 20n)
rsp sp in_p 200
rsn sn in_n 200
cwsp in_p 0 80f
cwsn in_n 0 80f

* 1 GHz clock, 30 ps edges through 100 ohm; evaluations from 0.1 ns and 1.1 ns
vclk ck 0 pulse(0 {vdd} 0.1n 30p 30p 470p 1n)
rclk ck clk 100

* threshold code, two's complement
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0
vt7 t7 0 dc 0

xdut in_p in_n clk q qb t0 t1 t2 t3 t4 t5 t6 t7 nbias vdd 0 slicer

* selection latch input on q and qb
xlqn lq q 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlqp lq q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlbn lb qb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlbp lb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwq q 0 3f
cwqb qb 0 3f

* KLU takes about 17 % off each sample's run and gives the same figures to the digit
.option klu

.control
* A decision is one 1.75 ns run from the operating point: a first evaluation pushed to a known result, a second
* at the DC input under test, and q read in the following precharge, where the SR latch holds it. The latch's
* state moves the threshold by a millivolt or two, so a threshold is searched after a 1 and after a 0 and the
* two are averaged. That mean is the point where the calibration's count is half ones. Vectors live in the
* const plot, because every run opens a plot of its own, which is dropped once q is read.
setplot const
let supply = 0
let common = 0
let decision = 0
op
let const.supply = v(vdd)
let const.common = (v(sp) + v(sn)) / 2
setplot const
destroy all

* search plan
* jobs 0 to 3: code 0 after a 1 and after a 0, then both ends after a 1
* jobs 4 to 7: the two codes either side of the trim search's result, after a 1 and after a 0
* jobs 8 and 9: one code further out when those two do not bracket zero
let codes = vector(10)
let found = vector(10)
let wide = 0.45
let wide_steps = 13
let near = 0.02
let near_steps = 10
let band = 0.005
let band_steps = 8
let last = 7

let job = 0
while job <= last

  * trim search at zero input, by bisection as the calibration does, after a 1
  if job = 4
    alter vinp dc = $&common
    alter vinn dc = $&common
    alter @vfp[pulse] = [ 0.01 0 0.65n 20p 20p 10n 20n ]
    alter @vfn[pulse] = [ -0.01 0 0.65n 20p 20p 10n 20n ]
    let below = -128
    let above = 127
    while above - below > 1
      let code = floor((below + above) / 2)
      let value = code
      if code < 0
        let value = code + 256
      end
      let bit = 0
      while bit < 8
        let level = value - 2 * floor(value / 2)
        let value = floor(value / 2)
        let drive = level * supply
        alter vt$&bit dc = $&drive
        let bit = bit + 1
      end
      tran 20p 1.75n
      let const.decision = v(q)[length(v(q)) - 1]
      setplot const
      destroy all
      if decision > supply / 2
        let below = code
      else
        let above = code
      end
    end
    let codes[4] = below
    let codes[5] = below
    let codes[6] = above
    let codes[7] = above
  end

  * a third code when the first two lie on one side of zero
  if job = 8
    let last = 7
    if (found[4] + found[5]) / 2 > 0
      if codes[4] > -128
        let codes[8] = codes[4] - 1
        let codes[9] = codes[8]
        let last = 9
      end
    end
    if (found[6] + found[7]) / 2 < 0
      if codes[6] < 127
        let codes[8] = codes[6] + 1
        let codes[9] = codes[8]
        let last = 9
      end
    end
  end

  if job <= last
    * plan of this job
    let push = 1 - 2 * (job - 2 * floor(job / 2))
    if job = 0
      let code = 0
    end
    if job = 2
      let code = 127
    end
    if job = 3
      let code = -128
      let push = 1
    end
    if job > 3
      let code = codes[job]
    end
    let codes[job] = code
    if job < 4
      let centre = 0
      let reach = wide
      let steps = wide_steps
    else
      let centre = 0
      let reach = near
      let steps = near_steps
    end
    if push < 0
      let centre = found[job - 1]
      let reach = band
      let steps = band_steps
    end

    * code under test
    let value = code
    if code < 0
      let value = code + 256
    end
    let bit = 0
    while bit < 8
      let level = value - 2 * floor(value / 2)
      let value = floor(value / 2)
      let drive = level * supply
      alter vt$&bit dc = $&drive
      let bit = bit + 1
    end
    let first = 0.01 * push
    let second = -first
    alter @vfp[pulse] = [ $&first 0 0.65n 20p 20p 10n 20n ]
    alter @vfn[pulse] = [ $&second 0 0.65n 20p 20p 10n 20n ]

    * bisection on the DC differential input, widened once if the threshold lies outside the first range
    let attempt = 0
    while attempt < 2
      let low = centre - reach
      let high = centre + reach
      let step = 0
      while step < steps
        let middle = (low + high) / 2
        let plus = common + middle / 2
        let minus = common - middle / 2
        alter vinp dc = $&plus
        alter vinn dc = $&minus
        tran 20p 1.75n
        let const.decision = v(q)[length(v(q)) - 1]
        setplot const
        destroy all
        if decision > supply / 2
          let high = middle
        else
          let low = middle
        end
        let step = step + 1
      end
      let pinned = 0
      if low = centre - reach
        let pinned = 1
      end
      if high = centre + reach
        let pinned = 1
      end
      if pinned > 0 and reach < wide
        let centre = 0
        let reach = wide
        let steps = wide_steps
        let attempt = attempt + 1
      else
        let attempt = 2
      end
    end
    if pinned > 0
      echo "Error: slicer threshold at code $&code lies outside the input range"
    end
    let found[job] = (low + high) / 2
  end

  if job = 7
    let last = 9
  end
  let job = job + 1
end

* figures
let raw = (found[0] + found[1]) / 2
let up = found[2] - found[0]
let down = found[0] - found[3]
let range = up
if down < up
  let range = down
end
let residual = abs(found[4] + found[5]) / 2
let trim = codes[4]
if abs(found[6] + found[7]) / 2 < residual
  let residual = abs(found[6] + found[7]) / 2
  let trim = codes[6]
end
if last = 9
  if abs(found[8] + found[9]) / 2 < residual
    let residual = abs(found[8] + found[9]) / 2
    let trim = codes[8]
  end
end
let offset_mv = residual * 1e3
let range_mv = range * 1e3
let lsb_mv = (found[2] - found[3]) / 255 * 1e3
let raw_mv = raw * 1e3
let hysteresis_mv = (found[0] - found[1]) * 1e3
echo "offset_mv = $&offset_mv"
echo "trim_code = $&trim"
echo "trim_range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "raw_offset_mv = $&raw_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
