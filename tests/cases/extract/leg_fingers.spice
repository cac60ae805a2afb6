* leg_fingers, extracted by Magic
.subckt leg_fingers tail line src vss
X0 tail line src vss sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=8u l=1u pre_layout=0
X1 src line tail vss sg13_lv_nmos ad=2p pd=4u as=9p ps=18u w=8u l=1u pre_layout=0
X2 tail line src vss sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=8u l=1u pre_layout=0
X3 src line tail vss sg13_lv_nmos ad=2p pd=4u as=9p ps=18u w=8u l=1u pre_layout=0
Cw0 line src 1.2e-15
Cw1 line tail 7.5e-16
Cw2 src vss 2.25e-15
Cw3 tail vss 3.1e-15
Rfloat0 net_3_5_n4 0 1e15
.ends leg_fingers
