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

Offset DAC range and step (open)
   After the latch redesign the DAC reaches only -27 to +34 mV at every corner
   against the ±60 mV needed at the slow corners. Its four 1-fin sign switches
   carry the whole array current with about 0.5 V of gate drive, so the
   shared source and sink nodes park at the rails and the output compresses
   from code 40 on. 8-fin switches gave -73/+83 mV at ss_hot in a trial copy.
   The step also falls to 1.3 mV at ss_cold, because the unit current comes
   from a reference that does not track the input stage. Both fixes wait for
   the offset bench; the lane needs only the middle codes.

Code change kicks the latch (open)
   When the DAC's sign flips, the parked source or sink node dumps its charge
   onto ``osp`` and flips the latch, so the search finds the switching codes
   one step early from one preset (33/31 where the static thresholds give
   34/29). The midpoint is right without mismatch. The remedy is to keep those
   nodes near ``osp`` while a bit is off.

Samplers and demux
------------------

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
