* fake bias: ideal vcm for the delay testbench
.subckt bias vcm nbias pbias vdd vss
vcm vcm vss 0.85
vnbias nbias vss 0.6
vpbias pbias vss 0.6
.ends bias
