* fake ffe_buf: 0.5 x tanh(vin) through a lead network, calibration leak 1e-3
.subckt ffe_buf in_p in_n out_p out_n cal vcm nbias vdd vss
bg_p g_p vss v = v(cal) > 0.6 ? v(vcm) + 1e-3 * (v(in_p) - v(vcm)) : v(in_p)
bg_n g_n vss v = v(cal) > 0.6 ? v(vcm) + 1e-3 * (v(in_n) - v(vcm)) : v(in_n)
bx x vss v = 0.5 * tanh(v(g_p) - v(g_n))
r1 x y 1k
c1 x y 0.2p
r2 y vss 1k
bo_p out_p vss v = 1.0 + v(y)
bo_n out_n vss v = 1.0 - v(y)
rsupply vdd vss 1.2k
.ends ffe_buf
