MEKAR slicer timing: aperture delay, resolve time, kickback and current at 1 GHz
.include spice/slicer.sp
.include spice/clk_buf.sp

* Frames are 1 ns long and start on whole nanoseconds from 16 ns, after the clock buffer's bias has settled. In
* frame k the input steps from -20 mV to +20 mV at step0 + k stepd after the frame starts and drops back at 0.15 ns
* into the next frame, in the precharge. The decision of frame k therefore flips from 1 to 0 once the step comes
* after the slicer's sampling instant. Before and after the sweep the input alternates between +20 mV and -20 mV.
.param start=16n frames=40 step0=0.3n stepd=10p amp=0.02 back=0.15n edge=3p
.func cycle_phase(t) {t - 1n * floor(t / 1n)}
.func cycle_index(t) {floor((t - start) / 1n)}
.func swept(t) {amp * (1 - tanh((cycle_phase(t) - back) / edge) + tanh((cycle_phase(t) - step0 - stepd * cycle_index(t)) / edge))}
.func alternate(t) {-amp * cos(pi * cycle_index(t)) * tanh((cycle_phase(t) - back) / edge)}
.func vdiff(t) {alternate(t) + (swept(t) - alternate(t)) * u(cycle_index(t) + 0.5) * u(frames - 0.5 - cycle_index(t))}

* supplies, the slicer on its own source
vvdd vdd 0 {vdd}
vvdds vdds 0 {vdd}
vvcm vcm 0 0.85
vnbias nbias 0 0.64

* 1 GHz clock, 500 mVppd behind 50 ohm per leg, 100 ps edges, rising at 0.3 ns in each frame
vckp cp 0 pulse(0.6 1.1 0.25n 100p 100p 400p 1n)
vckn cn 0 pulse(1.1 0.6 0.25n 100p 100p 400p 1n)
rckp cp ck_p 50
rckn cn ck_n 50
xclk ck_p ck_n clk clkb vcm vdd 0 clk_buf

* summing node: 200 ohm per side and the node's own capacitance, common mode as the ffe_taps loop's reference
bsp sp 0 v = {0.849 + 0.41 * (vdd - 1.2)} + vdiff(time) / 2
bsn sn 0 v = {0.849 + 0.41 * (vdd - 1.2)} - vdiff(time) / 2
rsp sp in_p 200
rsn sn in_n 200
cwsp in_p 0 80f
cwsn in_n 0 80f

* code 0
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0
vt7 t7 0 dc 0

xdut in_p in_n clk q qb t0 t1 t2 t3 t4 t5 t6 t7 nbias vdds 0 slicer

* selection latch input on q and qb
xlqn lq q 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlqp lq q vdds vdds sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlbn lb qb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlbp lb qb vdds vdds sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwq q 0 3f
cwqb qb 0 3f

* clock input of another slicer: tail and precharge gates
.subckt slicer_clock_load ck vdd vss
xmt vss ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmp vdd ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
cwck ck vss 5f
.ends slicer_clock_load

* selection latches and demux on one clock, about 30 fF of gates
.subckt logic_clock_load ck vdd vss
xmn vss ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmp vdd ck vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u
.ends logic_clock_load

* the rest of each clock's load
xse2 clk vdd 0 slicer_clock_load
xse3 clk vdd 0 slicer_clock_load
xle clk vdd 0 logic_clock_load
cwclk clk 0 30f
xso1 clkb vdd 0 slicer_clock_load
xso2 clkb vdd 0 slicer_clock_load
xso3 clkb vdd 0 slicer_clock_load
xlo clkb vdd 0 logic_clock_load
cwclkb clkb 0 30f

.control
let half = 0
let flip = -1
let found = -1

* coarse sweep, 10 ps a frame, then twelve frames of alternating input
tran 5p 68n
set coarse_run = $curplot
let const.half = v(vdd)[0] / 2

* resolve time on the alternating frames from 58 ns: q falls in even frames and rises in odd ones
meas tran clk_58 when v(clk)=$&half rise=1 td=58n
meas tran q_58 when v(q)=$&half fall=1 td=$&clk_58
meas tran clk_59 when v(clk)=$&half rise=1 td=59n
meas tran q_59 when v(q)=$&half rise=1 td=$&clk_59
meas tran clk_60 when v(clk)=$&half rise=1 td=60n
meas tran q_60 when v(q)=$&half fall=1 td=$&clk_60
meas tran clk_61 when v(clk)=$&half rise=1 td=61n
meas tran q_61 when v(q)=$&half rise=1 td=$&clk_61
let resolve_fall = ((q_58 - clk_58) + (q_60 - clk_60)) / 2 * 1e12
let resolve_rise = ((q_59 - clk_59) + (q_61 - clk_61)) / 2 * 1e12
let resolve = max(resolve_fall, resolve_rise)

* current over four alternating frames, clock buffer excluded
meas tran slicer_supply avg i(vvdds) from=58n to=62n
let current = -slicer_supply * 1e6

* kickback: input pins against the summing-node source, from the clock edge at 60 ns to the other phase's edge
let kick = (v(in_p) - v(in_n)) - (v(sp) - v(sn))
let kick_size = abs(kick)
let window_end = clk_60 + 500p
meas tran kick_peak max kick_size from=$&clk_60 to=$&window_end
meas tran kick_last when kick_size=1e-4 fall=last from=$&clk_60 to=$&window_end
meas tran kick_end find kick_size at=$&window_end
let kick_settle = (kick_last - clk_60) * 1e12
if kick_end > 1e-4
  let kick_settle = 500
end
let kick_cm_size = abs((v(in_p) + v(in_n)) / 2 - (v(sp) + v(sn)) / 2)
meas tran kick_cm_peak max kick_cm_size from=$&clk_60 to=$&window_end

* decisions of the sweep, read in the precharge after each frame
linearize v(q)
let frame = 0
while frame < 40
  let index = (17.1 + frame) * 200
  if const.flip < 0
    if v(q)[index] < const.half
      let const.flip = frame
    end
  end
  let frame = frame + 1
end
setplot $coarse_run
if const.flip < 1
  echo "Error: the coarse sweep found no sampling instant inside its window"
end

* fine sweep, 1 ps a frame across the two coarse frames around the flip
let start_fine = 0.3n + (const.flip - 1) * 10p - 2p
alterparam step0 = $&start_fine
alterparam stepd = 1p
alterparam frames = 14
reset
tran 5p 31.5n
set fine_run = $curplot
linearize v(q)
let frame = 0
while frame < 14
  let index = (17.1 + frame) * 200
  if const.found < 0
    if v(q)[index] < const.half
      let const.found = frame
    end
  end
  let frame = frame + 1
end
setplot $fine_run
if const.found < 1
  echo "Error: the fine sweep found no sampling instant inside its window"
end

* the sampling instant lies midway between the input crossings of the last frame sampled high and the first low
let vin = v(in_p) - v(in_n)
let frame_time = (16 + const.found - 1) * 1n
meas tran cross_early when vin=0 rise=1 td=$&frame_time
meas tran clk_early when v(clk)=$&const.half rise=1 td=$&frame_time
let frame_time = (16 + const.found) * 1n
meas tran cross_late when vin=0 rise=1 td=$&frame_time
meas tran clk_late when v(clk)=$&const.half rise=1 td=$&frame_time
let aperture = ((cross_early - clk_early) + (cross_late - clk_late)) / 2 * 1e12

setplot $coarse_run
let kick_mv = kick_peak * 1e3
let kick_cm_mv = kick_cm_peak * 1e3
echo "resolve_ps = $&resolve"
echo "resolve_rise_ps = $&resolve_rise"
echo "resolve_fall_ps = $&resolve_fall"
echo "kickback_mv = $&kick_mv"
echo "kickback_cm_mv = $&kick_cm_mv"
echo "kickback_settle_ps = $&kick_settle"
echo "current_ua = $&current"
setplot $fine_run
echo "aperture_ps = $&aperture"
.endc
.end
