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
     - ``ffe`` bench on ``signoff/ffe_taps.toml`` (row ``ffe_boost`` met, 12.8 dB at slow); the cost is in ``signoff/pending`` (``tap_layout_cost``).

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

