* bias: constant-gm reference, unit gates and vcm

.subckt bias vcm nbias pbias vdd vss

* constant-gm core
* The NMOS pair runs at L = 0.7u in moderate inversion, where the gain of
* the 0.13u delay cells tracked best over corners. A 0.13u replica core
* moved several per cent with supply and corner through DIBL.
xn1 core_n core_n vss vss sg13_lv_nmos w=10u l=0.7u ng=2 m=4 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ diode side, Iu
xn2 core_p core_n src vss sg13_lv_nmos w=10u l=0.7u ng=2 m=32 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ K = 8
xp1 core_n core_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ wide, so xn2 keeps about 0.45 V of Vds
xp2 core_p core_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ matches xp1

* Rb, 7.5 delay-cell resistor units
xrb1 src rb1 vss rppd w=2u l=1.5u $ same unit as the CML loads
xrb2 rb1 rb2 vss rppd w=2u l=1.5u
xrb3 rb2 rb3 vss rppd w=2u l=1.5u
xrb4 rb3 rb4 vss rppd w=2u l=1.5u
xrb5 rb4 rb5 vss rppd w=2u l=1.5u
xrb6 rb5 rb6 vss rppd w=2u l=1.5u
xrb7 rb6 rb7 vss rppd w=2u l=1.5u
xrb8 rb7 vss vss rppd w=2u l=1.5u m=2 $ half unit, sets Iu to 50 uA

* unit gates
* pbias is made from its own copy of Iu because a unit NMOS would sit in
* triode at the PMOS unit's gate voltage.
xp3 nbias core_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ copies Iu
xn3 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS unit
xp5 sink core_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u $ copies Iu
xn5 sink sink vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ wide for a low Vdsat
xn4 pbias sink vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u $ saturated down to pbias of 0.16 V at slow
xp4 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ PMOS unit

* start-up
* xs1 holds su high while nbias is low, so xs3 pulls core_p down and
* current flows. Once nbias is up xs2 holds su at vss and xs3 is off.
xs1 su vss vdd vdd sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up, about 1 uA
xs2 su nbias vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ beats xs1 by far at nbias
xs3 core_p su vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick current into the core

* vcm divider, 5/7 of vdd
* A ratio of vdd keeps vcm inside 0.80 to 0.92 V over the supply range;
* 1.1 kohm units give about 1.6 kohm at the tap.
xv1 vdd v1 vss rppd w=1u l=4u
xv2 v1 vcm vss rppd w=1u l=4u
xv3 vcm v3 vss rppd w=1u l=4u
xv4 v3 v4 vss rppd w=1u l=4u
xv5 v4 v5 vss rppd w=1u l=4u
xv6 v5 v6 vss rppd w=1u l=4u
xv7 v6 vss vss rppd w=1u l=4u

.ends bias
