* bias bench: unit current, vcm, supply current and start-up

.include spice/bias.sp
.csparam vdd_value={vdd}

* supply, ramped from 0 V in 100 ns for start-up
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdd_bias vdd_b vdd 0

xbias vcm nbias pbias vdd_b 0 bias

* unit replicas, sensed
vsense_n sense_n 0 0.6
xunit_n sense_n nbias 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vsense_p sense_p 0 0
xunit_p sense_p pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* mirror gates of the lane
* About 200 NMOS units (buffer, delay sections, taps, slicers) and 20
* PMOS units hang on the bias lines; their gate capacitance slows the
* start-up.
xload_n vdd nbias 0 0 sg13_lv_nmos w=2u l=1u m=200 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_p 0 pbias vdd vdd sg13_lv_pmos w=4u l=1u m=20 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* vcm output impedance probe
itest 0 vcm dc 0 ac 1u

.control
set noaskquit

op
let iu = i(vsense_n) * -1e6
let iu_p = i(vsense_p) * 1e6
let bias_ma = -i(vdd_bias) * 1e3
let vcm_dc = v(vcm)
let nbias_dc = v(nbias)
let pbias_dc = v(pbias)
echo iu_ua = $&iu
echo iu_pmos_ua = $&iu_p
echo vcm_v = $&vcm_dc
echo current_ma = $&bias_ma
echo nbias_v = $&nbias_dc
echo pbias_v = $&pbias_dc
set iu_dc = "$&iu"

ac lin 1 1e6 1e6
let result = mag(v(vcm)) / 1e-6 / 1e3
echo vcm_rout_kohm = $&result

* start-up
* The unit current must pass 90 % of its DC value while the supply
* ramps; a loop stuck at zero current leaves the measure unmet and the
* run fails.
tran 0.2n 300n
let unit = i(vsense_n) * -1e6
let target = 0.9 * $iu_dc
let t_start = -1
meas tran t_start when unit=target rise=1
meas tran iu_end find unit at=299n
let startup_ns = t_start * 1e9
let startup_ok = 0
if t_start > 0
  let startup_ok = 1
end
echo startup_ns = $&startup_ns
echo iu_end_ua = $&iu_end
echo startup_ok = $&startup_ok
.endc

.end
