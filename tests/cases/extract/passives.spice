* passives, extracted by Magic
.subckt passives p n r1 r2 vss
X0 r1 r2 vss rhigh l=12u w=0.5u
X1 p n cap_cmim l=5u w=5u
X2 p n cap_cmim l=5u w=5u
X3 r2 r1 vss rhigh l=12u w=0.5u
X4 n p cap_cmim l=5u w=5u
X5 r1 vss vss rppd l=8u
+ w=1u
X6 r1 vss vss rppd l=8u w=1u m=3
Cw0 n p 8.7853e-16
Cw1 p vss 1.26488e-15
.ends passives
