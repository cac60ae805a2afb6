* ffe_taps: three tap cells signed by swapping their inputs, switched-resistor mirrors, the summing load and its common-mode loops

* One binary group of a tap: n pair fingers and the mirror leg under them.
* The leg is n copies of the unit leg, so its fingers run at the unit's
* current density at every code. Its switch closes while sel is high.
.subckt ffe_taps_group ga gb out_a out_b line sel vss n=1

* pair fingers
xa out_a ga tail vss sg13_lv_nmos w=0.36u l=0.13u m={n} ad=0.1224p as=0.1224p pd=1.4u ps=1.4u $ 35 uA/um a side, 1 dB near 400 mVppd
xb out_b gb tail vss sg13_lv_nmos w=0.36u l=0.13u m={n} ad=0.1224p as=0.1224p pd=1.4u ps=1.4u $ matches xa

* mirror leg
xleg tail line src vss sg13_lv_nmos w=8u l=1u m={2*n} ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units a finger at low density, saturated down to 0.12 V of Vds
xres src sw vss rppd w=1u l=8u m={n} $ 2.2 kohm a finger, 55 mV
xsel sw sel vss vss sg13_lv_nmos w=2u l=0.13u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 8 mV a finger, matched by the reference

.ends ffe_taps_group

.subckt ffe_taps_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ static logic, minimum
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ static logic, minimum
.ends ffe_taps_inv

* Pass gate ahead of the fingers' gates. The delay line's outputs sit near
* 1 V, where the PMOS carries the signal and the NMOS is nearly off. The NMOS
* passes an input pulled low.
.subckt ffe_taps_gate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp a onb b vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.34p pd=19.04u ps=19.8u $ about 170 ohm at 1 V
.ends ffe_taps_gate

* One signed tap. The sign swaps the two inputs ahead of the fingers, so
* one set of fingers serves both signs.
.subckt ffe_taps_cell x_p x_n sum_p sum_n b0 b1 b2 b3 b4 b5 neg line vdd vss

* sign
xineg neg pos vdd vss ffe_taps_inv
xsap x_p ga pos neg vdd vss ffe_taps_gate
xsbn x_n gb pos neg vdd vss ffe_taps_gate
xsan x_n ga neg pos vdd vss ffe_taps_gate
xsbp x_p gb neg pos vdd vss ffe_taps_gate

* binary groups
xg0 ga gb sum_n sum_p line b0 vss ffe_taps_group n=1
xg1 ga gb sum_n sum_p line b1 vss ffe_taps_group n=2
xg2 ga gb sum_n sum_p line b2 vss ffe_taps_group n=4
xg3 ga gb sum_n sum_p line b3 vss ffe_taps_group n=8
xg4 ga gb sum_n sum_p line b4 vss ffe_taps_group n=16
xg5 ga gb sum_n sum_p line b5 vss ffe_taps_group n=32

.ends ffe_taps_cell

.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd vss

* mirror reference leg
* Two fingers' worth of a closed leg, fed with Iu, so a finger gets Iu / 2.
xnr line line rsrc vss sg13_lv_nmos w=8u l=1u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrr rsrc rsw vss rppd w=1u l=8u m=2
xsr rsw vdd vss vss sg13_lv_nmos w=2u l=0.13u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ closed copy of xsel

* taps: pre, main, post
xtm xm_p xm_n sum_p sum_n cm0 cm1 cm2 cm3 cm4 cm5 cm_neg line vdd vss ffe_taps_cell
xt0 x0_p x0_n sum_p sum_n c00 c01 c02 c03 c04 c05 c0_neg line vdd vss ffe_taps_cell
xtp xp_p xp_n sum_p sum_n cp0 cp1 cp2 cp3 cp4 cp5 cp_neg line vdd vss ffe_taps_cell

* reference current
* Iu comes from an NMOS unit on nbias, turned round by a wide PMOS pair.
* A PMOS unit on pbias ran 8 % high at fast and put the full-scale
* current outside its budget.
xnin turn nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit, Iu
xpin turn turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ wide, so xnin keeps its Vds at slow
xpref line turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ matches xpin

* summing load
xrlp vdd sum_p vss rppd w=2u l=3.2u $ 0.45 kohm, so the summing node's pole stays near 2 GHz
xrln vdd sum_n vss rppd w=2u l=3.2u $ matches xrlp
xpsp sum_p pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ the weights' current beyond the resistors, wide for 0.3 V of Vsd at slow
xpsn sum_n pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ matches xpsp

* common-mode references
* A divider from vdd, from an nbias replica and to vss. The replica rises
* at slow where vdd falls, so the references move less than vdd. They
* still drop a little at slow to give the summing sources headroom. Legs
* of 3, 9 and 9 units meet at ref2, and ref lies one fifth of a unit
* below it, where the sources hold the summing node. The sinks hold it at
* ref2, so the two loops never work against each other.
xpvx vx pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit
xnvx vx vx vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit, vx near nbias
xra1 vdd ra1 vss rhigh w=0.5u l=12u $ 33 kohm unit, 3.5 uA from vdd
xra2 ra1 ra2 vss rhigh w=0.5u l=12u
xra3 ra2 ref2 vss rhigh w=0.5u l=12u
xrb1 vx rb1 vss rhigh w=0.5u l=12u
xrb2 rb1 rb2 vss rhigh w=0.5u l=12u
xrb3 rb2 rb3 vss rhigh w=0.5u l=12u
xrb4 rb3 rb4 vss rhigh w=0.5u l=12u
xrb5 rb4 rb5 vss rhigh w=0.5u l=12u
xrb6 rb5 rb6 vss rhigh w=0.5u l=12u
xrb7 rb6 rb7 vss rhigh w=0.5u l=12u
xrb8 rb7 rb8 vss rhigh w=0.5u l=12u
xrb9 rb8 ref2 vss rhigh w=0.5u l=12u
xrd ref2 ref vss rhigh w=0.5u l=12u m=5 $ 6.6 kohm, about 18 mV between the loops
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

* amplifier tail line
* The amplifiers keep a plain quarter-density mirror of their own. Their
* tails sit near 0.17 V at slow, too low for a degenerated leg.
xpam vamp pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit, Iu
xnam vamp vamp vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four NMOS units

* source loop
* The output stage copies xm3's current density, so o1 sits within a few
* tens of mV of od at every corner. The kit's long devices have low
* output resistance, and any Vds difference between the pair's drains
* shows up directly as CM error.
xm1 o1 ref ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA, leaves 0.3 V of Vds at slow
xm2 od cms ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm1
xmt ct vamp vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Iu at 0.1 V of headroom
xm3 od od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ near weak inversion, small gate so the mirror pole stays near 300 MHz
xm4 o1 od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ matches xm3
xcc o1 vdd cap_cmim w=30u l=30u m=4 $ 5.5 pF, dominant pole
xmx n2 o1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ copy of xm4
xmn2 n2 n2 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit
xmn3 pg n2 vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:4, so xmx runs near xm4's current
xmd pg pg vdd vdd sg13_lv_pmos w=2u l=0.18u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:30 of each summing source

* sink loop
* A copy of the source loop's amplifier with the sense on the output
* side. While the sources hold the node at ref, ko sits near vdd and
* xkk takes all that xky leaks, so n3 stays at vss and the sinks are off.
* Once the weights are too light for the resistors, the node rises to
* ref2 and the sinks take the rest.
xk1 kd ref2 ck vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xm1
xk2 ko cms ck vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xk1
xkt ck vamp vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of xmt
xk3 kd kd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ copy of xm3
xk4 ko kd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ matches xk3
xkc ko vdd cap_cmim w=30u l=30u m=2 $ 2.7 pF, dominant pole
xky n3 ko vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ copy of xk4
xkn n3 n3 vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long, so the sinks run far above it
xkk n3 vamp vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Iu / 4 kept off the sinks
xnsp sum_p n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=13.8u $ short, so it adds little to the summing node
xnsn sum_n n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=13.8u $ matches xnsp

.ends ffe_taps
