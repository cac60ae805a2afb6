# slicer_amp: the gain moved 9 % from slow to fast

With little degeneration the gain follows gm x RL, and the constant-gm bias holds that product only if the pair's current follows the bias core. The tail line was first fed by a PMOS unit on pbias, which carries 49.1, 50.2 and 54.1 uA at slow, typical and fast against 52.6, 49.8 and 50.2 uA for the NMOS unit. The gain was 4.5 % below typical at slow and 4.2 % above it at fast.

The line is now fed by an NMOS unit on nbias, turned round by a wide PMOS pair, as the tap cells' mirror reference is. The gain is 2.059, 2.085 and 2.134 at slow, typical and fast.

At the same time the tail sat at 0.2 V at slow on a quarter-density line and lost about 13 % of its current there. The line is now at an eighth of the unit density.
