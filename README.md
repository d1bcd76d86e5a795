# baud-coupler

baud-coupler is a 16 Gb/s die-to-die data lane for chiplets on a silicon
interposer, with its share of a forwarded clock lane, on the ASAP7 predictive
FinFET kit at 0.70 V (±5%) from -40 to 125 °C. The transmitter drives NRZ data
through a 100 ohm damping resistor and a 220 fF series capacitor, so only a
step of 84 to 190 mV over the corners reaches the 2 mm trace. At the far end a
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
  pulse_drv (150 ohm, Cc 150 fF)             pulse_drv    pulse_drv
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
junction areas and estimated wire loads) in ngspice 45, from
`signoff run signoff/baud_coupler.toml` of this landing (the CI run), except
where a row names another run. ngspice's devices carry no noise in transient,
so a bit count proves no error rate. No figure comes from a layout, and the
model's figures are not in this table because the model bench is not in the
configuration yet.

| row | limit | figure | corner | source | run, bits |
|---|---|---|---|---|---|
| PRBS7 errors, aggressor running | 0 | 0 at tt, ff_hot and ff_cold; not met at ss_hot (the deskew table does not settle at code 60: 321.2, 323.4, 325.4 ps on three periods) and ss_cold (the probe run shows no sampling clock or no data at the samplers) | all five | schematic | lane, 320 bits compared of 320 sent at each corner that finished |
| bits compared | at least 254 | 320 at tt, ff_hot and ff_cold | all five | schematic | lane |
| energy, data slice + 1/16 clock lane | at most 0.6 pJ/b (0.4 stretch) | 0.099 pJ/b | tt | schematic | lane, over the 320 PRBS bits |
| eye height at the latch input | (model agreement pending) | 75.6 mV (tt), 82.4 (ff_hot), 102.9 (ff_cold) | three | schematic | lane, mid-bit of each PRBS bit |
| latch output edge spread in the lane | (10 ps in the pulse bench) | 21.3 ps (tt), 20.0 (ff_hot), 13.7 (ff_cold) | three | schematic | lane, every edge of the 320 bits |
| step one UI after the edge | at least 60 mV at slow (80 designed) | 84.0 (ss_hot), 93.7 (ss_cold) mV | slow | schematic | pulse |
| overshoot past the step | at most 9 mV (project row) | 0 mV at every corner | all five | schematic | pulse |
| lone bit after 80 equal bits, beyond the reference | at least 20 mV (project row) | 31.1 mV worst (ss_hot) | all five | schematic | pulse |
| latch output edge spread | at most 10 ps (project row) | 20.5 (ff_cold) to 24.7 ps (ss_cold), not met | all five | schematic | pulse |
| offset after trim | at most 12 mV | 3.56 mV worst (ss_hot) | all five | schematic | offset, 32 named seeds a corner |
| hysteresis H, every seed | 5.6 to 10.4 mV (project row) | 5.11 to 10.06 mV, not met at ss_cold (5.36) and ff_cold (5.11) | all five | schematic | offset, 32 seeds |
| 4-sigma switching codes inside the DAC | at least 0 mV (project row) | 5.1 to 23.5 mV; -8.0 mV at ff_cold, not met | all five | schematic | offset, 32 seeds |
| narrowest isolated bit at the driver input | at least 56 ps (project row) | 61.97 ps worst (ff_hot) | all five | schematic | serial, 34 lone bits a corner |
| deskew span, steps, monotonic; duty after trim | see the specification | not in the configuration | | | see `signoff/pending` |
| wake-up, eye width at 1e-12, model agreement | see the specification | not in the configuration | | model | see `signoff/pending` |
| logic bench failures | 0 | 5 of 15 cases, all on the slow corners' parameter sets; wake-up 1299.5 ns (tt, ff_hot), 1332.5 ns (ff_cold) | one | model | logic, cocotb on the committed parameter sets, run on the last commit |
| logic cases that ran | at least 8 | 15 | one | model | logic |
| logic outputs unknown after reset | 0 | 0 | one | Icarus | logic |

The offset and deskew codes of the lane still come from a search that the lane
bench makes on transistors at the corner (a binary search of the offset code
with `cal_en` high, and a short probe run that centres the sampling clock on
the data at the samplers), not from the logic trained on the model. The model
is characterised on the two-half clock path of the architecture, which is not
in the lane yet, so the model and the trained lane wait for it. The ss_hot and
ss_cold lane runs fail for the duty error of the single-ended deskew line.
`signoff/pending` lists every row that is not met or not built, with its
reason, and CI prints it. The datasheet (`doc/datasheet.rst`) gives the
per-corner figures, the crossed corners and the block budgets.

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

`make lane` prints each step as it starts (offset search, transmit timing,
deskew table and probe, then the 320-bit run, about 40 minutes in all). It
still ends in `make: *** Error 1` after a clean run, because the lane prints
no `height_error_pct` until the model is in it. `make lane CORNER=ss_cold`
runs another corner, `make pulse`, `make offset` and `make serial` the block
benches, and `make logic` the logic bench. CI (`.ci/run`) runs the second
command.

The full CI run of this work (`.ci/run` on a clean clone, on 8 cores shared
with other runs) took 52.5 minutes of wall time and 194 CPU minutes, with the
five lane corners as the longest runs (about 40 minutes each at tt and the
fast corners, while ss_hot and ss_cold stop in their deskew search). It ended
in SIGNOFF FAIL on the coupling-capacitor fault: the pulse post script then
voided every figure when the latch missed a flip, so `pulse_slow` had no value
under the fault. The post script now prints the line figures and leaves only
the edge spread unmeasured in that case. The lane, pulse, offset and serial
figures above are from that run. The logic figures are from a run of the
logic bench on the last commit.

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
