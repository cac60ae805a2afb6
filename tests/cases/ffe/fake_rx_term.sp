* fake rx_term: 2 x 50 ohm to vcm
.subckt rx_term pad_p pad_n vcm vdd vss
rp pad_p vcm 50
rn pad_n vcm 50
.ends rx_term
