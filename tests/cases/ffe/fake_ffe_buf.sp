* fake ffe_buf: 0.5 x vin through a lead network (R1 = R2 = 1k, 0.2 pF across R1), 1 mA from vdd
.subckt ffe_buf in_p in_n out_p out_n cal vcm nbias vdd vss
bx x vss v = 0.5 * (v(in_p) - v(in_n))
r1 x y 1k
c1 x y 0.2p
r2 y vss 1k
bo_p out_p vss v = 1.0 + v(y)
bo_n out_n vss v = 1.0 - v(y)
rsupply vdd vss 1.2k
.ends ffe_buf
