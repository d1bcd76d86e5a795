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

RESULTS_TABLE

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

CI_TIME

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
