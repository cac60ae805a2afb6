# LMS: c+1 settles short of the widest eye

The logic bench checks every trained code within two steps of the model evaluator's best codes, which put c-1 and c+1 at the widest inner eye. On the typical parameter file c+1 trained 3 to 5 steps short of the best in four of the five cases that lock on it (-15 against -19 from the search, -16 against -20 at forced code 5), and 1 step short at slow and fast, so four cases miss (logic bench on commit 8635e71).

Sign-sign LMS stops c+1 where the error's median no longer depends on d(k-2). At the typical codes (-9, 63, -15) that leaves the linear second post-cursor 1.7 steps positive, against -0.6 steps at the best codes, and the lowest ones, which bound the inner eye, carry it. The medians and the extremes part because the levels of the ones are not spread evenly, and the tap's compression at full code flattens the upper ones, but we have not measured how much of the gap each accounts for. The eye at the trained codes on the typical file is 233 mV against 252 mV at the best codes, and the margin is 0.545 UI. The same gap appeared with `swing` at 60 steps, where the main tap trains to 53 to 59 (logic bench on a copy with `SWING_RESET` at 60). No fix has been tried. The parameter files are to be regenerated with compression curves at every stage, which will move the codes, and the cases stay listed as misses until then.

With the compression fit in the committed parameter files and `swing` at 74 the gap stayed (commit fd0cb88, `doc/runs/logic_bench.txt`): c+1 lies 3 to 6 codes from the widest eye, and at slow h1 sits at its rail of 0 with c+1 at -25. Training with 384 main LMS blocks in place of 96 (a copy with that reset, 216 us to lock) left the slow codes exactly where they were, so the loops have settled and are not short of time. A noiseless reference of the same loops in the model, with the expected votes under the model's noise, settled 3 to 6 codes from the logic on the same files as well, so it could not stand in for the evaluator's best either and was not kept. The code check against the evaluator's best stays in the bench as a listed miss.
