#!/usr/bin/env python3
"""Link model parameters from short transistor runs at one corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model  # noqa: E402
from model.params import CODES_DCC, CODES_DSK, CODES_OS, GRID, UI_PS  # noqa: E402

PERIOD_PS = 2 * UI_PS
EDGE_PS = 15.0
DONE = "characterise run done"
TRACE = ROOT / "channel" / "trace.sp"
PARALLEL = 2
GENERATOR = "benches/characterise.py --write-cases"
LEAF_BLOCKS = ["clk_in", "clk_div2", "ser_tree", "hr_mux", "pulse_drv", "pad", "rx_latch", "offset_dac",
               "sampler", "demux", "clk_rx", "dly_line", "pi4"]
MODEL_CARDS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# STEP RUN TIMES (ps)
VICTIM_RISE = 500.0
VICTIM_FALL = 5500.0
AGGRESSOR_RISE = 11500.0
AGGRESSOR_FALL = 16500.0
LINE_STOP = 17500.0
TABLE_UI = 12
TAU_FIT = (300.0, 1500.0)   # crosstalk tail, a check only
TAIL_START = 300.0          # victim's own tails, after its edge
TAIL_END = 20.0             # before the next edge
TAIL_SPAN = 1.5             # time constants that a tail must cover
TAU_AGREEMENT = 0.15        # largest difference of the two states' time constants, over their mean
LINE_WAVES = ["v(drv_in)", "v(agg_in)", "v(rxpad)", "v(out)", "v(aout)"]

# THRESHOLD RUNS
COARSE_CODES = (0, 8, 16, 24, 31, 32, 40, 48, 56, 63)
# Every coarse code is first found on a fast scan from rail to rail, less a guard, because
# the DAC's reach and bow move with the corner (code 63 near -208 mV and code 40 near -36 mV
# at ss_hot). Each code then ramps slowly over INNER_SPAN_MV around its scan centre, which
# the slow ramp finds within 2 mV at ss_hot although the scan's own thresholds lag by 60 mV.
SCAN_RATE = 0.5        # mV/ps
SCAN_GUARD_MV = 25.0   # from each rail
SCAN_EDGE_MV = 10.0    # a flip this near the scan's end may come in its dwell, not on the ramp
INNER_SPAN_MV = 60.0   # the slow ramp's lag and half the hysteresis (35 mV at code 63 at ss_hot)
COARSE_RATE = 0.12     # mV/ps
# With a 10 ps step limit the latch's fastest flips (ff_cold) collapsed the timestep with either
# integration method. At 5 ps with Gear the thresholds are within 0.05 mV of a 1 ps run.
RAMP_OPTIONS = (".option method=gear",)
FINE_SPAN_MV = 20.0
FINE_RATE = 0.01       # mV/ps
OVERDRIVES_MV = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0)
DECISION_PS = 400.0      # at each overdrive, before the input returns to its rest level
RECOVERY_PS = 300.0      # at the rest level before the next step
# Step limits that move no result by more than 0.13 ps or 0.1 mV against half the step (tt)
RAMP_STEP = "5p"
DELAY_STEP = "2p"
SAMPLER_STEP = "1p"

# CLOCK RUNS
CLOCK_STEP = "5p"
WARM_PERIODS = 6    # the line settles to 0.01 ps in five periods at ss_hot
HOLD_PERIODS = 4         # a code step moves some codes for three periods at ss_hot
TRIM_HOLD_PERIODS = 3    # a trim step settles within two sampling edges
CODE_DELAY_PS = 30.0
FIRST_DELAY_BOUND_PS = 250.0
STAGE_PS = (40.0, 40.0 + PERIOD_PS)   # the receiver alone, or the line at code 0 alone (73 to 127 ps)
CODE_JUMP_PS = 20.0      # largest delay change on a code step that is taken as the same edge
READ_AFTER_PS = 250.0    # earliest read after a code step: some codes move for two periods at ss_hot
FRONT_PERIODS = 1
FRONT_END_PERIODS = 64   # the pads settle through clk_rx's input bias with a time constant of about 1 ns
FRONT_WARM_PERIODS = 4   # the line and interpolator from a quiet start, with the front end settled
DCC_REFERENCE = 8
DCC_CODE = 30
# Every tap is measured at phase 0, and every phase on one even and one odd tap (codes 28
# to 36); the other codes follow from the tap delays and those interpolator fractions.
PHASE_TAPS = (7, 8)
SAMPLER_OFFSETS_PS = np.arange(-15.0, 15.01, 0.5)
PUSH_OUT = 0.5         # window edge: clock-to-q 50% over its settled value

# TRANSMIT PATTERNS
# Each byte holds one isolated bit in each half (bits 0 and 5) with at least two equal bits either side.
PATTERNS = (0x21, 0xDE)
PATTERN_BYTES = 4
PATTERN_SKIP = 3      # bytes from a pattern change through the serialiser

# NOISE
# Below 10 MHz the noise wanders slower than a training run and the trim takes it as
# offset; above the bit rate's Nyquist frequency the model's per-bit draw cannot hold it.
NOISE_BAND_HZ = (1e7, 8e9)
FINS_PER_INPUT = 8     # rx_latch input and reference devices


class CharacteriseError(RuntimeError):
    pass


CPU_SECONDS = {}  # ngspice CPU time of each run, for the report


@dataclass(frozen=True)
class Corner:
    name: str
    header: str
    netlist: str
    vdd: float
    wire_scale: float


def corner_from_env(env):
    """The corner that signoff (or --write-cases) describes in SIGNOFF_* variables."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                               "SIGNOFF_WIRE_SCALE") if not env.get(key)]
    if missing:
        raise CharacteriseError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
        wire_scale = float(env["SIGNOFF_WIRE_SCALE"])
    except ValueError as error:
        raise CharacteriseError(f"garbled corner variable: {error}") from None
    header = pathlib.Path(env["SIGNOFF_HEADER"])
    try:
        text = header.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the header: {error}") from None
    found = re.search(r"^\.param\s+wire_scale\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not found or not math.isclose(float(found.group(1)), wire_scale):
        raise CharacteriseError(f"{header} does not set wire_scale to SIGNOFF_WIRE_SCALE = {wire_scale:g}")
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
    return Corner(env["SIGNOFF_CORNER"], str(header.resolve()), str(netlist), vdd, wire_scale)


# NGSPICE

def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def deck(title, corner, body, analysis, saves, wave, trace=False, options=()):
    """A run deck: corner header, cells, the bench and a control block that writes the waves."""
    lines = [f"* model characterisation: {title}",
             f".include \"{corner.header}\"",
             f".include \"{corner.netlist}\""]
    if trace:
        lines.append(f".include \"{TRACE}\"")
    lines += ["", *body, "", *options, analysis, ".control", "run"]
    if saves:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {' '.join(saves)}"]
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "aborted" in line.lower()
              or "timestep too small" in line.lower() or "doanalyses" in line.lower()]
    if process.returncode != 0 or failed or DONE not in output:
        tail = "\n".join(output.splitlines()[-12:])
        raise CharacteriseError(f"ngspice did not finish {folder / name}.sp:\n{tail}")
    return output


def read_waves(folder, wave, names):
    try:
        time, signals = measure.read_wrdata(folder / wave, names)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None
    return time * 1e12, signals


def crossings(time, values, level, direction, after=-np.inf, before=np.inf):
    found = measure.crossings(time, values, level, direction, allow_none=True)
    return found[(found > after) & (found < before)]


def first_crossing(time, values, level, direction, after=-np.inf, before=np.inf, what="signal"):
    found = crossings(time, values, level, direction, after, before)
    if found.size == 0:
        raise CharacteriseError(f"{what} never crosses {level:.4g} ({direction}) between {after:.0f} and "
                                f"{before:.0f} ps")
    return float(found[0])


def pwl(points, unit="p"):
    return "pwl(" + " ".join(f"{time:.3f}{unit} {value}" for time, value in points) + ")"


def level_source(name, node, points, impedance="100"):
    """Bench source with real edges behind a source resistance, and its net's wire load."""
    return [f"V{name} {name}_src 0 {pwl(points)}", f"R{name} {name}_src {node} {impedance}",
            f"Cw_{name} {node} 0 {{0.15f*cp_scale*wire_scale}}"]


def steps(times_levels, start_level, edge=EDGE_PS):
    """PWL points for a signal that moves to each level at each time with a linear edge."""
    points = [(0.0, start_level)]
    level = start_level
    for when, new in times_levels:
        points += [(when, level), (when + edge, new)]
        level = new
    return points


def code_sources(prefix, width, schedule):
    """Code bits from (time, code) pairs, each bit a source behind 1 kohm."""
    lines = []
    for bit in range(width):
        start = (schedule[0][1] >> bit) & 1
        changes = [(when, (code >> bit) & 1) for when, code in schedule[1:]]
        points = steps([(when, "{vdd}" if value else "0") for when, value in changes],
                       "{vdd}" if start else "0", edge=20.0)
        lines += level_source(f"{prefix}{bit}", f"{prefix}{bit}", points, "1k")
    return lines


def gray(code):
    return code ^ (code >> 1)


# STEP RESPONSES AT THE LATCH INPUT

def line_deck(corner):
    victim = steps([(VICTIM_RISE, "{vdd}"), (VICTIM_FALL, "0")], "0")
    attacker = steps([(AGGRESSOR_RISE, "{vdd}"), (AGGRESSOR_FALL, "0")], "0")
    body = [
        "Vdd vdd 0 {vdd}",
        "Vsupply_agg vdd_agg 0 {vdd}",
        *level_source("drv", "drv_in", victim),
        *level_source("agg", "agg_in", attacker),
        *code_sources("c", 6, [(0.0, 32)]),
        "Vcal cal 0 0",
        "Xdrv drv_in txpad vdd 0 pulse_drv",
        "Xtxpad txpad 0 pad",
        "Xrxpad rxpad 0 pad",
        "Xlatch rxpad cal osp osn out out_b vdd 0 rx_latch",
        "Xdac c0 c1 c2 c3 c4 c5 osp osn vdd 0 offset_dac",
        "Xeven out 0 qe qe_b vdd 0 sampler",
        "Xodd out 0 qo qo_b vdd 0 sampler",
        "Xadrv agg_in aggtx vdd_agg 0 pulse_drv",
        "Xatxpad aggtx 0 pad",
        "Xarxpad aggrx 0 pad",
        "Xalatch aggrx cal aosp aosn aout aout_b vdd_agg 0 rx_latch",
        "Xch txpad rxpad aggtx aggrx 0 trace_pair",
        *hold_low("xlatch"),
        *hold_low("xalatch"),
    ]
    return deck("steps at the latch input", corner, body, f".tran 1p {LINE_STOP:.0f}p 0 4p",
                LINE_WAVES, "line.txt", trace=True)


def reference_deck(corner):
    body = [
        "Vdd vdd 0 {vdd}",
        *code_sources("c", 6, [(0.0, 32)]),
        "Vcal cal 0 {vdd}",
        "Xrxpad rxpad 0 pad",
        "Xlatch rxpad cal osp osn out out_b vdd 0 rx_latch",
        "Xdac c0 c1 c2 c3 c4 c5 osp osn vdd 0 offset_dac",
        ".nodeset v(out)=0 v(out_b)={vdd}",
    ]
    text = deck("latch reference", corner, body, ".op", [], "")
    return text.replace(f"run\necho {DONE}", f"run\nprint v(rxpad)\nprint v(out)\necho {DONE}")


def parse_reference(log, vdd):
    found = re.search(r"^v\(rxpad\)\s*=\s*([-0-9.eE+]+)", log, re.MULTILINE)
    if not found:
        raise CharacteriseError("the reference run printed no v(rxpad)")
    check_printed_low(log, vdd, "the reference run")
    return float(found.group(1))


# LATCH START STATE
# A .nodeset is only a hint and the latch has two DC solutions, so the transient decks
# hold the inner nodes hc and hd with .ic through the operating point, and every run
# checks the state that it started from. The output itself is left free: the state bias
# loads it to about 30 mV, and holding it at 0 V moved the line's bias, which then took
# a nanosecond to recover (rest_low 3.8 mV high at tt).

def hold_low(instance):
    return [f".ic v({instance}.hc)=0 v({instance}.hd)={{vdd}}"]


def check_start_low(time, signals, vdd, names, what):
    for name in names:
        level = float(signals[name][0])
        if not level < vdd / 4:
            raise CharacteriseError(f"{what} starts with {name} at {level:.3f} V, not low")


def check_printed_low(log, vdd, what):
    found = re.search(r"^v\(out\)\s*=\s*([-0-9.eE+]+)", log, re.MULTILINE)
    if not found:
        raise CharacteriseError(f"{what} printed no latch state")
    level = float(found.group(1))
    if not level < vdd / 4:
        raise CharacteriseError(f"{what} found the latch high (out at {level:.3f} V)")


def fit_tail(time, values, start, stop, what):
    """Level, amplitude and time constant of level + amplitude * exp(-(t - start) / tau) over start..stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 50 or time[0] > start or time[-1] < stop:
        raise CharacteriseError(f"the line run does not cover the {what} tail from {start:.0f} to {stop:.0f} ps")
    age = time[keep] - start
    level_values = values[keep]
    if not np.all(np.isfinite(level_values)):
        raise CharacteriseError(f"the {what} tail holds values that are not finite")

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(age), np.exp(-age / math.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, level_values, rcond=None)
        residual = level_values - basis @ coefficients
        return float(residual @ residual), coefficients

    # Coarse grid over log tau, then a golden-section search around its best point
    grid = np.linspace(math.log(10.0), math.log(1e6), 161)
    costs = [solve(point)[0] for point in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise CharacteriseError(f"the {what} tail has no time constant between 10 ps and 1 us")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2.0
    cost, (level, amplitude) = solve(log_tau)
    tau = math.exp(log_tau)
    rms = math.sqrt(cost / age.size)
    decay = abs(amplitude) * (1.0 - math.exp(-age[-1] / tau))
    if not decay > 0.1 or rms > 0.02 * decay:
        raise CharacteriseError(f"the {what} tail is no clean decay (moves {decay:.3f} mV, fit rms {rms:.3f} mV)")
    if stop - start < TAIL_SPAN * tau:
        raise CharacteriseError(f"the {what} tail covers {(stop - start) / tau:.2f} time constants of {tau:.0f} ps, "
                                f"fewer than {TAIL_SPAN}, so the hold must be lengthened")
    return float(level), float(amplitude), tau, rms


def line_tables(time, signals, vdd, reference):
    """Victim and aggressor step tables on the model's grid, the rest levels and the bias time constant."""
    line = (signals["v(rxpad)"] - reference) * 1e3
    out = signals["v(out)"]
    half = vdd / 2
    victim_rise = first_crossing(time, signals["v(drv_in)"], half, "rise", what="victim driver input")
    victim_fall = first_crossing(time, signals["v(drv_in)"], half, "fall", victim_rise, what="victim driver input")
    attack_rise = first_crossing(time, signals["v(agg_in)"], half, "rise", what="aggressor driver input")
    attack_fall = first_crossing(time, signals["v(agg_in)"], half, "fall", attack_rise, what="aggressor driver input")
    out_rise = first_crossing(time, out, half, "rise", victim_rise, victim_fall, what="latch output")
    out_fall = first_crossing(time, out, half, "fall", victim_fall, attack_rise, what="latch output")
    flips = crossings(time, out, half, "both", attack_rise - 100.0)
    if flips.size:
        raise CharacteriseError(f"the aggressor alone flips the victim latch at {flips[0]:.0f} ps")

    def at(when):
        return float(np.interp(when, time, line))

    # REST LEVELS AND BIAS TIME CONSTANT
    # Both come from the victim's own tails, each fitted as its rest level plus one
    # exponential, because the line is still a few mV from its level when the next edge comes.
    rest_high, _, tau_high, _ = fit_tail(time, line, victim_rise + TAIL_START, victim_fall - TAIL_END, "high")
    low_start = victim_fall + TAIL_START
    low_level, low_amplitude, tau_low, _ = fit_tail(time, line, low_start, attack_rise - TAIL_END, "low")
    rest_low = -low_level
    if not (rest_low > 0 and rest_high > 0):
        raise CharacteriseError(f"the state bias does not hold the line beyond the reference "
                                f"(-{rest_low:.1f} / +{rest_high:.1f} mV)")
    tau = (tau_high + tau_low) / 2
    if abs(tau_high - tau_low) > TAU_AGREEMENT * tau:
        raise CharacteriseError(f"the bias time constants of the two states differ ({tau_high:.0f} and "
                                f"{tau_low:.0f} ps), and the model has one")

    ages = np.arange(TABLE_UI * GRID) * (UI_PS / GRID)

    def victim_tail(age):
        # The victim's own settling carries on under the aggressor's rise.
        return low_level + low_amplitude * np.exp(-(attack_rise + age - low_start) / tau_low)

    def baseline(edge, age):
        # Under the aggressor's fall the rise's tail settles as well, so the level before
        # the edge is carried on at its slope over the last nanosecond.
        slope = (at(edge - 20.0) - at(edge - 1020.0)) / 1000.0
        return at(edge - 20.0) + slope * (age + 20.0)

    xtalk_rise = np.interp(attack_rise + ages, time, line) - victim_tail(ages)
    xtalk_fall = np.interp(attack_fall + ages, time, line) - baseline(attack_fall, ages)

    # The crosstalk tail, with the victim held, must decay. Its time constant is only reported.
    tail_age = np.linspace(*TAU_FIT, 60)
    tail = np.interp(attack_rise + tail_age, time, line) - victim_tail(tail_age)
    if np.any(np.sign(tail) != np.sign(tail[0])) or np.min(np.abs(tail)) < 1e-3:
        raise CharacteriseError("the crosstalk tail does not decay cleanly")
    slope = np.polyfit(tail_age, np.log(np.abs(tail)), 1)[0]
    if not slope < 0:
        raise CharacteriseError("the crosstalk tail grows")

    def bias(when, edge, flip, old, new):
        # As the model carries it: from the line's own level 50 ps before the edge, still
        # settling toward the old state's level, until the output flips toward the new one.
        start = edge - 50.0
        at_flip = old + (at(start) - old) * math.exp(-(flip - start) / tau)
        settling = old + (at(start) - old) * np.exp(-(when - start) / tau)
        return np.where(when < flip, settling, new + (at_flip - new) * np.exp(-np.maximum(when - flip, 0) / tau))

    rise = np.interp(victim_rise + ages, time, line) - bias(victim_rise + ages, victim_rise, out_rise, -rest_low,
                                                            rest_high)
    fall = np.interp(victim_fall + ages, time, line) - bias(victim_fall + ages, victim_fall, out_fall, rest_high,
                                                            -rest_low)
    return {
        "step_rise_mv": rise.tolist(), "step_fall_mv": fall.tolist(),
        "xtalk_rise_mv": xtalk_rise.tolist(), "xtalk_fall_mv": xtalk_fall.tolist(),
        "tau_ps": tau, "rest_high_mv": rest_high, "rest_low_mv": rest_low,
        "data_delay_ps": out_rise - victim_rise, "tau_high_ps": tau_high, "tau_low_ps": tau_low,
        "xtalk_tau_ps": -1.0 / slope,
    }


# LATCH THRESHOLDS AND DELAY

def latch_bench(input_points, codes, cal="{vdd}"):
    return [
        "Vdd vdd 0 {vdd}",
        f"Vin in_src 0 {pwl(input_points)}",
        "Rin in_src rxpad 50",
        *code_sources("c", 6, codes),
        f"Vcal cal 0 {cal}",
        "Xrxpad rxpad 0 pad",
        "Xlatch rxpad cal osp osn out out_b vdd 0 rx_latch",
        "Xdac c0 c1 c2 c3 c4 c5 osp osn vdd 0 offset_dac",
        "Xeven out 0 qe qe_b vdd 0 sampler",
        "Xodd out 0 qo qo_b vdd 0 sampler",
        *hold_low("xlatch"),
    ]


def ramp_schedule(centres, span, rate, settle=300.0):
    """A down-up-down triangle around each centre (V), one code segment each."""
    points, segments = [(0.0, centres[0] - span)], []
    now = settle
    for centre in centres:
        low, high = centre - span, centre + span
        points.append((now, low))
        start = now
        now += 2 * span * 1e3 / rate
        points.append((now, high))
        middle = now
        now += 2 * span * 1e3 / rate
        points.append((now, low))
        segments.append((start, middle, now))
        now += settle
    points.append((now, centres[-1] - span))
    return points, segments, now


def threshold_deck(corner, name, codes, centres, span, rate):
    points, segments, stop = ramp_schedule(centres, span, rate)
    schedule = [(0.0, codes[0])] + [(segment[0] - 250.0, code) for segment, code in zip(segments[1:], codes[1:])]
    body = latch_bench(points, schedule)
    return deck(name, corner, body, f".tran {RAMP_STEP} {stop:.0f}p", ["v(rxpad)", "v(out)"], f"{name}.txt",
                options=RAMP_OPTIONS), segments


def scan_span(reference, vdd):
    """Half the scan's swing (V): the input from one rail's guard to the other's around the reference."""
    span = min(reference, vdd - reference) - SCAN_GUARD_MV * 1e-3
    if not span > INNER_SPAN_MV * 1e-3:
        raise CharacteriseError(f"the reference {reference:.4f} V leaves no room for a scan within {vdd} V")
    return span


def scan_centres(found, codes, reference, span):
    """The switching centre (V) of each code on the scan, whose flips must both come on its ramps."""
    centres = []
    for code in codes:
        if code not in found:
            raise CharacteriseError(f"the scan read no thresholds for code {code}")
        for level in found[code]:
            if not abs(level - reference) < span - SCAN_EDGE_MV * 1e-3:
                raise CharacteriseError(f"code {code} flips at {(level - reference) * 1e3:+.1f} mV, at the end of "
                                        f"the scan (+/-{span * 1e3:.0f} mV)")
        centres.append(sum(found[code]) / 2)
    return centres


def thresholds(time, signals, vdd, segments):
    """Input levels (V) at which the latch output rises and falls in each ramp segment."""
    out = signals["v(out)"]
    found = []
    for start, middle, stop in segments:
        up = first_crossing(time, out, vdd / 2, "rise", start, middle + 150.0, what="latch output on the up ramp")
        down = first_crossing(time, out, vdd / 2, "fall", middle, stop + 150.0, what="latch output on the down ramp")
        found.append((float(np.interp(up, time, signals["v(rxpad)"])), float(np.interp(down, time, signals["v(rxpad)"]))))
    return found


def delay_deck(corner, reference, centre, hysteresis, rest_low, rest_high):
    """Steps from the rest level to each overdrive past the far threshold, rising and falling."""
    high_edge = centre + hysteresis / 2
    low_edge = centre - hysteresis / 2
    moves, marks, now = [], [], 300.0
    for overdrive in OVERDRIVES_MV:
        moves.append((now, high_edge + overdrive * 1e-3))
        marks.append(("rise", overdrive, now))
        now += DECISION_PS
        moves.append((now, reference + rest_high))
        now += RECOVERY_PS
        moves.append((now, low_edge - overdrive * 1e-3))
        marks.append(("fall", overdrive, now))
        now += DECISION_PS
        moves.append((now, reference - rest_low))
        now += RECOVERY_PS
    points = steps(moves, reference - rest_low, edge=20.0)
    body = latch_bench(points, [(0.0, 32)])
    text = deck("latch delay against overdrive", corner, body, f".tran {DELAY_STEP} {now:.0f}p",
                ["v(rxpad)", "v(out)"], "delay.txt")
    return text, marks, (low_edge, high_edge)


def latch_delays(time, signals, vdd, marks, edges):
    low_edge, high_edge = edges
    table = {"rise": {}, "fall": {}}
    for direction, overdrive, when in marks:
        level = high_edge if direction == "rise" else low_edge
        crossed = crossings(time, signals["v(rxpad)"], level, direction, when - 5.0, when + 60.0)
        flipped = crossings(time, signals["v(out)"], vdd / 2, direction, when, when + DECISION_PS - 50.0)
        if crossed.size and flipped.size:
            table[direction][overdrive] = float(flipped[0] - crossed[0])
    shared = sorted(set(table["rise"]) & set(table["fall"]))
    if len(shared) < 4:
        raise CharacteriseError(f"the latch resolved only {len(shared)} of the overdrive steps both ways")
    rise = [table["rise"][od] for od in shared]
    fall = [table["fall"][od] for od in shared]
    return shared, rise, fall


def dac_table(coarse, fine, codes, reference):
    """Equivalent input per code (mV), and the latch's own offset (mV), from thresholds in V."""
    centres = {code: (up + down) / 2 - reference for code, (up, down) in zip(codes, coarse)}
    for code, (up, down) in fine.items():
        centres[code] = (up + down) / 2 - reference
    known = sorted(centres)
    offset = (centres[31] + centres[32]) / 2
    table = np.interp(np.arange(CODES_OS), known, [offset - centres[code] for code in known])
    if not table[-1] - table[0] > 0:
        raise CharacteriseError("the offset DAC's equivalent input does not rise with the code")
    return table * 1e3, offset * 1e3


# SAMPLER

def sampler_deck(corner):
    warm = 4
    count = SAMPLER_OFFSETS_PS.size
    first = 300.0
    clock = [(0.0, "0")]
    data = [(0.0, "0")]
    level = 0
    for cycle in range(warm + count):
        rise = first + cycle * PERIOD_PS
        clock += [(rise, "0"), (rise + EDGE_PS, "{vdd}"), (rise + UI_PS, "{vdd}"), (rise + UI_PS + EDGE_PS, "0")]
        offset = SAMPLER_OFFSETS_PS[cycle - warm] if cycle >= warm else -40.0
        change = rise + offset
        new = 1 - level
        data += [(change - EDGE_PS / 2, "{vdd}" if level else "0"), (change + EDGE_PS / 2, "{vdd}" if new else "0")]
        level = new
    stop = first + (warm + count + 1) * PERIOD_PS
    body = [
        "Vdd vdd 0 {vdd}",
        f"Vck ck_src 0 {pwl(clock)}",
        "Rck ck_src ck 100",
        f"Vd d_src 0 {pwl(data)}",
        "Rd d_src d 100",
        "Cw_ck ck 0 {0.15f*cp_scale*wire_scale}",
        "Cw_d d 0 {0.15f*cp_scale*wire_scale}",
        "Xdut d ck q q_b vdd 0 sampler",
        "Xload q ck ql ql_b vdd 0 sampler",
    ]
    text = deck("sampler aperture", corner, body, f".tran {SAMPLER_STEP} {stop:.0f}p", ["v(ck)", "v(d)", "v(q)"], "sampler.txt")
    return text, warm


def sampler_window(time, signals, vdd, warm):
    """Effective sampling instant after the clock edge and the span of offsets with a slow decision."""
    half = vdd / 2
    clocks = crossings(time, signals["v(ck)"], half, "rise")
    datas = crossings(time, signals["v(d)"], half, "both")
    offsets, caught, delays = [], [], []
    level_before = None
    for clock in clocks[warm:warm + SAMPLER_OFFSETS_PS.size]:
        change = datas[np.argmin(np.abs(datas - clock))]
        after = float(np.interp(clock + PERIOD_PS - 5.0, time, signals["v(q)"])) > half
        new = float(np.interp(change + 20.0, time, signals["v(d)"])) > half
        flips = crossings(time, signals["v(q)"], half, "both", clock, clock + PERIOD_PS - 5.0)
        offsets.append(change - clock)
        caught.append(after == new)
        delays.append(float(flips[0] - clock) if flips.size else np.nan)
        level_before = after
    del level_before
    offsets, caught, delays = np.array(offsets), np.array(caught), np.array(delays)
    order = np.argsort(offsets)
    offsets, caught, delays = offsets[order], caught[order], delays[order]
    if not caught[0] or caught[-1]:
        raise CharacteriseError("the sampler offsets do not straddle its aperture")
    boundary = int(np.argmin(caught))
    aperture = (offsets[boundary - 1] + offsets[boundary]) / 2
    settled = np.nanmedian(np.concatenate([delays[:3], delays[-3:]]))
    slow = offsets[~np.isfinite(delays) | (delays > settled * (1 + PUSH_OUT))]
    window = float(slow.max() - slow.min() + 0.5) if slow.size else 0.5
    return -aperture, window


# CLOCK PATH AND DESKEW

def clock_sources(stop, prefix, nodes, impedance, first=200.0, running=False):
    """Differential clock from two sources with real edges, rising on the true side at first (ps).

    A running clock has been toggling before t = 0, so it starts at the level that its
    previous period leaves; otherwise the true side starts low.
    """
    periods = int(stop // PERIOD_PS) + 1
    earlier = int(math.ceil((first + UI_PS + EDGE_PS) / PERIOD_PS)) if running else 0
    shape = [(0.0, 0.0), (EDGE_PS, 1.0), (UI_PS, 1.0), (UI_PS + EDGE_PS, 0.0)]
    points = [(first + period * PERIOD_PS + offset, level)
              for period in range(-earlier, periods) for offset, level in shape]
    start = float(np.interp(0.0, [when for when, _ in points], [level for _, level in points])) if running else 0.0
    points = [(0.0, start)] + [(when, level) for when, level in points if when > 0.0]

    def side(inverted):
        def text(level):
            level = 1.0 - level if inverted else level
            return "0" if level == 0.0 else "{vdd}" if level == 1.0 else f"{{{level:.6f}*vdd}}"
        return pwl([(when, text(level)) for when, level in points])

    return [f"V{prefix}p {prefix}p_src 0 {side(False)}", f"R{prefix}p {prefix}p_src {nodes[0]} {impedance}",
            f"V{prefix}n {prefix}n_src 0 {side(True)}", f"R{prefix}n {prefix}n_src {nodes[1]} {impedance}"]


def code_pins(schedule):
    pins = []
    for bit, name in enumerate(["ph0", "ph1", "tap0", "tap1", "tap2", "tap3"]):
        pins += bit_source(name, [(when, (gray(code) >> bit) & 1) for when, code, _ in schedule])
    for bit in range(4):
        pins += bit_source(f"dcc{bit}", [(when, (dcc >> bit) & 1) for when, _, dcc in schedule])
    return pins


# The demux's clock inputs are represented by one inverter pair of its input size.
SAMPLING_LOADS = [
    "Vzero zero 0 0",
    "Vrst rst_n 0 {vdd}",
    "Xpi early early_b late late_b odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 sclk sclk_b vdd 0 pi4",
    "Xeven zero sclk qe qe_b vdd 0 sampler",
    "Xodd zero sclk_b qo qo_b vdd 0 sampler",
    "Xdiv4 sclk sclk_b rst_n clk4 clk4_b vdd 0 clk_div2",
    "Nd8n ck8 sclk_b 0 0 nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07",
    "Nd8p ck8 sclk_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07",
    "Nd8bn ck8_b sclk 0 0 nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07",
    "Nd8bp ck8_b sclk vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07",
    "Cw_ck8 ck8 0 {0.15f*cp_scale*wire_scale}",
    "Cw_ck8_b ck8_b 0 {0.15f*cp_scale*wire_scale}",
    "Cw_clk4 clk4 0 {0.15f*cp_scale*wire_scale}",
    "Cw_clk4_b clk4_b 0 {0.15f*cp_scale*wire_scale}",
]


def receiver_deck(corner):
    """The clock receiver's input bias, which the lines settle to."""
    body = [
        "Vdd vdd 0 {vdd}",
        "Xrxp rxckp 0 pad",
        "Xrxn rxckn 0 pad",
        "Xrx rxckp rxckn rclk rclk_b vdd 0 clk_rx",
    ]
    text = deck("clock receiver bias", corner, body, ".op", [], "")
    return text.replace(f"run\necho {DONE}", f"run\nprint v(rxckp)\necho {DONE}")


def parse_receiver(log):
    found = re.search(r"^v\(rxckp\)\s*=\s*([-0-9.eE+]+)", log, re.MULTILINE)
    if not found:
        raise CharacteriseError("the receiver bias run printed no v(rxckp)")
    return float(found.group(1))


FRONT_END = [
    "Cw_ckp ckp 0 {0.15f*cp_scale*wire_scale}",
    "Cw_ckn ckn 0 {0.15f*cp_scale*wire_scale}",
    "Xdrvp ckp txckp vdd 0 pulse_drv",
    "Xdrvn ckn txckn vdd 0 pulse_drv",
    "Xtxp txckp 0 pad",
    "Xtxn txckn 0 pad",
    "Xrxp rxckp 0 pad",
    "Xrxn rxckn 0 pad",
    "Xclock txckp rxckp txckn rxckn 0 trace_pair",
    "Xrx rxckp rxckn rclk rclk_b vdd 0 clk_rx",
]
CHANNEL_PORTS = ("txckp", "rxckp", "txckn", "rxckn")


def front_end_nodes(netlist):
    """Every node of the drivers, pads, channel and receiver that the front end run hands on."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    nodes = ["ckp", "ckn", "rclk", "rclk_b", *CHANNEL_PORTS]
    nodes += [f"xclock.{node}" for node in channel_nodes()]
    for instance, cell in (("xdrvp", "pulse_drv"), ("xdrvn", "pulse_drv"), ("xtxp", "pad"), ("xtxn", "pad"),
                           ("xrxp", "pad"), ("xrxn", "pad"), ("xrx", "clk_rx")):
        nodes += [f"{instance}.{node}" for node in subckt_nodes(text, cell)]
    return nodes


def subckt_nodes(text, name):
    """Inner nodes of one subcircuit, from its device, resistor, capacitor and instance lines."""
    inside, found, ports, nodes = False, False, set(), set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            if inside:
                found = True
                ports = {word.lower() for word in words[2:] if "=" not in word}
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "mn":
            nodes.update(word.lower() for word in words[1:5])
        elif inside and first[0] in "rc":
            nodes.update(word.lower() for word in words[1:3])
        elif inside and first[0] == "x":
            pins = [word.lower() for word in words[1:] if "=" not in word]
            nodes.update(pins[:-1])
    if not found:
        raise CharacteriseError(f"the netlist holds no subcircuit {name}")
    return sorted(nodes - ports - {"0", "gnd"})


def front_end_deck(corner, stop, bias, nodes):
    """The forwarded clock's drivers, channel and receiver alone, run until the pads have settled."""
    body = [
        "* The whole path has no reliable operating point, so the run starts from zero with",
        "* the channel's nodes at the level that the toggling clock holds them at.",
        "Vdd vdd 0 {vdd}",
        *channel_start("xclock", CHANNEL_PORTS, bias),
        *clock_sources(stop, "ck", ("ckp", "ckn"), "100"),
        *FRONT_END,
    ]
    return deck("forwarded clock front end", corner, body, f".tran {CLOCK_STEP} {stop:.0f}p uic",
                [f"v({node})" for node in nodes], "front_end.txt", trace=True)


def front_deck(corner, stop, state, first):
    """Forwarded clock through its drivers, channel and receiver into the delay line at code 0.

    The front end starts from state, the node voltages at the end of its own run, and the
    clock carries on with its first rise at first (ps).
    """
    body = [
        "Vdd vdd 0 {vdd}",
        *[f".ic v({node})={value:.6f}" for node, value in state.items()],
        *clock_sources(stop, "ck", ("ckp", "ckn"), "100", first, running=True),
        *FRONT_END,
        *code_pins([(0.0, 0, DCC_REFERENCE)]),
        "Xdly rclk rclk_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd 0 dly_line",
        *SAMPLING_LOADS,
    ]
    return deck("forwarded clock path", corner, body, f".tran {CLOCK_STEP} {stop:.0f}p uic",
                ["v(ckp)", "v(rclk)", "v(rclk_b)", "v(sclk)", "v(sclk_b)"], "front.txt", trace=True)


def front_end_state(time, signals, stop):
    """Node voltages at the end of the front end run."""
    if abs(time[-1] - stop) > 0.01:
        raise CharacteriseError(f"the front end run ended at {time[-1]:.1f} ps, not {stop:.1f} ps")
    return {name[2:-1]: float(values[-1]) for name, values in signals.items()}


def deskew_deck(corner, name, schedule, stop):
    """The delay line and interpolator from a differential source, stepping the codes."""
    body = [
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        *clock_sources(stop, "ck", ("rclk", "rclk_b"), "{50*r_scale}"),
        "Cw_rclk rclk 0 {0.2f*40*cp_scale*wire_scale}",
        "Cw_rclk_b rclk_b 0 {0.2f*40*cp_scale*wire_scale}",
        *code_pins(schedule),
        "Xdly rclk rclk_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd 0 dly_line",
        *SAMPLING_LOADS,
    ]
    return deck(name, corner, body, f".tran {CLOCK_STEP} {stop:.0f}p uic",
                ["v(rclk)", "v(rclk_b)", "v(sclk)", "v(sclk_b)"], f"{name}.txt")


def channel_nodes():
    nodes, ports = set(), None
    for line in TRACE.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words[0][0].upper() in "RLC":
            nodes.update(words[1:3])
    if ports is None or not nodes:
        raise CharacteriseError("channel/trace.sp holds no trace_pair ladder")
    return sorted(nodes - ports)


def channel_start(instance, ports, bias):
    """Initial line level: the receiver's bias less the coupled half swing of the driver."""
    level = f"{{{bias:.5f} - 0.5*vdd*150*cc_scale/(150*cc_scale + 830*cp_scale)}}"
    names = [f"{instance}.{node}" for node in channel_nodes()] + list(ports)
    return [f".ic v({name})={level}" for name in names]


def bit_source(name, changes):
    start = "{vdd}" if changes[0][1] else "0"
    moves = [(when, "{vdd}" if value else "0") for when, value in changes[1:]]
    return level_source(name, name, steps(moves, start, edge=20.0), "1k")


def sweep_steps():
    """(deskew code, trim code, hold periods) of the clock sweep, in the order run.

    The taps are stepped at phase 0 and the codes between them only on PHASE_TAPS. The
    trim codes are stepped at DCC_CODE, up from the reference and then down from below it,
    so that no trim step is larger than the one across the reference.
    """
    phases = {4 * tap + phase for tap in PHASE_TAPS for phase in range(5)}
    steps = []
    for code in range(CODES_DSK):
        if code % 4 and code not in phases:
            continue
        steps.append((code, DCC_REFERENCE, HOLD_PERIODS))
        if code == DCC_CODE:
            trims = list(range(DCC_REFERENCE + 1, CODES_DCC)) + list(range(DCC_REFERENCE - 1, -1, -1))
            steps += [(code, trim, TRIM_HOLD_PERIODS) for trim in trims]
    return steps


def sweep_schedule(steps):
    """(time, deskew code, dcc code) changes and the hold windows, after a warm-up on the first step."""
    schedule = [(0.0, steps[0][0], steps[0][1])]
    now = 200.0 + WARM_PERIODS * PERIOD_PS
    windows = []
    for index, (code, dcc, periods) in enumerate(steps):
        # Codes change just after a rising source edge, as the logic's retimed codes do.
        change = now + CODE_DELAY_PS
        if index:
            schedule.append((change, code, dcc))
        windows.append((change, change + periods * PERIOD_PS))
        now += periods * PERIOD_PS
    return schedule, windows, now + PERIOD_PS


def sweep_tables(steps, even, odd):
    """Deskew tables of both halves, and the trim table, from the delays of each sweep step."""
    deskew = {code: (even_delay, odd_delay) for (code, dcc, _), even_delay, odd_delay in zip(steps, even, odd)
              if dcc == DCC_REFERENCE}
    trim = {dcc: odd_delay - even_delay for (code, dcc, _), even_delay, odd_delay in zip(steps, even, odd)
            if code == DCC_CODE}
    missing = sorted(set(range(CODES_DCC)) - set(trim))
    if missing:
        raise CharacteriseError(f"trim codes {missing} were not measured")
    skew = np.array([trim[dcc] for dcc in range(CODES_DCC)])
    return (interpolated_table({code: pair[0] for code, pair in deskew.items()}, "even"),
            interpolated_table({code: pair[1] for code, pair in deskew.items()}, "odd"),
            skew - skew[DCC_REFERENCE])


def interpolated_table(measured, what):
    """Delay of every deskew code from the measured ones: each code between two taps at phase
    0 takes the interpolator's fraction of that tap step, from the taps of the same parity
    whose phases were all measured."""
    taps = [4 * tap for tap in range(CODES_DSK // 4 + 1)]
    missing = [code for code in taps if code not in measured]
    if missing:
        raise CharacteriseError(f"the {what} half's taps at codes {missing} were not measured")
    fractions = {0: [], 1: []}
    for tap in range(len(taps) - 1):
        codes = range(4 * tap, 4 * tap + 5)
        if all(code in measured for code in codes):
            delays = np.array([measured[code] for code in codes])
            step = delays[-1] - delays[0]
            if not step > 0:
                raise CharacteriseError(f"the {what} half's tap {tap} does not add delay ({step:.2f} ps)")
            fractions[tap % 2].append((delays[1:4] - delays[0]) / step)
    table = np.empty(CODES_DSK)
    for parity, rows in fractions.items():
        if not rows:
            raise CharacteriseError(f"no {'odd' if parity else 'even'} tap of the {what} half has every phase "
                                    f"measured")
        share = np.mean(rows, axis=0)
        if not (0.0 < share[0] < share[1] < share[2] < 1.0):
            raise CharacteriseError(f"the {what} half's interpolator fractions {np.round(share, 3).tolist()} on "
                                    f"{'odd' if parity else 'even'} taps do not rise from 0 to 1")
        fractions[parity] = share
    for code in range(CODES_DSK):
        tap, phase = divmod(code, 4)
        if code in measured:
            table[code] = measured[code]
        else:
            table[code] = measured[4 * tap] + fractions[tap % 2][phase - 1] * (measured[4 * tap + 4] - measured[4 * tap])
    return table


def clock_delays(time, signals, vdd, windows):
    """Delay from the source's rising edge at rclk to sclk and sclk_b rising, per hold.

    The first hold cannot tell delays a period apart, which the tables, built from
    differences, do not need.
    """
    half = vdd / 2
    drive = crossings(time, signals["v(rclk)"], half, "rise")
    even_edges = crossings(time, signals["v(sclk)"], half, "rise")
    odd_edges = crossings(time, signals["v(sclk_b)"], half, "rise")
    if drive.size < 4 or even_edges.size < 4 or odd_edges.size < 4:
        raise CharacteriseError("the clock source or the sampling clocks did not run")
    even, odd = [], []
    for index, (start, stop) in enumerate(windows):
        if index == 0:
            delay = first_delay(drive, even_edges, start, stop)
            even.append(delay)
            odd.append(held_delay(drive, odd_edges, start, stop, delay + UI_PS, UI_PS / 2, "odd", start))
        else:
            even.append(held_delay(drive, even_edges, start, stop, even[-1], CODE_JUMP_PS, "even"))
            odd.append(held_delay(drive, odd_edges, start, stop, odd[-1], CODE_JUMP_PS, "odd"))
    return np.array(even), np.array(odd)


def front_delays(time, signals, vdd, start, stop):
    """Delay from the forwarded clock's rising edge at ckp to sclk and sclk_b rising.

    The receiver and the line at code 0 each take close to a period at the slow corners,
    so each stage's delay is placed in STAGE_PS and the whole delay then follows the
    source edge that launched the last sampling edge of the run.
    """
    half = vdd / 2
    drive = crossings(time, signals["v(ckp)"], half, "rise")
    rises = crossings(time, signals["v(rclk)"], half, "rise")
    even_edges = crossings(time, signals["v(sclk)"], half, "rise")
    odd_edges = crossings(time, signals["v(sclk_b)"], half, "rise")
    if drive.size < 4 or rises.size < 4 or even_edges.size < 4 or odd_edges.size < 4:
        raise CharacteriseError("the forwarded clock or the sampling clocks did not run")
    receiver = stage_delay(drive, rises, start, stop, "receiver")
    line = stage_delay(rises, even_edges, start, stop, "delay line")
    even = held_delay(drive, even_edges, start, stop, receiver + line, UI_PS / 2, "even", start)
    odd = held_delay(drive, odd_edges, start, stop, even + UI_PS, UI_PS / 2, "odd", start)
    return even, odd


def stage_delay(sources, edges, start, stop, what):
    """Delay from a source edge to the last edge inside start..stop, placed in STAGE_PS."""
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size == 0:
        raise CharacteriseError(f"the {what} gives no rising edge between {start:.0f} and {stop:.0f} ps")
    delays = inside[-1] - sources
    found = delays[(delays >= STAGE_PS[0]) & (delays < STAGE_PS[1])]
    if found.size != 1:
        raise CharacteriseError(f"the {what}'s delay is not one edge within {STAGE_PS[0]:.0f} to "
                                f"{STAGE_PS[1]:.0f} ps")
    return float(found[0])


def first_delay(drive, edges, start, stop):
    """The first hold's delay, from the last source edge that it can carry to the next sampling edge."""
    usable = drive[(drive > start) & (drive + FIRST_DELAY_BOUND_PS + CODE_JUMP_PS < stop)]
    for edge in usable[::-1]:
        later = edges[(edges > edge) & (edges < stop)]
        if later.size:
            return float(later[0] - edge)
    raise CharacteriseError(f"no sampling clock edge follows the source in the hold from {start:.0f} ps")


def held_delay(drive, edges, start, stop, expected, tolerance, what, settled_from=None):
    """Delay of the last sampling edge inside the hold that lies within tolerance of expected.

    Only edges before the next code step are read, because the step's bit edges pull the
    sampling clock early as soon as they move. The line can drop the edge that follows a
    tap change, so an edge out of reach is passed over for an earlier one.
    """
    settled_from = start + READ_AFTER_PS if settled_from is None else settled_from
    inside = edges[(edges > settled_from) & (edges < stop)]
    if inside.size == 0:
        raise CharacteriseError(f"no {what} sampling clock edge lies between {settled_from:.0f} and {stop:.0f} ps, "
                                f"so the hold is too short")
    nearest = None
    for edge in inside[::-1]:
        delays = edge - drive[drive < edge]
        if delays.size == 0:
            continue
        delay = float(delays[np.argmin(np.abs(delays - expected))])
        if abs(delay - expected) <= tolerance:
            return delay
        if nearest is None or abs(delay - expected) < abs(nearest - expected):
            nearest = delay
    if nearest is None:
        raise CharacteriseError(f"no clock source edge precedes the {what} sampling edges of the hold from {start:.0f} ps")
    raise CharacteriseError(f"the {what} sampling clock jumps by {nearest - expected:.1f} ps on a code step")


# TRANSMIT PULSE WIDTH

def serial_deck(corner):
    low, high = "{vdd/2-0.15}", "{vdd/2+0.15}"
    first = 100.0
    count = int((1000.0 + len(PATTERNS) * PATTERN_BYTES * 4 * PERIOD_PS) // PERIOD_PS) + 2
    positive, negative = [(0.0, low)], [(0.0, high)]
    for cycle in range(count):
        rise = first + cycle * PERIOD_PS
        positive += [(rise, low), (rise + EDGE_PS, high), (rise + UI_PS, high), (rise + UI_PS + EDGE_PS, low)]
        negative += [(rise, high), (rise + EDGE_PS, low), (rise + UI_PS, low), (rise + UI_PS + EDGE_PS, high)]
    release = 600.0
    start = 1000.0
    holds = [(start + k * PATTERN_BYTES * 4 * PERIOD_PS, pattern) for k, pattern in enumerate(PATTERNS)]
    stop = start + len(PATTERNS) * PATTERN_BYTES * 4 * PERIOD_PS
    data = []
    for bit in range(8):
        moves = [(when, "{vdd}" if (pattern >> bit) & 1 else "0") for when, pattern in holds]
        data += level_source(f"d{bit}", f"d{bit}", steps(moves, "0", edge=20.0), "200")
    body = [
        "* The dividers have no reliable operating point, so the run starts from zero.",
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        f"Vckp ckp_src 0 {pwl(positive)}",
        "Rckp ckp_src ckinp 50",
        f"Vckn ckn_src 0 {pwl(negative)}",
        "Rckn ckn_src ckinn 50",
        *level_source("rst", "rst_n", steps([(release, "{vdd}")], "0", edge=20.0), "200"),
        *data,
        "Xin ckinp ckinn clk8 clk8_b vdd 0 clk_in",
        "Xdiv4 clk8 clk8_b rst_n clk4 clk4_b vdd 0 clk_div2 route_um=720 load_ff=20",
        "Xdiv2 clk4 clk4_b rst_n clk2 clk2_b vdd 0 clk_div2 route_um=720 load_ff=20",
        "Xser d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2_b clk4 clk4_b even odd vdd 0 ser_tree",
        "Xmux even odd clk8 clk8_b serial vdd 0 hr_mux",
        "Xdrv serial txpad vdd 0 pulse_drv",
        "Xpad txpad 0 pad",
    ]
    text = deck("transmit pulse width", corner, body, f".tran 5p {stop:.0f}p uic", ["v(serial)"], "serial.txt")
    return text, holds, stop


def pulse_width(time, signals, vdd, holds, stop):
    """Half the difference between isolated ones and isolated zeros at the mux output (ps)."""
    serial = signals["v(serial)"]
    widths = {1: [], 0: []}
    ends = [when for when, _ in holds[1:]] + [stop]
    for (start, pattern), end in zip(holds, ends):
        value = 1 if bin(pattern).count("1") < 4 else 0
        begin = start + PATTERN_SKIP * 4 * PERIOD_PS
        up = crossings(time, serial, vdd / 2, "rise", begin, end)
        down = crossings(time, serial, vdd / 2, "fall", begin, end)
        first, second = (up, down) if value else (down, up)
        count = len(widths[value])
        for edge in first:
            following = second[second > edge]
            if following.size:
                widths[value].append(float(following[0] - edge))
        if len(widths[value]) == count:
            raise CharacteriseError(f"the serialiser sent no isolated bit of pattern {pattern:#04x}")
    for value, found in widths.items():
        if not all(abs(width - UI_PS) < UI_PS / 2 for width in found):
            raise CharacteriseError(f"isolated {value} widths {found} are not near one UI")
    return (np.median(widths[1]) - np.median(widths[0])) / 2, widths


# NOISE

def noise_deck(corner):
    body = [
        "Vdd vdd 0 {vdd}",
        *code_sources("c", 6, [(0.0, 32)]),
        "Vcal cal 0 {vdd}",
        "Xrxpad rxpad 0 pad",
        "Vprobe rxpad lin dc 0 ac 1",
        "Xlatch lin cal osp osn out out_b vdd 0 rx_latch",
        "Xdac c0 c1 c2 c3 c4 c5 osp osn vdd 0 offset_dac",
        ".nodeset v(out)=0 v(out_b)={vdd}",
        "* KLU gives wrong noise figures, so this run uses the Sparse solver.",
        ".options sparse",
    ]
    analysis = f".noise v(osp,osn) Vprobe dec 20 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}"
    text = deck("input-referred noise", corner, body, analysis, [], "")
    # The state is read from an operating point of its own, which is the one the noise run uses.
    return text.replace(f"run\necho {DONE}",
                        f"op\nprint v(out)\nrun\nsetplot noise2\nprint inoise_total\necho {DONE}")


def parse_noise(log, vdd):
    found = re.search(r"^inoise_total\s*=\s*([-0-9.eE+]+)", log, re.MULTILINE)
    if not found:
        raise CharacteriseError("the noise run printed no inoise_total")
    value = float(found.group(1))
    if not (value > 0 and math.isfinite(value)):
        raise CharacteriseError(f"input-referred noise {value} is not a positive number")
    check_printed_low(log, vdd, "the noise run")
    # ngspice gives the integrated noise as an rms voltage
    return value * 1e3


# THE WHOLE CHARACTERISATION

def run_lanes(*lanes):
    """Each lane is a list of steps run in order; the lanes run side by side, one ngspice each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(lambda steps: [step() for step in steps], lane) for lane in lanes]
        for future in futures:
            future.result()


def run(env, folder):
    """Every model parameter at the corner in env (the SIGNOFF_* variables), measured in folder."""
    return measure_corner(env, folder)[0]


def measure_corner(env, folder):
    """The parameters and the side figures of the runs (reference, data delay, ramp lag)."""
    corner = corner_from_env(env)
    folder = pathlib.Path(folder).resolve()
    vdd = corner.vdd
    got = {}
    clock_names = ["v(rclk)", "v(rclk_b)", "v(sclk)", "v(sclk_b)"]

    def simulate(name, text):
        return run_deck(folder / name, name, text)

    # DATA SIDE
    def reference():
        got["reference"] = parse_reference(simulate("reference", reference_deck(corner)), vdd)

    def line():
        simulate("line", line_deck(corner))
        time, signals = read_waves(folder / "line", "line.txt", LINE_WAVES)
        check_start_low(time, signals, vdd, ["v(out)", "v(aout)"], "the line run")
        got["tables"] = line_tables(time, signals, vdd, got["reference"])

    def ramps(name, codes, centres, span, rate=COARSE_RATE):
        text, segments = threshold_deck(corner, name, codes, centres, span, rate)
        simulate(name, text)
        time, signals = read_waves(folder / name, f"{name}.txt", ["v(rxpad)", "v(out)"])
        check_start_low(time, signals, vdd, ["v(out)"], f"the {name} threshold run")
        return dict(zip(codes, thresholds(time, signals, vdd, segments)))

    def coarse():
        span = scan_span(got["reference"], vdd)
        scan = ramps("scan", COARSE_CODES, [got["reference"]] * len(COARSE_CODES), span, SCAN_RATE)
        centres = scan_centres(scan, COARSE_CODES, got["reference"], span)
        found = ramps("coarse", COARSE_CODES, centres, INNER_SPAN_MV * 1e-3)
        got["coarse"] = [found[code] for code in COARSE_CODES]
        got["scan"] = [(centre - got["reference"]) * 1e3 for centre in centres]
        got["inner_miss"] = max(abs(sum(found[code]) / 2 - centre) for code, centre in zip(COARSE_CODES, centres)) * 1e3

    def fine():
        codes = (31, 32)
        centres = [sum(got["coarse"][COARSE_CODES.index(code)]) / 2 for code in codes]
        text, segments = threshold_deck(corner, "fine", codes, centres, FINE_SPAN_MV * 1e-3, FINE_RATE)
        simulate("fine", text)
        time, signals = read_waves(folder / "fine", "fine.txt", ["v(rxpad)", "v(out)"])
        check_start_low(time, signals, vdd, ["v(out)"], "the fine threshold run")
        got["fine"] = dict(zip(codes, thresholds(time, signals, vdd, segments)))

    def delay():
        fine_32 = got["fine"][32]
        raw = np.mean([up - down for up, down in got["fine"].values()])
        text, marks, edges = delay_deck(corner, got["reference"], sum(fine_32) / 2, raw,
                                        got["tables"]["rest_low_mv"] * 1e-3, got["tables"]["rest_high_mv"] * 1e-3)
        simulate("delay", text)
        time, signals = read_waves(folder / "delay", "delay.txt", ["v(rxpad)", "v(out)"])
        check_start_low(time, signals, vdd, ["v(out)"], "the delay run")
        got["delay"] = latch_delays(time, signals, vdd, marks, edges)
        got["raw_hysteresis"] = raw

    def sampler():
        text, warm = sampler_deck(corner)
        simulate("sampler", text)
        time, signals = read_waves(folder / "sampler", "sampler.txt", ["v(ck)", "v(d)", "v(q)"])
        got["sampler"] = sampler_window(time, signals, vdd, warm)

    def noise():
        got["noise"] = parse_noise(simulate("noise", noise_deck(corner)), vdd)

    # CLOCK SIDE
    def sweep():
        schedule, windows, stop = sweep_schedule(steps)
        simulate("deskew", deskew_deck(corner, "deskew", schedule, stop))
        time, signals = read_waves(folder / "deskew", "deskew.txt", clock_names)
        got["deskew"] = clock_delays(time, signals, vdd, windows)

    def front():
        # The front end settles alone first, and the whole path then starts from its state
        # at the same phase of the clock, which rises 200 ps into the front end run.
        bias = parse_receiver(simulate("receiver", receiver_deck(corner)))
        nodes = front_end_nodes(corner.netlist)
        settled = FRONT_END_PERIODS * PERIOD_PS
        simulate("front_end", front_end_deck(corner, settled, bias, nodes))
        time, signals = read_waves(folder / "front_end", "front_end.txt", [f"v({node})" for node in nodes])
        state = front_end_state(time, signals, settled)
        first = 200.0 - PERIOD_PS * math.floor(200.0 / PERIOD_PS)
        start = first + FRONT_WARM_PERIODS * PERIOD_PS
        stop = start + FRONT_PERIODS * PERIOD_PS + FIRST_DELAY_BOUND_PS
        simulate("front", front_deck(corner, stop, state, first))
        time, signals = read_waves(folder / "front", "front.txt", ["v(ckp)"] + clock_names)
        got["front"] = front_delays(time, signals, vdd, start, stop)

    def serial():
        text, holds, stop = serial_deck(corner)
        simulate("serial", text)
        time, signals = read_waves(folder / "serial", "serial.txt", ["v(serial)"])
        got["serial"] = pulse_width(time, signals, vdd, holds, stop)

    steps = sweep_steps()
    run_lanes([reference, line, coarse, fine, delay, sampler, noise, serial, front], [sweep])

    # CLOCK TABLES
    even, odd, dcc = sweep_tables(steps, *got["deskew"])
    front_even, front_odd = got["front"]
    clock_even = front_even + even - even[0]
    clock_odd = front_odd + odd - odd[0]

    # LATCH
    tables = dict(got["tables"])
    line_figures = {name: tables.pop(name) for name in ("data_delay_ps", "tau_high_ps", "tau_low_ps", "xtalk_tau_ps")}
    dac, offset = dac_table(got["coarse"], got["fine"], COARSE_CODES, got["reference"])
    overdrives, delay_rise, delay_fall = got["delay"]
    # The ramps pass the far threshold a little before the output moves, by the ramp
    # rate times the latch delay at the overdrive that the ramp builds meanwhile.
    lag = 0.0
    for _ in range(3):
        overdrive = max(FINE_RATE * lag, overdrives[0])
        lag = float(np.interp(np.log(overdrive), np.log(overdrives), (np.array(delay_rise) + delay_fall) / 2))
    hysteresis = got["raw_hysteresis"] * 1e3 - 2 * FINE_RATE * lag
    if hysteresis <= 0:
        raise CharacteriseError(f"no hysteresis left after the ramp lag ({hysteresis:.2f} mV)")
    setup, window = got["sampler"]
    pwd, widths = got["serial"]

    figures = {"reference_v": got["reference"], **line_figures, "widths": widths,
               "dac_falling_steps": [int(code) for code in np.nonzero(np.diff(dac) <= 0)[0]],
               "raw_hysteresis_mv": got["raw_hysteresis"] * 1e3, "ramp_lag_ps": lag,
               "front_even_ps": front_even, "scan_mv": got["scan"], "inner_miss_mv": got["inner_miss"]}
    values = {
        "generated_by": GENERATOR,
        "corner": corner.name,
        "vdd": vdd,
        "wire_scale": corner.wire_scale,
        "dt_ps": UI_PS / GRID,
        **tables,
        "hysteresis_mv": hysteresis,
        "offset_mv": offset,
        "dac_mv": dac.tolist(),
        "overdrive_mv": list(overdrives),
        "delay_rise_ps": delay_rise,
        "delay_fall_ps": delay_fall,
        "sampler_setup_ps": setup,
        "sampler_window_ps": window,
        "clock_even_ps": clock_even.tolist(),
        "clock_odd_ps": clock_odd.tolist(),
        "dcc_reference": DCC_REFERENCE,
        "dcc_ps": dcc.tolist(),
        "noise_mv": got["noise"],
        "pwd_ps": pwd,
        "offset_sigma_mv": offset_sigma(),
        "duty_sigma_ps": DUTY_SIGMA_PS,
    }
    try:
        params = model.params.from_dict(values)
    except model.ParamError as error:
        raise CharacteriseError(f"a measured parameter is out of range: {error}") from None
    return params, figures


# Mismatch is not simulated here. The offset sigma applies 25 mV/sqrt(nfin) to the two 8-fin
# devices that set the input and reference trip points and takes their difference (12.5 mV),
# and the duty sigma is the architecture's estimate of 7 ps at 3 sigma for clk_rx and the line.
DUTY_SIGMA_PS = 7.0 / 3


def offset_sigma():
    return 25.0 / math.sqrt(FINS_PER_INPUT) * math.sqrt(2.0)


# CORNERS WITHOUT SIGNOFF

def corners():
    limits = tomllib.loads((ROOT / "signoff" / "baud_coupler.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


def write_corner_files(name, folder, wire_scale=1.0):
    """Header and netlist for a corner, as signoff writes them for a command bench."""
    entry = corners()[name]
    folder = pathlib.Path(folder).resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(entry["params"], wire_scale=wire_scale)
    header = [f"* {name}", f".include {pdk}/asap7/models/ngspice/{MODEL_CARDS[entry['process']]}",
              ".option seed=1 num_threads=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    header += [f".param {key}={value}" for key, value in params.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for block in LEAF_BLOCKS:
        for line in (ROOT / "spice" / f"{block}.sp").read_text().splitlines():
            cells.append("N" + line if line[:1] in ("M", "m") else line)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    return {
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(entry["vdd"]),
        "SIGNOFF_WIRE_SCALE": str(wire_scale),
        **{f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()},
    }


def report(params, figures):
    print(f"step_mv = {max(np.abs(params.step_rise_mv)):.2f}")
    for name in ("rest_high_mv", "rest_low_mv", "tau_ps", "hysteresis_mv", "offset_mv", "sampler_setup_ps",
                 "sampler_window_ps", "noise_mv", "pwd_ps"):
        print(f"{name} = {getattr(params, name):.3f}")
    print(f"dac_step_mv = {(params.dac_mv[-1] - params.dac_mv[0]) / 63:.3f}")
    print(f"deskew_span_ps = {params.clock_even_ps[-1] - params.clock_even_ps[0]:.2f}")
    print(f"data_delay_ps = {figures['data_delay_ps']:.2f}")
    for name in ("tau_high_ps", "tau_low_ps", "xtalk_tau_ps"):
        print(f"{name} = {figures[name]:.0f}")
    print("scan_mv = " + " ".join(f"{centre:+.1f}" for centre in figures["scan_mv"]))
    print(f"inner_miss_mv = {figures['inner_miss_mv']:.1f}")
    print(f"ngspice_cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    if figures["dac_falling_steps"]:
        print(f"note: the offset DAC falls from code {figures['dac_falling_steps']} to the next")


def main():
    global PARALLEL
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-cases", action="store_true",
                        help="characterise all five corners and write tests/cases/model_params_<corner>.json")
    parser.add_argument("--corner", action="append", help="with --write-cases, only this corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "model" / "cases"))
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="with --write-cases, scale every wire load; the results then stay in --out")
    parser.add_argument("--parallel", type=int, choices=(1, 2), default=PARALLEL,
                        help="ngspice runs at once (the clock sweeps beside the data runs)")
    args = parser.parse_args()
    PARALLEL = args.parallel

    if not args.write_cases:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "")) / "characterise"
        params, figures = measure_corner(os.environ, folder)
        report(params, figures)
        return
    failed = []
    for name in args.corner or list(corners()):
        folder = pathlib.Path(args.out) / name
        env = write_corner_files(name, folder, args.wire_scale)
        print(f"[{name}]", flush=True)
        try:
            params, figures = measure_corner(env, folder)
        except CharacteriseError as error:
            print(f"characterisation failed at {name}: {error}", flush=True)
            failed.append(name)
            continue
        if args.wire_scale == 1.0:
            model.write_params(params, ROOT / "tests" / "cases" / f"model_params_{name}.json")
        else:
            model.write_params(params, folder / f"model_params_{name}.json")
        report(params, figures)
    if failed:
        raise CharacteriseError(f"no parameters written for {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, measure.MeasureError, model.ParamError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
