* missing_subckt, extracted by Magic
.subckt missing_subckt a b vss
X0 a b vss mystery_cell
.ends missing_subckt
