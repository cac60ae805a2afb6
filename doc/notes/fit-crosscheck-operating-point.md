# Fit: lane operating point under SPARSE

The cross-check transient of the lane's front end (main tap alone at +63, spacing code 5, typical) failed its operating point: ngspice fell into true gmin stepping under SPARSE and stopped with a time step too small at an ESD diode of `rx_term`. The same deck's operating point under KLU converges directly. The cross-check adds `.option klu` to the lane's deck; the lane bench itself is unchanged.
