* fake ffe_taps: each tap gu x w x v0 x tanh(vin / v0) into 1 kohm loads with 20 fF, 1.5 mA from vdd
* The weight w is the signed code; bit 5 counts {bit5} instead of 32, and
* v0 shrinks by 10 % below code 32. The main tap's v0 is multiplied by
* neg0 for a negative input. The summing CM is 0.85 V plus kcm times
* (main - post) / 63, kpre times pre / 63 and kpost times post / 63, and
* each input has cin to vss. A tap whose input CM falls below 0.3 V stops drawing its
* tail current, iu_m, iu_0 or iu_p a code step, half from each summing
* node.
.subckt ffe_taps xm_p xm_n x0_p x0_n xp_p xp_n sum_p sum_n
+ cm0 cm1 cm2 cm3 cm4 cm5 cm_neg c00 c01 c02 c03 c04 c05 c0_neg cp0 cp1 cp2 cp3 cp4 cp5 cp_neg
+ nbias pbias vdd vss
bwm wm vss v = ((v(cm0) > 0.6) + 2 * (v(cm1) > 0.6) + 4 * (v(cm2) > 0.6) + 8 * (v(cm3) > 0.6)
+ + 16 * (v(cm4) > 0.6) + {bit5} * (v(cm5) > 0.6)) * (v(cm_neg) > 0.6 ? -1 : 1)
bw0 w0 vss v = ((v(c00) > 0.6) + 2 * (v(c01) > 0.6) + 4 * (v(c02) > 0.6) + 8 * (v(c03) > 0.6)
+ + 16 * (v(c04) > 0.6) + {bit5} * (v(c05) > 0.6)) * (v(c0_neg) > 0.6 ? -1 : 1)
bwp wp vss v = ((v(cp0) > 0.6) + 2 * (v(cp1) > 0.6) + 4 * (v(cp2) > 0.6) + 8 * (v(cp3) > 0.6)
+ + 16 * (v(cp4) > 0.6) + {bit5} * (v(cp5) > 0.6)) * (v(cp_neg) > 0.6 ? -1 : 1)
bi sum_n sum_p i = {gu} * (
+ v(wm) * {v0m} * (abs(v(wm)) < 31.5 ? 0.9 : 1) * tanh((v(xm_p) - v(xm_n)) / ({v0m} * (abs(v(wm)) < 31.5 ? 0.9 : 1)))
+ + v(w0) * v(v0main) * tanh((v(x0_p) - v(x0_n)) / v(v0main))
+ + v(wp) * {v0p} * (abs(v(wp)) < 31.5 ? 0.9 : 1) * tanh((v(xp_p) - v(xp_n)) / ({v0p} * (abs(v(wp)) < 31.5 ? 0.9 : 1))))
bv0main v0main vss v = {v00} * (abs(v(w0)) < 31.5 ? 0.9 : 1) * (v(x0_p) - v(x0_n) < 0 ? {neg0} : 1)
bcm cm vss v = 0.85 + {kcm} * (v(w0) - v(wp)) / 63 + {kpre} * v(wm) / 63 + {kpost} * v(wp) / 63
bkill_p sum_p vss i = -v(killed) / 2
bkill_n sum_n vss i = -v(killed) / 2
bkilled killed vss v = {iu_m} * abs(v(wm)) * ((v(xm_p) + v(xm_n)) / 2 < 0.3 ? 1 : 0)
+ + {iu_0} * abs(v(w0)) * ((v(x0_p) + v(x0_n)) / 2 < 0.3 ? 1 : 0)
+ + {iu_p} * abs(v(wp)) * ((v(xp_p) + v(xp_n)) / 2 < 0.3 ? 1 : 0)
rlp sum_p cm 1k
rln sum_n cm 1k
clp sum_p vss 20f
cln sum_n vss 20f
cinm xm_p vss {cin}
rsupply vdd vss 800
.ends ffe_taps
