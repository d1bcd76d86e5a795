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

Every figure below comes from the CI run of this landing (`.ci/run` on a
clean clone of commit 38063db, which runs `signoff run
signoff/baud_coupler.toml` with every row of the configuration), read from
its `values.csv` and the command logs of its run folders. The run ended in
SIGNOFF OPEN.

The transistor lane runs with lane 0's offset, deskew and duty codes, found by
the logic (`rtl/`) trained in cocotb on the link model characterised at the
same corner. The training ends ACTIVE with sixteen lanes up at all five
corners, and CI runs the transistor lane with the logic's codes at all five
corners: 256 PRBS7 bits through pads and channel with a PRBS7 aggressor on the
neighbouring trace, every received bit compared with the bit sent. The codes
are held after wake-up, so the link must be retrained after the die
temperature changes (datasheet, Logic).

| row | limit | figure | source | run, bits or seeds |
|---|---|---|---|---|
| `prbs_tt` | 0 errors at tt | 0 errors in 256 bits | schematic | lane, 256 PRBS7 bits sent and compared |
| `prbs_corners` | 0 errors at every corner | 0 errors in 256 bits at every corner | schematic | lane, 256 bits a corner |
| `prbs_bits` | at least 254 bits | 256 at every corner | schematic | lane |
| `energy` | at most 0.6 pJ/b at tt | 0.1533 pJ/b | schematic | lane, over the 256 bits |
| `energy_stretch` | at most 0.4 pJ/b at tt (stretch) | 0.1533 pJ/b, met | schematic | lane |
| `model_agreement` | at most 20% | 9.45% worst (ff_hot), 1.76 to 9.45% | schematic and model | lane, eye height at the latch input over the 256 bits |
| `pulse_slow` | at least 60 mV at ss_hot and ss_cold | 92.75 mV (ss_hot), 97.56 mV (ss_cold) | schematic | pulse |
| `offset_trimmed` | at most 12 mV | 3.47 mV worst (ss_cold), 1.97 to 3.47 mV | schematic | offset, 32 named seeds a corner |
| `offset_seeds` | at least 32 seeds | 32 at every corner | schematic | offset |
| `deskew_span` | at least 80 ps | 106.24 ps worst (ff_cold), 106.24 to 193.19 ps | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `deskew_step` | at most 4 ps | 3.60 ps worst (ss_hot), 2.13 to 3.60 ps | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `deskew_monotonic` | smallest step at least 0 ps | 1.33 ps worst (ff_cold), 1.33 to 2.46 ps | schematic | deskew, codes 0 to 60 and back, code bits skewed by up to 20 ps |
| `wakeup` | at most 2000 ns | 1715.5 ns (tt), 1748.5 ns (ss_hot, ss_cold), 1716.5 ns (ff_hot), 1747.5 ns (ff_cold) | model | model, logic in cocotb and Icarus |
| `wakeup_stretch` | at most 500 ns (stretch) | 1748.5 ns worst (ss_hot, ss_cold), 1715.5 to 1748.5 ns, not met (printed, gates nothing) | model | model |
| `eye_width` | at least 0.3 UI | 0.5015 UI worst (ss_hot, lane 13), 0.5015 to 0.5770 UI | model | model, 1,000,000 PRBS7 bits on each of 16 lanes |
| `model_bits` | at least 1,000,000 bits | 1,000,000 a lane at every corner | model | model |
| `logic_bench` | 0 failures | 0 | model | logic, once, on the five committed parameter sets |
| `logic_tests` | at least 8 cases | 15 | model | logic, once, on the five committed parameter sets |
| `logic_reset` | 0 unknown output bits | 0 | Icarus | logic, once, on the five committed parameter sets |
| `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast`, `route_clean`, `flow_derate` | slack at least 0 ps, no violation, derate at least 5% | not run, the flow is not built (pending) | none | none |
| `long_run_level` | at least 20 mV | 36.64 mV worst (ss_hot), 36.64 to 44.10 mV | schematic | pulse |
| `pulse_rebound` | at most 9 mV | 6.11 mV worst (ff_cold), 0.00 to 6.11 mV | schematic | pulse |
| `pulse_designed` | at least 80 mV at ss_hot and ss_cold | 92.75 mV (ss_hot), 97.56 mV (ss_cold) | schematic | pulse |
| `ddj` | at most 10 ps | 12.89 ps worst (ff_hot), 7.11 to 12.89 ps; not met at ss_hot (10.23), ff_hot (12.89), ff_cold (11.27) (pending) | schematic | pulse, aggressor for and against |
| `offset_range_margin` | at least 0 mV | 20.48 mV worst (ff_cold), 20.48 to 59.81 mV | schematic | offset, 32 seeds |
| `hysteresis` | 5.6 to 10.4 mV | 5.20 mV (ff_cold) to 10.08 mV (ss_hot); not met at ff_cold (pending) | schematic | offset, 32 seeds |
| `latch_delay_spread` | at most 5 ps | 3.80 ps worst (ss_hot), 0.56 to 3.80 ps | schematic | offset, nominal seed, steps of 12 to 64 mV past the threshold |
| `duty_trimmed` | at most 3 ps | 1.74 ps worst (ss_hot), 0.70 to 1.74 ps | schematic | duty, 32 named seeds a corner |
| `duty_trim_step` | at most 3 ps at ss_hot and ss_cold | 2.83 ps (ss_hot), 2.44 ps (ss_cold) | schematic | duty |
| `duty_trim_range` | at least 10 ps at ff_hot and ff_cold | 12.56 ps (ff_hot), 10.22 ps (ff_cold) | schematic | duty |
| `deskew_short_pulse` | at least 40 ps | 46.68 ps worst (ss_hot), 46.68 to 56.75 ps | schematic | deskew, code bits skewed by up to 20 ps |
| `demux_setup` | at least 5 ps | 26.52 ps worst (ss_hot), 26.52 to 36.41 ps | schematic | demux, data edge stepped 1 ps at a time through each sampler's decision |
| `demux_hold` | at least 5 ps | 18.12 ps worst (ff_cold), 18.12 to 32.71 ps | schematic | demux, data edge stepped 1 ps at a time through each sampler's decision |
| `serial_width` | at least 56 ps | 61.82 ps worst (ss_cold), 61.82 to 62.36 ps | schematic | serial, 34 lone bits a corner |
| `eye_width_offset` | at least 0.3 UI | 0.0157 UI at ss_hot (lane 13, +12 mV), not met after three attempts (pending); 0.4501 to 0.5318 UI at the other four corners | model | model, 12 mV of residual offset of each sign on every lane, 200,000 PRBS7 bits a lane and sign |
| `eye_width_runs` | at least 0.3 UI | 0.3352 UI worst (ss_hot, lane 13), 0.3352 to 0.5443 UI | model | model, 200,000 PRBS31 bits a lane with 160-bit runs |
| `eye_width_runs_tt` | at least 0.3 UI at tt | 0.4268 UI | model | model, as `eye_width_runs` |

Where a row gives a worst figure, the datasheet (`doc/datasheet.rst`) gives
the figure at each corner, with the crossed corners, the doubled wire loads
and the block budgets. The rows not met are `eye_width_offset` at ss_hot,
`hysteresis` at ff_cold, `ddj` at ss_hot, ff_hot and ff_cold, and the six
rows of the logic's OpenROAD flow, which is not built. Each stands in
`signoff/pending` with its best figure and reason, and CI prints that list.
The stretch rows are printed and gate nothing, and `wakeup_stretch` is not
met.

The three faults of the configuration are each a patch applied to a copy of
the project, and CI requires the row named with each to fail. All three
failed their rows in the CI run. There is no layout yet, so the layout fault
is not written (`signoff/pending`).

| fault | slip | row that must fail | figure in the CI run |
|---|---|---|---|
| `coupling_cap_typo` | the coupling capacitor of `pulse_drv` written as 22 fF instead of 220 fF | `pulse_slow` | 11.72 mV at ss_hot, 11.90 mV at ss_cold |
| `logic_handover_preset` | the handover after DESKEW without the preset to code 0 | `logic_bench` | 12 failures |
| `hr_mux_weak_pullup` | the output pull-up of `hr_mux`'s select written as a 1-fin rvt device instead of a 6-fin lvt one | `eye_width_runs_tt` | 0.173 UI at tt |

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

`make lane` prints each step as it starts: the characterisation of the blocks
at the corner (two ngspice runs at once), the logic's training on the link
model in cocotb and the transmit clock timing (together about 7 to 9 CPU
minutes), then the 256-bit transistor run with lane 0's trained codes (about
25 CPU minutes at tt). It exits 0 when the lane's rows
are met. `make model` runs the same characterisation and training, then
sixteen model lanes of a million PRBS7 bits each, the dual-Dirac, long-run and
voltage margin estimates and two more trainings with 12 mV of residual offset
of each sign, and prints the wake-up time and the eye widths. `make lane
CORNER=ss_cold` runs another corner, `make pulse`, `make offset`, `make
serial`, `make duty`, `make deskew` and `make demux` the block benches, and
`make logic` the logic bench. CI (`.ci/run`) runs the second command.

The lane and model benches each characterise the corner in their own run
folder. Two commands run longer sweeps outside CI. `make wires` runs every
bench of the configuration at every corner with doubled wire loads
(`--at wire_scale=2`) and writes
`doc/wire_loads.csv` beside the figures of a run at estimated loads, and
`doc/wire_margins.rst`, the datasheet's table of every row at both wire
scales (`tools/wire_loads.py`). `make margins JOBS=8` steps the transistor lane's
deskew and offset codes away from the trained ones at tt and ss_hot, with
both wire scales, until PRBS7 errors appear, and writes `doc/margin_scan.rst`
and `doc/plots/margin_scan.png` (`tools/margin_scan.py`, about 15 CPU minutes
a point of 136 bits). The lane bench meters each block's supply pin in its
deck and prints the energy by block group (`energy_block_*_pj`) beside the
energy by supply.

The CI run of commit d0591f0 (`.ci/run` on a clean clone with an empty HOME,
on an otherwise idle machine) ended SIGNOFF OPEN: spec 31 of 40, every miss on
`signoff/pending`, and faults 3 of 3. It carried the transistor lane at all
five corners with the logic's codes, 0 errors in 256 bits at each, so no
corner failed. It took 66.3 minutes of wall time and 465.1 CPU minutes (462.6
user, 2.5 system) on 8 cores, more than the 60 minutes of the plan. The rows
took 57.5 minutes and the three faults 7.3, because signoff runs the faults
after the rows and the model-row fault characterises tt again. Its
`values.csv` equals line for line that of the CI run of 92a92e1, in which the
lane's codes, energy, model agreement, eye widths, trimmed offsets, wake-up
times and deskew spans were read and equal those of the CI run of 90ab5c9.
Those are the figures of the CI run of 38063db given above, except at ff_cold
on the transistor lane, where the eye height is 120.87 mV (120.85) and its gap
to the model 6.63% (6.65%).
Every row of the configuration runs in CI, and several benches cost more than
their budgets (`budget_bench_cost` in `signoff/pending`).

Each bench's cost a corner is given below, from the CI run of 90ab5c9 except
for the model bench's characterisation, which is from the run of d0591f0. The
CPU time of each bench's processes was read from the system every 20 seconds
while they ran, so up to 20 seconds of each process are missed. Where a bench
runs many short ngspice runs one at a time, the wall time of its run folder is
given instead as an upper bound.

| bench | CPU minutes a corner |
|---|---|
| lane | characterisation 4.4 (ss_hot) to 6.9 (ff_cold), transmit clock timing 0.8 to 1.0, the 256-bit transistor run 21.1 (tt) to 29.2 (ff_cold) |
| model | characterisation 3.5 (ss_hot) to 5.3 (ff_cold) for its ngspice runs, the model lanes and trainings 3.5 to 4.7 |
| pulse | 1.3 to 2.8 |
| offset | at most 7.8 to 8.5, wall time |
| serial | 2.8 to 3.1 |
| deskew | 12.4 (tt) to 13.9 (ff_cold) |
| demux | 3.2 to 4.4 |
| duty | 13.0 (tt) to 15.9 (ff_cold) |
| logic | not read (its processes were too short for the 20-second reads) |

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
