# baud-coupler

baud-coupler is a 16 Gb/s die-to-die data lane for chiplets on a silicon
interposer, with its share of a forwarded clock lane, on the ASAP7 predictive
FinFET kit at 0.70 V (±5%) from -40 to 125 °C. The transmitter drives NRZ data
through a damping resistor and a 150 fF series capacitor, so only a step of
about 100 mV reaches the 2 mm trace. At the far end a cross-coupled latching
receiver flips on each step and holds the bit, and a weak bias fed back from
the latch state parks the line a little inside the state that it holds. Two
half-rate samplers on the deskewed forwarded clock retime the restored NRZ, and
a 2:8 demultiplexer hands a byte at 2 GHz to the logic. The circuits are
hand-written SPICE, sized from the gm/ID and delay tables in `tools/tables/`.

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
junction areas and estimated wire loads) in ngspice 45, and none from a
layout or the link model, which is not built yet. Lane and pulse figures are
from `signoff run signoff/baud_coupler.toml` of this landing (the CI run);
ngspice's devices carry no noise in transient, so the bit count proves no
error rate.

| row | limit | figure | corner | source | run, bits |
|---|---|---|---|---|---|
| PRBS7 errors, aggressor running | 0 | 0 | tt | schematic | lane, 320 bits compared of 320 sent |
| bits compared | at least 254 | 320 | tt | schematic | lane |
| energy, data slice + 1/16 clock lane | at most 0.6 pJ/b (0.4 stretch) | 0.087 pJ/b | tt | schematic | lane, over the PRBS bits |
| eye height at the latch input | (model agreement pending) | 70.3 mV | tt | schematic | lane, mid-bit of each PRBS bit |
| step one UI after the edge | at least 60 mV at slow | 66.7 (ss_hot), 71.4 (ss_cold) mV | slow | schematic | pulse, 4 edges with two steady UI either side |
| overshoot past the step | at most 9 mV (project row) | 3.1 mV worst (ff_cold) | all five | schematic | pulse |
| line beyond the reference, lone bit after 80 equal bits | at least 20 mV (project row) | 26.8 mV worst (ss_hot) | all five | schematic | pulse |
| PRBS7 at the other corners | 0 errors | 0 errors at ff_hot and ff_cold; ss_hot and ss_cold not met | ff, ss | schematic | lane, 320 bits at each fast corner, see `signoff/pending` |

The lane at ss_hot and ss_cold, the offset, deskew and duty benches, the link
model, the logic and its flow are not built or not met yet. `signoff/pending`
lists each with its reason, and CI prints it. The offset and deskew codes of
the lane come from a search that the lane bench makes on transistors at the
corner (a binary search of the offset code with `cal_en` high, and a short
probe run that centres the sampling clock on the data at the samplers),
until the logic and the model exist. The datasheet (`doc/datasheet.rst`)
gives the per-corner figures and the block budgets.

## Running it

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python
3.10 or later, and `signoff`, the sign-off command installed on this machine.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on `signoff/pending`.

Two commands do all set-up on a fresh machine. The first runs the transistor
lane at the typical corner and prints its figures; the second passes the
tests (unit tests, then `signoff run` on the whole configuration).

```
make setup && PATH=$PWD/.venv/bin:$PATH make lane
make setup && PATH=$PWD/.venv/bin:$PATH make test
```

`make lane CORNER=ss_cold` runs another corner, and `make pulse` the step
bench. CI (`.ci/run`) runs the second command.

The CI run of this landing (`.ci/run` on a clean clone, 8 cores) took 43
minutes of wall time and 159 CPU minutes, over the 30-minute aim: the lane
costs about 4 CPU s a bit, four times the plan's estimate, and runs a probe
before its 320 bits at each corner.

## Layout

| folder | holds |
|---|---|
| `spice/` | one leaf block a file, and the level files that only instantiate blocks |
| `channel/` | the RLGC ladder generator and its written netlist |
| `benches/` | the lane bench script, the pulse deck and the measurement code |
| `tools/` | the gm/ID and delay table generator and its tables |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | datasheet, design review, failure notes and plots |
| `model/`, `rtl/`, `flow/` | the link model, the logic and its flow (not built yet) |
