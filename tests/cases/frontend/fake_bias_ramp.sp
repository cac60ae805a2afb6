* fake bias: nbias and pbias follow vdd, vcm from a 2k/5k divider
.subckt bias vcm nbias pbias vdd vss
rtop vdd vcm 2k
rbottom vcm vss 5k
enbias nbias vss vdd vss 0.5
epbias pbias vss vdd vss 0.25
.ends bias
