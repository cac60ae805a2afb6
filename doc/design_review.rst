Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan against the specification found five more cases. Each row gives the failing case, its severity, the fix that the design now carries and the test or run that covers it. A row whose part belongs to a later release says so and is listed in ``signoff/pending``.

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
     - ``ffe`` bench prints ``gain1_db``, ``loss1_db``, ``gain2_db``, ``loss2_db`` and ``r`` at every corner; row ``ffe_boost``.
   * - DR2
     - Calibrating at zero weights misses the offsets of the buffer, delay cells and tap pairs, about 21 mV sigma at the trained summing node.
     - serious
     - Calibration switch in ``ffe_buf``; calibrate at the start weights and again at the trained weights, then a short LMS pass.
     - ``make ffe-offset`` prints the FFE's output offset over 20 fixed seeds with the switch closed: -38 to +33 mV (sigma 17.7 mV) at the start weights and -39 to +30 mV (sigma 18.5 mV) at main +63, post -21, pre -6 (``doc/runs/ffe_offset.txt``), well inside the slicer's trim range of at least 246 mV. The recalibration sequence belongs to the logic (release two, pending).
   * - DR3
     - A data slicer reaches the logic only through the selection latch, so a trim search on one slicer is masked by its untrimmed partner.
     - serious
     - The logic drives the other phase's data thresholds to a rail while one phase is calibrated, once per polarity.
     - Logic bench case (release two, pending).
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
     - ``ffe`` bench prints each tap's 1 dB compression input at full and quarter code.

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
     - Port contract in ``doc/blocks.md``. The logic and its bench, whose clock must stop during the divider reset, are release two (pending).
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
     - Still open. No bench prints the DAC's settling yet; a scratch run of the R-2R ladder at typical took about 54 ns to settle to 1 LSB after a full-range step, about 14 words. The bench, the model and the logic's wait are on the pending list.
   * - R5
     - Only a block bench could find the tap-spacing code, so a slow or fast part would stay at its reset code.
     - serious
     - A bring-up search that retrains at each spacing code and keeps the code with the widest eye seen by the error slicer.
     - Release two (pending). Until then ``make codes`` chooses the code from the section delay measured on transistors.
