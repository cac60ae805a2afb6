Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan against the specification found five more cases. A third round, held when release one had landed, read the plan for training, the model and the later releases. Each release adds the design failures that its own work met, and the rows of the tap cells' release are T1 to T4. Two later rounds read the design as built at release four (C1 to C5 on the circuits, L1 to L5 on the logic, the model and the board views) and the plan for releases five to seven (X1 to X6). Each row gives the failing case, its severity, the fix that the design now carries and the test or run that covers it. A row whose part belongs to a later release says so and is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - DR
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Trimmed to 500 ps, many first-order cells lose about 43/N dB at 1 GHz, and a section gain of 0.85 to 1.15 then needs each cell within about 1 %. An open-loop cell on a plain mirror drifts several per cent with temperature, which drops the boost at full code to about 7 dB.
     - fatal
     - Constant-gm bias on an rppd resistor (``bias``), so each cell's gain is a resistor ratio. About eight cells per section, sized from noise, with about 6 dB of loss restored by a zero in ``ffe_buf``. r = g x post full scale / main full scale kept within 0.75 to 1.3.
     - ``ffe_sweeps`` bench (``make ffe-sweeps``, ``doc/runs/ffe_sweeps.txt``) prints ``gain1_db``, ``loss1_db``, ``gain2_db``, ``loss2_db`` and ``r`` at every corner; row ``ffe_boost`` on the ``ffe`` bench.
   * - DR2
     - Calibrating at zero weights misses the offsets of the buffer, delay cells and tap pairs, about 21 mV sigma at the trained summing node.
     - serious
     - Calibration switch in ``ffe_buf``; calibrate at the start weights and again at the trained weights, then a short LMS pass.
     - ``make ffe-offset`` prints the FFE's output offset over 20 fixed seeds with the switch closed: -38 to +33 mV (sigma 17.7 mV) at the start weights and -39 to +30 mV (sigma 18.5 mV) at main +63, post -21, pre -6 (``doc/runs/ffe_offset.txt``, release-one tap cells), well inside the slicer's trim range of at least 246 mV. The logic calibrates at the start weights and again at the trained weights, then runs a short LMS; the ``logic`` bench's ``mismatch`` case draws slicer and FFE offsets for 20 fixed seeds and checks every residual offset within 10 mV after lock.
   * - DR3
     - A data slicer reaches the logic only through the selection latch, so a trim search on one slicer is masked by its untrimmed partner.
     - serious
     - The logic drives the other phase's data thresholds to a rail while one phase is calibrated, once per polarity.
     - The logic's calibration drives the other phase's data thresholds to a rail for each polarity, and the ``logic`` bench asserts that rail pair on every data-slicer search; its ``cal_fail`` case and the 20-seed ``mismatch`` case (``doc/logic.md``).
   * - DR4
     - Two free-running dividers power up in one of four relative states, and three of them misorder the odd nibble.
     - serious
     - One divide-by-4 on ``clk`` with a synchronous reset serves both phases; the odd load is retimed onto ``clkb``.
     - ``backend`` bench checks the bit order with the reset released at two times (``make design-benches``); ``make reset-check`` runs the lane with the reset released three clock periods later, checks zero errors and that ``dout0`` still carries an even-phase bit, and records the result in ``doc/runs/reset_check.txt``.
   * - DR5
     - The bench's clock phase ignored clock insertion and slicer aperture delay, so the transistors sampled 60 ps or more off centre.
     - serious
     - The lane measures the delay from the clock input to the slicer's sampling instant at its own corner and moves the clock by it.
     - ``make design-benches`` prints the ``clk_buf`` bench's insertion delay, duty cycle and skew at every corner (``doc/runs/design_benches.txt``); the lane prints ``clock_latency_ps`` for each phase at its corner.
   * - DR6
     - The AC-coupling capacitors charge to the first bit's level and put a slowly decaying offset at the summing node.
     - serious
     - The transmitter's PWL starts at 0 V differential.
     - The lane prints ``sum_offset_mv`` before data arrives (limit 5 mV).
   * - DR7
     - Fourteen light delay cells put 1.5 to 2.9 mV rms at the summing node, beyond what the model assumes.
     - serious
     - Few cells with low load resistance, possible because the buffer's DC gain of 0.5 halves the low-frequency swing.
     - ``make noise`` runs a ``.noise`` of the front end referred to the summing node at every corner. Its hand runs through ``signoff sim`` gave 1.05, 0.99 and 1.01 mV rms at typical, slow and fast, over the 0.8 mV budget (pending). The slicer's own noise has no bench yet (pending).
   * - DR8
     - A tail-current weight shrinks the pair's linear range, so a half-weight post tap saturates near 90 mV.
     - serious
     - Source-degenerated tap pairs and PMOS sources for the constant part of the load current.
     - ``ffe_sweeps`` bench (``make ffe-sweeps``) prints each tap's 1 dB compression input at full and quarter code.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - If the divider reset were a register of the logic, asserting it would stop ``clk_word`` and with it the only clock that could release it.
     - fatal
     - The divider reset is a pin of the slice (``rst`` on ``demux``), released synchronously to ``clk``; it is in no register word. The logic's own reset is released only once ``clk_word`` runs.
     - Port contract in ``doc/blocks.md``. The logic's synchroniser releases its reset on the second ``clk_word`` edge. ``logic_reset`` (Icarus) holds ``rst`` with ``clk_word`` stopped and checks every output known; the ``logic`` bench's ``reset_in_lms`` case stops the clock during LMS and brings the lane up again.
   * - R2
     - A calibration short across terminated pads leaves a residual signal while the far end transmits, which can bias the trim by 20 mV.
     - serious
     - Series switches between the pads and the buffer open during calibration, while shunt switches hold the buffer's gates at ``vcm``.
     - ``make cal-feedthrough`` drives the transmitter through the channel with the switches set for calibration and prints the residual at the summing node. Its hand runs at the three corners gave a residual at the bench's own floor of about 0.3 mV and -104 to -105 dB from pads to summing node with the short closed; the figures are not yet recorded under ``doc/runs``.
   * - R3
     - No timing was agreed between the demux outputs and the logic's capture edge.
     - serious
     - ``dout`` and ``eout`` change on the falling edge of ``clk_word``, half a word period from the capture edge.
     - ``backend`` bench prints the output delay after the falling edge at every corner (34 to 137 ps over the three corners, ``doc/runs/design_benches.txt``). Constraining the flow's inputs with those figures is release two (pending).
   * - R4
     - LMS steps the error threshold by 2 h1, but the DAC's settling and the demux latency were not budgeted.
     - serious
     - The logic must discard error samples for the DAC's settling time after each threshold change, and the model must carry that time and the demux latency.
     - ``python3 -m mekar.fit`` steps one slicer's ladder over its full range and prints the time to settle within 1 LSB, 65.3, 78.6 and 54.1 ns at typical, slow and fast (schematic, ``make params``). The model carries the ladder's time constant (``dac_tau_s``), and the logic drops ``settle_words`` (20 words, 80 ns) plus ``latency_words`` after every threshold change.
   * - R5
     - Only a block bench could find the tap-spacing code, so a slow or fast part would stay at its reset code.
     - serious
     - A bring-up search that retrains at each spacing code and keeps the code with the widest eye seen by the error slicer.
     - The logic's ``spacing_search`` trains once at the start weights, then ranks codes 0, 5, 10, 15 and two and one codes either side of the best by the error slicer's misses at one level, each after a short LMS from the previous code's weights; ``spacing_force`` skips it. The ``logic`` bench runs both (``spacing_choice``, ``forced_spacing``), and the lane runs on the code that the logic found on the model.

Release two
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - One pair per sign fed by a tail current runs at c/63 of its current density, so a post tap trained near a third of full weight loses most of its linear range, and a mirror referenced to vdd moves full scale from 0.71 to 1.23 of typical.
     - serious
     - Six-bit switched-resistor mirrors: each leg feeds its own binary group of pair fingers, so every finger runs at the same density at every code; the reference leg takes the constant-gm unit; an off leg feeds the dummy.
     - The ``ffe_sweeps`` bench (``make ffe-sweeps``) prints each tap's weight and 1 dB range at codes 1, 8, 16, 32 and 63 and the full-scale current at every corner. When these figures were still printed by the ``ffe`` bench, its run on the mirror tap cells (``doc/runs/ffe_taps_mirror.txt``) gave each range within 0.02 dB of full code's and each full scale within 0.95 to 1.08 of typical. The model fits each tap's large-signal curve at those codes; row ``agreement``.
   * - N2
     - The noise rule leaves the front end about 0.33 mV at the summing node, against 1.0 mV measured, and scaling by current alone would cost about 50 pJ/bit.
     - serious
     - One rule: simulated front-end and slicer noise over what 1 mV rms at the pads gives at the summing node. Gain early, within 40 pJ/bit, in at most three recorded attempts.
     - Rows ``noise_budget`` and ``jitter_budget``, printed by the ``budget`` bench (``mekar/budget.py``), with the margin at the simulated noise beside the row's. The attempts are notes in ``doc/notes/``; the ratio's state is in ``signoff/pending``.
   * - N3
     - The model took each tap's pulse at the reset spacing code only, though the trim moves loss as well as delay, so c+1 and h1 trained on it would be wrong for the transistors.
     - serious
     - The fit measures each tap's pad-to-summing-node response at all 16 spacing codes (AC) and turns it into pulses through the channel.
     - ``mekar/fit.py``; its transient cross-check at typical agrees within 5 % on the main cursor and 6 % on h1 (``doc/fit.md``). The lane prints its own main cursor and h1 at the chosen code against the model's (``main_error_pct``, ``h1_error_pct``).
   * - N4
     - The lane judged the odd bits at the even phase's instant, though the odd slicers sample 6 to 12 ps later.
     - minor
     - Each bit is sampled at its own phase's instant, in the lane and in the model.
     - ``lane.sample_instants`` and its test; the model's odd-instant test (``tests/test_model.py``).

Release three
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Magic extracts every finger of the tap cells as a device of its own, about 3,600 instances and 600 nets that only capacitors reach. On a finger-by-finger copy of the schematic the ``ffe`` bench had not finished after 50 minutes, against about 2 minutes on the schematic, and every bench and the lane include the tap cells.
     - serious
     - The project's own extraction (``mekar/extract.py``) merges parallel identical fingers into one instance with ``m`` and folds each capacitor-only net into its neighbours by the star-mesh transform, both exact; every other wiring capacitor of Magic's netlist is kept.
     - ``tests/test_extract.py``; the sign-off's ``pex`` check of ``ffe_taps`` matches the merged netlist against the schematic and checks that it holds Magic's capacitance.
   * - T2
     - The input pairs of both signs took their drains from the same contact column, so the drops to the two summing straps overlapped and shorted sum_p to sum_n.
     - fatal
     - The two halves take their drains from opposite columns of each finger.
     - ``lvs`` of ``ffe_taps``; the layout fault (``tests/faults/layout_ref_drain_contact.patch``, a missing contact on the reference leg's drain) shows that the match catches a broken connection in the drawn mirror.
   * - T3
     - End dummies with their gates on a live strap are counted as devices, and dummies at the row ends sit under the rows' metal1 gate straps.
     - minor
     - Every terminal of a dummy on vss through metal1 over the device, and the rows' gate straps lifted to metal4 across the end columns.
     - ``lvs`` and ``drc`` of ``ffe_taps``.
   * - T4
     - Each summing net reaches 756 drains along three rows about 200 um long, and its wiring (about 300 fF, 100 fF of it to the other summing net) moves the summing node's pole below 1 GHz. The drawn tap cells cost about 4 dB of boost at 1 GHz against the schematic, where 1 dB was allowed.
     - serious
     - Two attempts took the sum_p to sum_n coupling from 250 to 100 fF (straps 1.4 um apart, long drain drops 1.55 um apart). The fix we would try next is a floorplan with each group's pair fingers gathered next to the summing load and fed from the mirror rows through their tails.
     - ``ffe`` bench on ``signoff/ffe_taps.toml``. Release six redrew the cells with that floorplan, and they cost 0.78, 0.91 and 0.65 dB of boost at typical, slow and fast (layout document).

Release four
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Through the stock flow at 4 ns with a 5 % derate, the logic ended at -1.03 ns of setup slack at slow with 167 failing endpoints. Whole sums sat in one word: the PRBS checker's misses, count and error sum, the calibration's midpoints and next bounds, the LMS votes into their sums, and the error thresholds that went straight to the pins.
     - fatal
     - Those sums are split over two words, and the thresholds, ``cal_short`` and ``status`` leave through one output register. ``latency_words`` starts at 6 instead of 3, so the settling wait still starts when a code is at the pin.
     - ``flow`` bench (rows ``flow_setup``, ``flow_hold``, ``flow_derate``, ``flow_violations``); ``logic`` bench and ``logic_reset`` on the pipelined logic.
   * - B2
     - The pipelining moved the LMS votes, and the planted logic fault no longer applied, so the faults check would have failed on the patch instead of on the logic bench.
     - serious
     - The patch flips the same product where the registered vote is set.
     - ``faults`` check of ``signoff/mekar.toml``; applied by hand it fails 7 of 8 logic bench cases (``doc/notes/logic-fault-patch-stale.md``).
   * - B3
     - IBIS allows ``[Rgnd]`` and ``[Rpower]`` only on a ``Terminator`` model, which may not carry an ``[Algorithmic Model]``, so the on-die termination could not be written the usual way beside the AMI library.
     - minor
     - Each leg is a ``Dynamic_clamp`` submodel of two linear clamp tables, added to the ``Input`` model in Non-Driving mode.
     - ``tests/test_ibis.py`` loads the file in pyibis-ami and checks the input impedance and each corner's divider against the sweeps.
   * - B4
     - The AMI library's first sampling instant was one table step (15.6 ps) before the model's, because its one-UI box summed the impulse by the rectangle rule.
     - minor
     - The library and its driver integrate by the trapezoid rule; the instant equals the model's at every corner.
     - ``tests/test_ami.py``; ``ami_sample_ps`` printed by the ``lane`` bench.


Release five
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The other loops were first held until dlev's vote had changed sign within the blocks of each polarity on its own. With h1 at 0, dlev settles between the ones after a one and the ones after a zero, so every block of one polarity votes up and every block of the other down, neither ever changes sign, and on the typical and slow files c-1, c+1 and h1 never started and the bring-up ended in code 15.
     - serious
     - The hold ends once dlev's vote has changed sign from one block to the next, once at a block of each polarity (``doc/notes/lms-hold-per-polarity.md``).
     - The ``logic`` bench's bring-up cases.
   * - F2
     - The spacing search first counted misses at three quarters of dlev. The worst PRBS7 patterns of a trained lane lie about 18 % below dlev, so nearly every code scored no miss and the tie rule kept code 7 at every corner.
     - serious
     - The level is seven eighths of dlev, inside the lower tail at every code (``doc/notes/spacing-search-level.md``).
     - The ``logic`` bench's ``spacing_choice`` case; its eye check is a listed miss at typical and fast (``logic_codes_check`` pending).
   * - F3
     - The search drove its best code, still 0 from reset, for one word as it started, so the sections' trim would have switched twice for 4 ns.
     - minor
     - The search drives the host's code until it has ranked one (``doc/notes/spacing-search-entry-glitch.md``).
     - The ``logic`` bench asserts that no spacing code lasts a single word.
   * - F4
     - The first compression run drove the pads with 300 ps ramps. The buffer's degeneration capacitor bypasses its degeneration on fast edges, so the run compressed the buffer far more than the channel's slow edges do, its curve missed by up to 124 mV, and it took 97 CPU s.
     - serious
     - 600 ps ramps, about the 16 dB channel's edge at the pads, one level of 350 mV beside a 10 mV reference, and a 25 ps time step; about 20 CPU s (``doc/notes/fit-pulse-stimulus.md``).
     - ``tests/test_compression.py``; ``agreement`` at every corner.
   * - F5
     - The selection latch's allowance was first taken at the latch's input, where it depended on the edge that drove it, so at slow a slicer decision 9 ps earlier than an accepted driver edge was missed.
     - serious
     - The resolve time and the allowance are both taken at the latch's output, with the demux's first flop alone as the capture (``doc/notes/fit-latch-allowance.md``).
     - ``tests/test_compression.py``; ``model_margin`` at slow.
   * - F6
     - The benches' stage lines went to standard error, which ``signoff sim`` keeps in the run's log, so ``make lane`` still showed nothing for 20 minutes.
     - minor
     - ``make lane`` and ``make budget`` follow the run's log while ``signoff sim`` runs (``doc/notes/lane-progress-under-signoff-sim.md``).
     - ``tests/test_progress.py``.
   * - F7
     - Sign-sign LMS settles c+1 3 to 6 codes from the widest eye along the line where c+1 and h1 cancel the first post-cursor together, and at slow h1 rails at 0. The code check against the evaluator's best therefore misses on a logic that locks with 0.46 UI of margin or more.
     - serious
     - Open. The check stays in the ``logic`` bench as a listed miss; a signed h1 and the amplifier of release six are expected to move the point (``doc/notes/lms-post-tap-against-widest-eye.md``).
     - ``logic_codes_check`` pending.
   * - F8
     - With the planted clock-buffer fault, the fit's allowance sweep ended while the slow clkb still let the latch capture, so the faulted ``model`` bench stopped in the fit; with the sweep longer, the new lock check refused the lane and the bench stopped again. The faults check then saw no value where ``model_margin`` had to fail.
     - serious
     - The sweep runs to 780 ps, an input size that stays undecided within a period is left out of the resolve fit, and the ``model`` bench gives the model's figures at the codes a bring-up without lock leaves, with its status and no training time (``doc/notes/fault-clock-driver-model-bench.md``).
     - ``faults`` check of ``signoff/mekar.toml``: ``model_margin`` at 0 UI with status 15 at typical on the faulted copy; ``tests/test_train.py``.

Third round: the design as built
--------------------------------

This round read the circuits, logic, model and board views as built at release four, not the plan, and ran the board package in PyBERT, a link simulator that the project did not write. Release five builds the rows of the logic and the model; the front-end rows belong to release six and the board-view rows to release seven, and until then they stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The slicer alone breaks the noise rule. Its 0.80, 0.90 and 0.77 mV rms against allowances of 0.43, 0.36 and 0.48 mV give ratios of 1.9, 2.5 and 1.6, because its threshold pair equals its input pair (0.44 mV) and its latch adds 0.48 mV. More gain ahead of the taps does not help, since LMS holds the main cursor at the data level and the main weight trains lower.
     - serious
     - A CML amplifier per phase between the summing node and its slicers (gain 2 to 3), a smaller threshold pair, the summing node without dummy current, and the data level trained to the largest linear swing (release six; the gain loop of release five trains the data level towards ``swing``).
     - ``noise_budget`` at every corner and the ``slicer_amp`` bench. In the CI run on commit 2c3f174 the amplifier (gain 2.06 to 2.13) took the ratio from 1.80, 2.40 and 1.64 to 1.41, 1.82 and 1.19, the slicer's share now divided by G; the front end alone is 1.14, 1.40 and 1.01 times the allowance (``doc/notes/noise-budget-amplifier-attempt.md``). The smaller threshold pair is not built. Pending: ``noise_budget``, ``slicer_noise``, ``slicer_threshold``, ``slicer_amp``.
   * - C2
     - The drawn tap cells put 378 drain fingers a side on the summing node along three 200 um rows, because each binary group sits beside its mirror leg. The node carries about 720 fF against 220 fF on the schematic, its pole falls to about 0.8 GHz and the boost loses 4 dB, so at ``slow_bcs`` the schematic's 9.29 dB less that loss would be under the 9 dB row.
     - serious
     - Sign by swapping the tap's inputs, so one set of fingers serves both signs, the fingers of all taps in one common-centroid array beside the load, and the mirror legs away from it, joined by the tails (release six).
     - Release six: ``ffe_boost`` on the extracted cells, and the boost within 1 dB of the schematic (0.78, 0.91 and 0.65 dB, layout document). Pending: ``make crossed`` on the extracted cells, and the lane's share in ``tap_layout_cost``.
   * - C3
     - The crossed corners ran on the schematic before the layout, and the lane at ``slow_cold`` never ran because its clock-latency search met non-monotonic slicer decisions. The bias unit current spans 35 to 70 uA over the crossings and the section gain falls 28 % at ``slow_bcs``.
     - serious
     - The crossed corners rerun on the extracted cells with codes trained at each crossing, and the bias holds the CML gain within 15 % there (release six).
     - ``make crossed`` and ``make crossed-lane``, recorded under ``doc/runs/``. Not rerun on the redrawn tap cells, and the bias is not revised in this release. Pending: the ``crossed_*`` rows, ``spacing_trim_centre``.
   * - C4
     - The extraction holds capacitance only, so the summing straps' resistance is unseen. A 0.4 um Metal3 strap 200 um long is about 44 ohm, and 3.6 mA fed from one end drops about 80 mV of the slow corner's headroom.
     - serious
     - The compact array of release six shortens the straps, and their drop and current density are worked out from the kit's sheet resistance and current rules in the layout document.
     - Release six: the layout document, which finds every stretch of the summing path within the kit's current rules and at most 21 mV of drop.
   * - C5
     - The jitter ratio of 0.02 counts the clock path's device noise only. The CMOS clock buffer moves an estimated 0.14 ps per mV of supply at typical, and more at slow, so 10 to 20 mV rms of supply noise on an accelerator die could use much of the 8 ps.
     - serious
     - The jitter budget adds 10 mV rms of supply noise on ``vdd`` through the clock buffer's measured delay sensitivity (release seven).
     - Release seven: ``jitter_budget`` at every corner. Pending: ``jitter_supply_noise``.
   * - L1
     - The spacing search restarted LMS from the start weights at each of the 16 codes, 286 us in all, and its tie rule kept the middle of the first and last best codes even when they were not adjacent, so it could choose a code that never reached the best eye. The eye changes by about 0.5 mV a code, under the 2 mV step, so the choice among low codes was noise.
     - serious
     - A coarse and fine search from the previous code's weights, ranked by the error slicer's misses at one level, ties kept at the code nearest the middle of the range (``rtl/spacing_search.sv``, ``doc/logic.md``).
     - ``training_time`` stretch row at every corner; the ``logic`` bench's spacing-choice check in every bring-up case. In the CI run on commit 1ad7fb6 training took 100.1 us at every corner on the model (401 to 408 us before), and the search followed its rule at every corner of the logic bench; the eye at the chosen code is a listed miss at typical and fast (F7, ``logic_codes_check``).
   * - L2
     - The data level only ever fell, and its start was moved from 44 to 40 steps so that the agreement row passed at slow, which made the real eye 8 % smaller. Lock followed the end of LMS alone, so a false lock (c-1 at its rail) was caught only by the bench.
     - serious
     - c0 and ``dlev`` form one gain loop towards the ``swing`` register, whose reset value comes from the ``ffe`` bench's linear range. Lock is checked by the misses at half the data level and c0 the largest weight, with one retrain at c-1 = 0 and a status code of its own.
     - The ``logic`` bench's ``swing_high`` and ``false_lock`` cases; ``agreement`` at every corner. The main tap trains to full code at every corner, the FFE falling short of the 74 steps of ``swing``, and dlev follows the main cursor; the real inner eye at slow rose from 94.0 to 122.5 mV (CI run on commit 1ad7fb6). ``swing_high`` locks with the main tap saturated, and ``false_lock`` is caught by the weight test and ends in code 15.
   * - L3
     - Five of the logic bench's seven word-by-word assertions could not fire: ``$isunknown`` under Verilator's two states, ``cal_short`` against a status from the same register, and a range check on values built from 8 and 2 bits. The cases checked lock, errors and the largest weight, not the codes, and the planted LMS fault drove c-1 to a rail, which any check caught.
     - serious
     - Only assertions that can fail are kept. Each case checks its lock within its time-out, the model's margin at its codes and its status code, and the codes against the model evaluator's best, which is a listed miss for now (F7). The planted fault is a search that keeps its first code, which only the new check of the search's rule catches.
     - The ``logic`` bench (rows ``logic_bench``, ``logic_cases``) and its fault in ``signoff/mekar.toml``. On commit fd0cb88 it gave 0 failures in 11 cases with 8 listed misses, and 1 failure with the fault applied (``doc/runs/logic_bench.txt``, ``doc/runs/logic_fault.txt``).
   * - L4
     - The model compressed only at each tap's output, so the front end's compression at large swings was missing (the model's eye 17.9 % above the transistors' at fast, 2 points from the row), and its DFE was ideal although 20 mV takes 314 ps to resolve at slow.
     - serious
     - Compression curves after the buffer, after each delay section and at each tap, and the slicer's resolve time against input, in the model (``doc/model.md``).
     - ``agreement`` at every corner, on the gain loop's codes. In the CI run on commit 1ad7fb6 the model's eye was 5.4, 7.9 and 6.7 % above the transistors' at typical, slow and fast (13.6, 8.2 and 17.9 % before, on other codes), and the model's margin 0.40, 0.36 and 0.44 UI against 0.44, 0.36 and 0.45 UI (``doc/model.md``).
   * - L5
     - The AMI library took fixed codes trained on one channel, and Init returned the FFE alone. In PyBERT, which turns its own DFE off for an AMI model, Init-only mode gave an 18 mV, 0.09 UI eye at 1e-6 against 82 mV and 0.44 UI in GetWave mode on the same channel.
     - serious
     - Init trains the codes on the simulator's channel with the verilated RTL, returns them as Out parameters and carries h1's cancellation in its impulse, with the noise and offset in reserved parameters (release seven).
     - Release seven: a recorded PyBERT run of the board package and ``ami_agreement``. Pending: ``ami_self_training``.

The PyBERT run also found three faults on PyBERT's side, which the project documents and does not work round: GetWave output parameters fail its parser, the model's own clock times fail its pairing step, and a refused ``AMI_Init`` leaves it running the receiver as a wire.

Fourth round: the plan for releases five to seven
-------------------------------------------------

This round worked cases through the plan as revised after the third round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With an amplifier of gain G ahead of the slicers, the threshold is G (dlev + h1) plus a trim that must also hold G times the FFE's offset (sigma 18.5 mV, worst -38.6 mV over 20 seeds). At 2 mV a step, G = 2 needs about 141 steps and G = 3 about 211 against the DAC's 127, so the calibration search would rail a healthy part, and a larger step puts the ladder's nodes above the slow supply.
     - fatal
     - An offset DAC in ``slicer_amp`` cancels the FFE's and the amplifier's offset ahead of the slicers, calibrated first on the error slicer. The threshold range is stated at the summing node, with the ladder inside the slow supply or the threshold injected as current (release six).
     - The ``slicer_amp`` bench, the ``logic`` bench's ``mismatch`` and ``amp_cal_fail`` cases, and ``slicer_trim_range``. The amplifier's DAC first had 1.82 mV steps (56.5 mV of range), and one mismatch seed railed at the start weights; at three eighths of the bias unit a step (2.77 mV, 85.8 mV of range at typical, ``make slicer-amp`` on commit ee5ab78) every seed of 20 locks (``make logic-bench`` on commit a5c0a3d, ``doc/notes/logic-amp-dac-range-mismatch.md``). The slicer's threshold range stays at 127 steps of 2.0 to 2.3 mV, which binds the data level's target. Pending: ``slicer_amp``, ``slicer_threshold``.
   * - X2
     - Without dummy current the summing node's PMOS sources can only add current. Each load resistor needs 0.33 to 0.41 mA, so the common-mode loop holds only while the weights sum to at least 53 to 64 units. The trained weights of release four (sum 48 at typical) and the start weights at fast leave the node at 0.91 to 0.93 V, outside 0.85 +- 0.05 V, and at reset it rises to the supply.
     - serious
     - The loop sinks as well as sources (or a bleed turns on only at light weights), and the common mode is held from reset through training and the retrain (release six).
     - The ``ffe`` bench prints ``cm_reset_v``, ``cm_start_v``, ``cm_trained_v``, ``cm_light_v`` (a weight sum of 40) and ``cm_retrain_v`` at every corner, each group at its case farthest from 0.85 V. On the tap cells' schematic they lie within 0.818 to 0.886 V (``make ffe-linear-range SCHEMATIC=1`` on commit 1ed7530, ``doc/runs/ffe_linear_range_schematic.txt``), and hand operating points put the sinks' current under 2 nA at the trained weights. In the CI run on commit 2c3f174, on the extracted cells with both amplifiers attached, they lie within 0.818 to 0.886 V at every corner.
   * - X3
     - ``swing`` counts steps at the slicer input while the linear limit lies at the summing node, so a target set at typical overdrives the node by 7.5 % at slow and 32 % at ``slow_bcs`` if G follows the CML gain. A data level that climbs one step a block from low leaves the other loops training against a one-sided error.
     - serious
     - G is a resistor ratio within 5 % (release six). ``swing``'s reset value leaves 10 % to the 1 dB limit at the worst corner, ``dlev`` starts at ``swing``, and the other loops wait until the error has changed sign both ways (release five).
     - The ``logic`` bench's ``swing_high`` case; ``agreement`` at every corner; the ``ffe`` bench's ``linear_mv``. G is 2.06 to 2.13 over the corners (within 5 %). ``swing`` is 89 steps, bound by the threshold word (127 steps less room for h1 and a trim), since the linear limit would allow 183; a host that writes more makes dlev rail, and c0 then steps down (``doc/notes/logic-gain-loop-dlev-rail.md``). Agreement was 6.6, 6.9 and 12.4 % in the CI run on commit 2c3f174.
   * - X4
     - The rows of ``mekar.toml`` alone took 30 minutes of release four's 72, and the crosstalk lane at three corners would add about 39 CPU minutes with its own fits.
     - serious
     - The crosstalk transistor lane runs at the slow corner only and the model's crosstalk margin at every corner. The fits are short, the noise and jitter budget is a bench of its own so that the model-row fault reruns only the fit, training and margins, the analog configuration's row runs a short AC deck, benches with no row are make targets, the configurations run side by side, and 200 CPU minutes is the hard budget.
     - The wall and CPU time that ``.ci/run`` prints. The run on commit 1ad7fb6 took 32 min 23 s and 209.7 CPU minutes, over the 30-minute aim and the 200 CPU-minute budget (``ci_time`` pending, ``doc/notes/ci-time-out.md``). The run on commit 2c3f174, with the amplifiers and without KLU in the lane, took 40 min 11 s and 213.3 CPU minutes on a machine shared with two design runs. The run on commit 508fb84, which changed documents only, took 27 min 43 s and 185.1 CPU minutes with nothing else on the machine, and the run on commit e5fdd17, which changed only ``signoff/pending`` and this review, 31 min 24 s and 203.3 CPU minutes.
   * - X5
     - An AMI library that trains itself without noise, while the model trains with 1 mV at the pads, lands on other codes, and the ``ami_agreement`` row (18.0 % at fast against 20 %) would then compare two code sets.
     - serious
     - ``ami_agreement`` forces the lane's codes. Init trains with the model's noise, and a test holds Init's codes within two steps of the logic's on the same channel (release seven).
     - ``ami_agreement`` (the ``lane`` bench already runs the library on its own codes). Release seven: the AMI test on Init's codes. Pending: ``ami_self_training``.
   * - X6
     - A bring-up with a forced spacing code already takes 56 to 61 us, so 50 us with the search is out of reach, and on a flat eye the tie rule could keep a code one step from the end of the range.
     - minor
     - Training is budgeted at about 100 us, counted in blocks, within the 150 us stretch row, and ties keep the code nearest the middle of the range.
     - ``training_time`` stretch row; the training count in ``doc/logic.md``; the ``logic`` bench's spacing-choice check. 100.1 us at every corner in the CI run on commit 1ad7fb6.

No fault could be shown in the sign swap at the tap's inputs, in the crosstalk aggressors and their PRBS31 seed, or in the run time of training inside ``AMI_Init`` (about 2 s of CPU for a bring-up).
