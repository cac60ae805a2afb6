# ffe bench: compose read a negative code as a difference

The common-mode cases were first written as signed codes, `compose case_m values 0 0 -13 -12 ...`. ngspice read `0 -13` as one difference, so the vectors came out shorter than the loop, every index past their end drew an "upper limit" warning and the printed common modes belonged to the wrong cases. The codes and the signs are now separate vectors of magnitudes and 0 or 1.
