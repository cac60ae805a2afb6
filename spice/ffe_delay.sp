* ffe_delay: one 500 ps section of seven CML cells with a 4-bit cap trim

.subckt ffe_delay_cell in_p in_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss

* input pair
xm_p out_n in_p s_p vss sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.5u ps=47.1u $ current density of the bias core
xm_n out_p in_n s_n vss sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.5u ps=47.1u $ current density of the bias core

* loads, three 229 ohm units
xl_p1 vdd l_p1 vss rppd w=2u l=1.5u $ same unit as the bias Rb
xl_p2 l_p1 l_p2 vss rppd w=2u l=1.5u
xl_p3 l_p2 out_p vss rppd w=2u l=1.5u
xl_n1 vdd l_n1 vss rppd w=2u l=1.5u
xl_n2 l_n1 l_n2 vss rppd w=2u l=1.5u
xl_n3 l_n2 out_n vss rppd w=2u l=1.5u

* degeneration to a common tail, 1.4 unit a side
* The tail sits at the centre so that its output resistance, which falls
* at the slow corner where it nears triode, stays out of the
* differential gain.
xd_p1 s_p d_p1 vss rppd w=2u l=1.5u $ 1 unit
xd_p2 d_p1 d_p2 vss rppd w=2u l=1.5u m=5 $ 1/5 unit
xd_p3 d_p2 tail vss rppd w=2u l=1.5u m=5 $ 1/5 unit, gain near 1 per cell
xd_n1 s_n d_n1 vss rppd w=2u l=1.5u
xd_n2 d_n1 d_n2 vss rppd w=2u l=1.5u m=5
xd_n3 d_n2 tail vss rppd w=2u l=1.5u m=5
xt tail nbias vss vss sg13_lv_nmos w=2u l=1u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 0.6 mA

* trim bank, out_p
* Bit 0 switches a second 2u x 2u capacitor into series with xc0, which
* gives half of bit 1 from minimum-size capacitors.
xc0_p out_p b0_p cap_cmim w=2u l=2u
xc0s_p b0_p vss cap_cmim w=2u l=2u
xw0_p b0_p sp0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ Ron x C under 3 ps at slow
xc1_p out_p b1_p cap_cmim w=2u l=2u $ 6.3 fF
xw1_p b1_p sp1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Ron x C under 3 ps at slow
xc2_p out_p b2_p cap_cmim w=2.85u l=2.85u $ 12.6 fF
xw2_p b2_p sp2 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ Ron x C under 3 ps at slow
xc3_p out_p b3_p cap_cmim w=4.05u l=4.05u $ 25.3 fF
xw3_p b3_p sp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ Ron x C under 3 ps at slow
xcf_p out_p vss cap_cmim w=2u l=2u $ fixed 6.3 fF, centres the trim range over corners
cw_p out_p vss 3f

* trim bank, out_n
xc0_n out_n b0_n cap_cmim w=2u l=2u
xc0s_n b0_n vss cap_cmim w=2u l=2u
xw0_n b0_n sp0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ Ron x C under 3 ps at slow
xc1_n out_n b1_n cap_cmim w=2u l=2u $ 6.3 fF
xw1_n b1_n sp1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Ron x C under 3 ps at slow
xc2_n out_n b2_n cap_cmim w=2.85u l=2.85u $ 12.6 fF
xw2_n b2_n sp2 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ Ron x C under 3 ps at slow
xc3_n out_n b3_n cap_cmim w=4.05u l=4.05u $ 25.3 fF
xw3_n b3_n sp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ Ron x C under 3 ps at slow
xcf_n out_n vss cap_cmim w=2u l=2u $ fixed 6.3 fF, centres the trim range over corners
cw_n out_n vss 3f

.ends ffe_delay_cell

.subckt ffe_delay in_p in_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss

* Each stage is two cells in parallel: half the load resistance and twice the capacitance keep the gain and the
* delay, and halve the noise power that the stage adds at its output.
x1a in_p in_n a1_p a1_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x1b in_p in_n a1_p a1_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x2a a1_p a1_n a2_p a2_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x2b a1_p a1_n a2_p a2_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x3a a2_p a2_n a3_p a3_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x3b a2_p a2_n a3_p a3_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x4a a3_p a3_n a4_p a4_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x4b a3_p a3_n a4_p a4_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x5a a4_p a4_n a5_p a5_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x5b a4_p a4_n a5_p a5_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x6a a5_p a5_n a6_p a6_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x6b a5_p a5_n a6_p a6_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x7a a6_p a6_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
x7b a6_p a6_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss ffe_delay_cell
.ends ffe_delay
