baud-coupler datasheet
======================

baud-coupler is one 16 Gb/s die-to-die data lane with a sixteenth share of a
forwarded clock lane, for chiplets on a silicon interposer, on the ASAP7
predictive FinFET kit at 0.70 V (±5%) from -40 to 125 °C. This first landing
is a pre-layout design: every figure below comes from the schematic (the
hand-written SPICE blocks with junction areas and estimated wire loads) in
ngspice, and none from a layout or from the link model, which is not built
yet. ngspice's devices carry no noise in transient, so a bit count proves no
error rate.

Operation
---------

The transmitter serialises a 2 GHz byte in ``ser_tree`` and ``hr_mux`` to
16 Gb/s NRZ and drives it through a 150 ohm damping resistor and a 150 fF
series capacitor onto a 150 fF pad and the 2 mm trace. Only a step of about
100 mV at tt reaches the far pad. There ``rx_latch`` compares the line with a
mid-rail replica, flips on each step and holds the bit. A weak bias from the
latch state (1.25 kohm to the replica and 11 kohm from the output) parks the
line 40 to 47 mV inside the state that the latch holds, with a time constant
of about 1 ns. Two sense-amplifier samplers on the deskewed forwarded clock
retime the NRZ, and ``demux`` hands a byte at 2 GHz to the logic.

The forwarded clock leaves through two copies of ``hr_mux`` with constant
inputs, so its edges track the data edges, and crosses a second pair of the
same trace model to ``clk_rx``. Each lane's ``dly_line`` (sixteen taps) and
``pi4`` (four phases between taps, 3-bit duty trim) place the sampling clock
by a code from 0 to 60.

Ports of the slice
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Note
   * - ``d0`` to ``d7``
     - in
     - byte from the logic, changes on the falling edge of ``clk2``, ``d0`` is sent first
   * - ``ckinp``, ``ckinn``
     - in
     - differential 8 GHz clock (bench: 0.35 V ± 0.15 V legs through 50 ohm, 15 ps edges)
   * - ``tx_rst_n``, ``rx_rst_n``
     - in
     - divider resets, active low
   * - ``cal_en``, ``code0`` to ``code5``
     - in
     - latch calibration enable and offset code
   * - ``tap0`` to ``tap3``, ``ph0``, ``ph1``, ``dcc0`` to ``dcc2``
     - in
     - deskew code (4 × tap + phase) and duty trim
   * - ``q0`` to ``q7``, ``rxclk2``
     - out
     - received byte (``q0`` the oldest bit) and its 2 GHz clock
   * - ``vdd_txd``, ``vdd_rxd``, ``vdd_txc``, ``vdd_rxc``
     - supply
     - data transmitter, data receiver, clock transmitter, clock receiver

Results
-------

Lane and pulse figures come from ``signoff run signoff/baud_coupler.toml`` of
this landing, on the schematic. The lane simulates 320 PRBS7 bits with a
second PRBS7, 63 bits apart, on the neighbouring trace with edges aligned to
the victim's, after the calibration handover, and compares the received
bytes with those sent.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Run and bits
   * - PRBS7 through pads and channel, aggressor running
     - 0 errors
     - 0 errors
     - tt
     - lane, 320 bits compared
   * - PRBS7 at every corner
     - 0 errors
     - 0 errors at ff_hot and ff_cold; ss_hot and ss_cold not met (pending)
     - all five
     - lane, 320 bits at each corner that finished
   * - Pulse amplitude at the latch input
     - at least 60 mV at slow
     - 66.7 mV (ss_hot), 71.4 mV (ss_cold)
     - slow
     - pulse
   * - Energy, data slice and a sixteenth of the clock lane
     - at most 0.6 pJ/b (stretch 0.4)
     - 0.087 pJ/b
     - tt
     - lane, over the PRBS bits
   * - Receiver offset after trim, deskew span and steps, wake-up, eye width,
       model agreement
     - see the specification
     - not built (pending)
     -
     -

.. list-table:: Lane per corner (schematic, 320 PRBS7 bits sent)
   :header-rows: 1

   * - Corner
     - Offset code (up, down)
     - Deskew code
     - Errors, bits compared
     - Eye height at the latch input (mV)
     - Energy (pJ/b)
   * - tt
     - 32 (33, 31)
     - 32
     - 0 in 320
     - 70.3
     - 0.087
   * - ff_hot
     - 32 (33, 31)
     - 18
     - 0 in 320
     - 74.2
     - 0.116
   * - ff_cold
     - 32 (33, 31)
     - 28
     - 0 in 320
     - 85.6
     - 0.105
   * - ss_hot
     - 32 (33, 31)
     - none
     - not run: the sampling clock does not settle at deskew code 60
     -
     -
   * - ss_cold
     - 32 (33, 31)
     - 31
     - no alignment: in an earlier lane run at ss_cold with the same blocks the sampling clock's duty error was about 30 ps, which puts the odd sampler on the data edges
     -
     -

.. list-table:: Pulse bench on the schematic (driver, pads, channel with the aggressor opposite, latch as load)
   :header-rows: 1

   * - Corner
     - Step one UI after the edge (mV)
     - Overshoot (mV)
     - Lone bit after 80 equal bits, beyond the reference (mV)
   * - tt
     - 102.7
     - 1.9
     - 35.8
   * - ss_hot
     - 66.7
     - 0.0
     - 26.8
   * - ss_cold
     - 71.4
     - 2.3
     - 32.0
   * - ff_hot
     - 142.5
     - 0.0
     - 37.3
   * - ff_cold
     - 144.1
     - 3.1
     - 39.7

The step is read one UI after the line's own edge, on edges with two steady
UI on both sides, from the level at the driver's edge. The lone-bit level is
the line's distance beyond the latch reference half a UI into the lone bit
and one UI after the edge that returns the line, whichever is smaller; the
project holds it at 20 mV (8 mV of hysteresis plus the 12 mV trimmed offset
that the specification allows).

The eye of the line at the latch input (``doc/plots/eye_latch_tt.png``) is
folded from the lane's final run at tt by ``tools/plot_eye.py`` over 310
bits. Its height at the middle of each bit is 70.3 mV against the latch
reference, with ones and zeros resting 40 to 60 mV on their own sides.

Energy
------

The lane powers the data transmitter, the data receiver, the clock
transmitter and the clock receiver from four sources and integrates each over
the PRBS bits at tt. The clock lane is shared by sixteen lanes, so a sixteenth
of its energy is counted.

.. list-table:: Energy per bit at tt (lane, 320 bits, schematic)
   :header-rows: 1

   * - Supply
     - Blocks
     - fJ/b
   * - ``vdd_txd``
     - ``ser_tree``, ``hr_mux``, ``pulse_drv`` with its capacitor
     - 18.6
   * - ``vdd_rxd``
     - ``rx_latch``, ``offset_dac``, samplers, ``demux`` and its dividers, ``dly_line``, ``pi4``
     - 47.7
   * - ``vdd_txc`` / 16
     - ``clk_in``, transmit dividers and spines, clock ``hr_mux`` and ``pulse_drv`` pairs
     - 14.8
   * - ``vdd_rxc`` / 16
     - ``clk_rx`` and the receive spine
     - 6.3
   * - total
     - against 600 fJ/b specified and 400 stretch
     - 87.3

The plan's budget was 160 fJ/b. The receive side dominates, mostly the
latch's mid-rail replicas and input stage (about 140 uW at tt on a hand
bench) and the demux dividers, whose output stages are sized for a spine
they do not drive.

Block figures
-------------

These come from hand testbenches of each block on the schematic, run while
the blocks were designed, and not from a bench of the configuration. They are
the first cut's and are listed so that the budgets of the architecture can be
checked against them.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Budget
     - Corner
   * - ``clk_in``
     - duty error +0.3 ps, edges 19 ps (tt); +1.5 ps, 25 to 26 ps (ss_cold)
     - 1 ps, 20 ps
     - tt, ss_cold
   * - ``clk_div2``
     - toggles at 9 and 12 GHz, not at 16 GHz, driving a 720 um spine
     - 9 GHz at ss_cold
     - ss_cold
   * - ``hr_mux``
     - output edge 5.3 ps (20 to 80%); single zeros 55.7 ps wide
     - 20 ps
     - tt
   * - ``rx_latch``
     - 55 ps from the line's edge to ``out`` at an 80 mV step (ss_cold), 31 ps at 100 mV (tt);
       H 3.4 to 6.4 mV; rest level 39 to 47 mV
     - within one UI; H 8 mV; R 30 to 45 mV
     - all
   * - ``offset_dac``
     - -27 to +34 mV range, 0.9 to 1.0 mV average step (2.0 mV at the middle, tt)
     - ±60 mV at slow, 2.5 mV a step
     - all
   * - ``sampler``
     - setup plus hold 5.5 ps for a wrong value, 17.5 ps for 10% clock-to-q push-out (tt)
     - 8 ps
     - tt
   * - ``dly_line`` and ``pi4``
     - span 173 ps (tt), 200 ps (ss_cold), 133 ps (ff_cold); duty error at the sampler clock
       7 to 13 ps (tt)
     - at least 80 ps (110 at fast); 3 ps after trim
     - tt, ss_cold, ff_cold
   * - ``clk_rx``
     - duty error -2.7 ps in steady state (tt)
     - 2 ps
     - tt

Margins under doubled wire loads (``wire_scale = 2``) are not run yet.

