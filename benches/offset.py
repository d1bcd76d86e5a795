#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SEEDS = [
    1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108,
    1109, 1110, 1111, 1112, 1113, 1114, 1115, 1116,
    1117, 1118, 1119, 1120, 1121, 1122, 1123, 1124,
    1125, 1126, 1127, 1128, 1129, 1130, 1131, 1132,
]
SIGMA_ONE_FIN = 0.025
CODE_MAX = 63
SIGMAS = 4

# CODE RAMP TIMING (s)
PRESET = 1.5e-9
CODE_STEP = 0.2e-9
CODE_EDGE = 20e-12
LATENCY = 25e-12

# INPUT RAMP
INPUT_SOURCE_OHMS = 10e3
INPUT_SWING = 0.075
INPUT_SETTLE = 1.0e-9
INPUT_RAMP = 22e-9

# DAC TRANSFER
TRANSFER_CODES = [0, 16, 31, 32, 47, 63]
TRANSFER_SOURCE_OHMS = 2e3
TRANSFER_SWING = 0.5
TRANSFER_RAMP = 7.5e-9

# DELAY AGAINST OVERDRIVE
# Steps from the rest level to each overdrive past the far threshold, as the model's
# characterisation makes them. The rest level is the pulse bench's long-run rest
# (47.5 to 50.6 mV at ss_hot). The spread row covers the overdrives that the line gives
# with 12 mV of residual offset at the slow corners.
DELAY_OVERDRIVES_MV = (4.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0, 128.0)
SPREAD_RANGE_MV = (12.0, 64.0)
SHORT_MV = 2.0
REST_MV = 48.0
DELAY_SOURCE_OHMS = 50
DELAY_EDGE = 20e-12
DELAY_SETTLE = 0.3e-9
DELAY_HOLD = 0.7e-9
DELAY_RETURN = 0.5e-9

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


class OffsetError(RuntimeError):
    pass


class SeedFailed(OffsetError):
    pass


# MISMATCH

DEVICE = re.compile(r"^\s*([nm]\S*)\s.*\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def add_mismatch(netlist_text, seed, sigma=SIGMA_ONE_FIN):
    """Give every transistor a threshold shift drawn at sigma/sqrt(nfin), in file order."""
    generator = np.random.default_rng(seed)
    lines = []
    count = 0
    for line in netlist_text.splitlines():
        match = DEVICE.match(line)
        if match and not line.lstrip().startswith("*"):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise OffsetError(f"device {match.group(1)} already carries delvtrand")
            fins = float(match.group(2))
            if fins < 1:
                raise OffsetError(f"device {match.group(1)} has {fins:g} fins")
            shift = generator.normal(0.0, sigma / math.sqrt(fins))
            line = f"{line} delvtrand={shift:.6g}"
            count += 1
        lines.append(line)
    if count == 0:
        raise OffsetError("the netlist holds no transistor with a fin count")
    return "\n".join(lines) + "\n", count


# STIMULI

def code_sequence():
    """Codes and start times: preset 0, ramp up to 63, preset 63, ramp down to 0."""
    codes, starts = [0], [0.0]
    time = PRESET
    for code in range(1, CODE_MAX + 1):
        codes.append(code)
        starts.append(time)
        time += CODE_STEP
    codes.append(CODE_MAX)
    starts.append(time)
    time += PRESET
    for code in range(CODE_MAX - 1, -1, -1):
        codes.append(code)
        starts.append(time)
        time += CODE_STEP
    return codes, starts, time


def bit_sources(codes, starts, name="code"):
    """PWL sources for six code bits, each through 1 kohm, with edges of CODE_EDGE."""
    lines = []
    for bit in range(6):
        points = [f"0 {{{(codes[0] >> bit) & 1}*vdd}}"]
        for previous, code, start in zip(codes, codes[1:], starts[1:]):
            before, after = (previous >> bit) & 1, (code >> bit) & 1
            if before != after:
                points.append(f"{start:.6g} {{{before}*vdd}} {start + CODE_EDGE:.6g} {{{after}*vdd}}")
        lines.append(f"v{name}{bit} {name}{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return "\n".join(lines)


def deck(header, netlist, wire_scale, body, stop, title, max_step="10p"):
    return f"""* offset {title}
.include {header}
.include {netlist}
.param wire_scale={wire_scale:g}
vsupply vdd 0 {{vdd}}
vcal cal_en 0 {{vdd}}
xlatch in cal_en osp osn out out_b vdd 0 rx_latch
xdac code0 code1 code2 code3 code4 code5 osp osn vdd 0 offset_dac
* pad at the latch input and two sampler loads on each output
cpad in 0 {{150f*cp_scale}}
cout out 0 {{1.6f*cp_scale*wire_scale}}
coutb out_b 0 {{1.6f*cp_scale*wire_scale}}
* Every run starts with the latch low. The operating point can fail to converge at ss_cold
* without this, because the comparator has no hysteresis until out settles at a rail.
.nodeset v(out)=0 v(xlatch.hc)=0
{body}
.tran 2p {stop:.6g} 0 {max_step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {title}.txt v(out) v(in) v(xlatch.vrc)
echo "offset run done"
.endc
.end
"""


def code_ramp_body():
    codes, starts, stop = code_sequence()
    return bit_sources(codes, starts), stop


def input_ramp_body(code):
    """Static code and a slow input ramp up then down, through a source resistor."""
    body = bit_sources([code], [0.0])
    low, high = f"{{vdd/2-{INPUT_SWING}}}", f"{{vdd/2+{INPUT_SWING}}}"
    rise_end = INPUT_SETTLE + INPUT_RAMP
    stop = rise_end + INPUT_RAMP
    body += (f"\nvin in_src 0 pwl(0 {low} {INPUT_SETTLE:.6g} {low} {rise_end:.6g} {high} "
             f"{stop:.6g} {low})\nrin in_src in {INPUT_SOURCE_OHMS:g}\n")
    return body, stop


def transfer_body():
    """Up and down input ramps at each transfer code, code changing while the input is low."""
    period = INPUT_SETTLE + 2 * TRANSFER_RAMP
    codes = TRANSFER_CODES
    starts = [index * period for index in range(len(codes))]
    body = bit_sources(codes, starts)
    low, high = f"{{vdd/2-{TRANSFER_SWING}}}", f"{{vdd/2+{TRANSFER_SWING}}}"
    points = []
    for start in starts:
        points += [f"{start + INPUT_SETTLE:.6g} {low}", f"{start + INPUT_SETTLE + TRANSFER_RAMP:.6g} {high}",
                   f"{start + period:.6g} {low}"]
    body += f"\nvin in_src 0 pwl(0 {low} {' '.join(points)})\nrin in_src in {TRANSFER_SOURCE_OHMS:g}\n"
    return body, starts, len(codes) * period


def delay_schedule(reference, up, down):
    """Input steps for the delay run and the marks that name them.

    Each overdrive gets a rising step from the low rest level past the up threshold and
    a falling step from the high rest level past the down threshold. Two last steps stop
    SHORT_MV before the far threshold and must not flip the latch.
    """
    rest = REST_MV * 1e-3
    low, high = reference - rest, reference + rest
    moves, marks = [], []
    now = DELAY_SETTLE
    for overdrive in DELAY_OVERDRIVES_MV:
        moves.append((now, reference + up + overdrive * 1e-3))
        marks.append(("rise", overdrive, now))
        now += DELAY_HOLD
        moves.append((now, high))
        now += DELAY_RETURN
        moves.append((now, reference + down - overdrive * 1e-3))
        marks.append(("fall", overdrive, now))
        now += DELAY_HOLD
        moves.append((now, low))
        now += DELAY_RETURN
    moves.append((now, reference + up - SHORT_MV * 1e-3))
    marks.append(("rise", -SHORT_MV, now))
    now += DELAY_HOLD
    moves.append((now, low))
    now += DELAY_RETURN
    moves.append((now, high))
    now += DELAY_HOLD
    moves.append((now, reference + down + SHORT_MV * 1e-3))
    marks.append(("fall", -SHORT_MV, now))
    now += DELAY_HOLD
    moves.append((now, high))
    now += DELAY_RETURN
    return low, moves, marks, now


def delay_body(code, reference, up, down):
    """Static code, and the delay run's steps through a low source resistance."""
    body = bit_sources([code], [0.0])
    start, moves, marks, stop = delay_schedule(reference, up, down)
    points = [f"0 {start:.6g}"]
    level = start
    for when, value in moves:
        points.append(f"{when:.6g} {level:.6g} {when + DELAY_EDGE:.6g} {value:.6g}")
        level = value
    body += f"\nvin in_src 0 pwl({' '.join(points)})\nrin in_src in {DELAY_SOURCE_OHMS:g}\n"
    return body, marks, stop


# MEASUREMENTS

def read_run(path):
    return measure.read_wrdata(path, ["v(out)", "v(in)", "v(xlatch.vrc)"])


def switching_codes(time, out, vdd, codes, starts):
    """Upward and downward switching codes of a code-ramp run.

    The up code is the code in force just before out first rises after the preset at
    code 0, and the down code likewise for the first fall after the preset at 63.
    """
    codes = np.asarray(codes)
    starts = np.asarray(starts, dtype=float)
    half = vdd / 2
    turn = int(np.flatnonzero(codes == CODE_MAX)[0])
    up_start, down_start = starts[1], starts[turn + 1]

    def code_at(moment):
        return int(codes[np.searchsorted(starts, moment, side="right") - 1])

    if measure.sample_at(time, out, [up_start])[0] > half:
        raise SeedFailed("out is high at the end of the preset at code 0")
    if measure.sample_at(time, out, [down_start])[0] < half:
        raise SeedFailed(f"out is low at the end of the preset at code {CODE_MAX}")
    rises = measure.crossings(time, out, half, "rise", allow_none=True)
    rises = rises[(rises > up_start) & (rises < starts[turn])]
    if rises.size == 0:
        raise SeedFailed(f"the upward search reached code {CODE_MAX} without a flip")
    falls = measure.crossings(time, out, half, "fall", allow_none=True)
    falls = falls[falls > down_start]
    if falls.size == 0:
        raise SeedFailed("the downward search reached code 0 without a flip")
    up_code = code_at(rises[0] - LATENCY)
    down_code = code_at(falls[0] - LATENCY)
    if up_code == 0 or down_code == CODE_MAX:
        raise SeedFailed(f"a flip came within the preset (codes {up_code}, {down_code})")
    return up_code, down_code


def trimmed_code(up_code, down_code):
    return (up_code + down_code + 1) // 2


def thresholds(time, out, line, reference, vdd, start=0.0, stop=None):
    """Input (line minus reference) at the first rise and the first fall of out after start."""
    half = vdd / 2
    stop = time[-1] if stop is None else stop
    rises = measure.crossings(time, out, half, "rise", allow_none=True)
    falls = measure.crossings(time, out, half, "fall", allow_none=True)
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    if rises.size == 0 or falls.size == 0:
        raise SeedFailed("the input ramp did not flip the latch both ways")
    if falls[0] < rises[0]:
        raise SeedFailed("out fell before it rose on the input ramp")
    difference = line - reference
    up = measure.sample_at(time, difference, [rises[0]])[0]
    down = measure.sample_at(time, difference, [falls[0]])[0]
    return up, down


def offset_and_hysteresis(up, down):
    return (up + down) / 2, up - down


def transfer(time, out, line, reference, vdd, starts):
    """Threshold centre at each transfer code, in volts."""
    bounds = list(starts) + [time[-1]]
    centres = []
    for code, start, stop in zip(TRANSFER_CODES, bounds, bounds[1:]):
        try:
            up, down = thresholds(time, out, line, reference, vdd, start + INPUT_SETTLE / 2, stop)
        except SeedFailed as error:
            raise OffsetError(f"DAC transfer at code {code}: {error}") from None
        centres.append((up + down) / 2)
    return np.array(centres)


def latch_delays(time, out, line, reference, vdd, marks, up, down):
    """Delay from the line crossing the far threshold to out crossing mid-rail, per step.

    Every step past the threshold must flip out exactly once before the next step, and
    the short steps must not flip it. Returns {(direction, overdrive_mv): delay_s}.
    """
    half = vdd / 2
    difference = line - reference
    delays = {}
    for direction, overdrive, when in marks:
        window = (when, when + DELAY_HOLD)
        flips = measure.crossings(time, out, half, "both", allow_none=True)
        flips = flips[(flips > window[0]) & (flips < window[1])]
        if overdrive < 0:
            if flips.size:
                raise OffsetError(f"a {direction} step {-overdrive:g} mV short of the threshold flipped the latch")
            continue
        level = up if direction == "rise" else down
        crossed = measure.crossings(time, difference, level, direction, allow_none=True)
        crossed = crossed[(crossed > window[0]) & (crossed < window[1])]
        if crossed.size == 0:
            raise OffsetError(f"the {direction} step to {overdrive:g} mV never crossed the threshold")
        if flips.size != 1:
            raise OffsetError(f"the {direction} step to {overdrive:g} mV flipped the latch {flips.size} times")
        settled = measure.sample_at(time, out, [window[1]])[0] > half
        if settled != (direction == "rise"):
            raise OffsetError(f"the {direction} step to {overdrive:g} mV left the latch in the wrong state")
        delay = flips[0] - crossed[0]
        if delay <= 0:
            raise OffsetError(f"the latch answered the {direction} step to {overdrive:g} mV before the line crossed")
        delays[(direction, overdrive)] = float(delay)
    return delays


def delay_spread(delays, low=SPREAD_RANGE_MV[0], high=SPREAD_RANGE_MV[1]):
    """Spread of the delays of both directions over overdrives from low to high (mV)."""
    chosen = {key: value for key, value in delays.items() if low <= key[1] <= high}
    for direction in ("rise", "fall"):
        found = sorted(key[1] for key in chosen if key[0] == direction)
        if not found or found[0] > low or found[-1] < high:
            raise OffsetError(f"the {direction} delays do not cover {low:g} to {high:g} mV")
    values = np.array(list(chosen.values()))
    rise = np.array([value for key, value in chosen.items() if key[0] == "rise"])
    fall = np.array([value for key, value in chosen.items() if key[0] == "fall"])
    return {"spread": float(values.max() - values.min()), "rise": float(rise.max() - rise.min()),
            "fall": float(fall.max() - fall.min()), "skew": float(np.median(rise) - np.median(fall))}


def centre_at(centres, code):
    return float(np.interp(code, TRANSFER_CODES, centres))


def range_margin(centres, offsets, hysteresis):
    """Distance of the 4-sigma switching thresholds from the DAC's ends.

    A seed's threshold centre at a code is the nominal centre plus its own offset. The up
    switch needs centre + H/2 to reach 0 by code 63, and the down switch centre - H/2 by
    code 0, so the ends are checked against the mean offset plus and minus 4 sigma.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise OffsetError("a sigma needs at least two seeds")
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    half = float(np.max(hysteresis)) / 2
    first, last = centre_at(centres, 0), centre_at(centres, CODE_MAX)
    if first < last:
        high_end = -(first + mean + SIGMAS * sigma + half)
        low_end = last + mean - SIGMAS * sigma - half
    else:
        high_end = -(last + mean + SIGMAS * sigma + half)
        low_end = first + mean - SIGMAS * sigma - half
    return min(high_end, low_end), mean, sigma


def worst_hysteresis(values, target=0.008):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values - target))])


# RUNS

def run_ngspice(folder, name, text):
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice can stop early and still exit 0, so the end marker is required.
    if result.returncode != 0 or "offset run done" not in log:
        raise OffsetError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    return read_run(folder / f"{name}.txt")


def environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_WIRE_SCALE"):
        value = os.environ.get(key)
        if not value:
            raise OffsetError(f"{key} is not set: run this bench through signoff")
        env[key] = value
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["wire_scale"] = float(env["SIGNOFF_WIRE_SCALE"])
    return env


def measure_seed(env, folder, netlist_text, seed):
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist_text if seed is None else add_mismatch(netlist_text, seed)[0]
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    vdd, header, scale = env["vdd"], env["SIGNOFF_HEADER"], env["wire_scale"]

    body, stop = code_ramp_body()
    time, signals = run_ngspice(folder, "codes", deck(header, netlist, scale, body, stop, "codes"))
    codes, starts, _ = code_sequence()
    up_code, down_code = switching_codes(time, signals["v(out)"], vdd, codes, starts)
    trim = trimmed_code(up_code, down_code)
    # With cal_en high the line rests at the loaded replica, which is the level the trim
    # centres on, so the residual is taken from that rest and not from vrc.
    rest = float(np.mean(signals["v(in)"] - signals["v(xlatch.vrc)"]))

    body, stop = input_ramp_body(trim)
    time, signals = run_ngspice(folder, "input", deck(header, netlist, scale, body, stop, "input"))
    up, down = thresholds(time, signals["v(out)"], signals["v(in)"], signals["v(xlatch.vrc)"], vdd)
    residual, hysteresis = offset_and_hysteresis(up - rest, down - rest)
    return {"up_code": up_code, "down_code": down_code, "trim": trim, "residual": residual,
            "hysteresis": hysteresis, "rest": rest, "vrc": float(np.mean(signals["v(xlatch.vrc)"])),
            "up": up - rest, "down": down - rest}


def measure_delays(env, folder, netlist_text):
    """Delay against overdrive at the trimmed code of the latch without mismatch."""
    nominal = measure_seed(env, folder, netlist_text, None)
    body, marks, stop = delay_body(nominal["trim"], nominal["vrc"] + nominal["rest"], nominal["up"], nominal["down"])
    text = deck(env["SIGNOFF_HEADER"], folder / "cells.spice", env["wire_scale"], body, stop, "delay", "2p")
    time, signals = run_ngspice(folder, "delay", text)
    reference = signals["v(xlatch.vrc)"] + nominal["rest"]
    delays = latch_delays(time, signals["v(out)"], signals["v(in)"], reference, env["vdd"], marks,
                          nominal["up"], nominal["down"])
    return nominal, delays


def measure_transfer(env, folder, netlist_text):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    body, starts, stop = transfer_body()
    time, signals = run_ngspice(folder, "transfer",
                                deck(env["SIGNOFF_HEADER"], netlist, env["wire_scale"], body, stop, "transfer"))
    return transfer(time, signals["v(out)"], signals["v(in)"], signals["v(xlatch.vrc)"], env["vdd"], starts)


def report(results, failures, centres):
    """Lines to print. The rows fed by a failed seed get no figure, so they fail."""
    lines = []
    step = (centre_at(centres, 0) - centre_at(centres, CODE_MAX)) / CODE_MAX
    lines.append(f"dac_step_mv = {abs(step) * 1e3:.3f}")
    lines.append(f"dac_low_mv = {-centre_at(centres, 0) * 1e3:.2f}")
    lines.append(f"dac_high_mv = {-centre_at(centres, CODE_MAX) * 1e3:.2f}")
    lines.append(f"seeds = {len(results)}")
    lines.append(f"failed_seeds = {len(failures)}")
    if not results:
        return lines
    residuals = np.array([item["residual"] for item in results])
    hysteresis = np.array([item["hysteresis"] for item in results])
    offsets = np.array([item["residual"] - centre_at(centres, item["trim"]) for item in results])
    lines.append(f"hysteresis_mv = {worst_hysteresis(hysteresis) * 1e3:.2f}")
    lines.append(f"hysteresis_min_mv = {hysteresis.min() * 1e3:.2f}")
    lines.append(f"hysteresis_max_mv = {hysteresis.max() * 1e3:.2f}")
    if len(results) >= 2:
        margin, mean, sigma = range_margin(centres, offsets, hysteresis)
        lines.append(f"untrimmed_mean_mv = {mean * 1e3:.2f}")
        lines.append(f"untrimmed_sigma_mv = {sigma * 1e3:.2f}")
        if not failures:
            lines.append(f"range_margin_mv = {margin * 1e3:.2f}")
    if not failures:
        lines.append(f"trimmed_mv = {np.max(np.abs(residuals)) * 1e3:.2f}")
    return lines


def delay_report(nominal, delays):
    spread = delay_spread(delays)
    lines = [f"nominal_trim = {nominal['trim']}"]
    for overdrive in DELAY_OVERDRIVES_MV:
        lines.append(f"delay_rise_{overdrive:g}mv_ps = {delays[('rise', overdrive)] * 1e12:.2f}")
        lines.append(f"delay_fall_{overdrive:g}mv_ps = {delays[('fall', overdrive)] * 1e12:.2f}")
    lines.append(f"delay_rise_spread_ps = {spread['rise'] * 1e12:.2f}")
    lines.append(f"delay_fall_spread_ps = {spread['fall'] * 1e12:.2f}")
    lines.append(f"delay_skew_ps = {spread['skew'] * 1e12:.2f}")
    lines.append(f"delay_spread_ps = {spread['spread'] * 1e12:.2f}")
    return lines


def main(seeds=SEEDS):
    env = environment()
    root = pathlib.Path(env["SIGNOFF_DIR"])
    netlist_text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()

    centres = measure_transfer(env, root, netlist_text)

    # A latch that misses or adds a flip on the delay run leaves the spread unmeasured,
    # and the offset rows still stand.
    try:
        nominal, delays = measure_delays(env, root / "nominal", netlist_text)
        for line in delay_report(nominal, delays):
            print(line)
    except SeedFailed as error:
        print(f"no delay spread: the latch without mismatch failed its trim, {error}", file=sys.stderr)
    except (OffsetError, measure.MeasureError) as error:
        print(f"no delay spread: {error}", file=sys.stderr)

    results, failures = [], []
    for seed in seeds:
        folder = root / f"seed_{seed}"
        try:
            result = measure_seed(env, folder, netlist_text, seed)
        except SeedFailed as error:
            failures.append((seed, str(error)))
            print(f"seed {seed} failed: {error}", file=sys.stderr)
            continue
        results.append(result)
        print(f"seed {seed}: codes {result['up_code']}/{result['down_code']} trim {result['trim']} "
              f"residual {result['residual'] * 1e3:.2f} mV H {result['hysteresis'] * 1e3:.2f} mV",
              file=sys.stderr)
    for line in report(results, failures, centres):
        print(line)
    if failures:
        print(f"{len(failures)} seeds failed, so trimmed_mv and range_margin_mv are not given",
              file=sys.stderr)


if __name__ == "__main__":
    count = int(os.environ.get("OFFSET_SEEDS", len(SEEDS)))
    try:
        main(SEEDS[:count])
    except (OffsetError, measure.MeasureError, OSError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
