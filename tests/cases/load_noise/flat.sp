* the tap cells of hierarchy.sp flattened under an extraction's own device names
.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ c00 c01 c0_neg nbias pbias vdd vss
xd1 x0_p c0_neg xt0_ga vdd sg13_lv_pmos w=16u l=0.13u ng=8
xd2 x0_p pos xt0_ga vss sg13_lv_nmos w=2u l=0.13u
xd3 x0_n c0_neg xt0_gb vdd sg13_lv_pmos w=16u l=0.13u ng=8
xd4 x0_n pos xt0_gb vss sg13_lv_nmos w=2u l=0.13u
xd5 sum_n xt0_ga tail0 vss sg13_lv_nmos w=0.36u l=0.13u
xd6 sum_p xt0_gb tail0 vss sg13_lv_nmos w=0.36u l=0.13u
xd7 tail0 line src0 vss sg13_lv_nmos w=8u l=1u m=2
xd8 src0 sw0 vss rppd w=1u l=8u
xd9 sw0 c00 vss vss sg13_lv_nmos w=2u l=0.13u
xd10 vdd sum_p vss rppd w=2u l=3.2u
xd11 vdd sum_n vss rppd w=2u l=3.2u
xd12 sum_p pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8
xd13 sum_p n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xd14 o1 ref ct vss sg13_lv_nmos w=2u l=2u
.ends ffe_taps
