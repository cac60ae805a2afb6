* fake slicer_amp: 30 fF on each input, outputs on 1 kohm, so two of them load the summing node as the
* six slicers' 60 fF a side did
.subckt slicer_amp in_p in_n out_p out_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd vss
cin_p in_p vss 30f
cin_n in_n vss 30f
rout_p out_p vss 1k
rout_n out_n vss 1k
.ends slicer_amp
