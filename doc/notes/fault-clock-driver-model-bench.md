# Clock-buffer fault: the model bench stopped instead of failing its row

The planted clock-buffer fault (the clkb driver's PMOS at a tenth of its width) must take `model_margin` from pass to fail. In the first two CI runs of release five the faulted `model` bench gave no value at all, so the sign-off's faults check failed.

Two things stopped it. The fit's allowance run swept the selection latch's input from 400 to 680 ps after the clock, and with the slow clkb edges a rising latch output at 645 ps was still captured, so the fit refused the sweep as one that does not hold the allowance (model bench at typical on a copy with the patch, CI run on commit d2c331a). The sweep now runs to 780 ps. At fast, without the fault, the allowance came out the same, 522.6 ps (`signoff sim benches/design.toml fit --corner fast`). With the fit through, the logic then ended in status 15, because the lock check of this release refused the lane that the late odd phase left. The training bench wrote its codes and exited non-zero, and the model bench stopped on that.

The model bench now gives the model's figures at the codes that the logic holds when a bring-up ends without lock, with `lock_status` and without `train_us`. A missing training time still fails the `training_time` row in a normal run, so a slice that does not lock cannot pass. The lane and budget benches still stop, since their transistor runs need a locked lane.

The third CI run (commit 320c157) then stopped the faulted bench at slow in the `resolve` run, where the latch's output never rose within a clock period for the 5 mV input. A size that stays undecided within a period now has no resolve time and is left out of the fit, provided every smaller size stays undecided too and at least one resolves; on that run's waveform the fit used 10, 20 and 40 mV.
