* StrongARM slicer, NMOS inputs, NAND SR latch. The threshold is set by an auxiliary pair equal to the input pair and
* cross-connected to subtract, whose gates see the difference of two complementary R-2R ladders (t7 inverted), so
* the threshold tracks the input pair's own curve. Each pair has its own tail, so a common-mode difference between
* the ladders and the summing node does not shift current from one pair to the other. nbias is not used.
.subckt slicer in_p in_n clk q qb t0 t1 t2 t3 t4 t5 t6 t7 nbias vdd vss

* input and threshold pairs
xmtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; with xmtaux, x nodes fall to mid-rail in about 40 ps at slow
xmtaux taux clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as xmtail
xminp xp in_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; low overdrive for integration gain and noise
xminn xn in_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; as xminp
xmthp xn dac_p taux vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; equal to the input pair, so one DAC volt is one input volt
xmthn xp dac_n taux vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; as xmthp

* regeneration
xmlnp outn outp xp vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; wider adds self-load, no faster
xmlnn outp outn xn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as xmlnp
xmlpp outn outp vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; matches the NMOS pull-down near mid-rail at slow
xmlpn outp outn vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as xmlpp

* precharge
xmpop outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light output node
xmpon outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmpop
xmpxp xp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; recharges x and the tail node within the low phase at slow
xmpxn xn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmpxp

* NAND SR latch
* The late input (qb or q) sits next to the output, and the feedback PMOS is weak so that the second edge is not held back.
xmqpi q outn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sets q as soon as outn falls
xmqpf q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds q only
xmqnf q qb qs vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; q load is one gate input and the other NAND
xmqni qs outn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmqnf
xmbpi qb outp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xmqpi
xmbpf qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xmqpf
xmbnf qb q bs vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmqnf
xmbni bs outp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmqnf

* reset assist
* Through the NANDs alone q falls only after qb has risen and the losing output has climbed back from its dip,
* about 100 ps after q would rise at slow. Each output's inverter pulls the opposite node down directly. Its trip
* point sits low, so the dip of the losing output (to 0.62 V at slow) leaves it below 0.1 V.
xmain ian outn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; light load on outn
xmaip ian outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weaker than the NMOS for a low trip point
xmapn iap outp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmain
xmapp iap outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xmaip
xmaq q iap vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; beats the 0.3 um feedback PMOS without loading outp much
xmab qb ian vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmaq

* latch state load balance
* The channel of xmqpi forms only when q is high, so the load on outn, and with it the threshold, would follow the last
* decision by a few mV. A PMOS on outn whose channel forms when qb is high cancels part of it.
xmdq qb outn qb vdd sg13_lv_pmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u ; smaller leaves more hysteresis at fast, larger more at slow
xmdb q outp q vdd sg13_lv_pmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u ; as xmdq

* ladder drivers
* The ladders have about 100 kohm per rung, so the drivers' 0.7 kohm is a fixed part of every 2R leg and the rungs are
* lengthened by half of it.
xmdn0a tb0 t0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.7 kohm on
xmdp0a tb0 t0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; same resistance as the NMOS
xmdn0b tt0 tb0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp0b tt0 tb0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn1a tb1 t1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp1a tb1 t1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn1b tt1 tb1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp1b tt1 tb1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn2a tb2 t2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp2a tb2 t2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn2b tt2 tb2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp2b tt2 tb2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn3a tb3 t3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp3a tb3 t3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn3b tt3 tb3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp3b tt3 tb3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn4a tb4 t4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp4a tb4 t4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn4b tt4 tb4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp4b tt4 tb4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn5a tb5 t5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp5a tb5 t5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn5b tt5 tb5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp5b tt5 tb5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn6a tb6 t6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp6a tb6 t6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn6b tt6 tb6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp6b tt6 tb6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn7a tb7 t7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp7a tb7 t7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a
xmdn7b tt7 tb7 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xmdn0a
xmdp7b tt7 tb7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as xmdp0a

* ladder p
* Both ladders see the code as offset binary, so the sign bit drives ladder p inverted and ladder n direct. The
* ladder outputs are pulled towards 0.85 V (at typical) and scaled to 0.21 by xra and xrb, which sets 2 mV per code.
xrtp lp0 vss vss rppd w=0.5u l=385.4u ; 2R plus one driver
xrgp0 lp0 tt0 vss rppd w=0.5u l=384u ; 2R, 0.15 % matching
xrgp1 lp1 tt1 vss rppd w=0.5u l=384u ; 2R
xrgp2 lp2 tt2 vss rppd w=0.5u l=384u ; 2R
xrgp3 lp3 tt3 vss rppd w=0.5u l=384u ; 2R
xrgp4 lp4 tt4 vss rppd w=0.5u l=384u ; 2R
xrgp5 lp5 tt5 vss rppd w=0.5u l=384u ; 2R
xrgp6 lp6 tt6 vss rppd w=0.5u l=384u ; 2R
xrgp7 dac_p tb7 vss rppd w=0.5u l=384u ; 2R
xrsp0 lp0 lp1 vss rppd w=0.5u l=192.7u ; R plus half a driver
xrsp1 lp1 lp2 vss rppd w=0.5u l=192.7u ; R
xrsp2 lp2 lp3 vss rppd w=0.5u l=192.7u ; R
xrsp3 lp3 lp4 vss rppd w=0.5u l=192.7u ; R
xrsp4 lp4 lp5 vss rppd w=0.5u l=192.7u ; R
xrsp5 lp5 lp6 vss rppd w=0.5u l=192.7u ; R
xrsp6 lp6 dac_p vss rppd w=0.5u l=192.7u ; R
xrap dac_p vdd vss rppd w=0.5u l=70u ; with xrbp, mid code at 0.85 V
xrbp dac_p vss vss rppd w=0.5u l=226u ; with xrap, 0.21 of the ladder swing

* ladder n
xrtn ln0 vss vss rppd w=0.5u l=385.4u ; as xrtp
xrgn0 ln0 tb0 vss rppd w=0.5u l=384u ; 2R
xrgn1 ln1 tb1 vss rppd w=0.5u l=384u ; 2R
xrgn2 ln2 tb2 vss rppd w=0.5u l=384u ; 2R
xrgn3 ln3 tb3 vss rppd w=0.5u l=384u ; 2R
xrgn4 ln4 tb4 vss rppd w=0.5u l=384u ; 2R
xrgn5 ln5 tb5 vss rppd w=0.5u l=384u ; 2R
xrgn6 ln6 tb6 vss rppd w=0.5u l=384u ; 2R
xrgn7 dac_n tt7 vss rppd w=0.5u l=384u ; 2R
xrsn0 ln0 ln1 vss rppd w=0.5u l=192.7u ; as xrsp0
xrsn1 ln1 ln2 vss rppd w=0.5u l=192.7u ; R
xrsn2 ln2 ln3 vss rppd w=0.5u l=192.7u ; R
xrsn3 ln3 ln4 vss rppd w=0.5u l=192.7u ; R
xrsn4 ln4 ln5 vss rppd w=0.5u l=192.7u ; R
xrsn5 ln5 ln6 vss rppd w=0.5u l=192.7u ; R
xrsn6 ln6 dac_n vss rppd w=0.5u l=192.7u ; R
xran dac_n vdd vss rppd w=0.5u l=70u ; as xrap
xrbn dac_n vss vss rppd w=0.5u l=226u ; as xrbp

* threshold filter
xcd dac_p dac_n cap_cmim w=11.5u l=11.5u ; 200 fF keeps the ladders' kT/C near 0.14 mV rms
xcgp dac_p vss cap_cmim w=5.8u l=5.8u ; 50 fF absorbs the common-mode kick of the tail edge
xcgn dac_n vss cap_cmim w=5.8u l=5.8u ; as xcgp
.ends slicer
