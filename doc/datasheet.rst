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
16 Gb/s NRZ. ``hr_mux`` retimes both halves and selects between them on local
copies of the clk8 spine delayed by six stages, so its retiming edge follows
the divider and select delay over the corners and wire loads. It drives the
NRZ through a 130 ohm damping resistor and a 220 fF
series capacitor onto a 150 fF pad and the 2 mm trace. A step of 93 mV at
ss_hot, 140 mV at tt and 192 mV at ff_cold reaches the far pad one UI after
the edge. There ``rx_latch`` compares the line with a mid-rail replica. The
input inverter drives ``osp`` and an equal inverter at the replica's reference
drives ``osn``, both with diode loads whose gates follow their drains through
resistors, so the gain peaks for a few ps after an edge. An n pair with a p
mirror and a p pair with an n mirror compare ``osp`` with ``osn`` and sum into
the decision node ``gb``, which a peaked slvt diode pair holds near mid-rail
instead of letting it swing to a rail. Four slvt inverters with diode loads
then restore the swing, so the decision delay moves by at most 3.8 ps over 12
to 64 mV of overdrive. The hysteresis H comes from cross-coupled feedback of
the outputs into ``osp`` and ``osn`` through resistors and a pair steering a
replica-biased tail. A weak bias from the latch state (1.25 kohm to the
replica and 11.9 kohm from the output) parks the line about 48 mV inside the
state that the latch holds, with a time constant of 1.2 to 2.6 ns over the
corners. ``offset_dac`` is a binary resistor array driven by inverters into
``osp`` and ``osn``, 3.78 mV a step at tt. Two sense-amplifier samplers on the
deskewed forwarded clock retime the NRZ. ``demux`` captures each half on the
edge of the sampling clock that launched it, one period later, and hands a
byte at 2 GHz to the logic.

The forwarded clock leaves through two copies of ``hr_mux`` with constant
inputs, so its edges track the data edges, and crosses a second pair of the
same trace model to ``clk_rx``, whose input inverters are each biased at their
own trip by a feedback resistor. Each lane's ``dly_line`` (sixteen taps) and
``pi4`` (four phases between taps) carry both clock phases in two halves
joined at every tap, and place the sampling clock by a Gray-coded code from 0
to 60. The even sampler fires on the rising edge of one half and the odd
sampler on the other's. A 4-bit trim in ``pi4`` moves one half against the
other to take out the duty error.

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
   * - ``tap0`` to ``tap3``, ``ph0``, ``ph1``, ``dcc0`` to ``dcc3``
     - in
     - deskew code (4 × tap + phase) in Gray code, ``tap3`` the most significant bit
       and ``ph0`` the least, and the 4-bit duty trim (8 the middle code)
   * - ``q0`` to ``q7``, ``rxclk2``
     - out
     - received byte (``q0`` the oldest bit) and its 2 GHz clock
   * - ``vdd_txd``, ``vdd_rxd``, ``vdd_txc``, ``vdd_rxc``
     - supply
     - data transmitter, data receiver, clock transmitter, clock receiver

Results
-------

Every figure in this section comes from the CI run of this landing
(``.ci/run`` on a clean clone of commit 38063db, which runs ``signoff run
signoff/baud_coupler.toml``), on the schematic, except where a note names
another run.

The lane and model benches characterise the blocks at their corner
(``benches/characterise.py``), train the logic on the link model in cocotb,
and then run sixteen model lanes (``model``) or the whole transistor slice
once with lane 0's trained codes (``lane``). The lane simulates 256 PRBS7 bits
with a second PRBS7, 63 bits apart, on the neighbouring trace with edges
aligned to the victim's, after the calibration handover, and compares every
received bit with the bit sent.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source, run and bits
   * - PRBS7 through pads and channel, aggressor running
     - 0 errors
     - 0 errors in 256 bits
     - tt
     - schematic, lane, 256 bits compared
   * - PRBS7 at every corner
     - 0 errors
     - 0 errors in 256 bits at every corner
     - all five
     - schematic, lane, 256 bits at each corner
   * - Pulse amplitude at the latch input
     - at least 60 mV at slow
     - 92.75 mV (ss_hot), 97.56 mV (ss_cold)
     - slow
     - schematic, pulse
   * - Receiver offset after trim
     - at most 12 mV
     - 3.47 mV worst (ss_cold), 1.97 to 3.47 mV
     - all five
     - schematic, offset, 32 named seeds a corner
   * - Energy, data slice and a sixteenth of the clock lane
     - at most 0.6 pJ/b (stretch 0.4)
     - 0.1533 pJ/b
     - tt
     - schematic, lane, over the 256 PRBS bits
   * - Deskew span, steps and monotonic
     - at least 80 ps, at most 4 ps, monotonic
     - 106.24 (ff_cold) to 193.19 ps (ss_hot); largest step 3.60 ps (ss_hot), smallest 1.33 ps (ff_cold)
     - all five
     - schematic, deskew, codes 0 to 60 and back
   * - Wake-up
     - at most 2 µs (stretch 500 ns)
     - 1715.5 ns (tt), 1748.5 ns (ss_hot, ss_cold), 1716.5 ns (ff_hot), 1747.5 ns (ff_cold); the stretch row is not met
     - all five
     - model, logic in cocotb and Icarus
   * - Eye width at 1e-12
     - at least 0.3 UI
     - 0.5657 UI (tt), 0.5015 UI (ss_hot), 0.5770 UI (ss_cold), 0.5550 UI (ff_hot), 0.5710 UI (ff_cold)
     - all five
     - model, 1,000,000 PRBS7 bits on each of 16 lanes
   * - Model against transistors
     - at most 20%
     - 1.76% (tt), 2.57% (ss_hot), 2.14% (ss_cold), 9.45% (ff_hot), 6.65% (ff_cold)
     - all five
     - schematic and model, lane, eye height at the latch input over the 256 bits

.. list-table:: Lane per corner (schematic, ``lane`` bench, 256 PRBS7 bits sent and compared with the aggressor running, lane 0's codes from the logic trained on the model)
   :header-rows: 1

   * - Corner
     - Codes of lane 0 (offset, deskew, duty)
     - Errors, bits compared
     - Eye height at the latch input, transistors and model (mV), difference
     - Latch output edge spread, rising, falling (ps)
     - Energy (pJ/b)
   * - tt
     - 31, 22, 8
     - 0 in 256
     - 99.10, 100.84 (1.76%)
     - 9.59, 7.49, 8.62
     - 0.1533
   * - ss_hot
     - 31, 24, 8
     - 0 in 256
     - 77.02, 79.01 (2.57%)
     - 14.68, 10.63, 13.07
     - 0.1290
   * - ss_cold
     - 31, 32, 8
     - 0 in 256
     - 86.46, 88.31 (2.14%)
     - 9.77, 8.18, 9.08
     - 0.1176
   * - ff_hot
     - 31, 33, 8
     - 0 in 256
     - 111.01, 121.50 (9.45%)
     - 10.64, 7.13, 8.66
     - 0.2109
   * - ff_cold
     - 31, 44, 7
     - 0 in 256
     - 120.85, 128.88 (6.65%)
     - 8.40, 6.26, 6.96
     - 0.1934

The edge spread is taken from the latch output's edges against the transmit
bit slots over the 256 bits, peak to peak. The transistor eye is taken half a
UI after the line's mean crossing, and the model's at the same phase after
the bit's slot at the driver input. ``doc/plots/eye_latch_tt.png`` shows the
line at the latch input over the 320 bits of the tt lane run of an earlier
landing, before the driver was doubled, drawn by ``tools/plot_eye.py`` from
its waveform. It was not redrawn for this landing.

.. list-table:: Model per corner (``model`` bench, link model characterised on the schematic at the corner, 16 lanes trained by the logic)
   :header-rows: 1

   * - Corner
     - Lanes up after training
     - Wake-up (ns)
     - Eye width at 1e-12, worst lane, 1,000,000 PRBS7 bits a lane (UI)
     - Dual-Dirac width, 20,000 PRBS7 bits (UI)
     - Dual-Dirac width with long runs, 200,000 PRBS31 bits (UI)
     - Eye width at 1e-12 with +12 and -12 mV of residual offset, 200,000 PRBS7 bits a lane and sign (UI)
     - Voltage margin, first error in 20,000 PRBS7 bits, each sign (mV)
   * - tt
     - 16
     - 1715.5
     - 0.5657 (lane 6)
     - 0.5816 (lane 6)
     - 0.4268 (lane 6)
     - 0.4976 (lane 3), 0.5387 (lane 15)
     - +40.25 (lane 6), -33.75 (lane 15)
   * - ss_hot
     - 16
     - 1748.5
     - 0.5015 (lane 13)
     - 0.5534 (lane 13)
     - 0.3352 (lane 13)
     - 0.0157 (lane 13), 0.1348 (lane 7)
     - +12.75 (lane 11), -20.25 (lane 14)
   * - ss_cold
     - 16
     - 1748.5
     - 0.5770 (lane 13)
     - 0.6056 (lane 2)
     - 0.5443 (lane 2)
     - 0.4501 (lane 6), 0.4794 (lane 5)
     - +21.25 (lane 2), -24.75 (lane 14)
   * - ff_hot
     - 16
     - 1716.5
     - 0.5550 (lane 12)
     - 0.5707 (lane 2)
     - 0.3916 (lane 2)
     - 0.5017 (lane 12), 0.5596 (lane 9)
     - +60.75 (lane 2), -41.25 (lane 9)
   * - ff_cold
     - 16
     - 1747.5
     - 0.5710 (lane 5)
     - 0.5814 (lane 6)
     - 0.4440 (lane 6)
     - 0.5318 (lane 5), 0.5757 (lane 15)
     - +67.50 (lane 6), -39.00 (lane 3)

The eye width is the smallest estimate at 1e-12 over the sixteen lanes, with
0.8 ps rms random and 6 ps peak-to-peak clock-to-data jitter and the input
noise that ``.noise`` gives on the schematic. The dual-Dirac widths take each
lane's edge spread with noise and jitter off and subtract 14.07 × 0.8 ps,
6 ps and the sampler's decision window. The long-run pattern is PRBS31 with a
run of 160 equal bits of each polarity every 10,000 bits, each followed by a
lone opposite bit and 1010. For the residual-offset widths every lane carries
12 mV of residual offset of one sign, added once its offset calibration has
finished, and the logic trains deskew and duty with it. The voltage margin is
the smallest residual offset of each sign, stepped by 0.25 mV at the trained
codes, at which the worst lane errs in 20,000 PRBS7 bits. A run that short
proves no error rate, so the margin shows where the eye closes and is no
margin at 1e-12. Every figure of this table is a model estimate.

At ss_hot +12 mV of residual offset leaves lane 13 with 0.0157 UI, so
``eye_width_offset`` is not met there (``signoff/pending``), while -12 mV
leaves 0.1348 UI on lane 7. The first error in 20,000 bits comes at +12.75 and
-20.25 mV of residual there, against +2.5 and -3.75 mV with the earlier
receiver. The other four corners keep at least 0.4501 UI with either sign.
At ss_hot the slow passives leave a step of 93 mV one UI after the edge
against a rest level of 45 to 48 mV, and the model needs about 40% more step
with the same rest level to hold 0.3 UI with 12 mV. A larger coupling
capacitor was tried and made every figure at ss_hot worse (``doc/failures.rst``,
"Residual offset at ss_hot"). The trimmed offset over the 32 seeds of the
offset bench is at most 3.47 mV, well inside the +12.75 mV at which the first
error appears.
The long-run width is smallest at ss_hot (0.3352 UI on lane 13) and meets
0.3 UI at every corner.

The transistor lane's own margins are measured by stepping lane 0's deskew
and offset codes away from the trained ones until PRBS7 errors appear
(``make margins``, ``tools/margin_scan.py``, outside CI). Each point is a
transistor lane run of 136 PRBS7 bits, all 136 compared, with the aggressor
running, and the model gives its span at the same bit count and at 20,000
bits beside it. The search starts at the model's edge, steps out until a code
fails and comes back a code at a time, so the codes between the trained code
and each edge are taken as passing without each being run. The scans ran on
the blocks of commit 7d56daa (the blocks of the CI run of 38063db, whose
trained codes and characterised parameters they use).

At tt with estimated wire loads (13 points, 226.6 CPU minutes), from the
trained codes 31, 22 and 8, deskew codes 11 to 32 carry the bits without
error and 10 and 33 err, a sampling clock move of -25.9 to +23.0 ps (48.9 ps)
against 12 to 33 on the model at the same bits. Offset codes 17 to 41 pass
and 16 and 42 err, a DAC move of -42.3 to +31.1 mV (73.5 mV), against 16 to
42 on the model. The transistors' window matches the model's within one code
at every edge.

At ss_hot with estimated wire loads, the corner with the least model eye, the
scan was stopped after 11 points (168.0 CPU minutes for the first 10, and
the eleventh's lane run was finished without the scan), so it is not in the
table. From the trained codes 31, 24 and 8, offset codes 27 and 38 pass and
26 and 39 err, which is the model's window of 27 to 38 at the same bits.
Deskew code 17 passes and 16 errs, the model's early edge, but on the late
side code 27 passes and codes 30, 31 and 32 lose the pattern altogether,
where the model passes up to 31 (+23.1 ps from the trained code). The
transistors' late edge at ss_hot is code 27, 28 or 29 (+10.2 to +16.4 ps),
6.7 to 12.9 ps inside the model's, so the model's timing margin at ss_hot is
not confirmed on transistors. The scans with
doubled loads have not run (``signoff/pending``, ``margin_scan``).

.. include:: margin_scan.rst

.. image:: plots/margin_scan.png
   :alt: error ratio against the deskew and offset code moves, transistors and model

``doc/plots/bathtub_tt.png`` and ``doc/plots/bathtub_ss_hot.png`` show the
bathtubs of the worst lane at tt and at ss_hot from the CI run of an earlier
landing (the doubled driver with the earlier receiver), drawn by
``tools/plot_bathtub.py``. They were not redrawn for this landing.

.. list-table:: Pulse bench (schematic; driver, pads, channel with the aggressor for and against, latch as load)
   :header-rows: 1

   * - Corner
     - Step one UI after the edge (mV)
     - Overshoot (mV)
     - Lone bit after 80 equal bits (mV)
     - Rest level R (mV)
     - Edge spread, rising, falling (ps)
     - Latch delay, rise and fall (ps)
   * - tt
     - 139.84
     - 2.79
     - 38.67
     - 47.0 to 50.9
     - 9.83, 8.81, 9.83
     - 37.8, 37.1
   * - ss_hot
     - 92.75
     - 2.89
     - 36.64
     - 47.2 to 51.4
     - 10.23, 6.54, 8.25
     - 55.7, 54.7
   * - ss_cold
     - 97.56
     - 4.41
     - 40.59
     - 50.0 to 51.6
     - 7.11, 4.22, 5.87
     - 47.9, 47.7
   * - ff_hot
     - 190.86
     - 0.00
     - 44.10
     - 47.4 to 50.2
     - 12.89, 12.24, 12.89
     - 31.5, 30.7
   * - ff_cold
     - 192.03
     - 6.11
     - 42.99
     - 45.0 to 49.2
     - 11.27, 10.77, 11.27
     - 26.7, 26.1

The step is read one UI after the line's own edge. The lone-bit level is the
line's distance beyond the latch reference half a UI into the lone bit and one
UI after the edge that returns it, whichever is smaller, held at 20 mV (8 mV of
hysteresis plus the 12 mV trimmed offset). The latch delay is the median
from the line crossing the reference to the output, on edges that end a long
run. The edge spread is held at 10 ps. It is met at tt (9.83 ps) and ss_cold
(7.11 ps) and not at ss_hot (10.23 ps), ff_hot (12.89 ps) and ff_cold
(11.27 ps). The latch's own rise-to-fall skew on long-run edges is 0.20 to
0.98 ps, so most of the spread is the line's history, because the rest level R
stays near 48 mV while the step moves from 93 to 192 mV (``signoff/pending``).

.. list-table:: Offset bench (schematic, 32 named seeds a corner, delvtrand at 25 mV/sqrt(nfin) on every device of rx_latch and offset_dac; delay spread on the nominal seed at its trimmed code)
   :header-rows: 1

   * - Corner
     - Trimmed offset, worst (mV)
     - H over seeds (mV)
     - Untrimmed mean, sigma (mV)
     - DAC step, reach (mV)
     - 4-sigma margin to the DAC ends (mV)
     - Latch delay spread, 12 to 64 mV of overdrive (ps)
   * - tt
     - 2.80
     - 6.18 to 8.55
     - 4.08, 17.38
     - 3.78, -106.0 to +132.4
     - 36.25
     - 0.56 (rise 0.56, fall 0.30)
   * - ss_hot
     - 3.02
     - 7.92 to 10.08
     - 4.59, 18.17
     - 5.40, -132.9 to +207.2
     - 59.81
     - 3.80 (rise 2.56, fall 3.80)
   * - ss_cold
     - 3.47
     - 5.78 to 9.40
     - 4.71, 17.53
     - 4.36, -119.9 to +154.7
     - 49.76
     - 1.42 (rise 0.70, fall 1.42)
   * - ff_hot
     - 1.97
     - 8.05 to 9.75
     - 3.83, 18.07
     - 3.92, -112.2 to +134.4
     - 38.89
     - 1.41 (rise 1.00, fall 1.24)
   * - ff_cold
     - 2.45
     - 5.20 to 7.58
     - 3.63, 17.11
     - 2.97, -89.1 to +98.0
     - 20.48
     - 1.66 (rise 1.52, fall 1.36)

No seed saturated its search at any corner. H is held to 5.6 to 10.4 mV for
every seed and misses at ff_cold (5.20 mV) after the attempts in
``doc/failures.rst``. The delay spread is the spread of the latch's decision
delay over steps of 12 to 64 mV past its threshold, both directions together,
at the nominal seed's trimmed code, held at 5 ps as the latch's share of the
data-dependent jitter. With the receiver before the peaked loads it was
29.2 ps at ss_hot.

.. list-table:: Serialiser bench (schematic; clk_in, dividers, ser_tree, hr_mux into pulse_drv, 18 bytes, 34 lone bits)
   :header-rows: 1

   * - Corner
     - Narrowest lone bit (ps)
     - Widest (ps)
     - hr_mux output edge (ps)
     - clk8 edge, duty error (ps)
   * - tt
     - 62.36
     - 62.75
     - 5.41
     - 11.60, +0.20
   * - ss_hot
     - 62.20
     - 63.11
     - 7.91
     - 19.49, -0.42
   * - ss_cold
     - 61.82
     - 63.28
     - 5.80
     - 15.35, +0.43
   * - ff_hot
     - 61.88
     - 63.24
     - 5.34
     - 8.97, -0.12
   * - ff_cold
     - 62.05
     - 63.05
     - 4.04
     - 7.56, +0.24

.. list-table:: Deskew bench (schematic; dly_line, pi4, samplers and divider load; codes 0 to 60 and back in one transient, code bits skewed by up to 20 ps)
   :header-rows: 1

   * - Corner
     - Span (ps)
     - Largest, smallest step (ps)
     - Narrowest sampling clock pulse (ps)
   * - tt
     - 140.35
     - 2.64, 1.83
     - 54.45
   * - ss_hot
     - 193.19
     - 3.60, 2.46
     - 46.68
   * - ss_cold
     - 163.77
     - 3.02, 2.26
     - 51.31
   * - ff_hot
     - 123.77
     - 2.40, 1.61
     - 56.28
   * - ff_cold
     - 106.24
     - 2.13, 1.37
     - 56.75

The deskew bench runs the way up and the way down as two transients at once,
and the table gives the worse of the two halves. The narrowest pulse at
ss_hot is on an ordinary phase step, since ``pi4``'s slot 0 joins and slot 3
leaves a period after the odd-tap mux moves (``doc/failures.rst``).

.. list-table:: Demux bench (schematic; both samplers, the receive dividers and the demux, the data edge stepped 1 ps at a time through each sampler's decision, at a 50% sampling clock and at a 50 ps high time)
   :header-rows: 1

   * - Corner
     - Setup slack, worst (ps)
     - Hold slack, worst (ps)
     - Decision window at the bytes (ps)
     - Sampler clock-to-q, settled and worst (ps)
     - Byte bits unlike the samplers' decisions
   * - tt
     - 36.41
     - 24.85
     - 4.31
     - 26.2, 57.9
     - 0
   * - ss_hot
     - 26.52
     - 32.71
     - 8.06
     - 36.7, 58.0
     - 0
   * - ss_cold
     - 30.25
     - 31.53
     - 6.30
     - 33.0, 63.1
     - 0
   * - ff_hot
     - 36.01
     - 20.69
     - 2.33
     - 22.0, 41.9
     - 0
   * - ff_cold
     - 30.90
     - 18.12
     - 3.32
     - 19.6, 63.2
     - 0

Setup and hold slack are the worst over every retiming latch of both halves,
less the latch's own setup or hold time, over the data phases that the
samplers decide right, with the sampling clock at 50% and high for 50 ps with
the odd half 3 ps early. Both rows hold 5 ps. Every byte bit equalled the
samplers' decision at every corner. The decision window at ss_hot is
8.06 ps against the 8 ps of the horizontal budget, because the sampler
decides falling data about 7 ps later than rising data there
(``signoff/pending``).

.. list-table:: Duty bench (schematic; forwarded clock through pulse_drv, pads and channel into clk_rx, dly_line and pi4 with the sampler load, 32 named seeds a corner)
   :header-rows: 1

   * - Corner
     - Untrimmed, worst seed (ps)
     - Trimmed, worst seed (ps)
     - Trim step (ps)
     - Trim reach from the middle code (ps)
     - clk_rx, line energy (fJ/b of one 16 Gb/s lane)
   * - tt
     - 5.29
     - 0.93
     - 2.12
     - 14.05
     - 132.1, 27.5
   * - ss_hot
     - 16.48
     - 1.74
     - 2.83
     - 19.65
     - 125.5, 23.8
   * - ss_cold
     - 8.25
     - 1.18
     - 2.44
     - 16.35
     - 122.5, 22.6
   * - ff_hot
     - 3.81
     - 0.87
     - 1.92
     - 12.56
     - 147.1, 34.7
   * - ff_cold
     - 3.24
     - 0.70
     - 1.57
     - 10.22
     - 137.3, 32.3

The duty bench feeds the forwarded clock through the clock lane's
``pulse_drv`` pair, pads and channel into ``clk_rx``, and for each seed
searches the trim code along that seed's own slope. The trim step is held at
3 ps at the slow corners and the reach at 10 ps at the fast corners.
``clk_rx``'s energy is shared by sixteen lanes in the lane bench's count.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow: slow devices cold at high supply, fast devices
hot at low supply, and passives against transistors. ``signoff sim`` refuses
``--at cc_scale`` on a deck that does not use ``{cc_scale}`` itself, so the
passive crossings were run as hand decks with the same cells and the
parameters in their own header (``tools/crossed.py``). The serialiser runs
are from the earlier receiver and driver and were not repeated, since neither
block is on that path. The pulse and offset figures are from the receiver
whose decision node is held near mid-rail by a peaked slvt load, run on the
schematic with ``tools/crossed.py`` (pulse bench 23 driver edges, offset bench
all 32 seeds).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Serial: narrowest, widest lone bit (ps)
     - Pulse: step, overshoot, lone bit (mV); edge spread (ps)
     - Offset: H (mV), margin (mV), trimmed (mV)
     - Latch delay spread, 12 to 64 mV (ps)
   * - ss, -40 °C, 0.735 V
     - 62.25, 63.10
     - 109.9, 5.4, 39.6; 7.4
     - 5.55 to 8.11 (fails), 30.8, 2.88
     - not given (fails)
   * - ff, 125 °C, 0.665 V
     - 62.19, 62.97
     - 172.4, 0, 41.0; 13.2 (fails)
     - 7.48 to 9.47, 48.5, 2.81
     - 2.39
   * - ss, 125 °C, fast passives (cc 1.15, cp 0.85, r 0.8)
     - 62.32, 63.71
     - 163.6, 0, 40.1; 17.0 (fails)
     - 10.22 to 12.63 (fails), not given (fails), 5.32 (31 seeds, fails)
     - 9.72 (fails)
   * - ff, -40 °C, slow passives (cc 0.85, cp 1.15, r 1.2)
     - 62.37, 62.68
     - 114.6, 8.5, 34.7; 6.9
     - 4.16 to 6.25 (fails), -14.7 (fails), 3.11
     - not given (fails)

Where passives move against the transistors, H and the DAC follow ``r_scale``
against the input stage's gm. At ss, 125 °C with fast passives, which differs
from ss_hot only in its passives, H rises from at most 10.08 mV to 10.22 to
12.63 mV. The DAC's currents are 1.5 times those at ss_hot, and the latch no
longer flips at the DAC's ends. At code 0 the DAC holds ``osn`` at 0.171 V
(0.323 V at code 32), so the p pair sources more into ``gb`` than the ``osp``
half can sink, and ``gb`` stops at 0.333 V, above the gain chain's trip point,
for any input within ±270 mV. A transfer over every second code flips the
latch only from code 4 to 55, with H on the transfer's ramp growing from 24 mV
at code 16 to 57 mV at code 4, so the bench stops at its transfer and gives no
margin. The H, trimmed and delay figures of that row come from the bench's own
nominal and seed runs without the transfer. Seed 1117 gives no threshold
there, because with the 1 kohm bias resistor the input ramp through its 10
kohm source reaches only 12 mV below the rest level, and that seed's down
threshold lies just beyond it, so the bench gives no trimmed figure either. At
ff, -40 °C with slow passives the DAC step falls from 2.97 mV at ff_cold to
1.82 mV and its reach to -56.2 to +58.5 mV, so the 4-sigma codes of a 16.6 mV
untrimmed sigma pass its end by 14.7 mV, and H is 4.16 to 6.25 mV. At ss, -40
°C, 0.735 V the worst seed's H is 5.55 mV, against 5.78 mV at ss_cold.

The latch's own delay spread is 2.39 ps at ff, 125 °C, 0.665 V and 9.72 ps at
ss, 125 °C with fast passives, against 3.80 ps at ss_hot. The only change from
ss_hot is the passives, which give the peaked loads half the time constant of
ss_hot. At the two cold crossings at 0.735 V with slow passives a step that
stops 2 mV short of the threshold flips the latch, so the bench gives no
spread (read without the short steps, the same runs give 2.37 and 4.42 ps). At
ss it is a 12 ps runt. At ff the output rings rail to rail with a period of
about 32 ps, through the whole 0.7 ns hold of the rising short step (40 flips)
and for 0.35 ns of the falling one (23 flips), after which it stays flipped.
ss_cold (0.665 V) and ff_cold (fast passives) pass the same test. The input
ramps of the offset bench show no extra flip, but on its code ramp the output
rings for most of the 0.2 ns of the switching code, with a period of about 40
ps, on two seeds at ff (1109 and 1130, 22 flips) and on one at ss (1132, 8
flips), where ss_cold and ff_cold show at most 4. The pulse bench's latch
answers every one of its 23 driver edges at all four crossings.

The edge spread follows the step at these crossings. With slow passives the
step is 110 and 115 mV and the spread 7.4 and 6.9 ps, and with fast passives
164 and 172 mV and 17.0 and 13.2 ps, while the rest level R stays at 42 to 60
mV. The latch's own rise-to-fall skew on long-run edges is below 0.8 ps at all
four crossings, and within each edge direction the spread is 12.9 to 16.0 ps
at the two crossings with fast passives, so most of it is the history effect
of the ``ddj`` row. The failing cases are listed in ``signoff/pending``.

The clock receive path (forwarded clock through ``pulse_drv``, pads and
channel into ``clk_rx``, ``dly_line`` and ``pi4``) was run on the ``duty``
bench's nominal seed at three crossings, outside CI, and on the whole bench
(32 named seeds, ``signoff sim ... duty --corner ss_cold --at vdd=0.735``) at
the fourth, where the worst trimmed duty error over the seeds is 1.06 ps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty error, nominal (ps)
     - Trim step (ps)
     - Trim reach from the middle code (ps)
   * - ss, -40 °C, 0.735 V
     - -0.83
     - 2.27
     - 15.03
   * - ff, 125 °C, 0.665 V
     - -0.79
     - 2.01
     - 13.35
   * - ss, 125 °C, fast passives (cc 1.15, cp 0.85, r 0.8)
     - -0.96
     - 2.63
     - 18.07
   * - ff, -40 °C, slow passives (cc 0.85, cp 1.15, r 1.2)
     - -0.59
     - 1.67
     - 11.19

The clock path holds its rows at all four crossings.

The receive samplers, dividers and demux (``demux`` bench, schematic, data
edge stepped 1 ps at a time through each sampler's decision) were run once at
each crossing, outside CI. Only the wire loads scale with the passives in
these blocks, so the passive crossings set ``cp_scale`` alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Setup slack (ps)
     - Hold slack (ps)
     - Decision window at the byte (ps)
   * - ss, -40 °C, 0.735 V
     - 29.19
     - 27.24
     - 4.36
   * - ff, 125 °C, 0.665 V
     - 31.46
     - 23.10
     - 3.18
   * - ss, 125 °C, fast passives (cp 0.85)
     - 30.08
     - 32.58
     - 8.11
   * - ff, -40 °C, slow passives (cp 1.15)
     - 23.39
     - 19.09
     - 2.51

Both slacks hold their 5 ps rows at every crossing. The window at ss, 125 °C
with fast passives is 8.11 ps, as at ss_hot (``budget_sampler_window``).

The delay line and interpolator (``deskew`` bench, schematic, codes 0 to 60
and back with the code bits skewed by up to 20 ps) were run once at each
crossing as well, outside CI, with ``cp_scale`` alone at the passive
crossings for the same reason.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Span (ps)
     - Largest, smallest step (ps)
     - Narrowest sampling clock pulse (ps)
   * - ss, -40 °C, 0.735 V
     - 149.19
     - 2.75, 2.08
     - 52.67
   * - ff, 125 °C, 0.665 V
     - 133.90
     - 2.50, 1.75
     - 55.22
   * - ss, 125 °C, fast passives (cp 0.85)
     - 185.18
     - 3.46, 2.45
     - 49.09
   * - ff, -40 °C, slow passives (cp 1.15)
     - 110.19
     - 2.13, 1.43
     - 56.67

The deskew rows hold at every crossing.

Doubled wire loads
------------------

No analog block is drawn, so every bench was run once more at every corner
with every wire load doubled (``signoff sim ... --at wire_scale=2``, outside
CI, through ``make wires``). ``doc/wire_loads.csv`` gives every figure that
the benches print at both wire scales, the change, the margin to its limit
and the run behind each value (``tools/wire_loads.py``). The figures at
``wire_scale = 1`` are those of the CI run of commit 38063db. At
``wire_scale = 2`` the ``pulse``, ``offset``, ``serial`` and ``demux`` benches
at every corner, the ``lane`` bench at tt and the ``lane`` and ``model``
benches at ss_hot and ss_cold ran on the blocks of that commit. The ``duty``
and ``deskew`` benches, and the ``lane`` and ``model`` benches at the other
corners, are the runs on the blocks of commit 87c7611, before the retimed
``hr_mux`` (the receive clock path is the same in both). Source: schematic,
with the same bits and seeds as in CI (256 PRBS7 bits, 32 seeds, 1,000,000
model bits a lane).

The margin of a row is the distance of its figure from its limit, in the
limit's unit, positive when the row is met. The first table gives the rows
that moved or stopped with doubled loads. Every other row moved by less than
5% and kept its sign. The second gives every row of the configuration at
every corner at both wire scales, generated from ``doc/wire_loads.csv``
(``tools/wire_loads.py margins``), on the same runs.

.. list-table:: Margins at wire_scale 1 and 2 (schematic, or model for the model rows)
   :header-rows: 1

   * - Row (limit)
     - Corner
     - Figure at 1
     - Figure at 2
     - Margin at 1
     - Margin at 2
   * - ``prbs_corners`` (0 errors)
     - tt, ss_cold, ff_hot, ff_cold
     - 0 in 256 bits
     - 0 in 256 bits
     - 0
     - 0
   * - ``prbs_corners``, ``model_agreement`` and every model row
     - ss_hot
     - met (see above)
     - not given: the characterisation's deskew sweep stops on a -25.4 ps
       sampling clock jump
     - 
     - none
   * - ``energy`` (at most 0.6 pJ/b)
     - tt
     - 0.1533 pJ/b
     - 0.1755 pJ/b
     - 0.4467
     - 0.4245
   * - ``eye_width_offset`` (at least 0.3 UI, model)
     - ss_cold
     - 0.4501 UI
     - 0.2848 UI (-12 mV of residual)
     - 0.1501 UI
     - -0.0152 UI
   * - ``serial_width`` (at least 56 ps)
     - ss_hot, ss_cold
     - 62.20, 61.82 ps
     - 60.81, 60.53 ps
     - 5.82 ps worst
     - 4.53 ps worst
   * - ``latch_delay_spread`` (at most 5 ps)
     - tt, ss_hot, ss_cold, ff_cold
     - 0.56, 3.80, 1.42, 1.66 ps
     - not given: the latch flips on the step 2 mV short of its threshold
     - 1.20 ps worst
     - none
   * - ``duty_trimmed`` and the trim rows (at most 3 ps, step at most 3 ps)
     - ss_hot, ss_cold
     - 1.74, 1.18 ps
     - not given: a sampling clock stops on 18 of 32 seeds at ss_hot and 2 at ss_cold
     - 0.17 ps worst (trim step, ss_hot)
     - none
   * - ``deskew_step`` (at most 4 ps)
     - ss_hot
     - 3.60 ps
     - 4.41 ps
     - 0.40 ps
     - -0.41 ps
   * - ``deskew_short_pulse`` (at least 40 ps)
     - ss_hot
     - 46.69 ps
     - 15.41 ps (code 59 to 58)
     - 6.69 ps
     - -24.59 ps
   * - ``deskew_short_pulse`` (at least 40 ps)
     - ss_cold
     - 51.31 ps
     - 42.67 ps
     - 11.31 ps
     - 2.67 ps
   * - ``demux_setup`` (at least 5 ps)
     - ss_hot, ss_cold
     - 26.52, 30.25 ps
     - 15.98, 20.26 ps
     - 21.52 ps worst
     - 10.98 ps worst
   * - ``pulse_rebound`` (at most 9 mV)
     - ff_cold
     - 6.11 mV
     - 7.70 mV
     - 2.89 mV
     - 1.30 mV
   * - ``ddj`` (at most 10 ps, pending)
     - ss_hot, ff_hot, ff_cold
     - 10.23, 12.89, 11.27 ps
     - 10.47, 12.96, 11.93 ps
     - -2.89 ps worst
     - -2.96 ps worst
   * - ``hysteresis`` (5.6 to 10.4 mV, pending at ff_cold)
     - ff_cold, ss_hot
     - 5.20, 10.08 mV
     - 5.23, 10.18 mV
     - -0.40, 0.32 mV
     - -0.37, 0.22 mV

.. include:: wire_margins.rst

Doubled loads leave the typical, fast and ss_cold lanes working: the
transistor lane carries its 256 bits without error at tt, ss_cold, ff_hot and
ff_cold, and the lane's energy at tt rises by 14% to 0.1755 pJ/b. These are
broken or short with doubled loads, each in ``doc/failures.rst`` and on
``signoff/pending`` (``doubled_wire_loads``):

- the serialiser stopped carrying bytes at ss_hot and ss_cold on the blocks
  of 87c7611, because clk4 arrived 108 ps after the clk8 fall and left the
  ``hr_mux`` retiming flop 10 ps of setup. ``hr_mux`` now retimes on local
  copies of clk8 that follow the divider delay, the ``serial`` bench carries
  the bytes at every corner with both wire scales (narrowest bit 60.53 ps at
  ss_cold with doubled loads), and the lane at ss_cold carries its 256 bits;
- the sampling clock's pulse narrows until it stops for some seeds of the
  duty bench (18 of 32 at ss_hot, 2 at ss_cold), and at ss_hot the deskew
  steps reach 4.41 ps and a code step leaves a 15.4 ps pulse, because the
  mux nodes of ``dly_line``, the trim node of ``pi4`` and the ``clk_rx``
  spine stop short of the rails and turn the duty error into a narrower
  pulse. The characterisation at ss_hot meets the same jump in its deskew
  sweep (-25.4 ps on a code step), so neither the lane nor the model runs
  there with doubled loads;
- the offset bench's step that stops 2 mV short of the threshold flips the
  latch at tt, ss_hot, ss_cold and ff_cold, so ``latch_delay_spread`` is not
  given there (2.96, 3.48, 2.43 and 3.17 ps with that step left out). The
  peaked loads of the gain chain overshoot once their gate wire doubles, and
  every peaking that holds the short step costs more than the 5 ps of delay
  spread at ss_hot (``doc/failures.rst``);
- the model's eye with 12 mV of residual offset at ss_cold falls to 0.2848
  UI with the negative sign (0.4985 UI with the positive one), against 0.4501
  UI at estimated loads.

The same mechanism shows at estimated loads: before its trim, seed 152 of
the duty bench at ss_hot gives a 24.0 ps sampling clock pulse that peaks at
0.55 V (``narrowest_high_ps``, not yet in CI's figures), against 45.6 to
55.5 ps at the other corners. The trim takes it out in training, but no row
holds it yet (``signoff/pending``).

The sampler's decision window at the byte grows from 8.06 to 13.03 ps at
ss_hot (``demux`` bench), and the pulse bench's lone-bit level at ss_hot is
36.33 mV with doubled loads once the line edge is taken in its own direction.
The lane's transistor margin scan (``make margins``) has not run with doubled
loads, because the characterisation at ss_hot stops and the receive clock
path is to change.

Energy
------

The lane powers the data transmitter, the data receiver, the clock
transmitter and the clock receiver from four sources and integrates each over
the PRBS bits at tt. The clock lane is shared by sixteen lanes, so a sixteenth
of its energy is counted.

.. list-table:: Energy per bit at tt (schematic, ``lane`` bench, 256 PRBS7 bits, CI run)
   :header-rows: 1

   * - Supply
     - Blocks
     - fJ/b
   * - ``vdd_txd``
     - ``ser_tree``, ``hr_mux``, ``pulse_drv`` with its capacitor
     - 30.1
   * - ``vdd_rxd``
     - ``rx_latch``, ``offset_dac``, samplers, ``demux`` and its dividers, ``dly_line``, ``pi4``
     - 96.4
   * - ``vdd_txc`` / 16
     - ``clk_in``, transmit dividers and spines, clock ``hr_mux`` and ``pulse_drv`` pairs
     - 18.6
   * - ``vdd_rxc`` / 16
     - ``clk_rx`` and the receive spine
     - 8.3
   * - total
     - against 600 fJ/b specified and 400 stretch
     - 153.3

The supplies are rounded to 0.1 fJ/b from the bench's figures in pJ/b, so they
need not add up to the total exactly. The lane gives 129.0 fJ/b at ss_hot,
117.6 fJ/b at ss_cold, 210.9 fJ/b at ff_hot and 193.4 fJ/b at ff_cold.

Inside the lane deck each block's supply pin is fed through a zero-volt
meter, so the same run splits the energy by block. The groups are those of
the energy table of the architecture. Both columns are the ``lane`` bench at
tt over the same 256 PRBS7 bits, at ``wire_scale = 1`` in the CI run of
commit 8853fcd and at ``wire_scale = 2`` by ``signoff sim --at
wire_scale=2`` on the blocks of commit 0410f9f, which are the same blocks.

.. list-table:: Energy per bit at tt by block (schematic, ``lane`` bench, 256 PRBS7 bits)
   :header-rows: 1

   * - Blocks
     - Plan (fJ/b)
     - ``wire_scale = 1`` (fJ/b)
     - ``wire_scale = 2`` (fJ/b)
   * - ``pulse_drv`` with its capacitor
     - 25
     - 24.0
     - 24.2
   * - ``ser_tree`` and ``hr_mux``
     - 35
     - 6.1
     - 7.6
   * - ``rx_latch`` and ``offset_dac``
     - 15
     - 34.9
     - 34.9
   * - two samplers and their two load copies
     - 10
     - 1.9
     - 2.3
   * - ``demux`` and its dividers
     - 20
     - 31.9
     - 33.8
   * - ``dly_line`` and ``pi4``
     - 45
     - 27.7
     - 32.4
   * - a sixteenth of the transmit clock lane
     - 30 for the whole clock lane
     - 18.6
     - 27.4
   * - a sixteenth of ``clk_rx``
     - 
     - 8.3
     - 12.9
   * - total
     - 180
     - 153.3
     - 175.5

The receive latch with its DAC and the receive dividers are over their lines
of the plan (``budget_rx_latch_energy`` and ``budget_rx_divider_energy`` in
``signoff/pending``): the latch's
peaked gain chain runs from the supply all the time, and the receive dividers
carry the output stages sized for the transmit spines. The serialiser, the
samplers and the delay line are under theirs. Doubled wire loads add 22.2
fJ/b at tt, most of it in the clock lane's share (13.4 fJ/b, its spines are
long), in ``dly_line`` and ``pi4`` (4.7 fJ/b) and in the receive dividers
(1.9 fJ/b). The supply current that passed no meter (gate current into
inputs tied to a supply) is below 0.05 fJ/b in both runs.

Logic
-----

``rtl/coupler_link.sv`` holds the transmit and receive controller of the
sixteen lanes and the clock lane. The core clock is ``tx_clk2`` divided by two
(1 GHz, brought out as ``core_clk``), so the sequencer runs when the clock lane
is dead. Each lane's byte crosses from its own ``rx_lane_clk2`` into
``rx_clk2`` through a four-entry FIFO, and received words cross into the core
clock through a second FIFO with Gray pointers. The wake-up sequencer steps
through CLOCK, OFFSET, DESKEW, ALIGN and CHECK with time-outs of 256, 512,
1536, 256 and 512 core cycles. Lane *i* sits at ``[8i+:8]`` of the byte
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
output bit that is X or Z after reset. All five sets are the characterised
parameters of the lane bench in the CI run of 38063db (``measure_corner`` and
``write_params`` in ``benches/characterise.py`` and ``model/params.py``, as
``--write-cases`` writes them), copied in after that run. On them the logic
bench passes 15 of 15 cases with wake-up at 1715.5 ns (tt), 1716.5 ns (ss_hot,
ff_hot, ff_cold) and 1748.5 ns (ss_cold), and the logic fault
still fails 12 cases (``signoff sim`` outside CI).

OFFSET searches each lane's two switching codes with ``cal_en`` set. DESKEW
then trains on 1010 with ``cal_en`` still set, because with the state bias on
the latch lost a long 1010 run at the slow corners (``doc/failures.rst``).
The handover runs at the end of DESKEW, while the deskew codes step to their
targets: the transmitter idles at 0, the latch is preset by code 0,
``cal_en`` is released at code 0, the trimmed code loads a cycle later by
rising bits, and ALIGN starts at least 5 ns later. The plan put the handover
at the end of OFFSET with ``cal_en`` released after the code.

DESKEW judges each code on every sample of ten words after the first (160 UI,
20 cycles a code), and it places an edge between two runs inside the mixed
codes by the share of samples on each side (``doc/failures.rst``). It ends by
about cycle 1312 of its 1536.

The offset, deskew and duty codes are trained once, at wake-up, and held in
ACTIVE. The logic does not track them, so the link must be retrained after the
die temperature moves. Clearing start in the control register and setting it
again sends the sequencer back to IDLE and runs the whole wake-up sequence,
with ``link_up`` low until CHECK ends. In the CI run of the Results section
(schematic), the delay line slows as the die warms (a span of 163.77 ps at
ss_cold and 193.19 ps at ss_hot in the deskew bench), and lane 0's trained
deskew code moves from 32 at ss_cold to 24 at ss_hot and from 44 at ff_cold to
33 at ff_hot (lane bench). Codes trained at -40 °C and held at 125 °C give
PRBS7 errors at the slow corner. In the transistor margin scan at ss_hot
(schematic, 136 PRBS7 bits a point with the aggressor running), lane 0 at
codes 31, 32 and 8, which are the codes trained at ss_cold, lost the pattern,
so that no run of 48 received bits matched the bits sent. The codes trained at
ss_hot (31, 24 and 8) carry 256 bits without error in the lane bench.

The logic bench in the CI run gave 0 failures in 15 cases and 0 unknown
output bits after reset. Wake-up took 1715.5 ns on the tt set and 1716.5 to
1748.5 ns on the other four, against 2000 ns specified and 500 stretch. The
model bench's trainings at the five corners gave 1715.5 to 1748.5 ns.

``doc/plots/training_tt.png`` shows lane 0's state and codes against time in
the logic bench of an earlier landing's CI run on the tt set, drawn by
``tools/plot_training.py`` from the bench's ``training_trace.csv``. It was not
redrawn for this landing.

Block figures
-------------

These come from hand testbenches of the first cut's blocks on the schematic,
run while the blocks were designed, and not from a bench of the
configuration. The transmit blocks, ``rx_latch``, ``offset_dac``, ``dly_line``
and ``pi4`` have been redesigned since and are measured by the ``serial``,
``pulse``, ``offset`` and ``deskew`` benches above.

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
   * - ``clk_rx``
     - duty error alone 0.01 to 0.10 ps between the halves and 0.16 to 1.11 ps of high time
       (nominal); worst half skew over 32 seeds 4.33 ps at ss_hot, before the trim
     - 2 ps
     - all five (hand runs of the duty bench's front end)
