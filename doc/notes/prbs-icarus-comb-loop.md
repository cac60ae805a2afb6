# prbs: the reset test hung in Icarus 12

The generator and the checker first built their next state in `always_comb` blocks that stepped a local vector sixteen times, reading and writing the same variable. Icarus cannot narrow the sensitivity of such a block, so it made the block sensitive to the vector it writes. Icarus 13 settled, but Icarus 12 (also on this machine) looped forever at time zero and `make logic-reset` never finished. The generator's step is now a pure function of the registered state, assigned continuously. The checker predicts every bit from received bits only, so its sixteen checks now run side by side on one vector of the word and the 31 bits before it, which is also a shorter path than the stepped loop. The reset test passes in both versions. The target also runs `vvp` under a time-out, so a hang fails instead of waiting.
