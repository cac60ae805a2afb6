* tap cells in brief for the load-noise tests: one tap of two groups behind its pass gates, the load,
* a source, a sink and one loop device; the other taps' inputs are left unused
.subckt gate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u
xp a onb b vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends gate

.subckt group ga gb out_a out_b line sel vss n=1
xa out_a ga tail vss sg13_lv_nmos w=0.36u l=0.13u m={n}
xb out_b gb tail vss sg13_lv_nmos w=0.36u l=0.13u m={n}
xleg tail line src vss sg13_lv_nmos w=8u l=1u m={2*n}
xres src sw vss rppd w=1u l=8u m={n}
xsel sw sel vss vss sg13_lv_nmos w=2u l=0.13u m={n}
.ends group

.subckt cell x_p x_n sum_p sum_n b0 b1 neg line vdd vss
xsap x_p ga pos neg vdd vss gate
xsbn x_n gb pos neg vdd vss gate
xg0 ga gb sum_n sum_p line b0 vss group n=1
xg1 ga gb sum_n sum_p line b1 vss group n=2
.ends cell

.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ c00 c01 c0_neg nbias pbias vdd vss
xt0 x0_p x0_n sum_p sum_n c00 c01 c0_neg line vdd vss cell
xrlp vdd sum_p vss rppd w=2u l=3.2u
xrln vdd sum_n vss rppd w=2u l=3.2u
xpsp sum_p pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 $ source
xnsp sum_p n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm1 o1 ref ct vss sg13_lv_nmos w=2u l=2u
.ends ffe_taps
