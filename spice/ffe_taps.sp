* ffe_taps: three signed tap cells on switched-resistor mirrors, the summing load and its common-mode loop

* One binary group of a tap: n pair fingers and the mirror leg under them.
* The leg is n copies of the unit leg, so its fingers run at the unit's
* current density at every code. Its switch closes only while both sel
* and sign are high.
.subckt ffe_taps_group x_p x_n out_a out_b line sel sign vss n=1

* pair fingers
xa out_a x_p tail vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ 0.36u a finger at 35 uA/um, 1 dB near 400 mVppd
xb out_b x_n tail vss sg13_lv_nmos w={n*0.36u} l=0.13u ng={n}
+ ad={n==1 ? 0.1224p : n*0.0684p} pd={n==1 ? 1.4u : n*0.74u}
+ as={n==1 ? 0.1224p : 0.36u*(0.68u+(n-2)*0.19u)} ps={n==1 ? 1.4u : 2*(0.36u*(1+n/2)+0.68u+(n-2)*0.19u)} $ matches xa

* mirror leg
xleg tail line src vss sg13_lv_nmos w=8u l=1u m={2*n} ad=2.72p as=2.72p pd=16.68u ps=16.68u $ two units a finger at low density, saturated down to 0.12 V of Vds
xres src sw vss rppd w=1u l=8u m={n} $ 2.2 kohm a finger, 55 mV, all the slow corner's headroom allows
xsel sw sel mid vss sg13_lv_nmos w=2u l=0.13u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 8 mV a finger, matched by the reference
xsign mid sign vss vss sg13_lv_nmos w=2u l=0.13u m={n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xsel

.ends ffe_taps_group

* The twin of a leg, on while its bit is 0, feeds the tap's dummy pair so
* that the summing nodes carry nearly the same current at every code. At
* code 0 the dummy leaves the twins only 0.1 to 0.2 V of Vds, and the
* common-mode loop takes up their shortfall.
.subckt ffe_taps_twin dum line selb vss n=1
xleg dum line src vss sg13_lv_nmos w=8u l=1u m={2*n} ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of the group's leg
xres src sw vss rppd w=1u l=8u m={n} $ copy of the group's resistor
xsel sw selb vss vss sg13_lv_nmos w=1u l=0.13u m={n} ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half width, as the group's two switches in series
.ends ffe_taps_twin

.subckt ffe_taps_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ static logic, minimum
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ static logic, minimum
.ends ffe_taps_inv

* One signed tap. A set bit closes the leg under its positive or its
* negative group, as the sign says, and a clear bit closes the twin.
* Each group from bit 1 up is drawn as two halves on either side of the
* row's centre, so the halves have nodes of their own.
.subckt ffe_taps_cell x_p x_n sum_p sum_n b0 b1 b2 b3 b4 b5 neg line vdd vss

* sign and bit inverters
xineg neg pos vdd vss ffe_taps_inv
xi0 b0 b0b vdd vss ffe_taps_inv
xi1 b1 b1b vdd vss ffe_taps_inv
xi2 b2 b2b vdd vss ffe_taps_inv
xi3 b3 b3b vdd vss ffe_taps_inv
xi4 b4 b4b vdd vss ffe_taps_inv
xi5 b5 b5b vdd vss ffe_taps_inv

* positive groups
xp0 x_p x_n sum_n sum_p line b0 pos vss ffe_taps_group n=1
xp1a x_p x_n sum_n sum_p line b1 pos vss ffe_taps_group n=1
xp1b x_p x_n sum_n sum_p line b1 pos vss ffe_taps_group n=1
xp2a x_p x_n sum_n sum_p line b2 pos vss ffe_taps_group n=2
xp2b x_p x_n sum_n sum_p line b2 pos vss ffe_taps_group n=2
xp3a x_p x_n sum_n sum_p line b3 pos vss ffe_taps_group n=4
xp3b x_p x_n sum_n sum_p line b3 pos vss ffe_taps_group n=4
xp4a x_p x_n sum_n sum_p line b4 pos vss ffe_taps_group n=8
xp4b x_p x_n sum_n sum_p line b4 pos vss ffe_taps_group n=8
xp5a x_p x_n sum_n sum_p line b5 pos vss ffe_taps_group n=16
xp5b x_p x_n sum_n sum_p line b5 pos vss ffe_taps_group n=16

* negative groups, drains crossed
xn0 x_p x_n sum_p sum_n line b0 neg vss ffe_taps_group n=1
xn1a x_p x_n sum_p sum_n line b1 neg vss ffe_taps_group n=1
xn1b x_p x_n sum_p sum_n line b1 neg vss ffe_taps_group n=1
xn2a x_p x_n sum_p sum_n line b2 neg vss ffe_taps_group n=2
xn2b x_p x_n sum_p sum_n line b2 neg vss ffe_taps_group n=2
xn3a x_p x_n sum_p sum_n line b3 neg vss ffe_taps_group n=4
xn3b x_p x_n sum_p sum_n line b3 neg vss ffe_taps_group n=4
xn4a x_p x_n sum_p sum_n line b4 neg vss ffe_taps_group n=8
xn4b x_p x_n sum_p sum_n line b4 neg vss ffe_taps_group n=8
xn5a x_p x_n sum_p sum_n line b5 neg vss ffe_taps_group n=16
xn5b x_p x_n sum_p sum_n line b5 neg vss ffe_taps_group n=16

* twins
xd0 dum line b0b vss ffe_taps_twin n=1
xd1a dum line b1b vss ffe_taps_twin n=1
xd1b dum line b1b vss ffe_taps_twin n=1
xd2a dum line b2b vss ffe_taps_twin n=2
xd2b dum line b2b vss ffe_taps_twin n=2
xd3a dum line b3b vss ffe_taps_twin n=4
xd3b dum line b3b vss ffe_taps_twin n=4
xd4a dum line b4b vss ffe_taps_twin n=8
xd4b dum line b4b vss ffe_taps_twin n=8
xd5a dum line b5b vss ffe_taps_twin n=16
xd5b dum line b5b vss ffe_taps_twin n=16

* dummy pair
xda sum_p vdd dum vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=0.9p pd=3.52u ps=5.6u $ small drain on the summing node, 0.8 mA at code 0
xdb sum_n vdd dum vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=0.9p pd=3.52u ps=5.6u $ matches xda

.ends ffe_taps_cell

.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd vss

* mirror reference leg, drawn as two halves either side of the main
* row's bit 0. Both switches of the reference are held closed, so every
* closed leg sees the same switch drop.
xnra line line rsrca vss sg13_lv_nmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ one finger's worth of leg units
xrra rsrca rswa vss rppd w=1u l=8u $ one finger's resistor
xsra rswa vdd rmida vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ closed copy of xsel
xgra rmida vdd vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ closed copy of xsign
xnrb line line rsrcb vss sg13_lv_nmos w=8u l=1u m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches xnra
xrrb rsrcb rswb vss rppd w=1u l=8u $ matches xrra
xsrb rswb vdd rmidb vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xsra
xgrb rmidb vdd vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xgra

* taps: pre, main, post
xtm xm_p xm_n sum_p sum_n cm0 cm1 cm2 cm3 cm4 cm5 cm_neg line vdd vss ffe_taps_cell
xt0 x0_p x0_n sum_p sum_n c00 c01 c02 c03 c04 c05 c0_neg line vdd vss ffe_taps_cell
xtp xp_p xp_n sum_p sum_n cp0 cp1 cp2 cp3 cp4 cp5 cp_neg line vdd vss ffe_taps_cell

* summing load, its common-mode loop and the mirror's reference current

* reference current
* Iu comes from an NMOS unit on nbias, turned round by a wide PMOS pair.
* A PMOS unit on pbias ran 8 % high at fast and put the full-scale
* current outside its budget.
xnin turn nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit, Iu
xpin turn turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ wide, so xnin keeps its Vds at slow
xpref line turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ matches xpin

* summing load
xrlp vdd sum_p vss rppd w=2u l=7u $ 0.95 kohm, carries about 0.4 mA
xrln vdd sum_n vss rppd w=2u l=7u $ matches xrlp
xpsp sum_p pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ constant part, about 1.8 mA, wide for 0.3 V of Vsd at slow
xpsn sum_n pg vdd vdd sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=13.7p pd=63u ps=72u $ matches xpsp

* common-mode reference
* A divider from vdd, from an nbias replica and to vss gives 0.826,
* 0.849 and 0.875 V at slow, typical and fast. The replica rises at slow
* where vdd falls, so the reference moves less than vdd. It still drops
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

* error amplifier tail line
* The amplifier keeps a plain quarter-density mirror of its own. Its tail
* sits near 0.17 V at slow, too low for a degenerated leg.
xpam vamp pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit, Iu
xnam vamp vamp vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four NMOS units

* error amplifier
* The output stage copies xm3's current density, so o1 sits within a few
* tens of mV of od at every corner. The kit's long devices have low
* output resistance, and any Vds difference between the pair's drains
* shows up directly as CM error.
xm1 o1 ref ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA, leaves 0.3 V of Vds at slow
xm2 od cms ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm1
xmt ct vamp vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Iu at 0.1 V of headroom
xm3 od od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ near weak inversion, small gate so the mirror pole stays near 300 MHz
xm4 o1 od vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ matches xm3
xcc o1 vdd cap_cmim w=30u l=30u m=4 $ 5.5 pF, dominant pole, about 50 degrees of margin at fast
xmx n2 o1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ copy of xm4
xmn2 n2 n2 vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit
xmn3 pg n2 vss vss sg13_lv_nmos w=2u l=1u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:4, so xmx runs near xm4's current
xmd pg pg vdd vdd sg13_lv_pmos w=2u l=0.18u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:30 of each summing source

.ends ffe_taps
