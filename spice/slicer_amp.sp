* slicer_amp: per-phase degenerated CML amplifier with a signed offset DAC

.subckt slicer_amp in_p in_n out_p out_n a0 a1 a2 a3 a4 a_neg nbias pbias vdd vss

* input pair
* The pair sets most of the gain through its gm, which the constant-gm bias
* ties to the rppd sheet, so the gain stays a resistor ratio within a few
* per cent. Wider devices track better but load the summing node more.
xm_p out_n in_p s_p vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.1p as=10.9p pd=50u ps=62u $ about 0.8 mA
xm_n out_p in_n s_n vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.1p as=10.9p pd=50u ps=62u $ matches xm_p

* neutralization
* Each input also sees the output that its own device does not drive, through about the pair's gate-drain
* capacitance. The slicers' differential kick then cancels at the input, and so does the Miller part of the
* input capacitance.
xcn_p in_p out_p cap_cmim w=3.6u l=3.6u $ 20 fF
xcn_n in_n out_n cap_cmim w=3.6u l=3.6u $ matches xcn_p

* degeneration to a common tail, a twelfth of a unit a side
xd_p s_p tail vss rppd w=2u l=1.5u m=12
xd_n s_n tail vss rppd w=2u l=1.5u m=12

* loads to the regulated top node, 1.5 units a side
xl_p1 top l_p vss rppd w=2u l=1.5u $ 229 ohm unit
xl_p2 l_p out_p vss rppd w=2u l=1.5u m=2 $ half unit
xl_n1 top l_n vss rppd w=2u l=1.5u
xl_n2 l_n out_n vss rppd w=2u l=1.5u m=2

* tail line at an eighth of the unit density
* Iu comes from an NMOS unit turned round by a wide PMOS pair. A PMOS unit
* on pbias runs 9 % high at fast and 2 % low at slow, which moved the gain
* by as much.
xnin turn nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit, Iu
xpin turn turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ wide, so xnin keeps its Vds at slow
xpline line turn vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ matches xpin
xnline line line vss vss sg13_lv_nmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ eight NMOS units
xtail tail line vss vss sg13_lv_nmos w=2u l=1u m=159 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ with the DAC's 93 units the pair's 1.58 mA at code 0, saturated down to 0.2 V at slow

* offset DAC, three eighths of Iu a step
* The range holds the FFE's offset at the start weights, where the main tap's full code carries
* more of it than the trained weights do, with the amplifier's own and the error slicer's over G.
* A leg whose bit is clear sinks its current from the tail, so it only adds
* to the pair's common current. A set bit takes it from one output instead,
* so the output common mode stays where it was at every code.
xib0 b0b a0 vdd vss slicer_amp_inv
xib1 b1b a1 vdd vss slicer_amp_inv
xib2 b2b a2 vdd vss slicer_amp_inv
xib3 b3b a3 vdd vss slicer_amp_inv
xib4 b4b a4 vdd vss slicer_amp_inv
xipos pos a_neg vdd vss slicer_amp_inv
xg0 out_p out_n tail a0 b0b pos a_neg line vss slicer_amp_leg n=1
xg1 out_p out_n tail a1 b1b pos a_neg line vss slicer_amp_leg n=2
xg2 out_p out_n tail a2 b2b pos a_neg line vss slicer_amp_leg n=4
xg3 out_p out_n tail a3 b3b pos a_neg line vss slicer_amp_leg n=8
xg4 out_p out_n tail a4 b4b pos a_neg line vss slicer_amp_leg n=16

* top node
* The loads meet at one node fed by one PMOS, so the PMOS and its loop put
* only common-mode noise on the outputs.
xptop top gate vdd vdd sg13_lv_pmos w=360u l=0.13u ng=24 ad=68p as=82p pd=378u ps=432u $ about 35 mV of Vsd at slow
xcg gate vdd cap_cmim w=30u l=30u m=2 $ dominant pole of the loop

* common-mode reference
* The divider of the summing node's loop (0.825, 0.847 and 0.873 V at slow,
* typical and fast), so the slicers keep the input common mode they had.
xpvx vx pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit
xnvx vx vx vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit
xra1 vdd ra1 vss rhigh w=0.5u l=12u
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
xrsp out_p cms vss rhigh w=0.5u l=15u $ 41 kohm, under 1 % of the load
xrsn out_n cms vss rhigh w=0.5u l=15u $ matches xrsp

* error amplifier
xm1 gate ref ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA
xm2 od cms ct vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm1
xmt ct line vss vss sg13_lv_nmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ Iu
xm3 od od vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ long for gain
xm4 gate od vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ matches xm3

cw_p out_p vss 5f
cw_n out_n vss 5f

.ends slicer_amp

.subckt slicer_amp_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ static logic, minimum
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u $ static logic, minimum
.ends slicer_amp_inv

* One DAC leg of n steps on the tail line, steered by its bit and the sign.
.subckt slicer_amp_leg out_p out_n tail bit bitb pos neg line vss n=1
xleg d line vss vss sg13_lv_nmos w=2u l=1u m={3*n} ad=0.68p as=0.68p pd=4.68u ps=4.68u $ three eighths of Iu a step
xoff d bitb tail vss sg13_lv_nmos w=1.5u l=0.13u m={n} ad=0.51p as=0.51p pd=3.68u ps=3.68u $ to the tail while the bit is clear
xon d bit m vss sg13_lv_nmos w=0.75u l=0.13u m={n} ad=0.255p as=0.255p pd=2.18u ps=2.18u
xsp m pos out_n vss sg13_lv_nmos w=0.75u l=0.13u m={n} ad=0.255p as=0.255p pd=2.18u ps=2.18u $ a positive code pulls out_n down
xsn m neg out_p vss sg13_lv_nmos w=0.75u l=0.13u m={n} ad=0.255p as=0.255p pd=2.18u ps=2.18u
.ends slicer_amp_leg
