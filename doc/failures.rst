Design failures
===============

Each failure met while building the lane, with its cause and the fix. Figures
come from hand benches at the named corner on the schematic unless a bench of
the configuration is named.

Transmitter
-----------

Divider duty cycle
   With clocked keepers the rising latch node of ``clk_div2`` was about twice
   as slow as the falling one, which put 7 to 15 ps of duty error on clk4 and
   clk2. The keepers are now always on and the p writers have 4 fins, which
   leaves 2.6 ps at tt.

Dropped bits in ``ser_tree``
   With the 4 GHz flops on the rising edge of clk4, bits were lost from the
   fourth byte on at tt. Each 4 Gb/s stream changes about 110 ps after a
   falling clk4 edge (divider plus select delay), which left about 10 ps of
   setup. The 4 GHz flops now take the falling edge, and ``hr_mux`` retimes on
   the rising edge of clk8, near the middle of each bit.

Weak pulse driver
   A 16-fin last stage (about 1 kohm) gave 60 to 67 ps edges and a slow creep
   of the step at the far pad. The driver is now a four-stage taper ending in
   64 fins ahead of the 150 ohm damping resistor, with 4% overshoot at tt. A
   192-fin last stage gave 14%.

Lone zeros narrowed by the mux select
   Single zeros left ``hr_mux`` 55.7 ps wide at tt and 53.8 ps at ss_cold. In
   the select's clocked inverters the data devices sat at the rails, so the
   node inside each stack kept the level of earlier bits: an edge from an
   input that had just changed came 3.5 ps later than in 1010, and the weaker
   3-fin p stack delayed falling outputs by another 2.7 ps. The clock devices
   now sit at the rails and the data devices at the output, with 5:4 stacks,
   and lone bits are 62.0 to 62.5 ps wide at all five corners.

Slow edges and duty error in ``clk_in``
   The 144/112-fin last stage gave 26.5 ps edges at ss_cold and 24.3 ps at
   ss_hot, and 7:4 input inverters tripped 17 mV above the input crossing at
   ss_hot, which shortened the high phase of both legs by 1.8 ps. With 7:5
   inputs and 18/15, 72/56 and 256/204-fin stages the edges are at most
   19.7 ps and the duty error within ±0.5 ps.

Slow step one UI after the edge
   Cc of 200 fF behind 150 ohm reached only 73.8 mV at ss_hot, because the
   driver and resistor leave the step about 27% short one UI after the edge.
   150 fF behind 100 ohm rang (14 mV rebound at ff_cold). 220 fF behind
   100 ohm gives 84 mV at ss_hot and no rebound at any corner.

Serialiser bench operating point
   With reset held, the operating point of the transmit clocking did not
   converge at ss_cold. The ``serial`` deck starts from zero with the supply
   ramped, as the lane bench does.

Serialiser with doubled wire loads at the slow corners
   With ``wire_scale = 2`` the serialiser output did not carry the bytes at
   ss_hot and ss_cold, with the first-cut blocks as well. Even and odd
   change together a divider and a select delay after a falling edge of
   clk8 (F below), and ``hr_mux`` retimed them on the rising edge of the
   spine clk8. F ran from 59 to 64 ps at ff_cold to 150 to 178 ps at ss_hot
   with doubled loads, wider than one clk8 period less the flop's aperture,
   so no fixed edge of the spine could retime every corner. At ss_hot with
   doubled loads the changes came 10 to 38 ps before the retiming edge. At
   ff_cold they came from 4 ps before it to 1 ps after it with single loads,
   so the fast corners sat inside the aperture as well.
   A reordered ``ser_tree`` select, stronger divider output buffers and
   2-fin ``hr_mux`` latches, each alone in hand decks, did not restore the
   bytes. Hand decks of the ``serial`` bench at ss_hot with doubled loads
   then showed three causes:

   - In ``ser_tree_sel`` the data devices sat at the rails, so the first
     edge after a run came 14 to 19 ps late, as in ``hr_mux_sel`` before.
   - The 128/96-fin divider output stage drove the 377 fF clk4 spine in
     58 ps, and its 37 ps edge slowed the select behind it.
   - The 1-fin ``hr_mux`` latches could not pass a lone bit while the spine
     clk8 edge took 36 ps (20-80), even with 42 to 52 ps of setup.

   The select now has its clock devices at the rails with 2-fin stacks, the
   divider output stages are 7/6, 36/28 and 256/192 fins (clk4 32 ps after
   qb, F 139 to 149 ps at ss_hot with doubled loads, 55 to 57 ps at
   ff_cold), and ``hr_mux`` runs on local copies of the spine delayed by six
   stages (86 ps at ss_hot with doubled loads, 30 ps at ff_cold). Its
   2-fin retiming flops take their edge one stage after a falling edge of
   the local clock, so that edge follows F over corners, and a latch open
   while the local clock is high holds each bit through the half that
   selects it. A first cut retimed on the spine clk8 fall plus a
   four-stage chain with the select on the spine, which left the hold latch
   4 ps of setup. Two local stages with a four-stage retiming chain left it
   35 ps and with a three-stage chain 29 ps, short of what the 2-fin latch
   needs at ss_hot with doubled loads. At ss_hot with doubled loads the retiming flop now
   has 69 ps of setup and 45 ps of hold and the hold latch 80 ps of setup,
   and at ff_cold 103, 20 and 108 ps (hand decks of the ``serial`` bench).
   The ``serial`` bench now carries the bytes at every corner with single
   and doubled wire loads, with the narrowest lone bit at 60.53 ps (ss_cold,
   doubled loads). The receive dividers carry the larger output stages too,
   which raised their supply from 13.7 to 25.3 fJ/b at tt (``demux`` bench).

Receiver latch
--------------

Hysteresis from a cross-coupled pair alone
   H was 15 mV at ss_cold and 7 mV at ss_hot, because it depends on the pair's
   transconductance less the stage's output conductance. H now comes from a
   current-limited inverter fed back from ``out`` to ``osp``, with tails biased
   from the mid-rail replica, so it tracks the input stage over corners.

One-sided DAC current into a high-impedance node
   The first DAC sank current from one side only and pulled ``osn`` to 0.1 V,
   so code 0 could not be reached. Inverter loads make the stage linear, and
   the DAC now sinks from one node and sources into the other.

Floating nodes between series switches
   A three-state bias driver and stacked DAC switches left floating nodes, and
   the operating point failed at ss_cold. The bias is switched by a
   transmission gate and the DAC magnitude bits by a multiplexer.

DAC glitch on a code jump
   A jump from code 0 to 32 passed through code 63 for a moment and flipped
   the latch, so the search returned 32/31 instead of 34/29. The sign switch
   is now delayed behind the magnitude bits.

Latch too slow at the slow corners
   The first cut took 255 ps from a 65 mV step to ``out`` at ss_cold. Two
   cross-coupled pairs on the first stage matched its loads and left it at the
   edge of bistability, and a third-stage pair held the output until the
   second stage was 100 mV past its trip point. Both pairs were removed. The
   latch now switches 55 ps after the line's edge at ss_cold with an 80 mV
   step, and 31 ps at tt with 100 mV.

Rest level too far out
   Shrinking the replica that feeds the bias resistor raised R to about 72 mV
   at ss_cold, because the replica's output resistance (about 1 kohm) is
   comparable to the 1.25 kohm bias resistor. The replica stays at 8 fins and
   the state resistor went from 9 to 11 kohm, for R of 39 to 47 mV.

Offset DAC range and step
   After the first latch redesign the DAC reached only -27 to +34 mV at every
   corner against the ±60 mV needed at the slow corners, because four 1-fin
   sign switches carried the whole array current. The step fell to 1.3 mV at
   ss_cold, because its unit current did not track the input stage. The DAC
   is now a binary resistor array driven by inverters into ``osp`` and
   ``osn`` with no sign switches, so it tracks the supply and ``r_scale``
   rather than a separate reference.

Code change kicks the latch
   When the old DAC's sign flipped, a parked node dumped its charge onto
   ``osp`` and flipped the latch, so both switching codes came one step
   early. The resistor DAC has no sign switch and no parked node.

DAC range lost to the input stage's gain
   The first resistor DAC (540 kohm on the least significant bit) reached only
   ±26 mV, because the input stage's gain of about 8 compressed ``osp``. The
   resistors were made three times stronger, then 1.8 times weaker again once
   the decision pair became differential.

Missing or doubled step from code 31 to 32
   With 6, 3, 2 and 1-fin switches the on-resistance was a different share of
   each bit's resistor, and the step from 31 to 32 was 0.25 mV. Switch fins
   now follow the bit weight, and the most significant resistor is 17.71 kohm
   so that the step is one LSB.

Reference moved by the input ramp
   In the offset bench the ramp current through the 1.25 kohm bias resistor
   moved ``vrb`` by ±25 mV, and the reference inverter read ``vrb``. An
   unloaded replica (``vrc``) now feeds the reference inverter and the tails.

Bimodal hysteresis under mismatch
   With ``osp`` and ``osn`` each driving an inverter into a cross-coupled pair,
   ``gb`` sat at a rail whenever ``osn`` missed its inverter's trip point, so
   the ``osn`` half of H was lost and H ranged from 4.2 to 13.9 mV over the
   seeds at tt. The decision stage is now a differential pair with a mirror
   load, and ``out_b`` is taken from ``out``.

Ramp rate in the hysteresis figure
   A fast input ramp added the comparator's delay near threshold to H (21 mV
   against 10 mV on a slow ramp, ss_cold seed 1107), and pushed the code-0
   centre of the DAC transfer to 175 mV at ss_cold. The offset bench now
   ramps the input over 22 ns and the DAC transfer over 7.5 ns.

Hysteresis over corners and seeds (open, three attempts)
   H must stay within 5.6 to 10.4 mV for every seed at every corner.

   - Pseudo-differential inverters into a cross-coupled pair: 4.2 to
     13.9 mV at tt (bimodal, above).
   - Differential pair with resistive feedback alone (200 kohm): 7.0 to
     11.1 mV at ss_cold and 5.2 to 7.2 mV at ff_cold, because H follows vdd
     over r times gm.
   - Resistors (345 kohm) plus a pair steering a replica-biased tail: 5.11
     to 10.06 mV over the five corners (32 seeds each), out of the window
     at ss_cold (5.36 mV) and ff_cold (5.11 mV). The spread over corners and
     seeds (a ratio of 1.97) is wider than the window (1.86), so no single
     scaling fits both ends.

   With the p pair of the later receiver, H is 5.22 to 10.31 mV, inside the
   window except at ff_cold.

Untrimmed offset and the DAC range at ff_cold
   A 4-fin decision pair gave 20 mV of untrimmed sigma. 8 plus 8 stacked
   fins cut it but made the latch miss isolated bits at ss_hot (11 output
   edges for 23 driver edges). Single 8-fin devices gave 17.7 mV, and the
   4-sigma switching codes passed the DAC's end by 8.0 mV at ff_cold. An
   inverter as the second stage with a DAC 5% wider gave +4.7 mV but bent the
   DAC (below). The p pair (below) with every DAC resistor 17.6% lower gives
   16.6 mV of sigma and +9.7 mV of margin at ff_cold. The DAC step at tt is
   then 3.04 mV, above the 2.5 mV of the plan, because the reach that ff_cold
   needs sets it.

Offset DAC's MSB too weak
   The MSB resistors sat 6% above the binary value, meant to make up for the
   smaller switches' on resistance. The characterisation measured code 32
   2.26 mV below code 31 at tt (1.9 to 2.6 mV at the other corners), so the
   MSB carried about 30.3 LSB and the DAC was not monotonic. The MSB
   resistors now take the binary value.

Rises stalled at large overdrive
   The tailless decision pair's mirror pulled ``gb`` up with all of one
   device's current but down with only the fixed current of the ``osn``
   side, so falls kept getting faster with overdrive while rises stopped near
   60 ps at ss_cold (36.5 ps fall at 128 mV, 16.2 ps apart on the pulse
   bench's long-run edges). A p pair with an n mirror now sums into ``gb``,
   so each direction has a pair that turns on hard. Rise minus fall is within
   6.1 ps at ss_cold and 3.8 ps at the other corners from 8 to 128 mV.

Two decision nodes widen H
   The first version with both pairs gave the p pair its own output node and
   drove the second stage from the two nodes. The pairs' offsets differ under
   mismatch and the stage held its state between them, so H reached 13.6 to
   23 mV on four seeds at ss_cold. Both pairs now sum into ``gb``.

An inverter on the decision node bends the DAC
   With an inverter as the second stage, rise and fall matched within 2.6 ps,
   but the balance level of ``gb`` follows the common mode of ``osp`` and
   ``osn``, which the DAC moves. The reach at ss_hot became -108.7/+152.6 mV
   and H rose to 11.2 mV. The half-copy second stage balanced on ``ga`` was
   restored.

Edge timing depends on history (open, three attempts)
   The step at the latch input runs from 82 mV at ss_hot to 190 mV at
   ff_cold, while the rest level R, set by resistors, stays near 48 mV, so
   edges after a long run and after an isolated bit cross the threshold at
   different times. The receiver's rise-to-fall skew also changes sign over
   the corners (-14 to +17 ps), so fixed output sizing cannot cancel it.

   - Fixed divider with R near 48 mV: ``ddj_ps`` 20.5 to 24.7 ps.
   - Transmission gate alone in the state path: R of 62 mV at ss_hot missed
     isolated bits, and at ff_cold R of 65 to 70 mV gave 32 ps.
   - A switched full-drive current into the bias resistor: R of -59/+68 mV at
     tt and 24.5 ps, 28.6 ps with skewed output sizing.

   A side run at ff_cold with R of 77 mV gave 20 ps. A bias that follows Cc
   over the line capacitance needs a capacitive path, which changes the bias
   time constant and the handover, so it is an architecture change.

   With the p pair the receiver's own skew on long-run edges fell from 2.8
   to 16.2 ps to 2.0 to 5.7 ps, while ``ddj_ps`` is 15.8 to 27.2 ps: most of
   the spread is the line's own crossing time, which ranges from 53.4 to
   68.3 ps at ss_hot.

   A fourth attempt went to the line's edge itself. The step took about 65 ps
   to rise at ss_hot behind the 80-fin driver, so the crossing time followed
   the starting level. Doubling the driver's last two stages and raising the
   damping resistor from 100 to 130 ohm (100 ohm rang to 21 mV at ff_cold)
   gave ``ddj_ps`` of 16.4 ps at ss_hot and 12.4 ps at ss_cold, against 39.5
   and 23.8 ps for the old driver on the same bench and receiver. The typical
   and fast corners stay at 17.8 to 19.8 ps, where the spread within each edge
   direction is itself 15 to 20 ps, because R, set by resistors near 48 mV,
   stays far from half of a 140 to 192 mV step, so the row stays open.

Latch start state in the pulse bench
   The pulse bench's ``.nodeset`` named the latch's output nets by their inner
   names, which ngspice ignores, and at ff_cold with the stronger driver the
   operating point settled with the latch high while the line was idle low.
   The first edges then pushed the line further from the threshold and the
   post script counted 18 latch edges for 23 driver edges. Holding the output
   nets at the rails with ``.ic`` fixed the state but moved the line by about
   5 mV, because the state resistor loads ``out`` to about 30 mV, and the line
   relaxed with the bias time constant through the first edges. The bench and
   the characterisation now hold only the latch's inner nodes ``hc`` and
   ``hd``, and the characterisation checks the state at t = 0.

Long-run level read on the step before
   At ss_hot with doubled wire loads the pulse bench gave a long-run level of
   -0.12 mV. The line edge was the steepest point of either sign after each
   driver edge, and at the edge that returns the lone bit the line was still
   slewing from the lone bit's own step when the search opened, so the level
   was read half a UI early. The search now takes only the slope of the
   edge's own direction, which gives 36.33 mV there. Rerun on the waveforms of
   the last CI run, every figure of the pulse bench at the five corners with
   estimated loads is unchanged.

Latch runt on a step short of its threshold with doubled loads (open)
   With ``wire_scale = 2`` the offset bench's delay run stops at tt, ss_hot,
   ss_cold and ff_cold. Its step that stops 2 mV short of the slow-ramp
   threshold must leave the latch alone, but the rising one makes an 8 to
   24 ps runt on ``out`` and the falling one crosses mid-rail three to nine
   times, so the latch ends flipped. With the short steps left out (read from
   the same runs) the delay spread over 12 to 64 mV of overdrive is 2.96,
   3.48, 2.43 and 3.17 ps. ff_hot keeps its figures. It is the runt seen at
   ss, -40 C and 0.735 V.

   The slow-ramp threshold is the static one. On hand decks of the bench's
   nominal latch at tt (code 32, every wire doubled) the latch flips at
   +1.93 mV on the bench's input ramp, at +1.94 mV on a ramp through 50 ohm,
   and holds at +1 mV and flips at +3 mV when the input is held, against
   +1.91 mV with estimated loads. What moves is the threshold for the bench's
   20 ps step from the 48 mV rest level, found by bisection to 0.1 mV:

   ========  ==========  ===================  ===================
   corner    wire_scale  slow ramp, up/down   20 ps step, up/down
   ========  ==========  ===================  ===================
   tt        1           +1.91 / -4.99        +1.73 / -4.99
   tt        2           +1.93 / -5.07        -2.20 / -0.95
   ss_hot    1           +6.02 / -2.62        +5.86 / -2.48
   ss_hot    2           +6.06 / -2.68        +3.98 / -1.16
   ss_cold   1           +4.88 / -1.74        +4.45 / -1.60
   ss_cold   2           +1.55 / -5.21        -3.33 / -1.05
   ff_hot    1           +2.78 / -5.96        +2.67 / -6.09
   ff_hot    2           +2.79 / -6.00        +1.64 / -4.99
   ff_cold   1           +1.63 / -4.26        +0.80 / -3.68
   ff_cold   2           +1.64 / -4.29        -3.70 / +1.13
   ========  ==========  ===================  ===================

   Levels are in mV from the rest reference at the bench's trimmed code, and
   the slow-ramp levels are the bench's own. At tt with doubled loads the
   bench trims to code 31, so that row is taken at code 32 on hand ramps
   (the bench's input ramp up, a ramp through 50 ohm down). ss_cold trims to
   code 31 with estimated loads and 32 with doubled ones. At tt, ss_cold and
   ff_cold with doubled loads the fast-step thresholds lie past the middle of
   the hysteresis band. At ff_hot it moves by 1.0 to 1.15 mV, inside the
   bench's 2 mV.

   The cause is the peaked loads. Each load's gate follows its drain through
   a resistor (20 kohm on the input stage and the first two gain stages,
   15 kohm on ``gb``), and each gate net carries 0.15 fF of wire beside 0.09
   to 0.18 fF of gate, so doubling the wire raises the gate time constant by
   45 to 60% and the peaking with it. On the rising step at tt, ``gb`` falls
   from 455 mV to 329.0 mV, 9.5 mV past the 338.5 mV at which it settles
   (0.4 mV with estimated loads). The two peaked gain stages carry that to
   ``g4``, which dips from 550 to 178 mV, and ``out`` rises to 530 mV for
   about 20 ps. Holding only the ten gate nets of the peaked loads at the
   estimated wire while every other net is doubled removes both runts at tt
   and ff_cold, and holding only the gate nets of ``g1`` and ``g2`` removes
   them at tt. Holding the signal nets instead changes nothing.

   The other candidates were ruled out on the same waveforms:

   - The kick from ``gb`` through the gate-drain capacitance of ``Mdb`` and
     ``Mpb`` moves ``osn`` by -2.4 mV, against the flip, and by the same
     amount with estimated loads.
   - ``cal_en`` holds the state path open in this run, and the line stays
     within 0.1 mV of its step level from 50 ps after the edge.
   - Every step is held for 0.7 ns, against a 37 ps decision at tt.

   Once ``out`` has flipped, the hysteresis moves ``osp`` and ``osn`` by about
   H through the same peaked stages, which overshoot again, so ``hc`` rings
   with a period of about 50 ps at tt and ``out`` crosses mid-rail until the
   ringing decays. The code ramp shows the same effect, because each code
   step is a 20 ps edge at ``osp``. Its upward switching code is 32 with
   doubled loads and 33 with estimated ones at tt and ff_cold.

   The peaking is what holds the delay spread, and no setting of it met both.
   The spread below was taken on hand decks at ss_hot with estimated loads
   from the 12 and 64 mV steps of both directions (3.71 ps against 3.80 ps
   from the bench). The short steps were taken with doubled loads.

   ===========================================================================  ===========  =============
   peaking                                                                      spread (ps)  tt / ff_cold
   ===========================================================================  ===========  =============
   as built                                                                     3.71         flips / flips
   no peaking (every peaking resistor 0.01 times)                               15.28        holds / holds
   every peaking resistor 0.5 times                                             11.51        holds / holds
   every peaking resistor 0.8 times                                             6.94         holds / holds
   every peaking resistor 0.85 times                                            6.10         holds / flips
   every peaking resistor 0.9 times                                             5.26         flips / flips
   plain diodes on ``g1`` and ``g2``                                            8.80         holds / holds
   ``g2`` resistors 0.5 times                                                   5.43         flips / flips
   ``g1`` resistors 0.5 times                                                   5.71         flips / flips
   plain ``g2``, ``g1`` 1.3 and ``gb`` 1.2 times                                3.69         flips / flips
   ``osp`` 0.6 times, ``g1`` and ``g2`` 1.15 times                              3.69         flips / flips
   plain ``osp`` and ``gb``, 20 kohm on ``g3`` and ``g4``                       6.54         flips / flips
   plain ``osp`` and ``gb``, ``g1``/``g2`` 1.3 times, 25 kohm on ``g3``/``g4``  4.15         flips / flips
   p and n gates on one net, half the resistor                                  7.59         holds / holds
   as above with a 1+1 fin gate capacitor                                       5.32         holds / flips
   0.15 fF on each gate net, resistors 0.62 times                               6.57         holds / flips
   0.6 fF from ``gb`` to ``g2``, plain ``g1`` and ``g2``                        7.40         holds / holds
   0.1 fF from each stage's input to its load gates, ``g1``/``g2`` 0.7 times    7.00         flips / flips
   1+1 fin inverter from ``g2`` back to ``g1``, resistors 0.8 times             9.13         holds / flips
   twice the fins and half the resistances (twice the current)                  6.40         holds / holds
   as above with the peaking resistors 1.3 times                                3.13         flips / flips
   ===========================================================================  ===========  =============

   Every setting at the present current that holds the short steps with
   doubled loads gives 6.9 ps or more of spread at ss_hot with estimated
   loads (6.4 ps at twice the current), where the row allows 5 ps. The
   peaking takes back 11.6 of the 15.3 ps that the receiver spreads
   without it, and the overshoot that does so is what the doubled gate wire
   raises. Moving the gate time constant onto device capacitance lowers the
   peaking for the same resistor-times-gm, and twice the current does not
   move the trade either. With estimated loads the receiver as built sits at
   the edge already: the 20 ps step's threshold is 0.2 mV (tt) to 0.8 mV
   (ff_cold) short of the slow-ramp one, against the bench's 2 mV. A spread
   of 5 ps or less and a 2 mV margin for a fast step with doubled loads need a
   front end whose own step response is fast enough not to need peaking,
   which this receiver does not have within its energy. Not fixed.

Unequal rest levels close the slow model eye
   With the 2-fin transmission gate in the state path, the rest level was 44.8
   mV with the latch in one state and 51.9 mV in the other at ss_hot, because
   the gate's p and n halves set its resistance in the two states. On the link
   model at ss_hot a 7 mV difference closed four of sixteen lanes, also with
   ideal codes, while equal levels gave 0.41 UI. The gate now has 8 fins and
   Rstate 11.9 kohm, which keeps R and brings the two levels to 47.5 and 50.6
   mV at ss_hot. It costs about 1 ps of ``ddj_ps`` at ss_hot.

Lone 0 missed at ss, 125 °C with fast passives
   After six equal bits the line stood about 118 mV beyond the reference, and
   behind the 80-fin driver the lone opposite bit took it only about 20 mV past
   the reference for about 10 ps. The latch missed it with and without the p
   pair and with either start state. The doubled driver takes the line about
   48 mV past for about 40 ps, and the latch follows every edge.

Offset margin from eight seeds
   The first eight named seeds have an untrimmed mean of about 9 mV and a sigma
   of about 10 mV, against 2.3 and 16.5 mV over all 32. At ff, -40 °C with slow
   passives the 8-seed range margin was +4.7 mV and the 32-seed one -15.9 mV.
   The crossed offset runs now use all 32 seeds.

Operating point of the offset deck at ss_cold
   One seed's operating point failed to converge at ss_cold. The offset and
   search decks now carry nodesets for the latch state.

Decision delay against overdrive
   The decision took 122 ps at 1 mV of overdrive and 46.5 ps at 128 mV at
   ss_hot, so a few mV of residual offset moved the edges after a change.
   The offset bench's delay run (steps from the 48 mV rest level to 12 to
   64 mV past the far threshold at the trimmed code, both directions) gives
   ``delay_spread_ps`` of 29.2 ps at ss_hot for that receiver, against 5 ps
   for the latch's share of the data-dependent jitter. Most of it came from
   ``gb``: the tailless pairs' output rested at a rail in the held state and
   slewed back at a rate set by the overdrive.

   - More gain before the pairs, as one or two pseudo-differential lvt
     inverters with diode loads between ``osp``/``osn`` and the pairs: 19.7 ps
     with two stages at ss_hot on a hand deck of the same steps. Each stage
     added 8 to 10 ps of delay and 1.5 to 3 ps of spread of its own, because
     its output also rests at a rail and slews back. Four smaller stages gave
     16.7 ps. Capacitors from ``hd`` and ``hc`` back to ``osp`` and ``osn``
     made it slower (24.9 ps).
   - Peaked loads (a resistor from each diode load's drain to its gate) on
     those stages: 1 to 3 ps per direction at ss_hot, but with 40 kohm and
     more a step that stopped 4 mV short of the far threshold flipped the
     latch, and the pseudo-differential stages saturated under the common
     mode that the DAC puts on ``osp`` and ``osn``, so the latch never flipped
     at codes 0 and 16 of the offset bench's DAC transfer at ss_cold and
     ff_cold. Dropped.
   - Kept: the pairs stay on ``osp`` and ``osn``, ``gb`` is held near
     mid-rail by a peaked slvt diode pair, and four slvt inverters with diode
     loads (the first two peaked) restore the swing before ``hc``. The input
     stage's diode loads are peaked as well. ``delay_spread_ps`` is 3.80 ps
     at ss_hot and 1.42 ps at ss_cold (offset bench), and no step 2 mV short
     of the threshold flips the latch.

   Holding ``gb`` at the slvt trip point instead of at the mirror's node
   ``ga`` leaves the mirrors exact only near the middle codes, so the DAC's
   end steps grew (8.97 mV between codes 47 and 63 at ss_hot, against
   5.0 mV) and H rose by about 0.5 mV, to 10.86 mV on the worst seed at
   ss_hot. A seventh device in the hysteresis tail brought it back to
   10.08 mV. A load balanced on ``ga`` and ``gc`` (copies of the mirror
   diodes, with copies of ``Mdb`` and ``Mpb`` as sources) kept the DAC
   linear and the spread at 4.2 to 4.6 ps, but H fell to 4.32 mV at ss_cold
   and the 4-sigma margin at ff_cold to 4.15 mV, so it was dropped.

DAC ends lost at ss, 125 °C with fast passives
   At this crossing (cc 1.15, cp 0.85, r 0.8) the latch never flips at codes 0
   to 2 and 57 to 63, so the offset bench stops at its DAC transfer and gives
   no range margin, against 59.81 mV at ss_hot. At code 0 the DAC, 1.5 times
   stronger than at ss_hot, holds ``osn`` at 0.171 V, ``Mpb`` sources more
   into ``gb`` than the ``osp`` half can sink, and ``gb`` stops at 0.333 V,
   above the gain chain's trip point. The seeds' own runs give H of 10.22 to
   12.63 mV (at most 10.08 mV at ss_hot) and a delay spread of 9.72 ps (3.80
   ps). Seed 1117 gives no threshold, because with the 1 kohm bias resistor
   the input ramp through its 10 kohm source reaches only 12 mV below the rest
   level, so the bench gives no trimmed figure either. Not fixed.

Latch rings near its threshold at the cold crossings
   In the offset bench's delay run a step that stops 2 mV short of the
   threshold flipped the latch at ss, -40 °C, 0.735 V (one 12 ps runt) and at
   ff, -40 °C with slow passives, where ``out`` rang rail to rail with a
   period of about 32 ps (40 flips in the 0.7 ns hold of the rising step, 23
   on the falling one), so ``delay_spread_ps`` is not given. ss_cold (0.665 V)
   and ff_cold (fast passives) pass the same test with 1.42 and 1.66 ps. On
   the code ramp the output rang for most of the 0.2 ns of the switching code
   on seeds 1109 and 1130 at ff (22 flips) and 1132 at ss (8 flips), against
   at most 4 flips at ss_cold and ff_cold, though the switching codes are
   still read from the first flip. The input ramps and the pulse bench show no
   extra flip. Not fixed.

H and the DAC's reach at the cold crossings
   At ss, -40 °C, 0.735 V the worst seed's H is 5.55 mV against 5.6 mV (5.78
   mV at ss_cold). At ff, -40 °C with slow passives the DAC follows
   ``r_scale``, its step falls to 1.82 mV (2.97 mV at ff_cold) and its reach
   to -56.2 to +58.5 mV, so the 4-sigma margin is -14.68 mV (20.48 mV at
   ff_cold), and H is 4.16 to 6.25 mV. Not fixed.

Samplers and demux
------------------

Odd bits lost in the demux at ss_hot
   With the doubled driver the logic trains every lane at ss_hot, and the
   transistor lane's latch output carries the PRBS without error when it is
   sampled at the sampling clock's edges, but the received bytes matched no run
   of 48 bits. ``q7``, taken straight from the odd sampler, was right, and the
   bits through the odd latch ``ol`` and the first odd flop ``o1`` were not. A
   bench of the two samplers, the dividers and the demux alone at ss_hot
   repeated it, at the lane's 68.8 ps high time and also at 50% duty (30 and
   61 errors in 112 odd bits). In that bench the odd latch's inner node had
   reached only 0.47 V of 0.665 V when its window closed, about 40 ps after the
   odd sampler's output moved. With the odd latch taken out, the whole lane at
   ss_hot (outside CI, at the trained codes) received every odd bit right and
   lost 42 of its 160 even bits, because the even half's first flop captured
   on the falling edge of clk8, half a period after the even sampler fired,
   and the trained duty code left the sampling clock high for 53.6 ps against
   the sampler's 34 ps clock-to-q. Both halves had only the high phase less
   the clock-to-q, which grows further as the data edge nears the sampler's
   decision. Each half is now captured by a flop on the edge of its own
   sampling clock that launched it, one period later, and the even half
   crosses to the shift flops on clk8_b flop to flop. The ``demux`` bench
   gives setup slack of 24.2 ps (ff_cold) to 30.2 ps (ss_cold) and hold slack
   of 18.1 ps (ff_cold) to 35.4 ps (ss_hot) at the five corners, worst over a
   50% sampling clock and one high for 50 ps with the odd half 3 ps early,
   with every byte bit equal to the samplers' decision. The whole lane has not
   been run with the new demux.

Odd capture latch ahead of the shift flops
   The first retiming kept a latch for the odd half, open while clk8_b was
   low, ahead of the shift flops. A decision pushed out past the end of the
   sampling clock's high phase went straight through the open latch, and at tt
   the first odd shift flop was left 12.0 ps of setup after a 77 ps
   clock-to-q at the edge of the decision window (``demux`` bench). The odd
   half now has a capture flop like the even half.

Shift clock ahead of its complement
   With the shift flops' ck one stage ahead of ck_b, the master's input let go
   of a rising inner node while its keeper could only pull it down, and a
   falling data edge 40 ps ahead of the first even shift flop's clock was lost
   at ss_hot with doubled wire loads (14 bits of the sweep). The latch setup
   time measured on the capture flop, whose ck_b leads, did not show it. The
   shift flops now close on the odd capture buffer's ck_b and a stronger copy
   of its ck, every flop's ck_b leads its ck, and the bench measures the setup
   and hold time of a shift flop as well as of a capture flop.

Odd capture flop into a later shift clock
   Taking the shift flops' ck_b three stages after clk8_b, to let it lead ck,
   made the shift clock later than the odd capture flop's output, and the
   first odd shift flop took that output in the same cycle (setup slack -25 ps,
   a hold failure, at ss_hot with doubled wire loads). The shift flops now
   share the odd capture buffer's first stage.

Even handover into the shift flops
   With the first even shift flop closing on ck_b one stage after clk8_b, the
   even flop's output reached it 4.3 ps short of its setup time at ss_hot with
   doubled wire loads, and 23 bits of the sweep were lost. That flop now has
   its own two small inverters after the shift clock, for 26.5 ps of setup
   slack at ss_hot and 16.0 ps with doubled wire loads.

Byte capture off centre
   The byte flops closed 13 ps after their setup time at ff_cold and 85 ps
   before their hold time ran out. Two small inverters ahead of the byte clock
   move the capture later, to 24.2 ps of setup slack and 74.2 ps of hold slack
   at ff_cold and 39.4 and 42.8 ps at ss_hot.

Sampler decision window at ss_hot (open)
   The decision window seen at the bytes, over both data directions, is
   8.06 ps at ss_hot with the sampling clock high for 50 ps (6.9 ps at 50%
   duty) against the 8 ps of the horizontal budget, and 13.0 ps with doubled
   wire loads, because the sampler decides falling data about 7 ps later
   than rising data there (``demux`` bench). The sampler is unchanged.

Demux bench sweep off the decision window
   With fixed offset ranges the falling-data decision at ss_hot with doubled
   wire loads lay beyond the sweep's end, with a settled clock-to-q of 47 ps
   against 36.8 ps, and the bench stopped. The sampler decides falling data
   later than rising data (6.6 and 4.1 ps at ff_cold, 13.7 and 6.7 ps at
   ss_hot) and, with doubled wire loads at ss_hot, leaves decisions unresolved
   over 6 ps or more. A probe of the samplers alone at the short run's clock
   now finds each direction's window, unresolved decisions counted, in 2 ps
   steps, and the sweep covers it and 6 ps either side in 1 ps steps.

Demux bench alignment a pattern away
   The sweep's data repeats every ten slots away from the decision windows,
   and the first alignment search settled ten slots off the true shift, with
   16 bits unlike the samplers' decisions at tt. The bytes are now aligned at
   the shift with the fewest unlike bits over the sweep, and a tie stops the
   bench.

Demux bench operating point at ff_cold
   The operating point of the samplers, dividers and demux failed to converge
   at ff_cold. The bench's decks start from zero with the supplies ramped over
   50 ps and the dividers held in reset.

Demux bench step limit
   A 5 ps step limit saved a quarter of the time points but moved the latch's
   hold time by 1.6 ps and the setup slack by 1.1 ps at tt. 2.5 ps agreed with
   1 ps within 0.15 ps on the latch deck.

Demux bench cost (open)
   The bench costs 4.1 to 5.5 CPU minutes a corner against 2, on a machine
   shared by six workers (tt: probe 31 s, latch deck 66 s, the two sweeps 94
   and 100 s). Each sweep carries the two samplers, the two dividers and the
   demux, about 560 devices, over 7 ns at about 1.7 ps a time point. A 5 ps
   step limit moved the figures (above), and a sine-driven clock saved only
   10% of the time points. The latch deck's offsets could be cut to the
   region around each flop's limits.

Wrong newest bit with the real dividers
   With 1-fin latches the path from the odd sampler through the odd latch into
   the clk2 capture took about 60 ps, so a clk2 edge 10.6 ps after clk8 at tt
   caught the previous bit: 4 and 8 errors in 144 bits on the demux bench, and
   9 errors in 312 bits, all in ``q7``, in the first whole lane at tt. The
   latch data path has 2 fins and ``q7`` is taken straight from the odd
   sampler.

Sampling instants of rising and falling data
   The inverted data came from an inverter while the true data had no
   matching delay, which put the sampling instants for rising and falling
   data 5.5 ps apart. A pass gate on the true data brought it to 3.6 ps.

Uneven clock-to-q
   A NAND output latch gave 23 and 35 ps for the two outputs. The latch now
   pulls each output up from its own side and down from the other, with
   keepers switched off while it is written, for 23 and 25 ps.

Clock receiver and deskew
-------------------------

Supply-following starved taps
   Starving the taps from a bias proportional to the supply made the corner
   spread worse: the slow-to-fast ratio of the tap current was 1.9 to 3.6,
   against about 1.8 for plain inverters, and a resistor reference was worse
   still because of ``r_scale``. The taps are slvt inverter pairs with series
   devices held on by the rails, with a measured ratio of 1.51 from ss_cold to
   ff_cold.

Slow clock receiver reference after power-up
   Started from zero, the clock lines and ``clk_rx``'s reference took tens of
   ns to charge: the 2-fin replica (about 3.8 kohm) feeds two 1.1 kohm bias
   resistors and 2 pF of line, and the clock drivers lift the lines by Cc over
   Ctotal of half the supply as soon as they toggle. The lane's clock never
   started in 11 ns. The bench now starts the lines at the level that the
   bias holds them at, and the replica is to be made stronger.

Two-half clock path, weak tap muxes
   The two-half ``dly_line`` and ``pi4`` are not in the lane yet. Nine
   stacked three-state legs drove ``pi4`` directly, and the mux nodes swung
   only 0.06 to 0.45 V at ss_hot, so most sampling clock pulses were lost (179
   edges in 48 ns). Each mux node now drives a 3-fin buffer. The nodes still
   settle over several periods after a tap change at ss_hot (0.8 to 2.1 ps
   more than four periods after the step), which keeps the ``deskew`` bench
   failing there after three attempts: mux buffers, enables ordered through
   slow stages, and a hazard-free even-tap decode.

Two-half clock path, glitch on a tap step
   The tap-mux decode was faster than the weight decode through the parity
   tree, so a mux moved a tap that still carried a quarter of the weight, for
   18 to 26 ps clock pulses at ff_cold on the step from 7 to 8. Legs now turn
   off at once and on three slow stages later, and the selects follow two
   slow stages late. Decoding the even tap as the odd tap plus parity also
   selected tap k+2 for about 100 ps on odd-to-even steps (a 13.9 ps pulse at
   ss_hot), so each even tap now decodes from the three Gray bits that it
   shares with its odd neighbour. The shortest pulse is then 49.4 ps at
   ss_hot.

Two-half clock path, uneven trim steps
   Binary fin widths gave trim weights of 1 : 1.7 : 3.1 : 5.9, because small
   devices carry a fixed junction perimeter, and 2/4/9/20 fins gave 3.3 ps
   steps at ss_hot. Each bit is now 2^i identical units, for 2.6 to 2.8 ps
   steps at ss_hot and 1.51 ps at ff_cold.

Two-half clock path, simulation cost (open)
   The clock decks held a time step of about 0.9 ps (35 to 41 CPU s a
   simulated ns), which looked like truncation error but came from the
   ``.tran 1p`` print step, which ngspice never steps past. With 2.5p the step
   is about 2 ps at tt (21 CPU s a ns) and delays move by 0.6 ps on both halves
   alike. The deskew sweep still takes 12 to 15 CPU minutes a corner and the
   duty bench about 38, against 2 and 4 in the plan.

Two-half clock path, gap in the interpolator weight
   Break-before-make legs left 3/4 of the drive for 1.5 periods at ss_hot on a
   tap step, so the delay moved by 2 to 5 ps for 3 to 4 periods. Each slot now
   changes side at one instant, and the mux selects follow three slow stages
   with 2-fin parity and decode gates. Every code then settles at all five
   corners.

Forwarded clock receiver at ss_hot
   The pads were biased from a 2-fin replica through 1.1 kohm, so their common
   mode settled with about an 8 ns time constant, and 4 ns after start both
   legs at tt still sat 60 mV above the input inverters' trip with both spine
   outputs low. The replica also differed from the input inverters by about
   15 mV sigma against a ±45 mV clock at ss_hot, the 4-fin input stage had a
   gain of about 2 at 8 GHz, and the 96-fin drivers swung the spine only 0.02
   to 0.47 V. Each input inverter now has its own 4 kohm feedback bias and 24
   fins, and the spine drivers are 192/160 fins. The spine swings 0.005 to
   0.653 V at ss_hot, and the duty error of ``clk_rx`` alone is 0.1 ps.

Clipping self-biased input stage
   With 10 to 12 kohm of feedback the first stage clipped, and its mismatch
   moved its trip within the clipped swing: one seed gave 13 ps of duty error
   from that stage alone, and 32 seeds gave 8 ps sigma at ss_hot. At 4 kohm
   and 24 fins the stage stays linear, and the worst of 32 seeds is 4.3 ps.

Duty bench start and settling
   Holding the source at mid-supply left 2.7 ps of drift over 2 ns at ss_hot,
   and starting from an estimate of the coupling capacitors' charge was
   worse. Each seed now starts from a 40-period run of the front end alone. A
   trim step takes two sampler clock edges to settle, so each trim code holds
   four periods.

Trim code from the nominal table
   Seed 152 at ss_hot (-19.5 ps untrimmed) went to +6.7 ps at the code that
   the nominal table chose, because its trim steps were about a third larger.
   The bench now follows each seed's own slope (0.42 ps for that seed).

Duty bench cost (open)
   Each seed settled the whole clock path from zero in a run of 12 periods at
   the middle trim code, and then settled it again in a fresh 12-period run
   for every pair of codes that its search tried, so the bench cost 41.2 CPU
   minutes at ss_hot and 44.8 at ff_cold. Each seed is now one ngspice process
   in pipe mode. It reads the middle code after 8 periods, and the search then
   sets the trim pins (DC sources behind an RC edge, changed with ``alter``)
   and reads each code four periods later in the same run. A pair stops after
   its first code once that code settles the search. The bench now costs
   27.1 CPU minutes at ss_hot and 26.7 at ff_cold, so it is in the
   configuration, still above the 8 budgeted. On the same netlist the figures
   moved by at most 0.32 ps at ss_hot (``untrimmed_ps`` 15.99 to 16.31,
   ``trimmed_ps`` 1.64 to 1.62) and 0.01 ps at ff_cold (3.18 to 3.19 and 0.68
   to 0.67), with the trim table unchanged and the same best code for 63 of
   the 64 seeds. The middle code is now read four periods earlier, while the
   pads still drift by about 0.03 ps a period at ss_hot. These were tried and
   dropped:

   - a 5 ps step limit left the last two edges of a hold 1 to 1.9 ps apart at
     ss_hot, against 0.08 ps at 2.5 ps;
   - KLU instead of Sparse gave no gain, because the device models take the
     time (108 against 110 CPU s for the same deck run side by side);
   - starting a seed's front end from the nominal one for 24 periods moved
     untrimmed errors by up to 0.39 ps, since the duty error moves by about
     1 ps for each mV of residual pad bias;
   - starting the delay line and interpolator from the nominal path's settled
     state settled a seed no sooner than from zero (about five periods either
     way at ss_hot).

Mismatch shared by every instance of a helper (open)
   The duty bench draws one ``delvtrand`` for each device line of ``clk_rx``,
   ``dly_line`` and ``pi4`` and of their helper subcircuits, so every instance
   of a helper carries the same offsets. Both halves of the line are chains of
   the same ``dly_line_tap``, so their taps match exactly, and only the
   devices written out in ``clk_rx``, ``dly_line`` and ``pi4`` themselves skew
   one half against the other. The draws also follow the order of the
   subcircuits in the netlist, which signoff writes in another order than the
   corner files of ``tools/run_outside.sh``: 64 of the 138 values differ for
   a seed, and seed 288's untrimmed error at ff_cold moved by 0.28 ps between
   the two. Drawing per instance needs the blocks flattened in the bench and
   will move every duty figure.

Deskew short pulse at ss_hot
   The sampling clock showed a 37.0 ps high pulse about 240 ps after the step
   from code 56 to 55 on the way down. Only ``tap1`` changes there: the odd-tap
   mux in ``dly_line`` moved from tap 15 to tap 13 during a rising edge of tap
   13 and swallowed that pulse, and ``pi4``'s slot 0 joined ``late`` about 50 ps
   later, onto a wire one pulse behind. Slot 0's join and slot 3's leave now
   take seven slow stages instead of three, so the weight moves about a period
   after the mux at ss_hot (65 ps at ff_cold). The shortest pulse is then 46.7
   ps at ss_hot and 51.3 to 56.8 ps at the other corners.

Deskew bench cost (open)
   Larger step limits, other integration settings and a sine-driven clock were
   tried, and none could be kept. A 5 ps step limit moved the steps by 0.25 ps
   and a 10 ps limit moved delays by up to 3 ps. trtol, gear and a looser
   reltol gave no gain, because the step limit and not Newton convergence sets
   the time points. A sine-driven clock cut 19% of the points but moved delays
   by up to 4 ps. The bench now runs as two shards (up and down) at 13 to 17
   CPU minutes a corner, because the slower slot 0 join adds about 4 ns of
   settling to the sweep. KLU gave no gain (the device models take the time),
   and with the present ``pi4`` a 5 ps step limit (with KLU) lost an edge and
   read one code 124 ps off at 19.6 ns at ss_hot. The
   holds are set by settling at ss_hot (4, 5, 3 and 3 periods by phase on the
   way up, 2 to 3 on the way down for the pulses), so the bench stays at
   16.6 CPU minutes at ss_hot (``signoff sim``) against 5.

Characterisation cost (open)
   The clock sweeps cost about 2 CPU s a clock period, and the deskew and trim
   sweeps took 250 and 70 periods, 430 to 630 and 131 to 183 CPU s of 12.7 to
   17.4 CPU minutes a corner. A breakpoint-free clock source cut a quarter to
   a third of the sweep but moved the table by up to 1.46 ps, smooth clock
   edges saved 14% and moved the delays, shorter holds saved 14% with the
   same result, and KLU gave no gain.

   The two sweeps are now one run of 139 periods. Every tap is stepped at
   phase 0, four codes at a time, and only taps 7 and 8 (codes 28 to 36) take
   every phase. Each other code takes the step of its own tap times the mean
   fraction of the measured tap of the same parity, because even and odd taps
   weight the interpolator in opposite order. The last edge of a four-period
   hold after a jump of four codes is within 0.07 ps of the single-step
   sweep's at ss_hot (0.43 ps at ff_cold, where some codes alternate by that
   much from one period to the next), but 260 ps after the jump it can still
   be 3.6 ps off, so the holds stay at four periods. The trim codes are
   stepped at code 30 in holds of three periods, which moves the trim table
   by at most 0.2 ps. The serialiser run sends two patterns in place of four,
   the line run holds the victim low for 6 ns and stops 1 ns after the
   aggressor's fall (tables within 0.03 mV), the latch delay run holds each
   overdrive 400 ps and each rest 300 ps (table unchanged), and the front end
   settles in a run of its own (see below).

   Against the full sweeps on the same netlist, every parameter moved by at
   most 0.27 ps or 0.03 mV at ss_hot. At ff_cold the deskew tables moved by
   up to 0.84 ps (even) and 1.47 ps (odd) at 21 of the 122 entries, because
   single codes there step by 0.7 to 3 ps where their neighbours step by
   about 1.8 ps, and no interpolation follows that. The trim table moved by
   0.27 ps and ``pwd_ps`` by 0.005 ps. On the model bench (million-bit PRBS7
   eye, 200,000-bit offset and long-run estimates, training seed 1) the new
   parameters gave the same wake-up time, lane 0 codes, ``eye_width_ui``,
   ``eye_width_runs_ui`` and ``eye_width_offset_ui`` as the full sweeps at
   ff_cold, and at ss_hot the same codes and figures within 0.007 UI. Training
   seeds 2 and 3 on the full sweeps moved the same figures by up to 0.13 UI
   at ss_hot and 0.011 UI at ff_cold, and lane 0's deskew code at ff_cold
   from 43 to 9.

   Run side by side on this machine, the characterisation took 15.3 CPU
   minutes at ff_cold before and 7.0 after, and 12.3 and 5.4 at ss_hot (9.9
   and 4.7 on a quieter machine). The clock sweep is still 200 to 280 CPU s
   of it, so it stays open at ff_cold.

Trim table from fewer codes
   At ss_hot the trim table is a straight line within 0.18 ps, but at ff_cold
   its steps run from 0.95 to 2.33 ps and flatten toward both ends. Linear
   interpolation between every second code missed by up to 0.69 ps there,
   and the sum of the four bits' own steps by up to 1.7 ps, so every trim
   code is still measured. Holds of two periods in place of three moved
   single entries by up to 0.98 ps at ff_cold, read from the edges of the
   earlier sweep.

One transmit pattern for both isolated values
   A single repeated byte holding isolated ones and zeros in both halves
   (0xD2) would cut the serialiser run to 3 ns, but its isolated bits sit two
   bits from bits of their own value, and the widths moved by up to 1.3 ps
   (``pwd_ps`` -0.33 against -0.54 ps at ss_hot, -0.61 against -0.44 ps at
   ff_cold). The run now sends 0x21 and 0xDE, one isolated bit in each half
   of every byte, whose widths match those of the four single-bit patterns
   within 0.01 ps.

Characterised deskew delays read before settling
   The characterisation took, within each code's hold, the sampling edge
   nearest the previous code's delay, which is the least settled one when a
   code takes more than a period to reach the clock. With ``pi4``'s slower
   slot 0 join the steps onto phase 1 spread by 0.35 ps at ss_hot. It now
   takes the last edge of the hold within 20 ps of the previous delay.

Characterised odd delays read after the next code step
   The characterisation read the odd half's delay from the sampling edge
   that follows the even edge that it read, and for codes 10 to 32 at
   ff_cold that edge landed 2 to 42 ps after the next code step started. The
   code bit's edge pulls it early by up to 1.1 ps against the settled edges
   earlier in the hold (0.1 ps at ss_hot), and an even edge 1 ps after the
   step was already 0.76 ps early. Each half is now read from the last of its
   own sampling edges before the next step, at least 250 ps after its own
   step and within 20 ps of its previous delay. On the same waveforms this
   moved the odd table by up to 0.32 ps at ss_hot (codes 28 to 41) and 0.97
   ps at ff_cold (codes 9 to 32), the even table by up to 0.6 ps at ff_cold,
   where a few codes alternate by 0.4 to 0.6 ps from one period to the next,
   and the trim table by up to 0.31 and 1.22 ps.

Characterised front delay read before the clock receiver settled
   The front run started the whole clock path from estimated channel levels
   and read the delay at code 0 after 12 periods, while the pads were still
   settling through ``clk_rx``'s input bias with a time constant of about
   1 ns. At ss_hot ``rclk``'s high time fell from 67.7 to 64.2 ps over those
   periods, the front delays still moved by 0.6 ps (even) and 0.4 ps (odd) a
   period, and the skew between the halves at code 0 was taken 7 ps wide
   (247.3 and 316.2 ps against 251.3 and 313.2 ps settled, 1.2 ps at
   ff_cold). The drivers, trace, pads and ``clk_rx`` now run alone for 64
   periods (3 to 8 CPU s), and the whole path starts from their node voltages
   at the same phase of the clock and is read after four periods. Its front
   delays agree within 0.16 ps with those of a whole-path run of 40 periods
   at ss_hot and ff_cold. Loaded by ``dly_line``, ``clk_rx`` still settles by
   about 0.03 ps a period at ss_hot.

Characterised front delay a period short
   The front delay followed a source edge to the next ``rclk`` edge and on to
   the next sampling edge. Settled at ss_hot, the receiver takes 124.3 ps
   and the line at code 0 takes 127 ps from ``rclk``, so the next sampling
   edge belonged to the previous ``rclk`` edge and the delay came out a
   period short (126.4 ps against 251.4 ps). Each stage's delay is now placed
   between 40 and 165 ps (69 to 127 ps at ss_hot and ff_cold), and the
   sampling edge is taken from the source edge that their sum points to.

Joined deskew sweeps
   The characterisation swept the codes in two runs that shared code 30, and
   the join carried one noisy reading of that code into half the table (0.32
   ps on the odd half at ss_hot). All 61 codes are now one run.

Deskew bench stopped at tt and ff_hot
   In the CI run the deskew transient stopped at tt and ff_hot with the time
   step collapsing to 3e-24 s at 33.3125 ns, the start of a clock falling
   edge, each time on the branch of one of the ideal DC sources (a trim pin,
   then the reset pin). Driving the trim pins through 1 kohm moved the
   failure to the reset source at the same instant. The clock sources now
   start 0.3 ps late, so that no corner of them falls on a round time.

Two-half clock path in the lane
   With the two-half ``dly_line`` and ``pi4`` in ``rx_lane`` the 320-bit run
   at tt found no alignment (no run of 48 received bits matched), twice. The
   tap parity between the line and the interpolator was named ``odd`` in
   ``rx_lane``, the name of the odd sampler's output, so the sampler drove the
   parity net and never rose above 0.15 V, and the demux passed only even
   bits. The parity net is now ``tap_odd``.

Duty bench read a stopped sampling clock
   With doubled wire loads at ss_cold, the clk half of seed 152 stopped 260 ps
   into the run (it stayed under 0.051 V to 2 ns), but the duty bench paired
   the last ``clk_b`` edge of each hold with a ``clk`` edge 0.7 to 1.7 ns old
   and returned a duty error. Each read now needs both sampling clocks to rise
   once a period through its hold, and the ``clk`` edge must lie within a
   period of the ``clk_b`` edge. A failed seed or nominal trim code no longer
   stops the bench: every seed runs, the seeds search from a line through the
   nominal codes that were read, and the failure names each seed and code. The
   bench also prints ``narrowest_high_ps``, the narrowest high pulse of either
   sampling clock over every hold. A seed's hold that still moves at its end
   goes on a period at a time, up to four periods, and moves the seed's later
   holds with it. Replayed on the CI waveforms of commit 87c7611 the reads
   give the logged figures at all five corners.

Sampling clock lost with doubled wire loads (open)
   With ``wire_scale = 2`` the duty bench failed at ss_cold ("fewer than two
   clk_b edges") and at ss_hot ("duty error still moving"). Both are the
   circuit. At ss_cold the clk half of seed 441 stopped from 0.35 to 1.08 ns
   at trim code 8 and its clk_b half after 1.05 ns at code 4. At ss_hot the
   clk half of seed 101 stopped from 0.40 to 1.60 ns at codes 8 and 5 and was
   still settling after it restarted at code 0, which gave the message, and
   seed 152's clk half never rose above 0.38 V. The nominal trim table at
   ss_hot ran from 29.0 to -31.2 ps in steps of 3.8 to 6.9 ps, with the
   narrowest pulse 7 ps at code 0 and ``clk`` stopped at code 15. With the
   bench that runs every seed, ss_cold loses ``clk`` at the middle code for
   seeds 152 and 441 only. The other 30 seeds trim to within 1.57 ps (8.88 ps
   untrimmed at worst) with pulses of 27.7 ps or more, but the nominal trim
   table steps by up to 3.16 ps against 3. At ss_hot, with every seed run and
   holds that go on while the duty error still creeps, 17 seeds lose a
   sampling clock at the middle code and seed 118 at a later one. The 14 seeds
   that are read trim to within 2.71 ps, and their narrowest pulses run from
   4.0 to 56.4 ps.

   Hand runs of the duty deck at ss_hot and code 30 show where the pulse is
   lost. The line itself keeps its pulses: seed 152's halves are high for 65.0
   and 57.1 ps at its taps (63.2 and 59.4 ps at ``wire_scale = 1``), which is
   the duty error that ``clk_rx``'s mismatch gives and the trim is there to
   take out. Three nodes then turn that error into a narrower pulse, because
   their transitions take most of a half period and they never reach the
   rails:

   - the ``dly_line`` mux nodes, nine three-state legs with one stacked fin of
     drive each way, swing only 0.15 to 0.57 V and 0.22 to 0.62 V for seed
     152, whose ``mux_ep`` sits high for 91 ps, so ``early`` is high for 15 ps
     and peaks at 0.375 V;
   - ``pi4``'s trim node ``t_p`` swings 0.02 to 0.51 V in the nominal case
     (0.01 to 0.59 V at ``wire_scale = 1``), and for seed 152 ``mix_p`` no
     longer falls below 0.46 V, so ``t_p`` and ``clk`` stay low;
   - the spine from ``clk_rx`` swings 0.08 to 0.55 V against 0.005 to 0.65 V,
     which doubles the duty error that reaches the line.

   The trim's step also grows with the wire load, because each trim unit's
   switched node carries 0.17 fF of wire at the slow corners against about 0.2
   fF of gates, so ``duty_trim_step`` fails at ss_hot with doubled loads
   whatever the bench does. At ``wire_scale = 1`` the same mechanism leaves
   seed 152 at ss_hot with a 24.0 ps sampling clock pulse that peaks at 0.55 V
   before trim (31.9 ps for seed 441), where the other four corners keep 45.6
   ps or more. These were tried on hand runs and dropped, none keeping seed
   152's clock at ss_hot with doubled loads:

   - 1-fin cross-coupled inverters between ``early`` and ``early_b`` and
     between ``late`` and ``late_b``, so each pair switches at its crossing.
     The nominal narrowest pulse at ss_hot with doubled loads rose to 47.3,
     50.5 and 36.2 ps at trim codes 0, 8 and 15, seed 152 at ``wire_scale =
     1`` rose from 24.0 to 44.5 ps (untrimmed -11.3 against -16.5 ps), and the
     ff_cold trim table stayed within 0.15 ps of CI's (reach 10.35 ps), but
     the steps at ss_hot with doubled loads were still 3.15 ps on average;
   - the same coupling on the mux nodes themselves, which latched the pair and
     stopped both halves;
   - slvt devices in the mux legs (swing 0.13 to 0.59 V) and 1-fin select
     devices (a smaller swing);
   - trim units with no switched net, a MOS capacitor on ``t`` whose source
     and drain follow the code. With 4 fins ``t_p`` swung rail to rail and the
     narrowest pulse was 56 ps, but the step fell to 1 ps, and with 11 fins
     the step came back and ``clk_b`` stopped at code 8;
   - spine drivers of 1.5 times the fins (with the coupling above), which gave
     a spine swing of 0.02 to 0.63 V and ``rclk`` high for 59.5 and 63.2 ps
     (61.0 and 64.1 ps at ``wire_scale = 1``) without saving seed 152.

   A trim of ±20 ps at the slow corners on one loaded node stretches that
   node's transition past the half period, and a mux node shared by nine legs
   cannot be made faster by sizing its legs. The mux needs fewer legs a node
   (a two-level tree), and the trim must be spread over more than one stage,
   before the duty rows can be measured with doubled loads.

Deskew holds with doubled wire loads
   With ``wire_scale = 2`` the deskew bench failed at ss_hot ("delay still
   moving by 1.86 ps"). The circuit settles, only later: the slow select
   stages of ``dly_line`` and ``pi4`` carry their share of the doubled load,
   so codes of phases 0, 2 and 3 were still moving by up to 1.9 ps at the end
   of their holds and reached their settled delay one or two periods later
   (code 12 read 58.3, 57.3, 59.0 and 60.9 ps, then 61.0 and 61.0 ps into the
   next hold). The way up now runs again with each phase whose codes moved
   held one period longer, at most three times. At ``wire_scale = 1`` no phase
   moves at any corner of the CI run, so the bench and its cost are unchanged
   there. At ss_hot with doubled loads one rerun was needed, and the bench
   cost about 25 CPU minutes.

Deskew step and short pulses with doubled wire loads (open)
   Read with settled holds at ss_hot with doubled loads, the span is 223.7 ps,
   the largest step 4.41 ps against 4 (the taps are 16% slower than at
   ``wire_scale = 1``, 193.2 ps), and the way down shows a 15.4 ps ``sclk``
   pulse on the step from code 59 to 58 and 14 more pulses of 18.6 to 31.8 ps
   on other steps, against 40 ps. At ss_cold with doubled loads no phase
   moves, and every row is met (span 190.3 ps, step 3.44 ps, shortest pulse
   42.7 ps).

Lane bench
----------

Transmit pipeline flush after the operating point
   The operating point left some ``ser_tree`` and ``hr_mux`` latches at 1, so
   the transmitter flushed a 1 to the idle 0 about 1.7 ns into the run. The
   line stepped 120 mV below its rest level while the latch was already at 0,
   and the first isolated ones after data started were lost. The bench now
   runs the calibration handover in short (code 0 with ``cal_en`` high while
   the pipeline flushes, then the trimmed code and ``cal_en`` released) and
   starts data 2.3 bias time constants later.

Idle zeros taken for the alignment
   The alignment search matched the idle zeros in front of the PRBS with the
   receiver's own idle zeros, because the idle run was longer than the 64
   bits that it asks for, and reported 159 errors in 352 bits where there were
   9. The search now runs on the PRBS part of the sent stream and tries the
   shifts a PRBS period either side.

Lane simulation time
   The first whole lane held about 2,250 transistors and took 22 minutes for
   11.5 ns at tt, about six times the plan's one CPU second a bit. Matrix load
   (the device models) took 85% of the time, and the step was set by the
   truncation error, not by the 1 ps step limit. The aggressor's serialiser
   was replaced by a source on its driver input aligned to the victim's bit
   slots (420 transistors), and the step limit was raised to 2.5 ps.

Lone bit lost at ss_hot with the earlier receiver
   With the retimed demux the lane at ss_hot lost one bit in 256 (a lone 1
   after three 0s, in the even sampler), while the latch output sampled at
   the sampling clock's edges was right. The earlier receiver's slow decision
   at small overdrive left the sampler too little eye there. With the peaked
   receiver the lane carries the 256 bits without error at every corner.

Idle bits counted as compared
   The comparison started at the received byte that holds the first PRBS bit
   and stopped at the end of the PRBS stream shifted by the lane's latency,
   so 2 idle zeros at tt, ff_hot and ff_cold and 3 at ss_hot and ss_cold
   counted as compared bits, and as many PRBS bits at the end went unchecked:
   256 bits sent checked 253 or 254 PRBS bits while the bench printed 256.
   The comparison now runs over the idle zeros that follow the PRBS as well
   and counts only the PRBS bits as compared (an error in an idle bit still
   counts). Recounted from the waveforms of the last CI run, every corner
   compares all 256 PRBS bits with no error.

Logic
-----

Clock-lane detector aliasing
   ``rx_clk2`` divided by two was sampled by the 1 GHz core clock and looked
   constant, so CLOCK always timed out. It is now divided by four.

Offset trial read too early
   A 9-cycle trial was shorter than the 8 to 9-cycle round trip through the
   lane, and a flip inside a word failed the all-ones test, so every upward
   search ran to 63 and failed the lane. The trial is now 12 cycles and reads
   the newest bit.

Deskew step too short
   At 11 cycles a code every window came out one code late, and 12 was exact
   with no margin, so each code is held for 13 cycles.

Wrong codes per UI in the duty trim
   Codes per UI were taken from one rising-to-falling interval. The latch's
   pulse-width distortion (rise delay 43 ps against fall 35 ps at tt, a high
   time of about 0.85 UI on 1010) made that interval 15% off, and the trim
   wraps the even-to-odd centre difference by it, which left 10 to 19 ps of
   duty error. Codes per UI now come from three edges of one sampler, or from
   one interval of each level on the two samplers.

Noise flipped the latch in the handover
   The trimmed code was loaded with ``cal_en`` still set, which leaves the far
   threshold only H/2 from the resting line, and the model's 1.4 mV rms input
   noise flipped the latch on a few lanes at tt and ff_cold. ``cal_en`` is now
   released at code 0 one cycle before the trimmed code loads, the reverse of
   the order that the plan gives.

Short runs taken for windows
   A run of one or two passing codes inside a noisy transition counted as a
   whole window and centred the cut-window case on an edge. A whole window
   must now be at least a quarter UI wide, and the trim is taken only from
   whole or folded windows.

1010 lost with the latch feedback closed
   DESKEW ran its long 1010 run with the state bias on. At the slow corners
   the bias follows the latch output's duty cycle, and the latch delay grows
   steeply as the overdrive falls, so a small drift shortens one output phase
   and the bias drags the line further. Transistor runs of 160 bits of 1010
   (driver, pads, channel, latch, DAC at code 32) gave 56 latch edges for 159
   driver edges at ss_cold and 98 at ss_hot, and a latch with matched rise and
   fall delays still lost 452 of 639 edges at ss_cold. Opening with 1100
   words did not help. DESKEW now runs with ``cal_en`` held, where the latch
   followed 155 and 149 of 159 edges, and the handover (idle, code 0, feedback
   closed, trimmed code by rising bits) follows DESKEW. This replaces the
   handover at the end of OFFSET that the plan gives.

Deskew edges taken from one word
   ``wakeup_ff_cold`` trained lane 0 at 154.0 ps against a reference eye
   centre of 33.6 ps. The check folds by one UI, so the miss was 4.6 ps
   against 4 (158.6 ps is the same centre two UI on), and the same set
   trained lane 0 at code 43, 1.3 ps early, when the case ran alone. Each
   deskew code was judged on the newest 16-bit word, eight samples of each
   sampler over 16 UI, while the model's clock-to-data jitter is a 6 ps
   peak-to-peak sine with a period of 101 UI. Where that word fell on the
   sine moved each window edge by up to 3 ps, and an edge was known only to
   a whole code (1.8 ps at ff_cold, 3.2 ps at ss_hot). At ff_cold the even
   sampler's second edge fell at code 59 or past 60 with that phase. Without
   it the two cut windows were folded with a UI taken 3% long, which gave
   code 7. In ``duty_rise_fall`` (ss_hot, 12 ps of rise-to-fall skew) the
   trim saw 9.7 ps of duty error on lane 14 against 12.4 ps and 11.3 ps on
   lane 15 against 7.7 ps, more than one trim step of 2.84 ps, and left 4.17
   and -3.33 ps.

   Each code is now judged on every sample of five words after the first
   (40 a sampler, 80 UI), and an edge between two runs is placed inside the
   mixed codes by the share of samples on each side, in 32nds of a code, so
   the jitter dithers it finer than a code. A gap that is mostly the
   window's own level on both sides joins the window. A code is held for 15
   cycles instead of 13, and the handover runs while the deskew codes step
   to their targets, so DESKEW ends by about cycle 1010 of its 1024 and the
   wake-up takes 1428 ns instead of 1332. Four words (64 UI, 14 cycles)
   still left 3.4 and 4.2 ps of duty error at ss_hot on two of four seeds.
   Over fifteen wake-ups on the committed parameter sets (``benches/logic.py
   --spread`` at the five corners with the cases' seeds 11 to 15 and with 21
   and 22, 240 lane trainings) the worst eye-centre error against the 254-bit
   PRBS7 reference fell from 6.55 to 3.32 ps and the worst duty error after
   trim from 5.73 to 3.52 ps. The 3.52 ps is lane 12 at ff_cold, where the
   trim's step from code 8 to 7 is 2.58 ps and from 8 to 9 is 0.90 ps.
   ``duty_rise_fall`` now leaves at most 1.90 ps.

Duty trim a step off after a five-word dwell
   On the regenerated parameter sets ``duty_rise_fall`` (ss_hot, 12 ps of
   rise-to-fall skew, seed 51) left lane 1 at 3.07 ps after trim code 6. The
   even window was centred at code 48.81 and the odd one at 30.78, with 19.38
   codes a UI from the odd sampler's edges, so the trim saw 1.34 codes of
   duty error and asked for 1.51 trim codes, which rounds to two. On the
   model the lane's duty error at its deskew code 48 is -2.50 ps, so code 7
   leaves 0.26 ps and code 8 leaves -2.50 ps. Read through the deskew table,
   the two centres put the error at -3.82 ps, and the fold by a UI taken
   from codes 3 to 42 with the fixed gain made that -4.22 ps, past the
   4.17 ps midpoint between codes 7 and 6. With the model's jitter off the
   same lane took code 8, so the edges were moved by the clock-to-data
   jitter that an 80 UI dwell catches part of.

   Each code is now judged on ten words (160 UI). A code takes 20 cycles,
   DESKEW's time-out is 1536 cycles and the wake-up takes 1716 to 1749 ns
   instead of 1428. Over 20 wake-ups of the failing set (ss_hot, 12 ps skew,
   seeds 200 to 219, 320 lane trainings) the centres' duty error against the
   model fell from 0.63 to 0.35 ps rms (2.22 to 0.99 ps at worst), the
   conversion to trim codes stayed near 0.35 ps rms, and the worst duty
   error after trim fell from 2.78 to 1.94 ps. ``duty_rise_fall`` now leaves
   at most 1.32 ps. Averaging the UI of both samplers when both see three
   edges changed the conversion by less than 0.03 ps rms and was left out.
   ``cut_window`` (ff_cold, folded windows) has no duty check and leaves up
   to 3.11 ps of duty error with five words and 3.43 ps with ten.

Link model
----------

Line walked away on a long 1010 run
   The measured rise and fall step tables differed by about 1% in their
   tails, left over from subtracting the bias, and over a 1010 run this
   walked the tt line about 30 mV negative until the latch stopped following.
   The tails are now exact mirror images after 2 UI, because the coupling
   capacitor passes equal and opposite charge.

Block-iterated bit loop
   A loop over 128-bit blocks converged about tenfold a pass and needed 8 to
   13 passes, about 50 us a lane-bit, and dropped a block's first crossing
   when no switch was pending. A scalar loop for each lane now scans only the
   points where the line can reach the far threshold.

Noise read as a density
   ngspice's ``inoise_total`` is already an rms value. Taking its square root
   and integrating from 1 MHz to 100 GHz gave about 70 mV. It is now read as
   rms over 10 MHz to 8 GHz (1.4 mV at tt).

Deskew codes swept in steps of four
   Stepping codes four at a time and changing them late in a hold lost
   sampling clock pulses and took edges already in flight (125 ps jumps). The
   characterisation now takes one Gray step a code with four periods a hold.

Threshold ramp too short at ss_cold
   Code 0 switches near +140 mV at ss_cold, past the end of a ±160 mV ramp.
   The ramp now spans ±220 mV.

Offset DAC's reach past the threshold ramp at ss_hot
   With the peaked receiver, code 63 switches near -208 mV at ss_hot, and its
   falling threshold lay below the end of the ±220 mV ramp of the end codes.
   Its bow also grew, so codes 40 to 56 switched 47 to 60 mV off the line
   through codes 0 and 63, past the ±60 mV ramps of the inner codes that were
   centred on it. Every coarse code is now found first on a fast scan
   (0.5 mV/ps) that reaches from 25 mV above ground to 25 mV below the
   supply, and then ramped slowly (0.12 mV/ps) over ±60 mV around its own
   scan centre. The scan's thresholds lag by up to 60 mV, but its centres are
   within 1.3 mV of the slow ones at every corner. The run fails when a scan
   flip comes within 10 mV of the scan's end, where it could fall in the
   dwell. At ss_hot the scan's furthest flip is 21 mV inside that, and the
   slow ramps' furthest flip (35 mV from centre, code 63) is 25 mV inside
   their span. Against the earlier ramps at tt, ss_cold and ff_hot, the DAC
   table moved by at most 0.15 mV, the offset by 0.003 mV and the hysteresis
   by 0.02 mV. With the 5 ps step below, the three threshold runs take 44 CPU
   s at tt against 19 s before, and the characterisation 5.7 to 7.7 CPU
   minutes a corner with all five corners run side by side.

Timestep lost at a latch flip at ff_cold
   The inner threshold run stopped with "timestep too small" (trouble with
   node ``rxpad``) as the latch output flipped up in its fourth segment, and
   with Gear at the same 10 ps step limit the scan stopped likewise on a
   falling flip. At ff_cold the peaked receiver's output moves rail to rail
   in about 20 ps, two steps of 10 ps. On the same deck, a 1 ps step with
   Gear and a tighter reltol shows a clean flip: the output dips 10 mV before
   it rises and stops 2 mV short of the supply, the gain chain's nodes swing
   back once by 6 to 10 mV and settle within 20 ps, and nothing rings. A 5 ps
   or 2 ps step (trapezoidal or Gear) also runs through, with thresholds
   within 0.05 mV of the 1 ps run, so it was numerical. The threshold runs
   now take a 5 ps step limit with Gear, which ran that deck in 5.1 CPU s
   against 6.0 s with Gear at 10 ps.

Aggressor during calibration
   A running aggressor flipped the model's latch one or two codes early
   during calibration. The neighbour now holds its level while ``cal_en`` is
   set, as the transmit side does in OFFSET.

Whole clock path swept for every code
   Drivers, channel, ``clk_rx`` and the demux took 11 CPU minutes for 13.7 ns
   of the characterisation. The line and interpolator are now swept from a
   source, and the front path is one short run at code 0.

Front delay from the wrong edge
   Taking the first sampling clock edge after any receiver edge gave 75 ps of
   front delay instead of about 200 ps at tt. The characterisation now follows
   a rising ``rclk`` edge to the next sampling clock edge.

Crosstalk tail at the fast corners
   The crosstalk response changed sign about 2.6 ns after the edge, from the
   victim's own slow settling, so the bias time constant fit failed. The
   baseline is now extrapolated at its slope, and the time constant is fitted
   from 0.3 to 1.5 ns.

BLAS threads in the line product
   The product of the one-hot transition matrix with the response tables went
   to OpenBLAS, whose threads spin after each call, so a million bits on
   sixteen lanes took 334 CPU s at tt. Long runs now look the line pieces up
   by transition code, and byte-sized calls stay below OpenBLAS's threading
   size. The run takes about 175 CPU s with an identical width.

Ideal trainer of the model
   The model's own trainer (used only for its eye figures, not the logic)
   centred on edge medians and left odd samplers near an edge, and on 0.1%
   quantiles from the probe code failed outright. It now takes two passes,
   medians then quantiles, and lane 5 at tt still errs on its odd sampler.

Residual offset trimmed away
   A residual offset placed on the model lanes before training is found by
   the offset calibration and trimmed, so it says nothing about the 12 mV
   that the specification allows after trim. The link bench now adds it to
   every model lane when the sequencer leaves OFFSET (``LOGIC_RESIDUAL_MV``),
   and the trimmed codes are the same as without it.

Dual-Dirac width from the first edges after idle
   The dual-Dirac estimate on PRBS7 took every edge from the idle line on and
   gave 0.414 UI at tt against 0.567 UI from bit 1,024 on. The first 1 after
   the idle line is a long-run edge, which the Gaussian tail fit hides among
   half a million others but a spread estimate cannot. The estimate now takes
   edges after 1,024 bits, and the long runs are carried by
   ``eye_width_runs_ui``.

Long-run estimate grows with the bit count
   At ss_cold lane 9 gave 0.244 UI over 100,000 bits of PRBS31 with long runs
   and 0.009 UI over 200,000. The worst edges come within about 100 bits after
   a run of zeros, and how bad they are depends on the PRBS31 bits that
   follow it, so a later run found a worse case. The estimate is a spread of
   deterministic edges and grows with the bits run, which is why the bench
   states them (200,000 bits a lane, as in the design review's run).

Aggressor ahead of the transistor bench's in the eye height
   The model's eye height for the lane comparison ran its aggressor from the
   first idle bit, 16 bits ahead of the lane bench's aggressor, which idles
   with the victim. The aggressor now idles with the victim. This moved the
   model's height at tt by up to 4 mV at the same phase.

Bias time constant and high rest level taken from the wrong part of the line run
   The characterisation fitted the state bias time constant to the crosstalk
   tail (0.3 to 1.5 ns, victim low) and read the high rest level 50 ps before
   the victim's fall, 5 ns after its rise. The crosstalk tail decays faster
   than the victim's own line, and 5 ns is two time constants at the slow
   corners. Fitted to the victim's own tails in the same run (level plus one
   exponential, rms error under 0.03 mV), the time constant is 1815 ps at tt,
   2560 ps at ss_hot, 2537 ps at ss_cold, 1328 ps at ff_hot and 1248 ps at
   ff_cold, against 1105, 1904, 1991, 675 and 614 ps in the parameter sets.
   The high rest level settles 2.3 to 4.5 mV below the value taken (48.23
   against 51.48 mV at ss_cold), so the model's rest levels differ by up to
   5.5 mV where the transistors' differ by at most 2.9 mV, and at ss_hot the
   other way round. With the line tables taken again from the same run with
   the fitted levels and time constant, the model's errors at ss_cold with
   lane 0's offset code four steps above the trained one (-12.1 mV) fell from
   19 to 1 in the 274 bits that it compares of 320, against 1 in 320 on
   transistors, and the model's eye at ss_hot fell from 0.439 to 0.017 UI
   (lanes 1, 2, 9 and 13). The characterisation now fits level plus one
   exponential by least squares to each of the victim's own tails in the line
   run, from 300 ps after its edge to 20 ps before the next one. The rest
   levels are the fitted levels and the time constant is the mean of the two
   (2545 and 2574 ps at ss_hot, 1250 and 1243 ps at ff_cold). It fails when
   the two differ by more than 15%, when a tail covers fewer than 1.5 time
   constants, and when a tail is no clean decay. The fall table's bias starts
   from the line's own level 50 ps before the fall and settles on toward the
   high level until the output flips, as the model carries it. The crosstalk
   fit is kept only as a check that the crosstalk decays. A fit over 3.7 ns of
   the high tail gives the same level within 0.02 mV as one over 4.7 ns, so
   the holds were not lengthened.

Falls earlier on transistors at ss_cold (open)
   With lane 0's offset code two steps below the trained one (+8.0 mV) the
   transistor lane lost 4 of 320 bits, each a lone 1, whose latch output
   lasted 38 to 40 ps against 46 to 49 ps in the model, which lost none in
   20,000 bits. At the trained code the model's line crosses the thresholds
   1.3 ps (rising) and 2.2 ps (falling) after the transistors' line, and its
   latch output follows 1.9 and 4.4 ps after the transistors' (medians over
   320 bits, fitted bias). The falls lag by 4 to 5 ps at +8.0 mV too, and by 15
   to 20 ps at -12.1 mV, where the model's duty and line level run further up
   than the transistors' do. Part of the lag on lone bits is the latch's
   recovery, which the delay table misses because it starts each decision
   from a settled state: on the latch alone at ss_cold a decision that starts
   within about 15 ps of the previous output edge comes 3 to 4 ps sooner on a
   fall and 1 to 2 ps sooner on a rise. The table barely moves with the state
   bias connected (at most 1.4 ps faster falls) or with the samplers' load on
   ``out_b``. A fall recovery alone in the model gave 4 errors in 20,000
   bits at +8.0 mV, but with the rise's it gave 20 in 274 at -12.1 mV, where
   the transistors gave 1 in 320, so the model does not carry it yet.

Voltage margin search capped below the fast corners' margin
   The model bench searched the residual offset of the first error up to
   64 mV and failed when no lane erred there. With the peaked receiver every
   lane at ff_cold ran 20,000 bits clean at 64 mV, so the bench stopped before
   its offset and long-run rows. The search now goes to 128 mV, past the
   largest step less its rest level; ff_cold gives +67.25 and -39.0 mV.

Residual offset at ss_hot (open, three attempts)
   The project row ``eye_width_offset`` asks 0.3 UI with 12 mV of residual
   offset of either sign. It is met at tt, ss_cold, ff_hot and ff_cold (0.45
   to 0.54 UI) and missed at ss_hot (model bench, 200,000 PRBS7 bits a lane
   and sign, training seed 1).

   - The earlier receiver, whose decision took 122 ps at 1 mV of overdrive at
     ss_hot: -0.82 UI.
   - The peaked receiver: 0.0011 UI with +12 mV (lane 13) and 0.2246 UI with
     -12 mV. The first error in 20,000 bits at the trained codes comes at
     +12.75 and -21.25 mV.
   - A 308 fF coupling capacitor in place of 220 fF (``pulse`` and ``model``
     benches at ss_hot, ``pulse`` at tt and ff_hot, outside CI). The step one
     UI after the edge rose only from 92.75 to 103.91 mV at ss_hot (139.84 to
     161.73 at tt, 190.86 to 226.94 at ff_hot), because 130 ohm and the
     driver's own resistance into the larger capacitor slow the first UI. The
     edge spread grew to 27.21, 18.74 and 20.49 ps against 10, and the
     lone bit after 80 equal bits stopped 9.47 mV short of the reference at
     ss_hot. On the model at ss_hot ``eye_width_ui`` fell to 0.3056, the long
     runs to 0.0613, the margins to +9.75 and -13.75 mV, and with +12 mV only
     10 lanes trained (-1.11 UI). Dropped.

   The latest edges at ss_hot come from a rise after two zeros that follow
   1010 (model, lane 10, noise and jitter off). The falling step there is
   still settling, because it reaches 93 mV one UI after its edge and about
   115 mV two UI later, so the line sits at -66 to -75 mV and climbs to only
   +24 mV by the end of the next bit. With +12 mV the threshold is at
   +16.7 mV (with half of H), that rise crosses 13 ps later, and the latest
   edge before the even sample moves from -23.5 to -10.4 ps. On the ss_hot
   parameter set (ideal training, 40,000 bits a lane and sign, the widths
   for +12 and -12 mV) the base gives 0.063 and 0.090 UI. A step scaled by
   1.2, 1.3 and 1.4 gives 0.232 and 0.208, 0.283 and 0.324, and 0.291 and
   0.294 UI. A rest level R scaled by 0.8 gives 0.171 and 0.247, and by 1.2
   -1.34 and 0.029. The step by 1.4 with R by 0.8 gives 0.382 and 0.069,
   and both by 1.4 give 0.231 and 0.335. The step shape of tt at
   the amplitude of ss_hot gives 0.25 and 0.516, and H of 7.7 mV instead of
   9.3 gives 0.052 and 0.209.

   The row needs about 40% more step one UI after the edge at ss_hot with
   R held. The step follows the coupling ratio, which the slow and fast
   passives move by a factor of two between ss_hot and ff_hot, while R is a
   ratio of two resistors and stays near 48 mV at every corner. The edge
   spread at tt (9.83 ps against 10) and at the fast corners needs R near
   half the step, so a larger step needs a larger R there, and at ss_hot a
   larger R closes the eye again. With one fixed R the row is out of
   reach at ss_hot. A rest level trimmed per lane (a code on the state
   resistor, set by the logic to half the measured step) would lift the
   conflict, and is left for a later revision. Best figure: 0.0157 UI at
   ss_hot (+12 mV, lane 13) with the retimed ``hr_mux`` in the CI run of
   38063db, and 0.1348 UI with -12 mV.

Residual offset at ss_cold with doubled loads (open)
   With ``wire_scale = 2`` the model bench at ss_cold gives 0.2848 UI with
   -12 mV of residual offset and 0.4985 UI with +12 mV (200,000 PRBS7 bits a
   lane and sign), against 0.4501 UI at estimated loads, while the lane
   carries its 256 bits without error and the eye without offset is 0.6019
   UI. The slower edges of the doubled loads bring ss_cold near the case that
   is short at ss_hot, and the fix named there (a rest level trimmed per
   lane) applies here too. Not fixed.

Faults
------

Model-row fault too mild
   A 1-fin ``pmos_lvt`` pull-up in ``hr_mux``'s select gave 11.7 ps of
   pulse-width distortion at tt, which closed the model's eye on the first
   receiver but left 0.303 UI once the latch's rise and fall delays were
   matched. The fault now writes the pull-up as a 1-fin ``pmos_rvt`` device
   (15.0 ps, 0.228 UI). Slips in the sampler stopped the characterisation (a
   1-fin tail) or left the decision window at 3.5 ps (4-fin keepers), and fin
   slips in ``pulse_drv`` cut the step as well as moving its edges.

Model-row fault past the peaked receiver
   With the peaked receiver the same fault (-15.0 ps of pulse-width
   distortion at tt) left the model's eye at 0.318 UI at tt, so the
   ``eye_width`` row no longer caught it, while the long-run eye fell to
   0.175 UI and the eye with 12 mV of residual to 0.245 UI (model bench at
   tt, 1,000,000 and 200,000 bits a lane). The fault entry now judges the
   long-run eye at tt (row ``eye_width_runs_tt``).
