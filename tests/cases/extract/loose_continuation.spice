* loose_continuation, extracted by Magic
.subckt loose_continuation a b vss
* the next line continues a comment
+ X0 a b vss rppd l=8u w=1u
.ends loose_continuation
