import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import clock_path as clock
import measure

PERIOD_PS = 125.0
UI_PS = 62.5
EDGE_PS = 20.0
FIRST_EDGE_PS = 200.0
RESET_PS = 450.0
SUPPLY_RAMP_PS = 50.0
STEP_LIMIT = "2.5p"
PARALLEL = 2

# SWEEP
# Slots alternate between the even and the odd sampler. During the sweep every fifth slot
# carries no edge, so each sampler sees rising and falling edges in turn and the data
# (10100 repeated) tells a lost or repeated bit from a right one. Offsets are data edge
# less clock edge. The sampler decides falling data 2 to 7 ps later than rising data, and
# the windows move by 10 ps over corners and wire loads, so a probe of the samplers alone
# first finds each direction's window in 2 ps steps, and the sweep then covers it and 6 ps
# either side in 1 ps steps.
PROBE_OFFSETS_PS = {1: np.arange(-6.0, 22.5, 2.0), 0: np.arange(-4.0, 36.5, 2.0)}
SPAN_PS = 6
OFFSET_STEP_PS = 1.0
CLEAN_PS = UI_PS / 2
WARM_SLOTS = 8
FLUSH_SLOTS = 20
PROBE_FLUSH_SLOTS = 4
PATTERN = 5

# RUNS
# The nominal run has a 50% sampling clock. The short run covers the trained lane, whose
# sampling clock was high for 53.6 ps at ss_hot, and the 3 ps of skew between the halves
# that the duty trim may leave: both halves high for 50 ps, and the odd half 3 ps early.
RUNS = {"nominal": {"high_ps": UI_PS, "odd_shift_ps": 0.0},
        "short": {"high_ps": 50.0, "odd_shift_ps": -3.0}}

# CAPTURING LATCHES
# Each stage is the master latch of a demux flop, named by the flop's output, with its data
# node and its two enables. The two capture flops take the capture flop's setup and hold
# times, the first even shift flop on its own small clock buffer the larger of both, and
# the others the shift flop's. A rising data edge is cut off by en falling and a falling
# one by en_b rising, so each direction is timed against its own enable. The last pair
# gives the data node's depth: it changes between the depth-th and the (depth+2)-th
# sampling edge after the slot whose bit it carries, and that edge is on the half given.
STAGES = [
    ("e0", "v(even)", "xdmx.a8_b", "xdmx.a8", (0, 0)),
    ("o0", "v(odd)", "xdmx.b8_b", "xdmx.b8", (0, 1)),
    ("e1", "v(xdmx.e0)", "xdmx.e1ck_b", "xdmx.e1ck", (2, 0)),
    ("e2", "v(xdmx.e1)", "xdmx.b8_b", "xdmx.sck", (3, 1)),
    ("e3", "v(xdmx.e2)", "xdmx.b8_b", "xdmx.sck", (5, 1)),
    ("e4", "v(xdmx.e3)", "xdmx.b8_b", "xdmx.sck", (7, 1)),
    ("o1", "v(xdmx.o0)", "xdmx.b8_b", "xdmx.sck", (2, 1)),
    ("o2", "v(xdmx.o1)", "xdmx.b8_b", "xdmx.sck", (4, 1)),
    ("o3", "v(xdmx.o2)", "xdmx.b8_b", "xdmx.sck", (6, 1)),
    ("q0", "v(xdmx.e4)", "xdmx.ck2_b", "xdmx.ck2", (9, 1)),
    ("q1", "v(xdmx.o3)", "xdmx.ck2_b", "xdmx.ck2", (8, 1)),
    ("q2", "v(xdmx.e3)", "xdmx.ck2_b", "xdmx.ck2", (7, 1)),
    ("q3", "v(xdmx.o2)", "xdmx.ck2_b", "xdmx.ck2", (6, 1)),
    ("q4", "v(xdmx.e2)", "xdmx.ck2_b", "xdmx.ck2", (5, 1)),
    ("q5", "v(xdmx.o1)", "xdmx.ck2_b", "xdmx.ck2", (4, 1)),
    ("q6", "v(xdmx.e1)", "xdmx.ck2_b", "xdmx.ck2", (3, 1)),
    ("q7", "v(xdmx.o0)", "xdmx.ck2_b", "xdmx.ck2", (2, 1)),
]
BYTE_STAGES = [f"q{bit}" for bit in range(8)]
CAPTURE_STAGES = ["e0", "o0"]
HANDOVER_STAGES = ["e1"]
Q_NODES = [f"v(q{bit})" for bit in range(8)]
SUPPLIES = {"demux": "i(vdmx)", "dividers": "i(vdiv)", "samplers": "i(vsmp)"}


def _waves():
    names = ["v(sclk)", "v(sclk_b)", "v(nrz)", "v(clk2)", *Q_NODES,
             "v(xeven.set_b)", "v(xeven.reset_b)", "v(xodd.set_b)", "v(xodd.reset_b)"]
    for _, data, enable, enable_b, _ in STAGES:
        for name in (data, f"v({enable})", f"v({enable_b})"):
            if name not in names:
                names.append(name)
    return names + list(SUPPLIES.values())


WAVES = _waves()


class DemuxError(RuntimeError):
    pass


# DEVICES

def junction(nfin):
    area = nfin * 0.92e-15
    perimeter = (68 + 54 * nfin) * 1e-9
    return f"asej={area:.3e} adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}"


def inverter(name, output, gate, nfin, supply="vdd"):
    return [f"N{name}n {output} {gate} 0 0 nmos_lvt l=20n nfin={nfin} {junction(nfin)}",
            f"N{name}p {output} {gate} {supply} {supply} pmos_lvt l=20n nfin={nfin} {junction(nfin)}"]


def wire(node, femto=0.15):
    return f"Cw_{node} {node} 0 {{{femto:g}f*cp_scale*wire_scale}}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}p {{{level}*vdd}}" for time, level in points) + ")"


def edges_to_points(start_level, edges):
    """PWL points of a logic level that changes at each (midpoint, level) with an EDGE_PS ramp."""
    points, level = [(0.0, start_level)], start_level
    for middle, new in edges:
        if new == level:
            continue
        points += [(middle - EDGE_PS / 2, level), (middle + EDGE_PS / 2, new)]
        level = new
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DemuxError("source edges overlap")
    return points


# STIMULUS

def slot_time_ps(slot, odd_shift_ps):
    """Nominal rising edge of the sampling clock that samples a slot, at the sources."""
    return FIRST_EDGE_PS + slot * UI_PS + (odd_shift_ps if slot % 2 else 0.0)


def sweep_plan(offsets, flush=FLUSH_SLOTS):
    """Slots, edge offsets and data levels of the whole run.

    Returns a dict of arrays over slots: offset (ps, NaN where the data holds), level (the
    value the data takes at the slot's edge, or holds) and tested (the slot is part of the
    sweep). offsets maps the direction (1 rising) to its offsets. Each of the four (half,
    direction) kinds meets every offset of its direction once, in rising order.
    """
    for direction in (0, 1):
        values = np.asarray(offsets.get(direction, []), dtype=float)
        if values.ndim != 1 or values.size < 3 or np.any(np.diff(values) <= 0) or not np.all(np.isfinite(values)):
            raise DemuxError(f"the offsets of direction {direction} must rise")
    offset, level, tested = [], [], []
    used = {}
    current = 0
    slot = 0

    def unfinished():
        return any(used.get((half, direction), 0) < len(offsets[direction])
                   for half in (0, 1) for direction in (0, 1))

    while slot < WARM_SLOTS or unfinished():
        if (slot - WARM_SLOTS) % PATTERN == PATTERN - 1:
            offset.append(np.nan)
            tested.append(False)
        else:
            current = 1 - current
            kind = (slot % 2, current)
            index = used.get(kind, 0)
            if slot < WARM_SLOTS:
                offset.append(-CLEAN_PS)
                tested.append(False)
            elif index < len(offsets[current]):
                used[kind] = index + 1
                offset.append(float(offsets[current][index]))
                tested.append(True)
            else:
                offset.append(CLEAN_PS)
                tested.append(False)
        level.append(current)
        slot += 1
    for _ in range(flush):
        if (slot - WARM_SLOTS) % PATTERN == PATTERN - 1:
            offset.append(np.nan)
        else:
            current = 1 - current
            offset.append(CLEAN_PS)
        tested.append(False)
        level.append(current)
        slot += 1
    return {"offset": np.array(offset), "level": np.array(level), "tested": np.array(tested)}


def stop_ps(plan, odd_shift_ps=0.0):
    return slot_time_ps(len(plan["level"]), odd_shift_ps) + 2 * PERIOD_PS


# DECK

MAIN_DECK = """* demux retiming sweep, {run} run, wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"

* SUPPLIES
* The operating point failed to converge at ff_cold, so the run starts from zero with the
* supplies ramped and the dividers held in reset.
Vdd vdd 0 pwl(0 0 {ramp}p {{vdd}})
Vsmp vdd_smp 0 pwl(0 0 {ramp}p {{vdd}})
Vdiv vdd_div 0 pwl(0 0 {ramp}p {{vdd}})
Vdmx vdd_dmx 0 pwl(0 0 {ramp}p {{vdd}})
Vrst rst_src 0 pwl(0 0 {reset}p 0 {reset_end}p {{vdd}})
Rrst rst_src rst_n {{1k*r_scale}}
{rst_wire}

* SAMPLING CLOCK
* Each half comes from a source through a resistor and two inverters sized as pi4's
* output driver, onto the 15 um route to the samplers and dividers.
{clock}

* DATA
* The latch output's driver, 4 fins, from a source through a resistor and an inverter.
{data}

* SAMPLERS, DIVIDERS AND DEMUX
Xeven nrz sclk even even_b vdd_smp 0 sampler
Xodd nrz sclk_b odd odd_b vdd_smp 0 sampler
Xdiv4 sclk sclk_b rst_n clk4 clk4_b vdd_div 0 clk_div2
Xdiv2 clk4 clk4_b rst_n clk2 clk2_b vdd_div 0 clk_div2
Xdmx even odd sclk sclk_b clk4 clk4_b clk2 clk2_b q0 q1 q2 q3 q4 q5 q6 q7 vdd_dmx 0 demux

* LOGIC LOADS
* Each byte bit feeds a FIFO flop's input and clk2 the FIFO's clock buffer.
{loads}

.tran {step} {stop:.1f}p uic
.save {saves}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} {saves}
echo demux run complete
.endc
.end
"""


def clock_lines(high_ps, odd_shift_ps, stop):
    lines = []
    for node, shift in (("sclk", 0.0), ("sclk_b", UI_PS + odd_shift_ps)):
        edges, time = [], FIRST_EDGE_PS + shift
        while time < stop:
            edges += [(time, 1), (time + high_ps, 0)]
            time += PERIOD_PS
        lines += [f"V{node} {node}_src 0 {pwl(edges_to_points(0, edges))}",
                  f"R{node} {node}_src {node}_in {{100*r_scale}}",
                  wire(f"{node}_in"),
                  *inverter(f"{node}1", f"{node}_mid", f"{node}_in", 4),
                  wire(f"{node}_mid"),
                  *inverter(f"{node}2", node, f"{node}_mid", 10),
                  wire(node, 0.15 + 0.2 * 15)]
    return "\n".join(lines)


def data_edges(plan, odd_shift_ps):
    edges = []
    for slot, (offset, level) in enumerate(zip(plan["offset"], plan["level"])):
        if not np.isnan(offset):
            edges.append((slot_time_ps(slot, odd_shift_ps) + offset, int(level)))
    return edges


def data_lines(plan, odd_shift_ps):
    points = edges_to_points(0, data_edges(plan, odd_shift_ps))
    return "\n".join([f"Vnrz nrz_src 0 {pwl(points)}",
                      "Rnrz nrz_src nrz_in {100*r_scale}",
                      wire("nrz_in"),
                      *inverter("nrz1", "nrz_mid", "nrz_in", 2),
                      wire("nrz_mid"),
                      *inverter("nrz2", "nrz", "nrz_mid", 4),
                      wire("nrz")])


def load_lines():
    lines = []
    for bit in range(8):
        lines += [*inverter(f"fifo{bit}", f"fifo{bit}", f"q{bit}", 1), wire(f"fifo{bit}")]
    lines += [*inverter("fifock", "fifo_ck", "clk2", 2), wire("fifo_ck")]
    return "\n".join(lines)


def main_deck(settings, run, plan, wave="demux.txt"):
    conditions = RUNS[run]
    stop = stop_ps(plan, conditions["odd_shift_ps"])
    return MAIN_DECK.format(
        run=run, wire_scale=settings["wire_scale"], header=settings["header"], netlist=settings["netlist"],
        ramp=SUPPLY_RAMP_PS, reset=RESET_PS, reset_end=RESET_PS + EDGE_PS, rst_wire=wire("rst_n"),
        clock=clock_lines(conditions["high_ps"], conditions["odd_shift_ps"], stop),
        data=data_lines(plan, conditions["odd_shift_ps"]), loads=load_lines(),
        step=STEP_LIMIT, stop=stop, saves=" ".join(WAVES), wave=wave)


# PROBE

SAMPLER_NODES = {0: ("v(xeven.set_b)", "v(xeven.reset_b)"), 1: ("v(xodd.set_b)", "v(xodd.reset_b)")}
PROBE_WAVES = ["v(sclk)", "v(sclk_b)", "v(nrz)", "v(even)", "v(odd)",
               *[name for pair in SAMPLER_NODES.values() for name in pair]]


def sampler_nodes(signals):
    return {half: tuple(signals[name] for name in pair) for half, pair in SAMPLER_NODES.items()}


PROBE_DECK = """* demux bench probe of the sampler decision windows, wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"

Vdd vdd 0 pwl(0 0 {ramp}p {{vdd}})

* SAMPLING CLOCK
{clock}

* DATA
{data}

* SAMPLERS AND THEIR LOADS
* The receive divider's clock inputs, held in reset, and the demux's two capture flops.
Xeven nrz sclk even even_b vdd 0 sampler
Xodd nrz sclk_b odd odd_b vdd 0 sampler
Xdiv4 sclk sclk_b 0 clk4 clk4_b vdd 0 clk_div2
Xe0m even sclk e0m a8 a8_b vdd 0 demux_capture
Xe0s e0m e0 a8 a8_b vdd 0 demux_latch
Xo0m odd sclk_b o0m b8 b8_b vdd 0 demux_capture
Xo0s o0m o0 b8 b8_b vdd 0 demux_latch
{loads}

.tran {step} {stop:.1f}p uic
.save {saves}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} {saves}
echo demux run complete
.endc
.end
"""


# The probe runs at the short run's clock, whose shorter evaluation phase leaves the
# samplers' windows later and wider (by about 1 ps at ss_hot, and by more than 2 ps with
# doubled wire loads there).
PROBE_RUN = "short"


def probe_plan():
    return sweep_plan(PROBE_OFFSETS_PS, PROBE_FLUSH_SLOTS)


def probe_deck(settings, wave="probe.txt"):
    plan = probe_plan()
    stop = stop_ps(plan, RUNS[PROBE_RUN]["odd_shift_ps"])
    loads = [wire("clk4"), wire("clk4_b"), wire("e0m"), wire("e0"), wire("o0m"), wire("o0")]
    return PROBE_DECK.format(wire_scale=settings["wire_scale"], header=settings["header"],
                             netlist=settings["netlist"], ramp=SUPPLY_RAMP_PS,
                             clock=clock_lines(RUNS[PROBE_RUN]["high_ps"], RUNS[PROBE_RUN]["odd_shift_ps"], stop),
                             data=data_lines(plan, RUNS[PROBE_RUN]["odd_shift_ps"]),
                             loads="\n".join(loads), step=STEP_LIMIT, stop=stop,
                             saves=" ".join(PROBE_WAVES), wave=wave)


def decision_spans(time, signals, vdd, plan):
    """(lowest, highest) source offset (ps) of each direction's window over both halves.

    For a clean decision the two are the neighbouring offsets on either side of it.
    """
    slots = len(plan["level"])
    shift = RUNS[PROBE_RUN]["odd_shift_ps"]
    edges = slot_clock_edges(time, signals["v(sclk)"], signals["v(sclk_b)"], vdd, slots, shift)
    data_offsets(time, signals["v(nrz)"], vdd, plan, edges, shift)
    decided, _, resolved = sampler_decisions(time, {0: signals["v(even)"], 1: signals["v(odd)"]},
                                             sampler_nodes(signals), vdd, edges)
    halves, directions = edge_kinds(plan)
    tested = plan["tested"][:decided.size]
    level = plan["level"][:decided.size]
    spans = {}
    for direction in (0, 1):
        ends = []
        for half in (0, 1):
            kind = tested & (halves[:decided.size] == half) & (directions[:decided.size] == direction)
            ends += list(decision_window(plan["offset"][:decided.size][kind], decided[kind] == level[kind],
                                         resolved[kind]))
        spans[direction] = (min(ends), max(ends))
    return spans


def sweep_offsets(spans):
    """1 ps offsets from SPAN_PS before each direction's window to SPAN_PS after it."""
    return {direction: np.arange(np.floor(low) - SPAN_PS, np.ceil(high) + SPAN_PS + 0.5, OFFSET_STEP_PS)
            for direction, (low, high) in spans.items()}


# RUNS

def run_deck(folder, name, text, names):
    """Run one deck in its own folder; returns (time in ps, {vector: values}, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(clock.SPICEINIT)
    deck, wave, log_path = folder / f"{name}.sp", folder / f"{name}.txt", folder / f"{name}.log"
    wave.unlink(missing_ok=True)
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = log_path.read_text(errors="replace")
    failed = (os.waitstatus_to_exitcode(status) != 0 or "demux run complete" not in log
              or "aborted" in log or "Timestep too small" in log
              or any(line.lstrip().lower().startswith("error") for line in log.splitlines())
              or not wave.exists())
    if failed:
        raise DemuxError(f"ngspice failed on {deck}, see {log_path}")
    try:
        time, signals = measure.read_wrdata(wave, names)
    except measure.MeasureError as error:
        raise DemuxError(str(error)) from None
    return time * 1e12, signals, usage.ru_utime + usage.ru_stime


# EDGES AND DECISIONS

def rises(time, values, vdd):
    return measure.crossings(time, values, vdd / 2, "rise", allow_none=True)


def slot_clock_edges(time, clock_even, clock_odd, vdd, slots, odd_shift_ps):
    """Rising edge of the sampling clock of every slot, matched to its nominal time."""
    found = {0: rises(time, clock_even, vdd), 1: rises(time, clock_odd, vdd)}
    nominal = np.array([slot_time_ps(slot, odd_shift_ps) for slot in range(slots)])
    edges = np.empty(slots)
    for half, measured in found.items():
        wanted = nominal[half::2]
        if measured.size < wanted.size:
            raise DemuxError(f"the {'odd' if half else 'even'} sampling clock has {measured.size} rising "
                             f"edges, fewer than the {wanted.size} slots")
        measured = measured[:wanted.size]
        delay = measured - wanted
        if np.ptp(delay) > 10.0 or not 0.0 < np.median(delay) < 60.0:
            raise DemuxError(f"the {'odd' if half else 'even'} sampling clock does not follow its source")
        edges[half::2] = measured
    return edges


def data_offsets(time, data, vdd, plan, edges, odd_shift_ps):
    """Data edge less its slot's clock edge, in ps, for every slot that has an edge."""
    found = measure.crossings(time, data, vdd / 2, "both", allow_none=True)
    wanted = data_edges(plan, odd_shift_ps)
    if found.size != len(wanted):
        raise DemuxError(f"the data crosses mid-rail {found.size} times for {len(wanted)} edges")
    delay = found - np.array([when for when, _ in wanted])
    if np.ptp(delay) > 10.0 or not 0.0 < np.median(delay) < 60.0:
        raise DemuxError("the data does not follow its source")
    offsets = np.full(len(plan["level"]), np.nan)
    slots = np.flatnonzero(~np.isnan(plan["offset"]))
    offsets[slots] = found - edges[slots]
    return offsets


def sampler_decisions(time, outputs, decisions, vdd, edges):
    """Each slot's decision, clock-to-q and whether the sampler resolved it.

    outputs maps the half (0 even, 1 odd) to the sampler's output, and decisions to its two
    decision nodes (set_b, reset_b). The decision is the output at the next edge of the
    same half. A slot is resolved when one decision node fell below mid-rail before that
    edge; otherwise the precharge came first and the output kept the bit before. The last
    two slots have no later edge and are left out.
    """
    slots = edges.size - 2
    decided = np.zeros(slots, dtype=int)
    delay = np.full(slots, np.nan)
    resolved = np.zeros(slots, dtype=bool)
    for half, output in outputs.items():
        moves = measure.crossings(time, output, vdd / 2, "both", allow_none=True)
        lowest = np.minimum(*decisions[half])
        for slot in range(half, slots, 2):
            begin, end = edges[slot], edges[slot + 2]
            decided[slot] = int(measure.sample_at(time, output, end)[0] > vdd / 2)
            inside = moves[(moves > begin) & (moves < end)]
            if inside.size:
                delay[slot] = inside[0] - begin
            window = (time > begin) & (time < end)
            resolved[slot] = bool(window.any() and lowest[window].min() < vdd / 2)
    return decided, delay, resolved


def edge_kinds(plan):
    """Half (0 even, 1 odd) and direction (1 rising) of every slot's data edge."""
    slots = np.arange(len(plan["level"]))
    return slots % 2, np.asarray(plan["level"], dtype=int)


def decision_window(offsets, new, resolved=None):
    """(lowest offset decided old, highest decided new) of one kind of edge.

    Offsets are data edge less clock edge, so early edges give the new value. An unresolved
    decision counts as both. The sweep must reach a resolved new decision at its earliest
    offset and a resolved old one at its latest.
    """
    offsets = np.asarray(offsets, dtype=float)
    new = np.asarray(new, dtype=bool)
    resolved = np.ones(new.size, dtype=bool) if resolved is None else np.asarray(resolved, dtype=bool)
    if (offsets.size < 2 or offsets.size != new.size or resolved.size != new.size
            or not np.all(np.isfinite(offsets))):
        raise DemuxError("a decision window needs finite offsets with one outcome each")
    order = np.argsort(offsets)
    offsets, new, resolved = offsets[order], new[order], resolved[order]
    if not (new[0] and resolved[0]) or new[-1] or not resolved[-1]:
        raise DemuxError(f"the sweep from {offsets[0]:.1f} to {offsets[-1]:.1f} ps does not cross the decision")
    old = ~new | ~resolved
    early = new | ~resolved
    return float(offsets[old].min()), float(offsets[early].max())


def window_width(offsets, new, step=OFFSET_STEP_PS):
    """Span of offsets over which the outcome is not settled, less one step, never negative.

    A clean change between two neighbouring offsets gives zero. An outcome that is wrong
    far from the decision stretches the span out to it.
    """
    offsets = np.asarray(offsets, dtype=float)
    new = np.asarray(new, dtype=bool)
    if offsets.size < 2 or offsets.size != new.size or not np.all(np.isfinite(offsets)):
        raise DemuxError("a window needs finite offsets with one outcome each")
    if new.all() or not new.any():
        return float(np.ptp(offsets) + step)
    return max(0.0, float(offsets[new].max() - offsets[~new].min() + step))


def right_decisions(plan, offsets, decided, resolved):
    """Resolved slots whose decision lies outside its kind's window, and the windows by kind."""
    halves, directions = edge_kinds(plan)
    slots = decided.size
    tested = np.asarray(plan["tested"][:slots], dtype=bool)
    level = np.asarray(plan["level"][:slots], dtype=int)
    right = np.asarray(resolved[:slots], dtype=bool) | ~tested
    windows = {}
    for half in (0, 1):
        for direction in (0, 1):
            kind = tested & (halves[:slots] == half) & (directions[:slots] == direction)
            new = decided[kind] == level[kind]
            low, high = decision_window(offsets[:slots][kind], new, resolved[:slots][kind])
            windows[(half, direction)] = (low, high)
            inside = kind & (offsets[:slots] >= low) & (offsets[:slots] <= high)
            right &= ~inside
    return right, windows


# BYTES

def byte_bits(time, clock2, q_signals, vdd):
    return np.array(measure.sample_bytes(time, clock2, q_signals, vdd, "fall"), dtype=int)


def align_bytes(received, decided, first_slot, last_slot):
    """Byte bit of every slot, -1 where the bytes do not cover it.

    Received bit i is taken as slot i - shift. The shift must cover every slot from
    first_slot to last_slot, and the one with the fewest bits unlike the samplers' decisions
    over those slots wins. The data repeats every ten slots outside the decision windows, so
    a shift a pattern away can match nearly as well, and only the best one is kept.
    """
    received = np.asarray(received, dtype=int)
    decided = np.asarray(decided, dtype=int)
    if not 0 <= first_slot < last_slot < decided.size:
        raise DemuxError(f"slots {first_slot} to {last_slot} lie outside the {decided.size} decisions")
    span = np.arange(first_slot, last_slot + 1)
    ranked = []
    for shift in range(-first_slot, received.size - last_slot):
        unlike = int(np.count_nonzero(received[span + shift] != decided[span]))
        ranked.append((unlike, shift))
    if not ranked:
        raise DemuxError(f"{received.size} byte bits cannot cover slots {first_slot} to {last_slot}")
    ranked.sort()
    if len(ranked) > 1 and ranked[1][0] == ranked[0][0]:
        raise DemuxError("the bytes line up with the decisions at two shifts")
    if ranked[0][0] > span.size // 4:
        raise DemuxError(f"the bytes do not carry the samplers' decisions ({ranked[0][0]} of {span.size} unlike)")
    shift = ranked[0][1]
    bits = np.full(decided.size, -1, dtype=int)
    inside = np.arange(decided.size)
    inside = inside[(inside + shift >= 0) & (inside + shift < received.size) & (inside >= first_slot)]
    bits[inside] = received[inside + shift]
    return bits


# SLACK

def stage_slack(time, data, enable, enable_b, vdd, latch, span, keep=None):
    """Worst setup and hold slack of one capturing latch, in ps.

    A rising data edge is timed against the fall of en, a falling one against the rise of
    en_b. Setup is the time from each data edge to the next closing edge of its side, hold
    the time from the last closing edge of its side to the data edge, each less the latch's
    own setup or hold time for that direction (latch[direction] = (setup, hold)). keep(t)
    says whether the data edge at t counts.
    """
    begin, end = span
    closing = {1: measure.crossings(time, enable, vdd / 2, "fall", allow_none=True),
               0: measure.crossings(time, enable_b, vdd / 2, "rise", allow_none=True)}
    setups, holds = [], []
    for direction, kind in ((1, "rise"), (0, "fall")):
        edges = measure.crossings(time, data, vdd / 2, kind, allow_none=True)
        edges = edges[(edges > begin) & (edges < end)]
        setup_time, hold_time = latch[direction]
        for edge in edges:
            if keep is not None and not keep(edge):
                continue
            later = closing[direction][closing[direction] > edge]
            earlier = closing[direction][closing[direction] <= edge]
            if later.size:
                setups.append(later[0] - edge - setup_time)
            if earlier.size:
                holds.append(edge - earlier[-1] - hold_time)
    if not setups or not holds:
        raise DemuxError("no data edge to time")
    return float(min(setups)), float(min(holds))


# LATCH SETUP AND HOLD
# Two flops of the demux take one data edge a period each, each direction in turn, moving
# from about 50 ps before the master's closing edge to 10 ps after it: the odd capture flop
# and a shift flop, on the odd capture buffer and the shift clock with five more flops and
# the handover clock's first inverter on them as in the demux. The byte flops' clock buffer has the shift clock's fanout, so they take the shift
# flop's times. Setup is the last offset before which every edge is captured with its delay
# within 10% of the settled one, and hold the first offset after which every edge leaves
# the master's output within 10% of the supply of its old level. A master takes about its
# own delay to close on new data, so its hold time is negative.

LATCH_OFFSETS_PS = np.arange(-45.0, 15.5, 1.0)
LATCH_WARM = 4
LATCH_LEAD_PS = {"capture": 15.0, "shift": 20.0}
PUSH_OUT = 0.1
GLITCH = 0.1
LATCH_READ_PS = 50.0
LATCH_NODES = {"capture": ("v(d_capture)", "v(capture_m)", "v(ck_b)", "v(ck)"),
               "shift": ("v(d_shift)", "v(xshift.m)", "v(ck_b)", "v(sck)")}
LATCH_WAVES = list(dict.fromkeys(["v(clk)", *[name for nodes in LATCH_NODES.values() for name in nodes]]))

LATCH_DECK = """* demux latch setup and hold, wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"

Vdd vdd 0 pwl(0 0 {ramp}p {{vdd}})

* SAMPLING CLOCK
{clock}
Xsampler 0 clk sampler_q sampler_q_b vdd 0 sampler

* DATA
* Each driven like a sampler or flop output, 2 fins.
{data}

* FLOPS UNDER TEST
Xcapture d_capture clk capture_m ck ck_b vdd 0 demux_capture
Xslave capture_m capture_q ck ck_b vdd 0 demux_latch
Xshift_clock ck_b sck vdd 0 demux_shift_clock
Xshift d_shift sck ck_b shift_q vdd 0 demux_flop
{loads}

.tran {step} {stop:.1f}p uic
.save {saves}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wave} {saves}
echo demux run complete
.endc
.end
"""


def latch_plan():
    """Offset (ps) and new level of the data edge in every period, the warm-up first."""
    offsets = [-45.0] * LATCH_WARM + [float(value) for value in LATCH_OFFSETS_PS for _ in range(2)]
    levels = [(period + 1) % 2 for period in range(len(offsets))]
    return np.array(offsets), np.array(levels)


def latch_deck(settings, wave="latch.txt"):
    offsets, levels = latch_plan()
    stop = FIRST_EDGE_PS + (offsets.size + 1) * PERIOD_PS
    clock_edges, time = [], FIRST_EDGE_PS
    while time < stop:
        clock_edges += [(time, 1), (time + UI_PS, 0)]
        time += PERIOD_PS
    clock_text = "\n".join([f"Vclk clk_src 0 {pwl(edges_to_points(0, clock_edges))}",
                            "Rclk clk_src clk_in {100*r_scale}", wire("clk_in"),
                            *inverter("clk1", "clk_mid", "clk_in", 4), wire("clk_mid"),
                            *inverter("clk2", "clk", "clk_mid", 10), wire("clk", 0.15 + 0.2 * 15)])
    data_lines_ = []
    for name, lead in LATCH_LEAD_PS.items():
        data = [(FIRST_EDGE_PS + period * PERIOD_PS + offset + lead, int(level))
                for period, (offset, level) in enumerate(zip(offsets, levels))]
        node = f"d_{name}"
        data_lines_ += [f"V{node} {node}_src 0 {pwl(edges_to_points(0, data))}",
                        f"R{node} {node}_src {node}_in {{100*r_scale}}", wire(f"{node}_in"),
                        *inverter(f"{node}1", f"{node}_mid", f"{node}_in", 1), wire(f"{node}_mid"),
                        *inverter(f"{node}2", node, f"{node}_mid", 2), wire(node)]
    loads = [wire("capture_m"), wire("capture_q"), wire("shift_q"),
             *inverter("handover", "handover_ck_b", "sck", 2), wire("handover_ck_b")]
    for index in range(5):
        loads += [f"Xload{index} 0 sck ck_b load{index} vdd 0 demux_flop", wire(f"load{index}")]
    return LATCH_DECK.format(ramp=SUPPLY_RAMP_PS, wire_scale=settings["wire_scale"], header=settings["header"],
                             netlist=settings["netlist"], clock=clock_text, data="\n".join(data_lines_),
                             loads="\n".join(loads), step=STEP_LIMIT, stop=stop,
                             saves=" ".join(LATCH_WAVES), wave=wave)


def latch_table(time, signals, vdd):
    """Setup and hold times of both flops under test: {kind: {direction: (setup, hold)}}."""
    missing = [name for name in LATCH_WAVES if name not in signals]
    if missing:
        raise DemuxError(f"the latch run holds no {', '.join(missing)}")
    begin = FIRST_EDGE_PS + (LATCH_WARM - 0.5) * PERIOD_PS
    return {kind: latch_times(time, *(signals[name] for name in nodes), vdd, begin)
            for kind, nodes in LATCH_NODES.items()}


def latch_times(time, data, output, enable, enable_b, vdd, begin=0.0, push_out=PUSH_OUT, glitch=GLITCH):
    """Setup and hold time (ps) of the latch for each data direction: {1: rising, 0: falling}.

    Each data edge after begin is timed against its own closing edge (en falling for a
    rising edge, en_b rising for a falling one); positive offsets lie after it.
    """
    half = vdd / 2
    closing = {1: measure.crossings(time, enable, half, "fall", allow_none=True),
               0: measure.crossings(time, enable_b, half, "rise", allow_none=True)}
    result = {}
    for direction, kind in ((1, "rise"), (0, "fall")):
        edges = measure.crossings(time, data, half, kind, allow_none=True)
        edges = edges[edges > begin]
        offsets, delays, captured, quiet = [], [], [], []
        for edge in edges:
            if closing[direction].size == 0:
                break
            nearest = closing[direction][np.argmin(np.abs(closing[direction] - edge))]
            if abs(edge - nearest) > PERIOD_PS / 2 - 10.0:
                continue
            read = nearest + LATCH_READ_PS
            if read > time[-1]:
                continue
            old = 1 - direction
            after = measure.sample_at(time, output, read)[0] > half
            moves = measure.crossings(time, output, half, kind, allow_none=True)
            moves = moves[(moves > edge) & (moves < read)]
            window = (time >= edge) & (time <= read)
            swing = np.max(np.abs(output[window] - old * vdd)) if window.any() else 0.0
            offsets.append(edge - nearest)
            captured.append(bool(after) == bool(direction))
            delays.append(moves[0] - edge if moves.size else np.inf)
            quiet.append(not captured[-1] and swing < glitch * vdd)
        if len(offsets) < 6:
            raise DemuxError(f"too few {kind} data edges near the latch's closing edge")
        order = np.argsort(offsets)
        offsets = np.array(offsets)[order]
        delays = np.array(delays)[order]
        captured = np.array(captured)[order]
        quiet = np.array(quiet)[order]
        if not captured[:3].all():
            raise DemuxError(f"the latch missed a {kind} data edge {-offsets[0]:.1f} ps before it closed")
        settled = float(np.median(delays[:3]))
        setup_ok = captured & (delays <= (1 + push_out) * settled)
        if setup_ok.all() or not quiet[-1]:
            raise DemuxError(f"the {kind} sweep does not reach both the latch's setup and hold limits")
        first_fail = int(np.argmin(setup_ok))
        if first_fail == 0:
            raise DemuxError(f"the latch is late on a {kind} edge {-offsets[0]:.1f} ps before it closed")
        last_noisy = int(np.flatnonzero(~quiet)[-1])
        result[direction] = (float(-offsets[first_fail - 1]), float(offsets[last_noisy + 1]))
    return result


# FIGURES OF ONE RUN

def bit_keep(edges, right, depth, half):
    """keep(t): the data edge at t carries the bit of a slot whose decision lies outside its window.

    The edge belongs to the slot depth slots before the last sampling edge of the given half
    before t.
    """
    own = edges[half::2]

    def keep(when):
        index = int(np.searchsorted(own, when)) - 1
        slot = 2 * index + half - depth
        return 0 <= index and 0 <= slot and (slot >= right.size or bool(right[slot]))
    return keep


def energy_fj(time, current, vdd, begin, end):
    """Energy drawn from a supply between begin and end (ps), in fJ."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DemuxError("no supply current over the sweep")
    return float(vdd * np.trapezoid(-current[inside], time[inside]) * 1e3)


def analyse_run(time, signals, plan, conditions, vdd, latch):
    missing = [name for name in WAVES if name not in signals]
    if missing:
        raise DemuxError(f"the run holds no {', '.join(missing)}")
    slots = len(plan["level"])
    shift = conditions["odd_shift_ps"]
    edges = slot_clock_edges(time, signals["v(sclk)"], signals["v(sclk_b)"], vdd, slots, shift)
    offsets = data_offsets(time, signals["v(nrz)"], vdd, plan, edges, shift)
    decided, delay, resolved = sampler_decisions(time, {0: signals["v(even)"], 1: signals["v(odd)"]},
                                                 sampler_nodes(signals), vdd, edges)
    right, windows = right_decisions(plan, offsets, decided, resolved)
    tested = np.flatnonzero(plan["tested"])
    first, last = WARM_SLOTS, int(tested[-1])

    received = byte_bits(time, signals["v(clk2)"], [signals[name] for name in Q_NODES], vdd)
    bits = align_bytes(received, decided, first, last)
    covered = bits >= 0
    level = np.asarray(plan["level"][:decided.size])
    has_edge = ~np.isnan(offsets[:decided.size])
    counted = covered & right
    result = {"demux_errors": int(np.count_nonzero(bits[counted] != decided[counted])), "windows": windows}
    for half, name in ((0, "even"), (1, "odd")):
        own = (np.arange(decided.size) % 2 == half) & has_edge
        seen = own & covered
        sampled = own & (np.arange(decided.size) >= first)
        result[f"window_{name}"] = window_width(offsets[:decided.size][seen], bits[seen] == level[seen])
        new = (decided == level) & resolved
        old = (decided != level) & resolved
        result[f"sampler_window_{name}"] = max(window_width(offsets[:decided.size][sampled], new[sampled]),
                                               window_width(offsets[:decided.size][sampled], ~old[sampled]))

    span = (edges[first - 2], edges[-1])
    stages = {}
    for stage, data, enable, enable_b, (depth, half) in STAGES:
        keep = bit_keep(edges, right, depth, half)
        times = latch_for(latch, stage)
        stages[stage] = stage_slack(time, signals[data], signals[f"v({enable})"], signals[f"v({enable_b})"],
                                    vdd, times, span, keep)
    result["stages"] = stages

    clean = ~plan["tested"][:decided.size] & (np.arange(decided.size) >= 4) & np.isfinite(delay)
    chosen = right & np.isfinite(delay) & (np.arange(decided.size) >= 4)
    if not clean.any() or not chosen.any():
        raise DemuxError("no sampler output moved")
    result["clk_to_q_settled"] = float(np.median(delay[clean]))
    result["clk_to_q_worst"] = float(delay[chosen].max())

    highs = []
    for name in ("v(sclk)", "v(sclk_b)"):
        up = measure.crossings(time, signals[name], vdd / 2, "rise", allow_none=True)
        down = measure.crossings(time, signals[name], vdd / 2, "fall", allow_none=True)
        up = up[(up > span[0]) & (up < span[1] - PERIOD_PS)]
        highs.append(float(np.median([down[down > rise][0] - rise for rise in up])))
    result["high_time"] = min(highs)
    result["odd_spacing"] = float(np.median(edges[first + 1:last:2] - edges[first:last - 1:2]))
    begin, end = edges[first], edges[last]
    bits_sent = (end - begin) / UI_PS
    for part, current in SUPPLIES.items():
        result[f"energy_{part}"] = energy_fj(time, signals[current], vdd, begin, end) / bits_sent
    return result


def latch_for(latch, stage):
    """Setup and hold times that a stage is held to."""
    if stage in CAPTURE_STAGES:
        return latch["capture"]
    if stage in HANDOVER_STAGES:
        return {direction: (max(latch["capture"][direction][0], latch["shift"][direction][0]),
                            max(latch["capture"][direction][1], latch["shift"][direction][1]))
                for direction in (0, 1)}
    return latch["shift"]


def worst(stages, names, index):
    return min(stages[name][index] for name in names)


# MAIN

def run_all(settings, folder):
    """The probe and the latch deck, then both sweep runs, at most PARALLEL ngspice processes at once."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        latch = pool.submit(run_deck, folder / "latch", "latch", latch_deck(settings, "latch.txt"), LATCH_WAVES)
        probe = pool.submit(run_deck, folder / "probe", "probe", probe_deck(settings, "probe.txt"), PROBE_WAVES)
        time, signals, probe_cpu = probe.result()
        cpu = {"probe": probe_cpu}
        spans = decision_spans(time, signals, settings["vdd"], probe_plan())
        plan = sweep_plan(sweep_offsets(spans))
        runs = {run: pool.submit(run_deck, folder / run, run, main_deck(settings, run, plan, f"{run}.txt"), WAVES)
                for run in RUNS}
        done = {"latch": latch.result(), **{run: job.result() for run, job in runs.items()}}
    cpu.update({name: value[2] for name, value in done.items()})
    return plan, spans, done, cpu


def report(latch, runs):
    """Printed lines: per-stage slack, then the figures."""
    lines = []
    for run, result in runs.items():
        for (half, direction), (low, high) in sorted(result["windows"].items()):
            lines.append(f"{run:8s} {('even', 'odd')[half]} sampler, {('falling', 'rising')[direction]} data: "
                         f"last new at {high:6.2f} ps, first old at {low:6.2f} ps")
        for stage, (setup, hold) in result["stages"].items():
            lines.append(f"{run:8s} stage {stage}  setup slack {setup:7.2f} ps  hold slack {hold:7.2f} ps")
    figures = {}
    for kind, times in latch.items():
        figures[f"{kind}_latch_setup_ps"] = max(value[0] for value in times.values())
        figures[f"{kind}_latch_hold_ps"] = max(value[1] for value in times.values())
    every = [name for name, *_ in STAGES]
    for run, result in runs.items():
        stages = result["stages"]
        figures.update({
            f"{run}_high_time_ps": result["high_time"],
            f"{run}_odd_spacing_ps": result["odd_spacing"],
            f"{run}_setup_slack_ps": worst(stages, every, 0),
            f"{run}_hold_slack_ps": worst(stages, every, 1),
            f"{run}_capture_setup_slack_ps": worst(stages, BYTE_STAGES, 0),
            f"{run}_capture_hold_slack_ps": worst(stages, BYTE_STAGES, 1),
            f"{run}_window_ps": max(result["window_even"], result["window_odd"]),
            f"{run}_sampler_window_ps": max(result["sampler_window_even"], result["sampler_window_odd"]),
            f"{run}_clk_to_q_settled_ps": result["clk_to_q_settled"],
            f"{run}_clk_to_q_worst_ps": result["clk_to_q_worst"],
            f"{run}_demux_errors": result["demux_errors"],
        })
    names = list(runs)
    for figure in ("setup_slack_ps", "hold_slack_ps", "capture_setup_slack_ps", "capture_hold_slack_ps"):
        figures[figure] = min(figures[f"{run}_{figure}"] for run in names)
    for figure in ("window_ps", "sampler_window_ps", "clk_to_q_worst_ps"):
        figures[figure] = max(figures[f"{run}_{figure}"] for run in names)
    figures["clk_to_q_settled_ps"] = runs[names[0]]["clk_to_q_settled"]
    figures["demux_errors"] = sum(figures[f"{run}_demux_errors"] for run in names)
    first = runs[names[0]]
    for part in SUPPLIES:
        figures[f"energy_{part}_fj"] = first[f"energy_{part}"]
    lines += [f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    return lines, figures


def main():
    try:
        settings = clock.corner_settings(os.environ)
        folder = settings["folder"] / "demux"
        plan, spans, done, cpu = run_all(settings, folder)
        time, signals, _ = done["latch"]
        latch = latch_table(time, signals, settings["vdd"])
        runs = {}
        for run, conditions in RUNS.items():
            time, signals, _ = done[run]
            runs[run] = analyse_run(time, signals, plan, conditions, settings["vdd"], latch)
        lines, _ = report(latch, runs)
    except (DemuxError, clock.ClockError, measure.MeasureError) as error:
        print(f"demux: {error}", file=sys.stderr)
        return 1
    print(f"ngspice CPU time {sum(cpu.values()):.0f} s (" + ", ".join(f"{name} {value:.0f} s" for name, value in cpu.items())
          + ")")
    for direction, name in ((1, "rising"), (0, "falling")):
        print(f"probe: {name} data decided from {spans[direction][0]:.0f} to {spans[direction][1]:.0f} ps "
              f"after the clock at the sources")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
