* ffe_taps: three signed tap cells, the summing load and its common-mode loop

* One binary slice of a tap, n unit slices wide. Every slice runs its pair
* at the same current density, so a tap's linear range is the same at
* every code and its weight is exactly proportional to the code.
.subckt ffe_taps_slice x_p x_n sum_p sum_n gpos gneg gdum dum vss n=1

* positive pair
xpa sum_n x_p spa vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ 0.36u unit at 35 uA/um, 1 dB at about 400 mVppd
xpb sum_p x_n spb vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ matches xpa
xrp spa spb vss rppd w=1u l=1.5u m={n} $ 0.46 kohm a unit, light degeneration
xtpa spa gpos vss vss sg13_lv_nmos w=2u l=1u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter-density unit, 12.5 uA
xtpb spb gpos vss vss sg13_lv_nmos w=2u l=1u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xtpa

* negative pair, drains crossed
xna sum_p x_p sna vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ matches xpa
xnb sum_n x_n snb vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ matches xpa
xrn sna snb vss rppd w=1u l=1.5u m={n} $ matches xrp
xtna sna gneg vss vss sg13_lv_nmos w=2u l=1u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xtpa
xtnb snb gneg vss vss sg13_lv_nmos w=2u l=1u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xtpa

* dummy tail, on while the slice is off
xtd dum gdum vss vss sg13_lv_nmos w=2u l=1u m={2*n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ both sides' tail current

.ends ffe_taps_slice

* bias-line switch: passes the line while en is high, grounds it otherwise
.subckt ffe_taps_gate line out en enb vss
xpass line en out vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ DC only, passes up to 0.6 V at slow
xoff out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ holds the tails off
.ends ffe_taps_gate

.subckt ffe_taps_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ static logic, minimum
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ static logic, minimum
.ends ffe_taps_inv

* One signed tap. The sign steers the tail gate line to the positive or
* the negative pairs, and each code bit switches its slice's tails
* between that line and the dummy.
.subckt ffe_taps_cell x_p x_n sum_p sum_n b0 b1 b2 b3 b4 b5 neg vtail vdd vss

* sign lines
xineg neg negb vdd vss ffe_taps_inv
xsp vtail vpos negb neg vss ffe_taps_gate
xsn vtail vneg neg negb vss ffe_taps_gate

* bit inverters
xi0 b0 b0b vdd vss ffe_taps_inv
xi1 b1 b1b vdd vss ffe_taps_inv
xi2 b2 b2b vdd vss ffe_taps_inv
xi3 b3 b3b vdd vss ffe_taps_inv
xi4 b4 b4b vdd vss ffe_taps_inv
xi5 b5 b5b vdd vss ffe_taps_inv

* tail gate steering
xgp0 vpos gp0 b0 b0b vss ffe_taps_gate
xgn0 vneg gn0 b0 b0b vss ffe_taps_gate
xgd0 vtail gd0 b0b b0 vss ffe_taps_gate
xgp1 vpos gp1 b1 b1b vss ffe_taps_gate
xgn1 vneg gn1 b1 b1b vss ffe_taps_gate
xgd1 vtail gd1 b1b b1 vss ffe_taps_gate
xgp2 vpos gp2 b2 b2b vss ffe_taps_gate
xgn2 vneg gn2 b2 b2b vss ffe_taps_gate
xgd2 vtail gd2 b2b b2 vss ffe_taps_gate
xgp3 vpos gp3 b3 b3b vss ffe_taps_gate
xgn3 vneg gn3 b3 b3b vss ffe_taps_gate
xgd3 vtail gd3 b3b b3 vss ffe_taps_gate
xgp4 vpos gp4 b4 b4b vss ffe_taps_gate
xgn4 vneg gn4 b4 b4b vss ffe_taps_gate
xgd4 vtail gd4 b4b b4 vss ffe_taps_gate
xgp5 vpos gp5 b5 b5b vss ffe_taps_gate
xgn5 vneg gn5 b5 b5b vss ffe_taps_gate
xgd5 vtail gd5 b5b b5 vss ffe_taps_gate

* binary slices
xs0 x_p x_n sum_p sum_n gp0 gn0 gd0 dum vss ffe_taps_slice n=1
xs1 x_p x_n sum_p sum_n gp1 gn1 gd1 dum vss ffe_taps_slice n=2
xs2 x_p x_n sum_p sum_n gp2 gn2 gd2 dum vss ffe_taps_slice n=4
xs3 x_p x_n sum_p sum_n gp3 gn3 gd3 dum vss ffe_taps_slice n=8
xs4 x_p x_n sum_p sum_n gp4 gn4 gd4 dum vss ffe_taps_slice n=16
xs5 x_p x_n sum_p sum_n gp5 gn5 gd5 dum vss ffe_taps_slice n=32

* dummy pair
xda sum_p vdd dum vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=0.9p pd=3.52u ps=5.6u $ small drain on the summing node, 0.8 mA at code 0
xdb sum_n vdd dum vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=0.9p pd=3.52u ps=5.6u $ matches xda

.ends ffe_taps_cell

.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd vss

* tail line at a quarter of the unit's current density
* The tails then need only about 0.1 V, which leaves room for the pairs
* at the low end of the delay line's output CM.
xptl vtail pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit, Iu
xntl vtail vtail vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four NMOS units

* taps: pre, main, post
xtm xm_p xm_n sum_p sum_n cm0 cm1 cm2 cm3 cm4 cm5 cm_neg vtail vdd vss ffe_taps_cell
xt0 x0_p x0_n sum_p sum_n c00 c01 c02 c03 c04 c05 c0_neg vtail vdd vss ffe_taps_cell
xtp xp_p xp_n sum_p sum_n cp0 cp1 cp2 cp3 cp4 cp5 cp_neg vtail vdd vss ffe_taps_cell

* summing load
xrlp vdd sum_p vss rppd w=2u l=7u $ 0.95 kohm, carries about 0.4 mA
xrln vdd sum_n vss rppd w=2u l=7u $ matches xrlp
xpsp sum_p pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ constant part, about 1.8 mA, wide for 0.3 V of Vsd at slow
xpsn sum_n pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ matches xpsp
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f

* common-mode reference
* A divider from vdd, from an nbias replica and to vss gives 0.826,
* 0.849 and 0.875 V at slow, typical and fast. The replica rises at slow
* where vdd falls, so the reference moves less than vdd; it still drops
* a little at slow to give the summing sources headroom. Legs of 3, 9
* and 9 units.
xpvx vx pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit
xnvx vx vx vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit, vx near nbias
xra1 vdd ra1 vss rhigh w=0.5u l=12u $ 33 kohm unit, 3.5 uA from vdd
xra2 ra1 ra2 vss rhigh w=0.5u l=12u
xra3 ra2 ref vss rhigh w=0.5u l=12u
xrb1 vx rb1 vss rhigh w=0.5u l=12u
xrb2 rb1 rb2 vss rhigh w=0.5u l=12u
xrb3 rb2 rb3 vss rhigh w=0.5u l=12u
xrb4 rb3 rb4 vss rhigh w=0.5u l=12u
xrb5 rb4 rb5 vss rhigh w=0.5u l=12u
xrb6 rb5 rb6 vss rhigh w=0.5u l=12u
xrb7 rb6 rb7 vss rhigh w=0.5u l=12u
xrb8 rb7 rb8 vss rhigh w=0.5u l=12u
xrb9 rb8 ref vss rhigh w=0.5u l=12u
xrc1 ref rc1 vss rhigh w=0.5u l=12u
xrc2 rc1 rc2 vss rhigh w=0.5u l=12u
xrc3 rc2 rc3 vss rhigh w=0.5u l=12u
xrc4 rc3 rc4 vss rhigh w=0.5u l=12u
xrc5 rc4 rc5 vss rhigh w=0.5u l=12u
xrc6 rc5 rc6 vss rhigh w=0.5u l=12u
xrc7 rc6 rc7 vss rhigh w=0.5u l=12u
xrc8 rc7 rc8 vss rhigh w=0.5u l=12u
xrc9 rc8 vss vss rhigh w=0.5u l=12u

* common-mode sense
xrsp sum_p cms vss rhigh w=0.5u l=15u $ 41 kohm, under 1 % of the differential load
xrsn sum_n cms vss rhigh w=0.5u l=15u $ matches xrsp

* error amplifier
* The output stage copies xm3's current density, so o1 sits within a few
* tens of mV of od at every corner. The kit's long devices have low
* output resistance, and any Vds difference between the pair's drains
* shows up directly as CM error.
xm1 o1 ref ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA, leaves 0.3 V of Vds at slow
xm2 od cms ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm1
xmt ct vtail vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail line, Iu at 0.1 V of headroom
xm3 od od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ near weak inversion, small gate so the mirror pole stays near 300 MHz
xm4 o1 od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ matches xm3
xcc o1 vdd cap_cmim w=60u l=60u $ 5.4 pF, dominant pole, about 50 degrees of margin at fast
xmx n2 o1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ copy of xm4
xmn2 n2 n2 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit
xmn3 pg n2 vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:4, so xmx runs near xm4's current
xmd pg pg vdd vdd sg13_lv_pmos w=2u l=0.18u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:30 of each summing source

.ends ffe_taps
