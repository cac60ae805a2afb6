# Package layers: the clock latency's module name

The clock-to-sample latency measurement was first moved out of the lane bench into a module named `latency`. The lane's `run` holds a local `latency` (the even phase's latency), which would have shadowed the module before its first use, and the fit has a function of that name. The module is `mekar/sampling.py` instead.
