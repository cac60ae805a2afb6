# ffe_taps: 40u summing sources sat at the edge of saturation at slow

The sources were first cut from 60u to 40u (l 0.18u), to lower their noise now that they carry less current. At slow with the trained weights (pre -12, main 63, post -22) a hand operating point gave 0.327 V across each source against a Vdsat of 0.333 V, and 0.7 mS of output conductance beside the 0.95 kohm load. At the boost weights (main 63, post -63) the source was in triode. The 40u sources saved 0.02 mV of noise at typical. They are back at 60u, which leaves 0.33 V against 0.29 V at the boost weights at slow.
