MEKAR clk_buf: insertion delay, duty cycle and skew at 1 GHz
.include spice/clk_buf.sp

* supplies, the cell on its own source
vvdd vdd 0 {vdd}
vvddc vddc 0 {vdd}
vvss vss 0 0
vvcm vcm 0 0.85

* 1 GHz clock, 500 mVppd at the pins behind 50 ohm per leg, 100 ps edges
vckp sp 0 pulse(0.6 1.1 0 100p 100p 400p 1n)
vckn sn 0 pulse(1.1 0.6 0 100p 100p 400p 1n)
rckp sp ck_p 50
rckn sn ck_n 50

xdut ck_p ck_n clk clkb vcm vddc vss clk_buf

* clock input of one StrongARM: tail NMOS and precharge PMOS gates, about 20 fF
.subckt slicer_clock ck vdd vss
xmt vss ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xmp vdd ck vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
cwb ck vss 5f
.ends slicer_clock

* selection latches and demux on one clock, about 30 fF of gates
.subckt logic_clock ck vdd vss
xmn vss ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmp vdd ck vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u
.ends logic_clock

* loads: three slicers, the latches and demux, and the trunk wire on each clock
xse1 clk vdd vss slicer_clock
xse2 clk vdd vss slicer_clock
xse3 clk vdd vss slicer_clock
xle clk vdd vss logic_clock
cwclk clk vss 30f
xso1 clkb vdd vss slicer_clock
xso2 clkb vdd vss slicer_clock
xso3 clkb vdd vss slicer_clock
xlo clkb vdd vss logic_clock
cwclkb clkb vss 30f

.control
tran 1p 22n 0 2p
let half = v(vdd)[0] / 2
let vin = v(ck_p) - v(ck_n)

* edges of the first whole cycle after 16 ns
meas tran tin when vin=0 rise=1 td=16n
meas tran tinb when vin=0 fall=1 td=16n
meas tran tr1 when v(clk)=$&half rise=1 td=$&tin
meas tran tf1 when v(clk)=$&half fall=1 td=$&tr1
meas tran tr2 when v(clk)=$&half rise=1 td=$&tf1
meas tran tbr1 when v(clkb)=$&half rise=1 td=$&tinb
meas tran tbf1 when v(clkb)=$&half fall=1 td=$&tbr1
meas tran tbr2 when v(clkb)=$&half rise=1 td=$&tbf1

* clkb edges nearest the clk edges
let early = tr1 - 250p
meas tran tbfa when v(clkb)=$&half fall=1 td=$&early
let early = tf1 - 250p
meas tran tbra when v(clkb)=$&half rise=1 td=$&early

let stop = tin + 4n
meas tran iavg avg i(vvddc) from=$&tin to=$&stop

let insertion = (tr1 - tin) * 1e12
let insertion_b = (tbr1 - tinb) * 1e12
let duty = 100 * (tf1 - tr1) / (tr2 - tr1)
let duty_b = 100 * (tbf1 - tbr1) / (tbr2 - tbr1)
let skew = abs(tbfa - tr1) * 1e12
let skew_fall = abs(tbra - tf1) * 1e12
if skew_fall > skew
  let skew = skew_fall
end
let current = -iavg * 1e3

echo "insertion_ps = $&insertion"
echo "insertion_clkb_ps = $&insertion_b"
echo "duty_pct = $&duty"
echo "duty_clkb_pct = $&duty_b"
echo "skew_ps = $&skew"
echo "current_ma = $&current"
.endc
.end
