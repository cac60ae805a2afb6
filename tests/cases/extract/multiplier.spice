* multiplier, extracted by Magic
.subckt multiplier d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=2u l=0.13u pre_layout=0 m=2
X1 s g d vss sg13_lv_nmos ad=4p pd=8u as=6p ps=12u w=2u l=0.13u pre_layout=0
.ends multiplier
