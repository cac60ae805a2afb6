# Noise and jitter budget

The lane model assumes 1 mV rms of white noise to 4 GHz at the pads and 8 ps rms of clock jitter. The budget asks whether the circuit's own noise fits inside those two figures at every corner, at the codes that the logic trains. Both ratios are printed by the `budget` bench (`python3 -m mekar.budget`), which fits the model at its corner, trains its own codes through the logic as the `model` bench does (16 dB channel only), runs the noise and jitter at those codes, and prints the model's margin with the simulated noise beside the one with the assumed 1 mV. Benches share no results, so it does not read the codes of a `model` or `lane` run. By hand it also takes the codes of an earlier run:

    python3 -m mekar.budget --corner typical --codes build/lane-run/typical/spec/lane/typical/trained.json

| Figure | Meaning |
|---|---|
| `frontend_noise_mv` | rms noise of the front end at the summing node, 1 MHz to 4 GHz, at the trained weights, both amplifiers and their six slicers attached and in precharge |
| `amp_noise_even_mv`, `amp_noise_odd_mv` | each amplifier's output noise to 4 GHz at its trained offset code, with its three slicers, over its gain at 1 MHz (`amp_gain_even`, `amp_gain_odd`) |
| `amp_noise_mv`, `amp_gain` | the noisier amplifier's input-referred noise, and its gain |
| `slicer_noise_mv` | rms input noise of one slicer, at its own input |
| `slicer_referred_mv` | `slicer_noise_mv` over `amp_gain`, the slicer's noise referred to the summing node |
| `total_noise_mv` | root-sum-square of `frontend_noise_mv`, `amp_noise_mv` and `slicer_referred_mv`, at the summing node |
| `allowance_mv` | rms noise that 1 mV rms of white noise to 4 GHz at the pads gives at the summing node through the same front end and weights |
| `noise_ratio` | `total_noise_mv` over `allowance_mv`; a ratio of rms values, so 1.4 means twice the power |
| `clock_jitter_ps` | rms jitter of the `clk` rising edge at the slicers, from the clock buffer's devices |
| `jitter_ratio` | `clock_jitter_ps` over 8 ps |

Every part is referred to the summing node, where the allowance is. The amplifier's gain is flat well past the band (its bandwidth is at least 2.5 GHz), so the slicer's noise is divided by its gain at 1 MHz. The front end's noise is taken at the summing node, before the amplifier's own bandwidth, which counts the part above it in full and errs on the safe side. The model decides at the slicer inputs, so the bench gives the model's margin with the simulated noise as `total_noise_mv` times `amp_gain` there.

The front-end figures come from the `noise` bench's code in `mekar/frontend.py` (a `.noise` run of pads, termination, bias, FFE and both amplifiers with the 100 ohm source made noiseless). The same run prints the summing node's common mode, and the amplifier run (`frontend.run_amp_noise`) puts each amplifier's input on a noiseless source at that common mode, with its own offset code and three slicers, and runs one `.noise` at each phase's slicer inputs. The slicer and clock figures come from `mekar/sensitivity.py`, which is also run alone by the `slicer_noise` and `clock_jitter` benches of `benches/design.toml` (`make slicer-noise`, `make clock-jitter`).

## Slicer input noise

A StrongARM is a time-varying circuit and ngspice's devices make no noise in a transient, so we take the noise from impulse sensitivity functions. One slicer sits on the slicer bench's 200 ohm, 80 fF summing node at the taps' common mode, with a 1 GHz clock of 30 ps edges and a threshold code of zero. A first run finds when the x nodes reach mid-rail after the clock's crossing, which ends the integration. The decision is read 120 ps later, when the latch has amplified it but is still linear. Two runs give the gain from a 0.1 mV input to `outp - outn` at that instant, and the input that makes that output zero. A third run at that input records each device's thermal drain-current density `sid`, which the PSP model reports in a transient.

For each of ten devices (input pair, threshold pair, the four latch devices and both tails) a 5 aC charge is injected from drain to source at instants 5 ps apart, from 15 ps before the clock's crossing to 80 ps after the x nodes reach mid-rail. The change in the decision, over the charge and over the input gain, is the device's input-referred sensitivity. The input noise variance is the sum over devices of the integral of sensitivity squared times `sid / 2` over time, the `/2` turning the one-sided density into a two-sided one. The threshold ladders move slowly against a decision, so their noise is taken from a `.noise` run of `dac_p - dac_n` with the clock low and added at unit gain, since the threshold pair equals the input pair. The injections across one device run in one ngspice deck, which alters the source's pulse between transients and prints each run's decision under the run's own name together with the pulse height and start that the run used. The bench fails on a run whose line is missing, unparsed or not a number, or whose pulse is not the one asked for.

The bench fails when a doubled charge does not double the change within 10 %, or when the sum read 80 ps after the x nodes reach mid-rail differs from the one read at 120 ps by more than 20 %. An independent estimate comes from the integrating pairs alone: the four pair devices' `sid / 2` integrated from the clock's crossing until the x nodes reach mid-rail, over the square of the integral of one input device's gm. It ignores the latch and the part of the integration after the latch takes over, so it should land near the impulse-sensitivity figure of the two pairs (`slicer_isf_integrating_mv`), somewhat above it. Flicker noise is not counted.

## Clock-path jitter

The first stage of `clk_buf` is biased through its 20 kohm feedback resistor, and an impulse anywhere in that stage moves the bias and with it every edge for about 5 ns. A sensitivity function over one edge therefore misses most of the jitter, so we run a long transient with random currents. A first run over two clock periods reads `sid` of each device, and the sum over the devices whose drains meet at each of the six drain nodes (`bp`, `bn`, `cp`, `cn`, `clk`, `clkb`) is averaged over the second period. Each node then gets a held Gaussian current with that one-sided density (4 ps steps, fixed seed), and the buffer with its lane load (six slicers, the selection latches and 18 fF a clock for the demux) runs for 14 periods with and without the currents. The jitter is the rms difference of the `clk` rising edges of the two runs over the ten edges that follow the first five. The noise on the bias starts with the run and builds up as fast as the clean run's own period error decays, which is by 0.64 a period at typical and 0.65 at slow. The bench reads this ratio from the clean run's edges and fails if the ratio to the tenth power, the part of the bias noise's variance still missing at the sixth edge, exceeds 5 %. A third run passes the same random current into 1 kohm and 0.2 pF, and the bench fails if its mean square is more than 15 % from `S R / 4C`.

The resistors' noise is left out. The feedback resistors add about 2 % of the first stage's current density, and the clock termination's noise is common to the source outside the slice. The density averaged over a period does not follow the devices' state within the period. As a check on the fast part, an impulse-sensitivity sum over 30 ps either side of each node's last crossing before the edge, run by hand while the bench was written, gave 0.08 ps at typical against 0.15 ps from the bench. The bench's figures above came from 40 periods (33 edges). A hand run of the noisy and clean decks over 64 periods at typical gave 0.161 ps over the 60 edges after the first five, and the correlation between edges 1 to 5 apart stayed within its own scatter (-0.16 to 0.21), so ten edges give the rms within about 22 % (one standard deviation). The same run showed an offset between the two runs' time steps. With the random currents set to zero but their 4 ps breakpoints kept, the edges come 0.06 ps earlier than in the clean run, and the noisy run's edges are 0.08 ps early on average. The offset makes the rms 0.161 ps where the shifts less 0.06 ps give 0.140 ps, about 15 % more. It is left in the figure, where it errs on the safe side.

## Results

Hand runs of `python3 -m mekar.budget` on the schematic (buffer and delay sections after gain-early attempts 2 and 3, release one's slicer and clock buffer) at release one's bench-derived codes (a codes file that has since been removed), with the spacing codes that the `ffe` bench now trims to (6, 3 and 10) and h1 and the data level scaled by the rise in pad-to-summing-node gain. The tap weights are -6, 63 and -21 at every corner.

| Figure | typical | slow | fast |
|---|---|---|---|
| `frontend_noise_mv` | 0.85 | 0.81 | 0.81 |
| `slicer_noise_mv` | 0.80 | 0.90 | 0.77 |
| `total_noise_mv` | 1.17 | 1.21 | 1.12 |
| `allowance_mv` | 0.73 | 0.58 | 0.74 |
| `noise_ratio` | 1.61 | 2.10 | 1.50 |
| `clock_jitter_ps` | 0.15 | 0.22 | 0.12 |
| `jitter_ratio` | 0.019 | 0.027 | 0.015 |

At the codes that the logic trains (main tap about 40), the `model` bench of the clean-clone run of commit 461dc88 gave `noise_ratio` 2.12, 2.59 and 1.65 and `jitter_ratio` 0.022, 0.031 and 0.016, because the lower main weight shrinks the allowance while the slicer's noise stays. The slicer's parts at typical are 0.46 mV from the input pair, 0.44 mV from the threshold pair, 0.48 mV from the latch and 0.13 mV from the threshold ladders. The integrating-pair estimate gives 0.80 mV against 0.64 mV from the impulse sensitivities of the two pairs. The three gain-early attempts are described in `doc/notes/slicer-integration-capacitors.md`, `doc/notes/ffe_buf-unit-gain.md` and `doc/notes/ffe_delay-parallel-cells.md`.

With the amplifiers of release six (their first drawing, at 890b2c5 of the amplifier's own branch) and release five's slicer, the `budget` bench at typical on commit 7d17b55 (`signoff sim`, tap cells extracted, `doc/runs/amp_slice_typical.txt`) gave the parts below at its own codes (-13, 60, -20, h1 15, dlev 89, spacing 1). Slow and fast have not been run.

| Figure | typical |
|---|---|
| `frontend_noise_mv` | 0.580 |
| `amp_noise_mv` (even, odd) | 0.151, 0.151 |
| `amp_gain` | 2.076 |
| `slicer_noise_mv`, and over the gain | 0.805, 0.388 |
| `total_noise_mv` | 0.714 |
| `allowance_mv` | 0.498 |
| `noise_ratio` | 1.43 |
| `margin_ui`, and `margin_sim_ui` with the simulated noise | 0.369, 0.368 UI |

The front end now takes most of the budget. Its 0.58 mV at the summing node alone is 1.16 times the allowance, so the ratio cannot reach 1 through the slicer, whose part falls with the gain, or the amplifier, whose 0.15 mV adds about 5 % to the noise power.
