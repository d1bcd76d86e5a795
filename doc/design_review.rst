Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
had only the requirements and the plan. They worked concrete cases by reading
and arithmetic, with small bit-level and frequency-domain models of their own,
and reported only faults that they could show. A second reading of the plan and
the specification later added cases S1 to S4. Each fix below is in the
architecture. The last column names the test or run that covers the row; a
covering part that is not built yet is listed in ``signoff/pending`` under a key
with no colon, named in the column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``ser_tree`` changes ``even`` and ``odd`` on the same ``clk4`` edge, so
       for 1, 0, 0 the driver sees a 30 to 40 ps runt at ``ss_cold``.
     - high
     - ``hr_mux`` retimes ``even`` with a flip-flop on ``clk8`` and ``odd`` with
       a flip-flop and a half-cycle latch, so each input changes only while the
       other is selected.
     - ``lane`` at every corner (PRBS7 on transistors). The block bench of
       ``ser_tree`` and ``hr_mux`` with isolated bits is pending
       (``review_r1_block_bench``).
   * - R2
     - The open trace between two 150 fF pads rings near 12 GHz. With a stiff
       driver an isolated bit's rebound crosses the 8 mV threshold at
       ``ff_cold``.
     - high
     - ``pulse_drv`` drives the coupling capacitor through a damping resistor
       of about 150 ohm. Amplitude is read one UI after the edge, and overshoot
       is held under 15% of the step.
     - ``pulse`` at every corner (``amplitude_mv``, ``rebound_mv``) and
       ``lane`` at every corner.
   * - R3
     - Model lane 0 drew an offset and a skew from seeds, so the codes trained
       on it did not fit the transistor lane and the result depended on the
       seed.
     - high
     - Model lane 0 is the twin of the transistor slice with the systematic
       offset measured on transistors. Drawn offsets and skews go on lanes 1 to
       15.
     - ``lane`` with the codes that the logic finds on the model, and
       ``model_agreement``. Pending (``review_r3_model_codes``): the lane takes
       its codes from its own transistor searches until the logic and model
       exist.
   * - R4
     - The last calibration trial can leave the latch in either state, and a
       latch that already holds the first training edge's level never
       recovers on 1010 at slow.
     - high
     - OFFSET ends with the transmitter at 0 and the latch preset by code 0.
       The trimmed code is loaded by rising bits only, ``cal_en`` is released,
       and the first training edge rises at least 5 ns later. Benches start
       the latch in the state of the idle line.
     - ``lane`` runs the handover in short at every corner (code 0 with
       ``cal_en`` high, the trimmed code by rising bits, ``cal_en``
       released, data 2.3 ns later), and ``pulse`` starts both latches in the
       idle state by operating point. The logic case and the transistor
       handover run at the slow corners with the full 5 ns are pending
       (``review_r4_handover``).
   * - R5
     - A binary deskew code step passes through any code, so the receive
       dividers can slip and a byte lands on the capture edge.
     - high
     - A four-entry FIFO per lane, pointers reset after each code change and
       before ALIGN. The code moves one step at a time and only the
       zero-weight tap changes.
     - ``dly_line`` uses an even-tap and an odd-tap mux behind a parity swap.
       The logic case and the ``deskew`` glitch check are pending
       (``review_r5_fifo``).
   * - R6
     - Mismatch in ``clk_rx`` and the delay line gives about 7 ps of duty error
       at 3 sigma against 3 ps allowed.
     - high
     - ``pi4`` carries a 3-bit duty trim, set in DESKEW so that both samplers
       flip at the same code on 1010.
     - ``duty`` at every corner over the named seeds. Pending
       (``review_r6_duty``).
   * - R7
     - An 80 ps span cannot always hold one whole passing window plus one UI
       at ``ff_cold``, so lanes time out or sit off centre.
     - high
     - Span designed for 110 ps at the fast corners with supply-following
       current-starved taps, steps of 4 ps at slow.
     - ``deskew`` at every corner and a logic case on its tables. Pending
       (``review_r7_deskew``).
   * - R8
     - The DAC spanned only 48 mV at slow, so a 3.5 sigma lane saturates, and a
       saturated search still trimmed in the bench.
     - medium
     - At least 60 mV at slow. A search that saturates fails the lane and the
       seed.
     - The lane's offset search raises on saturation (unit tests in
       ``tests/test_offset_search.py``). ``offset`` with ``range_margin_mv`` is
       pending (``review_r8_offset_bench``).
   * - R9
     - 270 simulated bits leave about 232 comparable bits, and a latch started
       opposite the idle line errs for the first 20 to 133 bits.
     - medium
     - 320 bits, the latch started in the idle state, whole bytes compared
       from the first PRBS bit once the alignment is found, and a run with no
       alignment fails.
     - ``prbs_bits`` at every corner and the alignment tests in
       ``tests/test_measure.py`` (a known shift, a garbled stream, no stream).
   * - R10
     - The fault that moves a model row reruns the whole ``model`` bench at five
       corners, about 15 CPU minutes.
     - low
     - The run-time table counts it; the other circuit fault sits on ``pulse``
       or ``deskew``.
     - CI time recorded in the README at each landing.
   * - S1
     - The logic has no defined 1 GHz core clock, and received words reach it
       without a safe crossing. A core clock taken from the clock lane stops
       the sequencer when the clock lane is dead.
     - high
     - The core clock is ``tx_clk2`` divided by two, with a FIFO that carries
       received words from ``rx_clk2`` into it.
     - Pending until the logic exists (``review_s1_core_clock``).
   * - S2
     - Lanes can train one word apart, so a cycle's user words arrive in
       different cycles while every lane's PRBS check passes.
     - high
     - ALIGN compares the cycles in which lanes find the marker and delays
       early lanes by whole words.
     - Pending until the logic exists (``review_s2_word_skew``).
   * - S3
     - After a long run an isolated opposite bit can leave too little margin
       when it returns, and PRBS7 has no run long enough to show it.
     - high
     - The rest level R is set near half the slow step, and the ``pulse``
       pattern holds 80 equal bits, one opposite bit and its return, in both
       polarities, with the aggressor opposite.
     - ``pulse.long_run_level_mv`` at every corner, against H plus the
       specified 12 mV offset (project row ``long_run_level``).
   * - S4
     - A passing window wider than the plan assumed cannot lie wholly inside
       the range at ``ff_cold``, so training fails a good lane.
     - medium
     - When no whole window is found, training centres the widest visible
       part. A project row holds the 110 ps span.
     - Pending until the logic and the ``deskew`` bench exist
       (``review_s4_window``).
