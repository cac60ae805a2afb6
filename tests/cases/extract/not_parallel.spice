* not_parallel, extracted by Magic
.subckt not_parallel a b g g2 vss vdd
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=1u pre_layout=0
X1 a g2 b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u pre_layout=0
X3 a g b vdd sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l=1u pre_layout=0
X4 a b vss rppd l=8u w=1u
X5 a b vss rppd l=7u w=1u
Cw0 a b 1e-15
.ends not_parallel
