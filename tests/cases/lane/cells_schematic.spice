* The cells of bench lane
* ffe_taps: three signed tap cells on switched-resistor mirrors
.subckt ffe_taps sum_p sum_n vdd vss
xn1 sum_p vdd vss vss sg13_lv_nmos w=2u l=0.13u
.ends
* slicer
.subckt slicer in_p in_n q qb vdd vss
xn1 q in_p vss vss sg13_lv_nmos w=1u l=0.13u
.ends
