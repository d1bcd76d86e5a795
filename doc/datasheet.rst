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

RESULTS_SECTION
