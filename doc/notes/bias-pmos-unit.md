# bias: pbias unit current was low

pbias was first made by a unit NMOS (w=2u l=1u, gate nbias) pulling Iu through the PMOS unit diode. The PMOS unit needs about 0.9 V of Vsg, so that NMOS sat at 0.3 V (0.16 V at slow) of Vds, at or below its Vdsat, and the PMOS unit carried 46 uA instead of 50 uA at typical.

pbias now comes from its own copy of the core current through a 20u x 1u NMOS mirror, which stays saturated at 0.16 V. The PMOS unit carries 50.2 uA at typical.
