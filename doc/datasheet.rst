baud-coupler datasheet
======================

baud-coupler is one 16 Gb/s die-to-die data lane with a sixteenth share of a
forwarded clock lane, for chiplets on a silicon interposer, on the ASAP7
predictive FinFET kit at 0.70 V (±5%) from -40 to 125 °C. It is a pre-layout
design. Transistor figures come from the schematic (the hand-written SPICE
blocks with junction areas and estimated wire loads) in ngspice, and model
figures from the link model in ``model/``. ngspice's devices carry no noise in
transient, so a bit count proves no error rate.

Operation
---------

The transmitter serialises a 2 GHz byte in ``ser_tree`` and ``hr_mux`` to
16 Gb/s NRZ and drives it through a 100 ohm damping resistor and a 220 fF
series capacitor onto a 150 fF pad and the 2 mm trace. A step of 84 mV at
ss_hot, 134 mV at tt and 190 mV at ff_cold reaches the far pad one UI after
the edge. There ``rx_latch`` compares the line with a mid-rail replica. The
input inverter drives ``osp`` and an equal inverter at the replica's reference
drives ``osn``, and a differential decision pair compares the two. Its
hysteresis H comes from cross-coupled feedback of the outputs into ``osp`` and
``osn`` through resistors and a pair steering a replica-biased tail. A weak
bias from the latch state (1.25 kohm to the replica and 9 kohm from the
output) parks the line about 48 mV inside the state that the latch holds, with
a time constant of about 1 ns. ``offset_dac`` is a binary resistor array driven
by inverters into ``osp`` and ``osn``, about 2.6 mV a step at tt. Two
sense-amplifier samplers on the deskewed forwarded clock retime the NRZ, and
``demux`` hands a byte at 2 GHz to the logic.

The forwarded clock leaves through two copies of ``hr_mux`` with constant
inputs, so its edges track the data edges, and crosses a second pair of the
same trace model to ``clk_rx``. Each lane's ``dly_line`` (sixteen taps) and
``pi4`` (four phases between taps, 3-bit duty trim) place the sampling clock
by a code from 0 to 60. This line is still the first cut's single-ended one.
The two-half line of the architecture is drawn up but not in the lane yet
(``doc/failures.rst``).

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

Lane, pulse, offset, serialiser and logic figures come from
``signoff run signoff/baud_coupler.toml`` of this landing (the CI run), on the
schematic. The lane simulates 320 PRBS7 bits with a second PRBS7, 63 bits
apart, on the neighbouring trace with edges aligned to the victim's, after
the calibration handover, and compares the received bytes with those sent.
Its offset and deskew codes come from its own searches on transistors at the
corner.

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
     - 84.0 mV (ss_hot), 93.7 mV (ss_cold)
     - slow
     - pulse
   * - Receiver offset after trim
     - at most 12 mV
     - 3.56 mV worst (ss_hot)
     - all five
     - offset, 32 named seeds a corner
   * - Energy, data slice and a sixteenth of the clock lane
     - at most 0.6 pJ/b (stretch 0.4)
     - 0.099 pJ/b
     - tt
     - lane, over the PRBS bits
   * - Deskew span, steps and monotonic
     - at least 80 ps, at most 4 ps, monotonic
     - not in the configuration (pending)
     -
     -
   * - Wake-up, eye width, model agreement
     - 2 µs, 0.3 UI at 1e-12, 20%
     - not in the configuration (pending)
     -
     -

.. list-table:: Lane per corner (schematic, 320 PRBS7 bits sent)
   :header-rows: 1

   * - Corner
     - Offset code (up, down)
     - Deskew code
     - Errors, bits compared
     - Eye height at the latch input (mV)
     - Latch output edge spread, rising, falling (ps)
     - Energy (pJ/b)
   * - tt
     - 32 (34, 29)
     - 34
     - 0 in 320
     - 75.6
     - 21.3, 13.9, 21.3
     - 0.099
   * - ff_hot
     - 32 (35, 28)
     - 19
     - 0 in 320
     - 82.4
     - 20.0, 11.2, 18.1
     - 0.133
   * - ff_cold
     - 32 (34, 29)
     - 30
     - 0 in 320
     - 102.9
     - 13.7, 8.2, 13.7
     - 0.122
   * - ss_hot
     - 32 (34, 29)
     - none
     - not run: the deskew table does not settle at code 60 (321.2, 323.4, 325.4 ps on three periods)
     -
     -
     -
   * - ss_cold
     - 32 (34, 29)
     - none
     - not run: the probe run shows no sampling clock or no data at the samplers
     -
     -
     -

The edge spread is taken from the latch output's edges against the transmit
bit slots over the 320 bits, peak to peak.

.. list-table:: Pulse bench (driver, pads, channel with the aggressor for and against, latch as load)
   :header-rows: 1

   * - Corner
     - Step one UI after the edge (mV)
     - Overshoot (mV)
     - Lone bit after 80 equal bits (mV)
     - Rest level R (mV)
     - Edge spread, rising, falling, rise minus fall (ps)
   * - tt
     - 134.1
     - 0
     - 37.1
     - 48.4 to 52.2
     - 21.0, 17.7, 18.5, -5.7
   * - ss_hot
     - 84.0
     - 0
     - 31.1
     - 45.6 to 51.7
     - 24.6, 21.0, 22.9, +8.6
   * - ss_cold
     - 93.7
     - 0
     - 38.4
     - 50.2 to 53.3
     - 24.7, 11.5, 15.6, +16.6
   * - ff_hot
     - 185.5
     - 0
     - 39.1
     - 47.6 to 50.6
     - 24.2, 21.8, 21.9, -14.4
   * - ff_cold
     - 189.6
     - 0
     - 42.8
     - 46.9 to 50.0
     - 20.5, 15.1, 18.7, -8.1

The step is read one UI after the line's own edge. The lone-bit level is the
line's distance beyond the latch reference half a UI into the lone bit and one
UI after the edge that returns it, whichever is smaller, held at 20 mV (8 mV of
hysteresis plus the 12 mV trimmed offset). The edge spread is held at 10 ps
and is not met: R stays near 48 mV while the step moves from 84 to 190 mV.

.. list-table:: Offset bench (32 named seeds a corner, delvtrand at 25 mV/sqrt(nfin) on every device of rx_latch and offset_dac)
   :header-rows: 1

   * - Corner
     - Trimmed offset, worst (mV)
     - H over seeds (mV)
     - Untrimmed mean, sigma (mV)
     - DAC step, reach (mV)
     - 4-sigma margin to the DAC ends (mV)
   * - tt
     - 3.24
     - 6.06 to 8.48
     - 2.91, 17.67
     - 2.58, -77.5 to +84.9
     - 5.5
   * - ss_hot
     - 3.56
     - 7.80 to 10.06
     - 3.11, 17.83
     - 3.12, -90.7 to +106.2
     - 17.5
   * - ss_cold
     - 3.04
     - 5.36 to 8.95
     - 3.26, 18.13
     - 3.49, -116.0 to +103.8
     - 23.5
   * - ff_hot
     - 2.68
     - 7.83 to 9.69
     - 2.57, 17.75
     - 2.60, -80.1 to +83.5
     - 5.1
   * - ff_cold
     - 2.44
     - 5.11 to 7.43
     - 2.64, 17.63
     - 2.16, -66.9 to +68.9
     - -8.0

No seed saturated its search at any corner. H is held to 5.6 to 10.4 mV for
every seed and misses at ss_cold and ff_cold, and the DAC's margin misses at
ff_cold, both after the attempts in ``doc/failures.rst``.

.. list-table:: Serialiser bench (clk_in, dividers, ser_tree, hr_mux into pulse_drv, 18 bytes, 34 lone bits)
   :header-rows: 1

   * - Corner
     - Narrowest lone bit (ps)
     - Widest (ps)
     - hr_mux output edge (ps)
     - clk8 edge, duty error (ps)
   * - tt
     - 62.47
     - 62.78
     - 5.45
     - 11.72, +0.21
   * - ss_hot
     - 62.46
     - 64.40
     - 8.17
     - 19.67, -0.44
   * - ss_cold
     - 62.00
     - 63.70
     - 5.86
     - 15.48, +0.44
   * - ff_hot
     - 61.97
     - 63.17
     - 5.37
     - 9.09, -0.11
   * - ff_cold
     - 62.06
     - 62.97
     - 4.26
     - 7.65, +0.26

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow: slow devices cold at high supply, fast devices
hot at low supply, and passives against transistors. ``signoff sim`` refuses
``--at cc_scale`` on a deck that does not use ``{cc_scale}`` itself, so the
passive crossings were run as hand decks with the same cells and the
parameters in their own header. The offset runs used 8 of the 32 seeds. The
clock receive path was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Serial: narrowest, widest lone bit (ps)
     - Pulse: step, overshoot, lone bit (mV); edge spread (ps)
     - Offset: H (mV), margin (mV), trimmed (mV)
   * - ss, -40 °C, 0.735 V
     - 62.25, 63.10
     - 107.3, 0, 40.8; 12.6
     - 6.33 to 7.61, 26.8, 2.42
   * - ff, 125 °C, 0.665 V
     - 62.19, 62.97
     - 164.8, 0, 33.3; 29.4
     - 8.13 to 9.20, 35.1, 2.45
   * - ss, 125 °C, fast passives (cc 1.15, cp 0.85, r 0.8)
     - 62.32, 63.71
     - fails: the latch misses the lone 0 of a 6-1-6 group
     - 10.90 to 12.17 (fails), 106.9
   * - ff, -40 °C, slow passives (cc 0.85, cp 1.15, r 1.2)
     - 62.37, 62.68
     - 115.4, 7.3, 39.2; 10.4
     - 4.77 to 5.94 (fails), -5.0 (fails)

Where passives move against the transistors, H and the DAC step follow
``r_scale`` against the input stage's gm. These cases are listed in
``signoff/pending``.

Doubled wire loads
------------------

Only tt was run with ``wire_scale = 2`` (``signoff sim ... --at
wire_scale=2``). The pulse step went from 134.1 to 132.0 mV, the lone-bit
level from 37.1 to 36.8 mV and the edge spread from 21.0 to 19.7 ps. Over 8
seeds H went from 6.97..8.14 to 7.02..8.23 mV and the DAC margin from 30.5 to
30.7 mV. The serialiser's narrowest bit went from 62.47 to 61.84 ps and its
clk8 edge from 11.7 to 21.1 ps. At ss_hot and ss_cold with doubled loads the
serialiser stops carrying the bytes, with the first-cut blocks as well
(``doc/failures.rst``). The other benches and corners are not run with
doubled loads yet.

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
     - 22.7
   * - ``vdd_rxd``
     - ``rx_latch``, ``offset_dac``, samplers, ``demux`` and its dividers, ``dly_line``, ``pi4``
     - 53.4
   * - ``vdd_txc`` / 16
     - ``clk_in``, transmit dividers and spines, clock ``hr_mux`` and ``pulse_drv`` pairs
     - 16.6
   * - ``vdd_rxc`` / 16
     - ``clk_rx`` and the receive spine
     - 6.3
   * - total
     - against 600 fJ/b specified and 400 stretch
     - 98.9

The larger coupling capacitor and the receiver's second replica and
differential decision pair (393 uA at tt for ``rx_latch`` and ``offset_dac``,
17.2 fJ/b against 15 in the plan) raised the first lane's 87 fJ/b to 99.

Logic
-----

``rtl/coupler_link.sv`` holds the transmit and receive controller of the
sixteen lanes and the clock lane. The core clock is ``tx_clk2`` divided by two
(1 GHz, brought out as ``core_clk``), so the sequencer runs when the clock lane
is dead. Each lane's byte crosses from its own ``rx_lane_clk2`` into
``rx_clk2`` through a four-entry FIFO, and received words cross into the core
clock through a second FIFO with Gray pointers. The wake-up sequencer steps
through CLOCK, OFFSET, DESKEW, ALIGN and CHECK with time-outs of 256, 512,
1024, 256 and 512 core cycles. Lane *i* sits at ``[8i+:8]`` of the byte
buses, ``[6i+:6]`` of ``os_code`` and ``dsk_code`` (Gray code), ``[4i+:4]``
of ``dcc_code`` and ``[16i+:16]`` of the word buses. Bit 0 of ``tx_byte`` and
``rx_byte`` is first in time, and bit 0 of ``rx_byte`` comes from the even
sampler.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Register
   * - 0x00
     - control: start (reset 1), PRBS mode, code override
   * - 0x01
     - status: state, ``link_up``, clock time-out
   * - 0x02
     - ``lane_ok``
   * - 0x03
     - calibration failures
   * - 0x04
     - deskew failures
   * - 0x05
     - alignment and check failures
   * - 0x06
     - duty trim gain
   * - 0x07
     - wake-up cycles
   * - 0x10 + lane
     - offset code
   * - 0x20 + lane
     - deskew code [5:0] and duty code [11:8]
   * - 0x30 + lane
     - PRBS7 error count, 8 bits, saturating, cleared by a write

The ``logic`` bench runs the cocotb cases in Icarus 13 against sixteen lanes
of the link model and the clock lane, on the parameter sets in
``tests/cases/model_params_<corner>.json``, and a reset test that counts every
output bit that is X or Z after reset. The sets for tt, ss_cold, ff_hot and
ff_cold were written by ``benches/characterise.py --write-cases`` on the
schematic with the two-half clock path. The ss_hot set is still hand values
and says so in its ``generated_by`` key, because the clock front path does not
swing there.

The logic bench, run once more on the last commit of this landing
(``signoff sim signoff/baud_coupler.toml logic``), gave 5 failures in 15
cases and 0 unknown output bits after reset. Wake-up took 1299.5 ns on the tt
and ff_hot sets and 1332.5 ns on ff_cold, against 2000 ns specified and 500
stretch. The five failures run on the slow corners' sets: at ss_cold the latch
follows 1010 for only about 30 bits, and ss_hot is a hand stand-in (wake-up
1775.5 ns with lanes dropped). Every failing case stays in as a listed miss.

``doc/plots/training_tt.png`` shows lane 0's state and codes against time in
that run on the tt set, drawn by ``tools/plot_training.py`` from the bench's
``training_trace.csv``.

Block figures
-------------

These come from hand testbenches of the first cut's blocks on the schematic,
run while the blocks were designed, and not from a bench of the
configuration. The transmit blocks, ``rx_latch`` and ``offset_dac`` have been
redesigned since and are measured by the ``serial``, ``pulse`` and ``offset``
benches above. The blocks below are still the first cut's.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Budget
     - Corner
   * - ``clk_div2``
     - toggles at 9 and 12 GHz, not at 16 GHz, driving a 720 um spine
     - 9 GHz at ss_cold
     - ss_cold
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


