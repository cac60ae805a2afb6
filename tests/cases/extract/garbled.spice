* garbled, extracted by Magic
.subckt garbled d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=8u l
Cw0 d g 1e-15
.ends garbled
