# slicer_amp bench: a waveform does not copy into the const plot

The bandwidth run subtracts a transient without the step from one with it. The first version kept the first run's differential output with `let const.quiet = v(se_p) - v(se_n)`, as the slicer bench keeps its scalars. ngspice accepts that only for a scalar, and for a waveform it left no vector, so every later line failed.

The bench now keeps the first run's linearized plot and names it through `$curplot`, and the second run reads `{$quiet}.se_p`. Both runs are linearized on the same 1 ps grid, so the two vectors line up.
