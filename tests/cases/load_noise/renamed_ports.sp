* tap cells whose summing nodes are named otherwise, which the sorting must refuse
.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n out_p out_n
+ c00 c01 c0_neg nbias pbias vdd vss
xrlp vdd out_p vss rppd w=2u l=3.2u
xrln vdd out_n vss rppd w=2u l=3.2u
.ends ffe_taps
