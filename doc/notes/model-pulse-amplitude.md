# Model: pulses at half the lane's amplitude

The first typical parameter files from `make params` gave a trained main cursor of 50.3 mV and an inner eye of 54 mV with the lane's codes (main +63, post -21, pre -6, h1 11, spacing 4), against 93.9 mV and 151 mV from the transistor lane. The model document defined a symbol as +-400 mV of open-circuit differential source, while the lane bench drives each leg 400 mV about the common mode, which is +-800 mV differential. The fit followed the document, so every pulse was half the lane's.

The document now defines the symbol as the lane's (+-800 mV open-circuit differential, 800 mVppd into a matched load), and the fit must scale its symbol to match. With every pulse of the same files doubled, the model gives 97.6 mV and 147 mV.
