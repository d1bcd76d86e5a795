# baud-coupler

baud-coupler is a 16 Gb/s die-to-die data lane for chiplets on a silicon
interposer, with its share of a forwarded clock lane, on the ASAP7 predictive
FinFET kit at 0.70 V (±5%) from -40 to 125 °C. The transmitter drives NRZ data
through a 130 ohm damping resistor and a 220 fF series capacitor, so only a
step of 93 to 192 mV over the corners reaches the 2 mm trace. At the far end a
cross-coupled latching receiver flips on each step and holds the bit: an input
inverter and an equal inverter at the mid-rail reference drive a differential
decision pair, whose outputs feed back into both of its inputs to set the
hysteresis. A weak bias fed back from the latch state parks the line a little
inside the state that it holds. Two half-rate samplers on the deskewed
forwarded clock retime the restored NRZ, and a 2:8 demultiplexer hands a byte
at 2 GHz to the logic. The circuits are hand-written SPICE, sized from the
gm/ID and delay tables in `tools/tables/`. The logic (`rtl/`) trains sixteen
lanes on the bit-by-bit link model (`model/`) in cocotb.

```
 byte[7:0] 2 GHz           clk8 differential (bench)
      |                          |
  ser_tree <-- clk_div2 x2 <-- clk_in -----------------+
      | even/odd 8 Gb/s                                |
   hr_mux (clk8 select)                         hr_mux x2 (1/0, 0/1)
      |                                          |            |
  pulse_drv (130 ohm, Cc 220 fF)             pulse_drv    pulse_drv
      |                                          |            |
     pad --- 2 mm trace (+ aggressor) --- pad   pad-trace-pad x2
                                           |     |            |
      offset_dac --> rx_latch <------------+    clk_rx (differential)
                       | NRZ                     | clk8
              sampler x2 (clk, clk_b) <-- pi4 <-- dly_line (16 taps)
                       | even/odd                |
                     demux 2:8 <-- clk_div2 x2 --+
                       | byte[7:0] 2 GHz, to the logic
```

## Results

Every figure is from the schematic (hand-written transistor blocks with
junction areas and estimated wire loads) in ngspice 45, from the CI run of
this landing (`.ci/run` on a clean clone, which runs
`signoff run signoff/baud_coupler.toml`), except where a row names another
run. ngspice's devices carry no noise in transient, so a bit count proves no
error rate. No figure comes from a layout. The model's eye widths are
estimates at 1e-12 from a million PRBS7 bits a lane, with 0.8 ps rms random
and 6 ps peak-to-peak clock-to-data jitter and the input noise measured by
`.noise` on the schematic.

The transistor lane's offset, deskew and duty codes come from the logic
(`rtl/`), trained in cocotb on the link model characterised at the same
corner. The training ends ACTIVE with sixteen lanes up at all five corners,
and the transistor lane runs with lane 0's codes at every corner. At ss_hot
that run fails in the receive demux (see below), not in the line or the
latch.

| row | limit | figure | corner | source | run, bits |
|---|---|---|---|---|---|
| PRBS7 errors, aggressor running | 0 | 0 at tt, ss_cold, ff_hot and ff_cold; at ss_hot no 48-bit run of the PRBS is received (demux, see below) | all five | schematic | lane, 320 bits compared of 320 sent |
| bits compared | at least 254 | 320 at four corners, none at ss_hot | all five | schematic | lane |
| energy, data slice + 1/16 clock lane | at most 0.6 pJ/b (0.4 stretch) | 0.120 pJ/b (transmit data 26.5, receive data 67.8, clock lane shares 17.6 and 8.3 fJ/b) | tt | schematic | lane, over the 320 PRBS bits |
| model against transistors, eye height at the latch input | at most 20% | 2.3% (tt), 3.9% (ss_cold), 6.1% (ff_hot), 4.1% (ff_cold); none at ss_hot | all five | schematic and model | lane, 320 bits, same sampling phase |
| wake-up | at most 2000 ns (500 stretch) | 1331.5 ns (tt, ff_hot, ff_cold), 1332.5 ns (ss_hot, ss_cold), sixteen lanes up at every corner | all five | model | model, logic in Icarus |
| eye width at 1e-12, worst of 16 lanes | at least 0.3 UI | 0.529 UI (tt), 0.439 (ss_hot), 0.498 (ss_cold), 0.508 (ff_hot), 0.531 (ff_cold) | all five | model | model, 1,000,000 bits a lane |
| step one UI after the edge | at least 60 mV at slow (80 designed) | 92.80 (ss_hot), 97.22 (ss_cold) mV | slow | schematic | pulse |
| overshoot past the step | at most 9 mV (project row) | 6.72 mV worst (ff_cold) | all five | schematic | pulse |
| lone bit after 80 equal bits, beyond the reference | at least 20 mV (project row) | 36.65 mV worst (ss_hot) | all five | schematic | pulse |
| latch output edge spread | at most 10 ps (project row) | 12.37 (ss_cold) to 19.78 ps (ff_hot), not met; on the lane's own run 14.0 to 16.7 ps | all five | schematic | pulse; lane, 320 bits |
| offset after trim | at most 12 mV | 2.64 mV worst (ss_cold) | all five | schematic | offset, 32 named seeds a corner |
| hysteresis H, every seed | 5.6 to 10.4 mV (project row) | 5.23 to 10.32 mV, not met at ff_cold (5.23) | all five | schematic | offset, 32 seeds |
| 4-sigma switching codes inside the DAC | at least 0 mV (project row) | 11.99 mV worst (ff_cold) | all five | schematic | offset, 32 seeds |
| narrowest isolated bit at the driver input | at least 56 ps (project row) | 61.97 ps worst (ff_hot) | all five | schematic | serial, 34 lone bits a corner |
| deskew span, largest and smallest step | at least 80 ps, at most 4 ps, at least 0 | 106.2 (ff_cold) to 193.2 ps (ss_hot); largest step 3.60 ps (ss_hot), smallest 1.37 ps (ff_cold) | all five | schematic | deskew, codes 0 to 60 and back |
| narrowest sampling clock pulse on a code step | at least 40 ps (project row) | 46.68 ps worst (ss_hot) | all five | schematic | deskew |
| duty error after trim | at most 3 ps (project row) | 0.64 to 1.57 ps | all five | schematic | duty, 32 seeds a corner, outside CI (see below) |
| logic bench failures | 0 | 2 of 15 cases (wakeup_ff_cold, duty_rise_fall), listed misses | one | model | logic |
| logic cases that ran | at least 8 | 15 | one | model | logic |
| logic outputs unknown after reset | 0 | 0 | one | Icarus | logic |

The pulse driver's last two stages were doubled and its damping resistor
raised to 130 ohm, which halved the step's rise at ss_hot and the latch
output's edge spread at the slow corners (16.4 ps at ss_hot and 12.4 ps at
ss_cold on the pulse bench, against 39.5 and 23.8 ps with the old driver), so
the model now has an eye at every corner and the logic brings every lane up.
The edge spread still misses its 10 ps row, most at the typical and fast
corners: the spread within each edge direction is itself 15 to 20 ps there,
because the rest level R, set by resistors near 48 mV, stays far from half of
a 140 to 192 mV step.

At ss_hot the transistor lane's latch output carries the PRBS without error
when it is sampled at the sampling clock's edges, but the received bytes
match no run of 48 bits: the demux's odd latch, open only while the
sampling clock is low, does not settle there in the time left after the odd
sampler's clock-to-q. This is not mended yet. `signoff/pending` lists
every row that is not met or not built, with its reason, and CI prints it.
The datasheet (`doc/datasheet.rst`) gives the per-corner figures, the
crossed corners and the block budgets.

The duty bench (32 named seeds through `clk_rx`, `dly_line` and `pi4`) costs
36 to 46 CPU minutes a corner, so it is not in the configuration and runs
through `make duty`. Its figures above come from runs made while the block was
designed, on the same netlists (see the datasheet).

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus
Verilog 13, Python 3.10 or later (the set-up installs numpy, matplotlib,
pytest and cocotb 2.1.0), and `signoff`, the sign-off command installed on
this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

Two commands do all set-up on a fresh machine. The first runs the transistor
lane at the typical corner and prints its figures; the second passes the
tests (unit tests, then `signoff run` on the whole configuration).

```
make setup && PATH=$PWD/.venv/bin:$PATH make lane
make setup && PATH=$PWD/.venv/bin:$PATH make test
```

`make lane` prints each step as it starts: the characterisation of the
blocks at the corner (about 7 minutes on two cores), the logic's training on
the link model in cocotb (under a minute), the transmit clock timing, then the
320-bit transistor run with lane 0's trained codes (about 30 minutes). It
exits 0 when the lane's rows are met. `make model` runs the same
characterisation and training, then sixteen model lanes of a million bits
each (about 3 CPU minutes), and prints the wake-up time and the eye width.
`make lane CORNER=ss_cold` runs another corner, `make pulse`, `make offset`,
`make serial`, `make duty` and `make deskew` the block benches, and
`make logic` the logic bench. CI (`.ci/run`) runs the second command.

The CI run of this work (`.ci/run` on a clean clone of commit ca158ed,
with an empty HOME) took 53.5 minutes of wall time and 382 CPU minutes on 8
cores and ended in SIGNOFF OPEN. The characterisation still costs 13 to 15
CPU minutes a corner against 4 in the plan and runs twice a corner (lane and
model), the deskew bench 13 to 17 against 2, and each transistor lane about
35.

## Layout

| folder | holds |
|---|---|
| `spice/` | one leaf block a file, and the level files that only instantiate blocks |
| `channel/` | the RLGC ladder generator and its written netlist |
| `benches/` | the lane bench (split by step), the pulse and serialiser decks, the offset and logic benches, the characterisation script and the measurement code |
| `tools/` | the gm/ID and delay table generator and its tables |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | datasheet, design review, failure notes and plots |
| `model/` | the link model package |
| `rtl/` | the logic in SystemVerilog, with its cocotb cases in `tests/logic/` |
| `flow/` | the logic's OpenROAD flow (not built yet) |
