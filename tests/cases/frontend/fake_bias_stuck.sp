* fake bias: healthy operating point, but the bias stays off from a supply ramp
.subckt bias vcm nbias pbias vdd vss
rtop vdd vcm 2k
rbottom vcm vss 5k
vnbias nbias vss dc 0.6 pwl(0 0 1u 0)
epbias pbias vss vdd vss 0.25
.ends bias
