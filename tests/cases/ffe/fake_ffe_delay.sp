* fake ffe_delay: gain {gsec} and four RC poles of 1k and cbase + code x cunit, 2 mA from vdd
.subckt fake_ffe_pole a b sp0 sp1 sp2 sp3 vss
r a m 1k
c0 m vss {cbase}
c1 m k1 {cunit}
b1 k1 vss i = v(k1) * (v(sp0) > 0.6 ? 1 : 1e-12)
c2 m k2 {2 * cunit}
b2 k2 vss i = v(k2) * (v(sp1) > 0.6 ? 1 : 1e-12)
c3 m k3 {4 * cunit}
b3 k3 vss i = v(k3) * (v(sp2) > 0.6 ? 1 : 1e-12)
c4 m k4 {8 * cunit}
b4 k4 vss i = v(k4) * (v(sp3) > 0.6 ? 1 : 1e-12)
e b vss m vss 1
.ends fake_ffe_pole
.subckt ffe_delay in_p in_n out_p out_n sp0 sp1 sp2 sp3 nbias vdd vss
bx n0 vss v = {gsec} * (v(in_p) - v(in_n))
x1 n0 n1 sp0 sp1 sp2 sp3 vss fake_ffe_pole
x2 n1 n2 sp0 sp1 sp2 sp3 vss fake_ffe_pole
x3 n2 n3 sp0 sp1 sp2 sp3 vss fake_ffe_pole
x4 n3 n4 sp0 sp1 sp2 sp3 vss fake_ffe_pole
bo_p out_p vss v = 1.0 + v(n4) / 2
bo_n out_n vss v = 1.0 - v(n4) / 2
rsupply vdd vss 600
.ends ffe_delay
