# baud-coupler

baud-coupler is a 16 Gb/s die-to-die data lane for chiplets on a silicon
interposer, with its share of a forwarded clock lane, on the ASAP7 predictive
FinFET kit at 0.70 V (±5%) from -40 to 125 °C. The transmitter drives NRZ data
through a 130 ohm damping resistor and a 220 fF series capacitor, so only a
step of 93 to 192 mV over the corners reaches the 2 mm trace. At the far end a
cross-coupled latching receiver flips on each step and holds the bit. An input
inverter and an equal inverter at the mid-rail reference, both with peaked
diode loads, drive two decision pairs. The pairs sum into a decision node that
a peaked slvt diode pair holds near mid-rail, and four slvt gain stages restore
the swing, so the decision delay moves little with overdrive. The outputs feed
back into both inputs of the pairs to set the hysteresis. A weak bias fed back
from the latch state parks the line a little inside the state that it holds.
Two half-rate samplers on the deskewed forwarded clock retime the restored NRZ,
and a 2:8 demultiplexer hands a byte at 2 GHz to the logic. The circuits are
hand-written SPICE, sized from the gm/ID and delay tables in `tools/tables/`.
The logic (`rtl/`) trains sixteen lanes on the bit-by-bit link model
(`model/`) in cocotb.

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

No figure comes from a layout. Transistor figures are from the schematic
(hand-written blocks with junction areas and estimated wire loads) in ngspice
45, whose devices carry no noise in transient, so a bit count proves no error
rate. Model figures are from the link model, characterised by transistor runs
at the same corner. Its eye widths are estimates at 1e-12 with 0.8 ps rms
random and 6 ps peak-to-peak clock-to-data jitter and the input noise that
`.noise` gives on the schematic.

The figures below come from runs of this landing's circuits made outside CI
with `signoff sim`, one corner a run: the lane (at ss_hot, ss_cold and ff_hot
only) and the model with the logic's earlier five-word deskew dwell, the pulse
and offset benches, and the demux bench while the block was designed. The
serialiser and deskew figures are from the last landing's CI run, since those
paths are unchanged. The duty and logic benches were not run on this landing.
Each row names its run.

The transistor lane runs with lane 0's offset, deskew and duty codes, found by
the logic (`rtl/`) trained in cocotb on the link model characterised at the
same corner. The training ends ACTIVE with sixteen lanes up at all five
corners, and CI runs the transistor lane with the logic's codes at all five
corners: 256 PRBS7 bits through pads and channel with a PRBS7 aggressor on the
neighbouring trace, every received bit compared with the bit sent.

| row | limit | figure | source | run, bits or seeds |
|---|---|---|---|---|
| `prbs_tt` | 0 errors at tt | not run | schematic | lane, 256 PRBS7 bits sent and compared |
| `prbs_corners` | 0 errors at every corner | not run (tt), 0 in 256 (ss_hot), 0 in 256 (ss_cold), 0 in 256 (ff_hot), not run (ff_cold) | schematic | lane, 256 bits a corner |
| `prbs_bits` | at least 254 bits | not run (tt), 256 (ss_hot), 256 (ss_cold), 256 (ff_hot), not run (ff_cold) | schematic | lane |
| `energy` | at most 0.6 pJ/b at tt | not run | schematic | lane, over the 256 bits |
| `energy_stretch` | at most 0.4 pJ/b at tt (stretch) | not run | schematic | lane |
| `model_agreement` | at most 20% | 10.51% worst (ff_hot), 2.74 to 10.51%; not run at tt, ff_cold | schematic and model | lane, eye height at the latch input over the 256 bits |
| `pulse_slow` | at least 60 mV at ss_hot and ss_cold | 92.75 mV (ss_hot), 97.56 mV (ss_cold) | schematic | pulse |
| `offset_trimmed` | at most 12 mV | 3.47 mV worst (ss_cold), 1.97 to 3.47 mV | schematic | offset, 32 named seeds a corner |
| `offset_seeds` | at least 32 seeds | 32 at every corner | schematic | offset |
| `deskew_span` | at least 80 ps | 106.24 ps worst (ff_cold), 106.24 to 193.19 ps (last landing's CI run) | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `deskew_step` | at most 4 ps | 3.60 ps worst (ss_hot) (last landing's CI run) | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `deskew_monotonic` | smallest step at least 0 ps | 1.37 ps worst (ff_cold) (last landing's CI run) | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `wakeup` | at most 2000 ns | 1427.5 ns (tt, ff_cold), 1428.5 ns (ss_hot, ss_cold, ff_hot) | model | model, logic in cocotb and Icarus |
| `wakeup_stretch` | at most 500 ns (stretch) | 1428.5 ns worst (ss_hot), 1427.5 to 1428.5 ns, not met (printed, gates nothing) | model | model |
| `eye_width` | at least 0.3 UI | 0.4907 UI worst (ss_hot, lane 13), 0.4907 to 0.5797 UI | model | model, 1,000,000 PRBS7 bits on each of 16 lanes |
| `model_bits` | at least 1,000,000 bits | 1,000,000 a lane at every corner | model | model |
| `logic_bench` | 0 failures | not run on this landing | model | logic, once, on the five committed parameter sets |
| `logic_tests` | at least 8 cases | not run on this landing | model | logic, once, on the five committed parameter sets |
| `logic_reset` | 0 unknown output bits | not run on this landing | Icarus | logic, once, on the five committed parameter sets |
| `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast`, `route_clean`, `flow_derate` | slack at least 0 ps, no violation, derate at least 5% | not run, the flow is not built (pending) | none | none |
| `long_run_level` | at least 20 mV | 36.64 mV worst (ss_hot), 36.64 to 44.10 mV | schematic | pulse |
| `pulse_rebound` | at most 9 mV | 6.11 mV worst (ff_cold), 0.00 to 6.11 mV | schematic | pulse |
| `pulse_designed` | at least 80 mV at ss_hot and ss_cold | 92.75 mV (ss_hot), 97.56 mV (ss_cold) | schematic | pulse |
| `ddj` | at most 10 ps | 12.89 ps worst (ff_hot), 7.11 to 12.89 ps; not met at ss_hot (10.23), ff_hot (12.89), ff_cold (11.27) (pending) | schematic | pulse, aggressor for and against |
| `offset_range_margin` | at least 0 mV | 20.48 mV worst (ff_cold), 20.48 to 59.81 mV | schematic | offset, 32 seeds |
| `hysteresis` | 5.6 to 10.4 mV | 5.20 mV (ff_cold) to 10.08 mV (ss_hot); not met at ff_cold (pending) | schematic | offset, 32 seeds |
| `latch_delay_spread` | at most 5 ps | 3.80 ps worst (ss_hot), 0.56 to 3.80 ps | schematic | offset, nominal seed, steps of 12 to 64 mV past the threshold |
| `duty_trimmed` | at most 3 ps | not run on this landing; 1.57 ps worst (ss_hot) in runs while clk_rx was designed | schematic | duty, 32 named seeds a corner |
| `duty_trim_step` | at most 3 ps at ss_hot and ss_cold | not run on this landing; 2.84 ps (ss_hot), 2.42 ps (ss_cold) in runs while clk_rx was designed | schematic | duty, 32 named seeds a corner |
| `duty_trim_range` | at least 10 ps at ff_hot and ff_cold | not run on this landing; 12.60 ps (ff_hot), 10.21 ps (ff_cold) in runs while clk_rx was designed | schematic | duty, 32 named seeds a corner |
| `deskew_short_pulse` | at least 40 ps | 46.68 ps worst (ss_hot) (last landing's CI run) | schematic | deskew, code bits skewed by up to 20 ps |
| `demux_setup` | at least 5 ps | 24.23 ps worst (ff_cold), 24.23 to 30.24 ps | schematic | demux while the block was designed, data edge stepped 1 ps at a time |
| `demux_hold` | at least 5 ps | 18.12 ps worst (ff_cold), 18.12 to 35.43 ps | schematic | demux while the block was designed, data edge stepped 1 ps at a time |
| `serial_width` | at least 56 ps | 61.97 ps worst (ff_hot) (last landing's CI run) | schematic | serial, 34 lone bits a corner |
| `eye_width_offset` | at least 0.3 UI | 0.0011 UI at ss_hot (lane 13, +12 mV), not met (pending); 0.4522 to 0.5371 UI at the other four corners | model | model, 12 mV of residual offset of each sign on every lane, 200,000 PRBS7 bits a lane and sign |
| `eye_width_runs` | at least 0.3 UI | 0.3145 UI worst (ss_hot, lane 13), 0.3145 to 0.5466 UI | model | model, 200,000 PRBS31 bits a lane with 160-bit runs |
| `eye_width_runs_tt` | at least 0.3 UI at tt | 0.4445 UI | model | model, as `eye_width_runs` |

Where a row gives a worst figure, the datasheet (`doc/datasheet.rst`) gives
the figure at each corner, with the crossed corners, the doubled wire loads
and the block budgets. The rows not met are `eye_width_offset` at ss_hot,
`hysteresis` at ff_cold, `ddj` at ss_hot, ff_hot and ff_cold, and the six
rows of the logic's OpenROAD flow, which is not built. Each stands in
`signoff/pending` with its best figure and reason, and CI prints that list.
The stretch rows are printed and gate nothing.

The three faults of the configuration are each a patch applied to a copy of
the project, and CI requires the row named with each to fail. There is no
layout yet, so the layout fault is not written (`signoff/pending`).

| fault | slip | row that must fail |
|---|---|---|
| `coupling_cap_typo` | the coupling capacitor of `pulse_drv` written as 22 fF instead of 220 fF | `pulse_slow` |
| `logic_handover_preset` | the handover after DESKEW without the preset to code 0 | `logic_bench` |
| `hr_mux_weak_pullup` | the output pull-up of `hr_mux`'s select written as a 1-fin rvt device instead of a 6-fin lvt one | `eye_width_runs_tt` |

On a patched copy outside CI (`signoff sim`, model bench at tt) the weak
pull-up brought `eye_width_runs` to 0.1747 UI. The faults were not run in CI
on this landing.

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
blocks at the corner (about 6 to 8 CPU minutes, two ngspice runs at once),
the logic's training on the link model in cocotb (under a minute), the
transmit clock timing, then the 256-bit transistor run with lane 0's trained
codes (about 23 CPU minutes at tt). It exits 0 when the lane's rows are met.
`make model` runs the same characterisation and training, then sixteen model
lanes of a million PRBS7 bits each, the dual-Dirac, long-run and voltage
margin estimates and two more trainings with 12 mV of residual offset of each
sign, and prints the wake-up time and the eye widths. `make lane
CORNER=ss_cold` runs another corner, `make pulse`, `make offset`, `make serial`,
`make duty`, `make deskew` and `make demux` the block benches, and
`make logic` the logic bench. CI (`.ci/run`) runs the second command.

CI on this landing has not been timed. The plan holds a CI run to 60
minutes on eight cores. Each bench's cost a corner, from the runs named
above, is given below. Where a bench prints no CPU figure, the wall time of
a bench that runs one ngspice process at a time is given as an upper bound.

| bench | CPU minutes a corner | from |
|---|---|---|
| lane | characterisation 5.7 to 7.7 (two ngspice runs at once), training about 0.2, transistor run at most 21.1 (ss_hot) to 23.0 (ff_hot) | failure notes; wall time of the transistor run's folder |
| model | characterisation 5.7 to 7.7, model lanes 2.1 to 3.1 (`model_cpu_s`), estimates 2.4 to 3.2 (`estimates_cpu_s`), trainings with residual offset 0.4 to 0.5 | failure notes; the bench's printed figures |
| pulse | at most 1.4 to 2.4 | wall time of the run folder |
| offset | at most 7.3 to 9.3 | wall time of the run folder |
| demux | 4.1 to 5.5 | the bench's printed ngspice CPU time |
| duty | 26.7 (ff_cold) to 27.1 (ss_hot) | failure notes |
| deskew | 13 to 17 | failure notes |

## Layout

| folder | holds |
|---|---|
| `spice/` | one leaf block a file, and the level files that only instantiate blocks |
| `channel/` | the RLGC ladder generator and its written netlist |
| `benches/` | the lane bench (split by step), the pulse and serialiser decks, the offset, duty, deskew, demux and logic benches, the characterisation script and the measurement code |
| `tools/` | the gm/ID and delay table generator and its tables, the crossed-corner runner and the plot scripts |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | datasheet, design review, failure notes and plots |
| `model/` | the link model package |
| `rtl/` | the logic in SystemVerilog, with its cocotb cases in `tests/logic/` |
