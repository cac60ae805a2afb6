* ffe_taps, extracted by Magic
.subckt top a b vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Cw0 a f 1e-15
Cw1 b f 2e-15
Cw2 f vss 3e-15
Cw3 a vss 1e-15
Cw4 b g 4e-15
Rfloat0 f 0 1e15
Rfloat1 b 0 1e15
.ends top
