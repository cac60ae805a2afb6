# bias: short-channel replica core did not hold gm x R

The first constant-gm core used 0.13u NMOS devices at the delay-cell pair's current density, so that gm of the pair would follow 1/Rb. Its gm x Rb moved from 0.66 to 0.85 between the slow and fast corners and by 8 % with the supply alone. The second core transistor sat at about 0.25 V of Vds against 0.5 V on the diode side, and DIBL of the 0.13u devices shifted the loop by an amount comparable to the 60 mV across Rb.

The core now uses 0.7u devices (K = 8) with a wide PMOS mirror that gives the resistor side about 0.45 V of Vds. A sweep of core length, width and K against the gain of a 0.13u cell in a chain showed this region tracking within about 1.5 % per cell over the three corners, which is what matters for the section gain.
