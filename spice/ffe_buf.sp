* ffe_buf: RC-degenerated input buffer with the calibration switch

.subckt ffe_buf in_p in_n out_p out_n cal vcm nbias vdd vss

* cal inverter
xi_p calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi_n calb cal vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* series gates, pad to pair gate
* The NMOS has about 0.3 V of drive at 0.85 V CM, so the PMOS carries
* the signal; the shared middle diffusion faces the pad to keep its
* capacitance small.
xs_pp in_p cal g_p vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ about 250 ohm with the NMOS at slow
xs_pn in_p calb g_p vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ helps on the low half of the swing
xs_np in_n cal g_n vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u
xs_nn in_n calb g_n vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* shunt gates to vcm, closed while cal is high
xh_pn g_p cal vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ only holds the gate at DC
xh_pp g_p calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh_nn g_n cal vcm vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh_np g_n calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
xm_p out_n g_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83u ps=104u $ wide for headroom at 0.81 V gate CM
xm_n out_p g_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83u ps=104u

* loads, two 229 ohm units
xl_p1 vdd l_p vss rppd w=2u l=1.5u $ output CM near 0.97 V
xl_p2 l_p out_p vss rppd w=2u l=1.5u
xl_n1 vdd l_n vss rppd w=2u l=1.5u
xl_n2 l_n out_n vss rppd w=2u l=1.5u

* RC degeneration, three and a half units across the sources
xd1 s_p d1 vss rppd w=2u l=1.5u $ DC gain near 1
xd2 d1 d2 vss rppd w=2u l=1.5u
xd3 d2 d3 vss rppd w=2u l=1.5u
xd4 d3 s_n vss rppd w=2u l=1.5u m=2 $ half a unit
xcz s_p s_n cap_cmim w=17u l=17u $ 440 fF keeps the zero where the seven-unit string had it

* split tails, 0.5 mA each
* With the gates at vcm the tails sit close to triode at the slow corner,
* and their output resistance then lowers the degeneration a little.
xt_p s_p nbias vss vss sg13_lv_nmos w=2u l=1u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 Iu
xt_n s_n nbias vss vss sg13_lv_nmos w=2u l=1u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 Iu

cw_p out_p vss 5f
cw_n out_n vss 5f

.ends ffe_buf
