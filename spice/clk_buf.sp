* MEKAR half-rate clock buffer

.subckt clk_buf ck_p ck_n clk clkb vcm vdd vss

* input termination
xrtp ck_p ct vss rppd w=8u l=1.27u  ; 50 ohm at typical with heads
xrtn ck_n ct vss rppd w=8u l=1.27u  ; same as xrtp
xcct ct vss cap_cmim w=26u l=26u    ; 1 pF holds the tap at 1 GHz
xrcm ct vcm vss rppd w=1u l=1.8u    ; 500 ohm keeps clock common mode off vcm

* AC coupling into self-biased inverters
* The feedback resistor also sets how fast the bias recovers from a start or a stop of the
* clock, so we keep it at 20 kohm (about 5 ns) rather than making the corner lower.
xccp ck_p ap cap_cmim w=11.5u l=11.5u  ; 200 fF, several times the stage input with its Miller part
xccn ck_n an cap_cmim w=11.5u l=11.5u  ; same as xccp
xrfp ap bp vss rhigh w=0.5u l=6.7u     ; 20 kohm
xrfn an bn vss rhigh w=0.5u l=6.7u     ; same as xrfp

* first stage, biased at its own trip point
xm1np bp ap vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u          ; about 60 uA at the trip point
xm1pp bp ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u    ; 2:1 puts the trip near vdd/2
xm1nn bn an vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u          ; same as xm1np
xm1pn bn an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u    ; same as xm1pp

* second stage, same ratio so its trip matches the first
xm2np cp bp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; fanout 4 into the driver
xm2pp cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u     ; 2:1
xm2nn cn bn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; same as xm2np
xm2pn cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u     ; same as xm2pp

* weak cross-coupling between the legs
xmxnp cn cp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; a quarter of stage two, so it steers and never holds
xmxpp cn cp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; 2:1
xmxnn cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same as xmxnp
xmxpn cp cn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; same as xmxpp

* output drivers
* The legs cross here: three inversions from ck_n give clk in phase with ck_p.
xm3nn clk cn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u      ; fanout 5 into about 135 fF
xm3pn clk cn vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 ad=2.052p as=2.862p pd=12.32u ps=18.32u ; 1.8:1 evens rise and fall, for duty and skew
xm3np clkb cp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u     ; same as xm3nn
xm3pp clkb cp vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 ad=2.052p as=2.862p pd=12.32u ps=18.32u ; same as xm3pn

* output cross-coupling pulls clk and clkb into step
xmonn clk clkb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; a sixth of the driver
xmopn clk clkb vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u    ; 1.8:1 as the driver
xmonp clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; same as xmonn
xmopp clkb clk vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u    ; same as xmopn

.ends clk_buf
