# Raw reader: frequency of a batch raw file

The first reader rejected the AC plot of a raw file written by `ngspice -b -r`, because the scale was not real. ngspice writes the frequency of a complex plot as a complex number, and in the batch raw file the imaginary half is left uninitialised (values such as 4.7e-310 were read). The reader now keeps only the real part of a complex plot's scale and checks the other vectors for NaN as before.
