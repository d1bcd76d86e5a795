Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
had only the requirements and the plan. They worked concrete cases by reading
and arithmetic, with small bit-level and frequency-domain models of their own,
and reported only faults that they could show. A second reading of the plan and
the specification later added cases S1 to S4, and a review of the trained
lane (its netlists, waveforms and model runs) added R21 to R24. Every bench
run once at every corner with doubled wire loads added W1 to W4, and the
transistor margin scan added M1 and M2. Each fix below
is in the architecture. The last column names the test or run that covers the row; a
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
     - ``serial`` at every corner (project row ``serial_width``, the narrowest
       isolated bit at the driver input at 56 ps or more), and ``lane`` at
       every corner.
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
     - ``lane`` at every corner: the logic trains on the model characterised
       at the corner, and the transistor lane runs with lane 0's codes;
       ``model_agreement`` compares the two eye heights at the same phase.
   * - R4
     - The last calibration trial can leave the latch in either state, and a
       latch that already holds the first training edge's level never
       recovers on 1010 at slow.
     - high
     - The handover now follows DESKEW, which trains on 1010 with ``cal_en``
       held, because with the state bias on the latch lost a long 1010 run at
       the slow corners (``doc/failures.rst``). The transmitter idles at 0,
       the latch is preset by code 0, ``cal_en`` is released at code 0, the
       trimmed code loads a cycle later by rising bits (with ``cal_en`` set
       the far threshold sits only H/2 from the line and noise flipped the
       latch on the model), and the first data edge rises at least 5 ns
       later. Benches start the latch in the state of the idle line.
     - ``lane`` runs the same order in short at every corner (code 0 with
       ``cal_en`` high, ``cal_en`` released, the trimmed code by rising bits,
       data 2.3 ns later), and ``pulse`` starts both latches in the idle
       state by operating point. The logic bench's ``handover`` case checks
       the order and the 5 ns on the model. The full handover ran once on
       the transistor lane at ss_hot and ss_cold, outside CI
       (``benches/lane.py --codes 31,24,8`` and ``31,32,8``, lane 0's
       trained codes from the CI run, ``--handover-ns 5 --bits 128``): the
       first data byte left 5.49 and 5.46 ns after the trimmed code loaded,
       and 128 PRBS7 bits came through with no error at both corners.
   * - R5
     - A binary deskew code step passes through any code, so the receive
       dividers can slip and a byte lands on the capture edge.
     - high
     - A four-entry FIFO per lane, pointers reset after each code change and
       before ALIGN. The code moves one step at a time and only the
       zero-weight tap changes.
     - The logic bench's ``span_skew`` case (lane skews over the whole span,
       random divider phases, one-code steps) on the model, and
       ``deskew.shortest_pulse_ps`` at every corner.
   * - R6
     - Mismatch in ``clk_rx`` and the delay line gives about 7 ps of duty error
       at 3 sigma against 3 ps allowed.
     - high
     - ``pi4`` carries a duty trim, set in DESKEW from the centres of the even
       and odd windows (now 4 bits, R18).
     - ``duty`` at every corner over 32 named seeds (``trimmed_ps``, project
       row ``duty_trimmed``), in the configuration.
   * - R7
     - An 80 ps span cannot always hold one whole passing window plus one UI
       at ``ff_cold``, so lanes time out or sit off centre.
     - high
     - Span designed for 110 ps at the fast corners with supply-following
       current-starved taps, steps of 4 ps at slow.
     - ``deskew`` at every corner (``span_ps``), and the lane and model
       benches, whose training sees the characterised tables.
   * - R8
     - The DAC spanned only 48 mV at slow, so a 3.5 sigma lane saturates, and a
       saturated search still trimmed in the bench.
     - medium
     - At least 60 mV at slow. A search that saturates fails the lane and the
       seed.
     - ``offset`` at every corner with ``range_margin_mv`` (project row
       ``offset_range_margin``), and a saturated search fails its seed. The
       lane's offset search raises on saturation as well.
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
     - The logic bench's ``receive_phases`` case on the model.
   * - S2
     - Lanes can train one word apart, so a cycle's user words arrive in
       different cycles while every lane's PRBS check passes.
     - high
     - ALIGN compares the cycles in which lanes find the marker and delays
       early lanes by whole words.
     - The logic bench's ``word_skew`` case on the model.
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
     - The logic bench's ``cut_window`` case on the model, and
       ``deskew_span`` on the two-half line.

Review of the first lane
------------------------

The first transistor lane was read as a designer reads it (netlists, the
lane's waveforms at tt and ss_cold, the pulse bench at five corners, solver
settings on a piece of the lane, the doubled-wire mechanism), and one more
reviewer read the revised plan against the specification. Rows R11 to R15
come from the lane's runs and R16 to R20 from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The single-ended ``dly_line`` shrinks the high phase at every stage:
       48.7 ps at tt and 20.1 ps at ss_cold against 62.5 ps, beyond any trim.
     - high
     - Both phases in two halves cross-coupled at every tap, each sampler on a
       rising edge of its own half.
     - PRBS7 on the lane at every corner, with the two-half line and
       interpolator in ``rx_lane``, and ``duty`` over 32 seeds at every corner,
       run outside CI for its cost (``review_r6_duty``).
   * - R12
     - ``rx_latch`` had no cross-coupled pair, ``osn`` drove nothing, H was 3.4
       to 6.4 mV and the DAC reached -27 to +34 mV.
     - medium
     - ``osp`` against ``osn`` in a differential decision pair with H from
       cross-coupled feedback and a replica-biased steered tail. The DAC is a
       binary resistor array into both nodes, with no sign switch to kick the
       latch.
     - ``offset`` at every corner over 32 seeds (``trimmed_mv``, ``seeds``,
       ``range_margin_mv``, ``hysteresis_mv``). ``hysteresis`` and
       ``offset_range_margin`` are not met at every corner (pending).
   * - R13
     - At ss_hot the deskew delay still moved 2 ps a cycle after six cycles, so
       the lane's deskew table was read before the line settled.
     - medium
     - ``deskew`` steps every code in one long transient and reads each delay
       after it has settled.
     - ``deskew`` at every corner.
   * - R14
     - One UI after the edge the step was 66.7 mV at ss_hot against 80 mV
       designed.
     - medium
     - Cc of 220 fF behind a 130 ohm damping resistor, and the driver's last two stages doubled so the step rises in about half the time at ss_hot.
     - ``pulse`` at every corner, project row ``pulse_designed`` (80 mV at the
       slow corners).
   * - R15
     - The lane with its probe run and transistor searches at every corner,
       plus the offset seeds, would pass the CI limit.
     - medium
     - The transistor lane runs once a corner with the codes from the logic on
       the model. ``offset`` uses two short transients a seed.
     - CI time in the README. The lane runs once a corner with the codes that
       the logic finds on the model, with no probe run and no search on
       transistors.
   * - R16
     - With R fixed near 48 mV and the step moving from 82 to 190 mV over the
       corners, edges after a long run and after an isolated bit cross the
       threshold at different times (25.5 ps peak to peak at tt in the first
       lane).
     - high
     - R near half the step at every corner and matched rise and fall delays.
       Three state-bias designs were tried and none tracks Cc over the line
       capacitance (``doc/failures.rst``).
     - ``pulse.ddj_ps`` at every corner (project row ``ddj``, not met after
       three attempts), the edge spread that the lane prints, and
       ``eye_width`` on the model.
   * - R17
     - Matching flip codes on 1010 copies the data path's rise-to-fall skew
       into the duty trim.
     - medium
     - DESKEW sets the trim from the centres of the even and odd windows, each
       bounded by a rising and a falling edge.
     - The logic bench's ``duty_rise_fall`` case on the model, on the
       characterised ss_hot set (passes).
   * - R18
     - A 3-bit trim cannot give 3 ps steps at slow and ±10 ps at fast.
     - medium
     - A 4-bit trim of 2^i identical units in ``pi4``.
     - ``duty`` (``trim_step_ps`` at slow, ``trim_range_ps`` at fast), in the
       configuration.
   * - R19
     - A binary deskew step from 31 to 32 changes all six wires and can
       present a distant code.
     - medium
     - ``dsk_code`` crosses in Gray code, and the two-half line decodes it so
       that only the tap with zero weight changes.
     - ``deskew.shortest_pulse_ps`` with the code bits skewed by up to 20 ps,
       at every corner. The logic sends Gray code.
   * - R20
     - A window cut by the range is centred 5.9 ps off its true centre.
     - low
     - The pass map is folded over one UI and the folded window is centred.
     - The logic bench's ``cut_window`` case on the model.
   * - R21
     - The latch decides in 122 ps at 1 mV of overdrive and 46.5 ps at
       128 mV at ss_hot, so on the model the lane runs 20,000 PRBS7 bits
       without error only within -2.4 to +0.9 mV of residual offset there,
       against the 12 mV that the specification allows after trim.
     - high
     - A decision whose delay moves little with overdrive from 12 to 64 mV
       (5 ps of the data-dependent jitter): peaked slvt loads, the decision
       node held near mid-rail, and a four-stage slvt gain chain before the
       cross-coupled pair.
     - ``model.eye_width_offset_ui`` (project row ``eye_width_offset``) at
       every corner, not met at ss_hot (0.0157 UI with +12 mV of residual,
       pending after three recorded attempts, the last a 308 fF coupling
       capacitor, which made ss_hot worse) and 0.4501 to 0.5318 UI at the
       other four corners; and
       ``offset.delay_spread_ps`` (project row ``latch_delay_spread``), met at
       every corner, 0.56 (tt) to 3.80 ps (ss_hot). CI run.
   * - R22
     - PRBS7 holds no run longer than 7 bits, against a state bias time
       constant of 17 to 32 UI. With a run of 160 equal bits every 10,000
       bits the worst lane's dual-Dirac width at ss_hot falls to 0.005 UI.
     - high
     - The eye is also estimated on PRBS31 with such runs, as a dual-Dirac
       width from the noise-free edge spread.
     - ``model.eye_width_runs_ui`` (project row ``eye_width_runs``) at every
       corner, met, 0.3352 UI worst (ss_hot) in the CI run.
   * - R23
     - At ss_hot the demux's odd latch does not settle after the odd
       sampler's 34 ps clock-to-q, and the even half's first flop captures
       half a period after the even sampler, so the lane receives no run of
       48 bits.
     - high
     - Each half is captured on the edge of its own sampling clock one period
       later, and the even half crosses to ``clk8_b`` flop to flop.
     - ``demux`` at every corner (project rows ``demux_setup`` and
       ``demux_hold``, the data edge stepped 1 ps at a time through each
       sampler's decision), met at every corner with 26.52 ps of setup
       (ss_hot) and 18.12 ps of hold slack (ff_cold) worst; and the lane at every corner,
       0 errors in 256 bits at all five. CI run.
   * - R24
     - With every row in the configuration the plan's bench costs sum to
       about 485 CPU minutes, past 60 minutes on eight cores.
     - medium
     - Cheaper characterisation, deskew and duty benches and a 256-bit
       transistor run; the rows stay in CI even where the time goes past
       60 minutes.
     - The README's CI time and each bench's CPU minutes
       (``budget_bench_cost``). The lane and model benches share each
       corner's characterisation. With every row in the configuration the CI
       run of 38063db took 70.7 minutes of wall time and 492 CPU minutes on
       eight cores, past the 60 minutes of the plan. A corner costs about 7 to
       9 CPU minutes of characterisation with training, 13.3 to 14.2 of
       deskew, 13.1 to 17.2 of duty and the rest of 31.3 to 39.2 for the
       lane bench with its 256-bit transistor run.
   * - W1
     - With doubled wire loads at ss_hot and ss_cold the serialiser carries no
       byte: clk4 arrives 108 ps after the clk8 fall, so ``even`` and ``odd``
       leave the ``hr_mux`` retiming flop 10 ps of setup, and at ff_cold with
       estimated loads they already changed within 4 ps of its edge.
     - high
     - ``hr_mux`` retimes and selects on local copies of clk8 delayed by six
       stages, so its retiming edge follows the divider and select delay;
       the divider output stages drive the doubled spine, and ``ser_tree``'s
       select has its clock devices at the rails.
     - ``serial`` at every corner with ``wire_scale`` 1 (CI) and 2 (outside
       CI): narrowest bit 61.82 to 62.36 ps and 60.53 to 62.29 ps; the
       ``demux`` bench with the new dividers, 26.52 ps of setup and 18.12 ps
       of hold slack worst; the lane at ss_hot, 0 errors in 256 bits. The
       lane and model with doubled loads at the slow corners are pending
       (``doubled_wire_loads``).
   * - W2
     - With doubled wire loads the mux nodes of ``dly_line``, the trim node
       of ``pi4`` and the ``clk_rx`` spine stop short of the rails and turn
       the duty error into a narrower sampling clock pulse, which stops for
       18 of 32 duty seeds at ss_hot and 2 at ss_cold; the deskew step at
       ss_hot is 4.41 ps and a code step leaves a 15.4 ps pulse. With
       estimated loads seed 152 at ss_hot gives a 24.0 ps pulse before trim.
     - high
     - Not fixed. Cross-coupled early and late phases, direct coupling of the
       mux nodes, slvt mux legs, MOS-capacitor trim units and larger spine
       drivers were tried on hand runs (``doc/failures.rst``). A two-level
       mux tree with a MOS-capacitor trim over two stages holds every duty
       and deskew row at estimated loads and the deskew rows at ss_hot with
       doubled loads, but one duty seed at ss_hot with doubled loads still
       loses its clock, and it is not yet in the blocks of this datasheet.
     - ``duty`` and ``deskew`` with doubled loads at ss_hot and ss_cold,
       outside CI (``doc/wire_loads.csv``); pending
       (``doubled_wire_loads``, ``sampling_clock_pulse``).
   * - W3
     - With doubled wire loads a step that stops 2 mV short of the latch's
       slow-ramp threshold flips it at tt, ss_hot, ss_cold and ff_cold, so
       the threshold for a fast step sits below the slow-ramp one.
     - medium
     - Not fixed. The cause is the peaked loads of the gain chain: each
       peaked gate net carries 0.15 fF of wire beside 0.09 to 0.18 fF of
       gate, so doubling the wire raises its time constant by 45 to 60% and
       the step overshoots (``gb`` 9.5 mV past its settled level at tt,
       against 0.4 mV with estimated loads). The fast-step threshold sits
       4.1, 2.1, 4.9 and 5.3 mV short of the slow-ramp one at tt, ss_hot,
       ss_cold and ff_cold, against 0.1 to 0.8 mV with estimated loads.
       Twenty peaking and current variants were tried on hand decks; every
       one that holds the short step gives 6.4 ps or more of delay spread at
       ss_hot against the 5 ps row (``doc/failures.rst``). The delay spread
       over 12 to 64 mV is 2.43 to 3.48 ps with the short step left out.
     - ``offset`` with doubled loads at every corner, outside CI, and hand
       decks of its delay run; pending (``doubled_wire_loads``).
   * - W4
     - With doubled wire loads the model's eye at ss_cold with 12 mV of
       residual offset of the negative sign is 0.2848 UI against the 0.3 UI
       of ``eye_width_offset`` (0.4501 UI at estimated loads, 0.4985 UI with
       the positive sign), while the lane there carries its 256 bits without
       error and the eye without offset is 0.6019 UI.
     - medium
     - Not fixed. It is the residual-offset case that is short at ss_hot
       with estimated loads (row ``eye_width_offset``, three attempts in
       ``doc/failures.rst``), now reached at ss_cold by the slower edges.
     - ``lane`` and ``model`` at ss_cold with doubled loads, outside CI
       (``doc/wire_loads.csv``); pending (``doubled_wire_loads``).
   * - M1
     - Stepping lane 0's deskew code on transistors at ss_hot with estimated
       loads (136 PRBS7 bits a point), codes 30 to 32 lose the pattern,
       where the model at the same bits passes up to code 31 (+23.1 ps from
       the trained code 24). Code 27 passes, so the late edge is code 27, 28
       or 29 (+10.2 to +16.4 ps), and the trained sampling point sits 6.7 to
       12.9 ps nearer the late edge than the model says. The early edge (code 17) and the
       offset window (27 to 38) agree with the model. At tt the transistors'
       windows lie within one code of the model's on every side.
     - medium
     - Not fixed. The late edge is to be found, and the model's sampling
       clock or latch timing at ss_hot compared with the transistor lane's
       at the same codes, before the model's timing margin at ss_hot is
       trusted.
     - ``make margins`` at tt (whole) and ss_hot (10 points), outside CI;
       pending (``margin_scan``).
   * - M2
     - Codes trained at ss_cold (31, 32, 8) and held at ss_hot lose the
       PRBS7 pattern on transistors, and ACTIVE holds the codes.
     - high
     - Datasheet (Logic) and README: retrain after the temperature moves.
     - ``make margins`` at ss_hot, outside CI.
