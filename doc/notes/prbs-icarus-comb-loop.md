# prbs: the reset test hung in Icarus 12

The generator and the checker first built their next state in `always_comb` blocks that stepped a local vector sixteen times, reading and writing the same variable. Icarus cannot narrow the sensitivity of such a block, so it made the block sensitive to the vector it writes. Icarus 13 settled, but Icarus 12 (also on this machine) looped forever at time zero and `make logic-reset` never finished. Both steps are now pure functions of the registered state, assigned continuously, and the reset test passes in both versions. The target also runs `vvp` under a time-out, so a hang fails instead of waiting.
