* fake bias: ideal levels, 0.5 mA from vdd
.subckt bias vcm nbias pbias vdd vss
vvcm vcm vss 0.85
vnbias nbias vss 0.6
vpbias pbias vss 0.6
rsupply vdd vss 2.4k
.ends bias
