#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor slice, pads and channel at one corner."""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import deskew_table  # noqa: E402
import measure  # noqa: E402
import offset_search  # noqa: E402

UI = 62.5e-12
BYTE = 8 * UI
SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""
LEVEL_FILES = ["tx_lane", "rx_lane", "clk_lane_tx", "clk_lane_rx", "slice"]

# BENCH TIMING
# The receiver goes through the calibration handover in short: preset by code 0
# with cal_en high while the transmitter flushes its pipeline to the idle 0,
# then the trimmed code (every changing bit rises) and cal_en released. Data
# follows 2.3 bias time constants later, so the line is within 10% of its rest
# level; the architecture asks 5 ns of the logic, which only adds margin.
CLOCK_DELAY = 100e-12
TX_RESET_RELEASE = 0.485e-9
RX_RESET_RELEASE = 1.45e-9
CODE_LOAD = 3.2e-9
CAL_RELEASE = 3.4e-9
DATA_START = 5.7e-9
TAIL = 2.0e-9
PROBE_BITS = 48
AGGRESSOR_SHIFT = 63
MARKER_BYTE = 2
STEP_LIMIT = "2.5p"
SUPPLY_RAMP = 50e-12


class LaneError(RuntimeError):
    pass


def corner_environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise LaneError(f"{key} is not set: run this bench through signoff or make lane")
        env[key] = value
    env["vdd"] = float(env["SIGNOFF_VDD"])
    for name in ("cc_scale", "cp_scale", "wire_scale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not value:
            raise LaneError(f"SIGNOFF_{name.upper()} is not set")
        env[name] = float(value)
    return env


def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))


def run_ngspice(folder, deck_name):
    log = folder / (deck_name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = any(line.lstrip().lower().startswith("error") or "aborted" in line or "Timestep too small" in line
                 for line in text.splitlines())
    if result.returncode != 0 or failed or "lane run done" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise LaneError(f"ngspice did not finish {folder / deck_name}:\n{tail}")
    return text


def pwl_source(name, node, times_values, impedance):
    """Voltage source with real edges behind a source resistance."""
    points = " ".join(f"{t:.4e} {v:.4f}" for t, v in times_values)
    return [f"V{name} {name}_src 0 pwl({points})", f"R{name} {name}_src {node} {impedance}"]


def nrz_points(levels, change_times, vdd, edge):
    """PWL points for a signal that takes levels[k] at change_times[k] with a linear edge."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, when in zip(levels[1:], levels[:-1], change_times[1:]):
        if level == previous:
            continue
        points.append((when, previous * vdd))
        points.append((when + edge, level * vdd))
    return points


# TRANSMIT CLOCK TIMING

def clock_sources(vdd):
    low, high = vdd / 2 - 0.15, vdd / 2 + 0.15
    edge, period = 15e-12, 125e-12
    width = period / 2 - edge
    return [
        f"Vckp ckp_src 0 pulse({low} {high} {CLOCK_DELAY} {edge} {edge} {width} {period})",
        "Rckp ckp_src ckinp 50",
        f"Vckn ckn_src 0 pulse({high} {low} {CLOCK_DELAY} {edge} {edge} {width} {period})",
        "Rckn ckn_src ckinn 50",
    ]


def tx_clock_deck(env):
    """Transmit clocks and one data lane carrying a single marker bit, d0 of byte MARKER_BYTE."""
    vdd = env["vdd"]
    marker = []
    for bit in range(8):
        levels = [1 if (k == MARKER_BYTE and bit == 0) else 0 for k in range(MARKER_BYTE + 3)]
        change = [0.0] + [ROUGH_CAPTURE + (k - 0.5) * BYTE for k in range(1, MARKER_BYTE + 3)]
        marker += pwl_source(f"d{bit}", f"d{bit}", nrz_points(levels, change, vdd, 20e-12), 200)
    lines = [
        "* transmit clock timing",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'clk_lane_tx.sp'}",
        f".include {ROOT / 'spice' / 'tx_lane.sp'}",
        f".param wire_scale={env['wire_scale']:g}",
        *[f"V{name} vdd_{name} 0 pwl(0 0 {SUPPLY_RAMP} {vdd})" for name in ("txc", "txd")],
        *clock_sources(vdd),
        *pwl_source("txrst", "tx_rst_n", [(0, 0), (TX_RESET_RELEASE, 0), (TX_RESET_RELEASE + 20e-12, vdd)], 200),
        *marker,
        "Xclktx ckinp ckinn tx_rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b txckp txckn vdd_txc 0 clk_lane_tx",
        "Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk8 clk8_b clk4 clk4_b clk2 clk2_b txpad vdd_txd 0 tx_lane",
        f".tran {STEP_LIMIT} 3.8n uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata txclock.txt v(clk2) v(xtx.serial)",
        "echo lane run done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The first clk2 rise after reset release, near enough to place the marker
# bytes; the measured edges replace it.
ROUGH_CAPTURE = 0.83e-9


def transmit_timing(env, folder):
    """First clk2 capture edge at ser_tree and the time from a capture edge to its d0 at hr_mux out."""
    write_spiceinit(folder)
    (folder / "txclock.sp").write_text(tx_clock_deck(env))
    run_ngspice(folder, "txclock.sp")
    time, signals = measure.read_wrdata(folder / "txclock.txt", ["v(clk2)", "v(xtx.serial)"])
    rises = measure.crossings(time, signals["v(clk2)"], env["vdd"] / 2, "rise")
    rises = rises[rises > TX_RESET_RELEASE]
    if len(rises) < 3:
        raise LaneError("the transmit dividers did not run")
    period = float(np.median(np.diff(rises)))
    if abs(period - BYTE) > 0.02 * BYTE:
        raise LaneError(f"clk2 period is {period * 1e12:.1f} ps, not {BYTE * 1e12:.0f} ps")
    first = float(rises[0])
    if abs(first - ROUGH_CAPTURE) > BYTE / 4:
        raise LaneError(f"first clk2 rise at {first * 1e12:.0f} ps, too far from the marker timing")
    marker = measure.crossings(time, signals["v(xtx.serial)"], env["vdd"] / 2, "rise")
    marker = marker[marker > first + MARKER_BYTE * BYTE]
    if len(marker) == 0:
        raise LaneError("the marker bit never left hr_mux")
    latency = float(marker[0]) - (first + MARKER_BYTE * BYTE)
    return first, latency


# LANE DECK

def lane_stimulus(env, bits, first_capture, latency):
    """Victim bytes changing on clk2 falls, and the aggressor's driver input on the same bit slots."""
    vdd = env["vdd"]
    idle = math.ceil((DATA_START - first_capture) / BYTE)
    nbytes = idle + len(bits) // 8 + 4
    victim = [0] * (8 * idle) + list(bits) + [0] * (8 * (nbytes - idle) - len(bits))
    shifted = measure.prbs7(len(bits) + AGGRESSOR_SHIFT)[AGGRESSOR_SHIFT:]
    attacker = [0] * (8 * idle) + shifted + [0] * (8 * (nbytes - idle) - len(bits))

    # Byte k is captured on the clk2 rise at first_capture + k * BYTE and
    # launched half a period before it.
    change = [first_capture + (k - 0.5) * BYTE for k in range(nbytes)]
    change[0] = 0.0
    lines = []
    for bit in range(8):
        levels = [victim[8 * k + bit] for k in range(nbytes)]
        lines += pwl_source(f"d{bit}", f"d{bit}", nrz_points(levels, change, vdd, 20e-12), 200)

    # Victim bit n leaves hr_mux at first_capture + latency + n * UI, so the
    # aggressor's edges land on the victim's.
    slots = [first_capture + latency + n * UI - 4e-12 for n in range(len(attacker))]
    slots[0] = 0.0
    lines += pwl_source("aggdata", "agg_in", nrz_points(attacker, slots, vdd, 8e-12), 100)
    start = first_capture + idle * BYTE
    return lines, victim, start, 8 * idle
def code_sources(vdd, prefix, code, width):
    lines = []
    for bit in range(width):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"V{prefix}{bit} {prefix}{bit}_src 0 {level}", f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k"]
    return lines


def handover(vdd, trim_code):
    """Codes preset at 0 with cal_en high, then the trimmed code and cal_en released."""
    lines = []
    for bit in range(6):
        level = vdd if (trim_code >> bit) & 1 else 0.0
        lines += pwl_source(f"code{bit}", f"code{bit}", [(0, 0), (CODE_LOAD, 0), (CODE_LOAD + 20e-12, level)], "1k")
    lines += pwl_source("cal", "cal_en", [(0, vdd), (CAL_RELEASE, vdd), (CAL_RELEASE + 20e-12, 0)], "1k")
    return lines


def lane_deck(env, bits, first_capture, latency, trim_code, dsk_code, dcc_code, stop):
    vdd = env["vdd"]
    data, sent, start, first_bit = lane_stimulus(env, bits, first_capture, latency)
    tap, phase = divmod(dsk_code, 4)
    includes = [f".include {ROOT / 'spice' / name}.sp" for name in LEVEL_FILES]
    lines = [
        "* baud-coupler lane",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *includes,
        f".include {ROOT / 'channel' / 'trace.sp'}",
        f".param wire_scale={env['wire_scale']:g}",
        "",
        "* SUPPLIES",
        "* The run starts from zero with the supplies ramped: the operating point of the",
        "* whole slice does not converge, and the handover sets the latch state anyway.",
        *[f"V{name} vdd_{name} 0 pwl(0 0 {SUPPLY_RAMP} {vdd})" for name in ("txd", "rxd", "txc", "rxc", "agg")],
        "",
        "* CLOCK, RESETS AND CODES",
        *clock_sources(vdd),
        *pwl_source("txrst", "tx_rst_n", [(0, 0), (TX_RESET_RELEASE, 0), (TX_RESET_RELEASE + 20e-12, vdd)], 200),
        *pwl_source("rxrst", "rx_rst_n", [(0, 0), (RX_RESET_RELEASE, 0), (RX_RESET_RELEASE + 20e-12, vdd)], 200),
        *handover(vdd, trim_code),
        *code_sources(vdd, "tap", tap, 4),
        *code_sources(vdd, "ph", phase, 2),
        *code_sources(vdd, "dcc", dcc_code, 3),
        "",
        "* BYTES",
        *data,
        "",
        "* SLICE",
        "Xslice d0 d1 d2 d3 d4 d5 d6 d7 ckinp ckinn tx_rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b",
        "+ txpad txckp txckn rxpad rxckp rxckn cal_en code0 code1 code2 code3 code4 code5",
        "+ tap0 tap1 tap2 tap3 ph0 ph1 dcc0 dcc1 dcc2 rx_rst_n q0 q1 q2 q3 q4 q5 q6 q7 sclk rxclk2",
        "+ vdd_txd vdd_rxd vdd_txc vdd_rxc 0 slice",
        "",
        "* AGGRESSOR",
        "Xaggdrv agg_in aggpad vdd_agg 0 pulse_drv",
        "Xaggtxpad aggpad 0 pad",
        "Xaggpad aggrx 0 pad",
        "Xagglatch aggrx 0 aggosp aggosn aggout aggout_b vdd_agg 0 rx_latch",
        "",
        "* CHANNELS",
        "Xdata txpad rxpad aggpad aggrx 0 trace_pair",
        "Xclock txckp rxckp txckn rxckn 0 trace_pair",
        "",
        *initial_conditions(vdd, env["cc_scale"], env["cp_scale"]),
        f".tran {STEP_LIMIT} {stop:.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt " + " ".join(SAVED),
        "echo lane run done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", sent, start, first_bit


SAVED = [
    "v(rxclk2)", *[f"v(q{i})" for i in range(8)], "v(rxpad)", "v(xslice.xrx.nrz)", "v(sclk)",
    "v(xslice.xrx.xlatch.vrc)", "v(xslice.xtx.serial)", "v(agg_in)", "i(vtxd)", "i(vrxd)", "i(vtxc)", "i(vrxc)",
]


# INITIAL CONDITIONS
# The run starts from zero, and the lines and the clock receiver's reference
# would take tens of ns to charge through their weak bias. They start near the
# level that the bias holds them at instead. The clock drivers toggle from the
# start, which lifts the clock lines by Cc / Ctotal of half the supply, so
# those start that much lower.

DATA_LEVEL = 0.48
CLOCK_LEVEL = 0.50
CHANNELS = {"xdata": ("txpad", "rxpad", "aggpad", "aggrx"), "xclock": ("txckp", "rxckp", "txckn", "rxckn")}
LINE_FF = 830.0


def channel_nodes():
    """Internal nodes of trace_pair, read from the channel netlist."""
    nodes = set()
    ports = None
    for line in (ROOT / "channel" / "trace.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
            continue
        if words[0][0].upper() in "RLC":
            nodes.update(words[1:3])
    if ports is None or not nodes:
        raise LaneError("channel/trace.sp holds no trace_pair ladder")
    return sorted(nodes - ports)


def initial_conditions(vdd, cc_scale, cp_scale):
    coupling = 150.0 * cc_scale / (150.0 * cc_scale + LINE_FF * cp_scale)
    levels = {"xdata": DATA_LEVEL * vdd, "xclock": CLOCK_LEVEL * vdd - coupling * vdd / 2}
    lines = []
    for instance, ports in CHANNELS.items():
        names = [f"{instance}.{node}" for node in channel_nodes()] + list(ports)
        lines += [f".ic v({name})={levels[instance]:.4f}" for name in names]
    lines.append(f".ic v(xslice.xclkrx.xrx.vref)={CLOCK_LEVEL * vdd:.4f}")
    return lines


# DESKEW SEARCH

def choose_deskew_code(table, probe, vdd):
    """Move the sampling clock to the centre of the data eye at the sampler input."""
    time, signals = probe
    nrz = signals["v(xslice.xrx.nrz)"]
    clock = signals["v(sclk)"]
    late = time > CAL_RELEASE + 1e-9
    transitions = measure.crossings(time[late], nrz[late], vdd / 2, "both", allow_none=True)
    samples = measure.crossings(time[late], clock[late], vdd / 2, "both", allow_none=True)
    if len(transitions) < 8 or len(samples) < 8:
        raise LaneError("probe run shows no data or no sampling clock at the samplers")
    edge_phase = circular_mean(transitions, UI)
    sample_phase = circular_mean(samples, UI)
    centre = (edge_phase + UI / 2) % UI
    wanted = (centre - sample_phase + UI / 2) % UI - UI / 2
    return pick_code(table, table[PROBE_CODE] + wanted)


def circular_mean(times, period):
    angles = 2 * np.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def pick_code(table, target):
    """Code whose delay is nearest target modulo one UI, taking the candidate nearest the middle code."""
    codes = np.array(sorted(table))
    delays = np.array([table[code] for code in codes])
    candidates = []
    for whole in range(-8, 9):
        wanted = target + whole * UI
        if delays[0] - UI / 4 <= wanted <= delays[-1] + UI / 4:
            nearest = int(np.argmin(np.abs(delays - wanted)))
            candidates.append((abs(delays[nearest] - wanted), int(codes[nearest])))
    if not candidates:
        raise LaneError("no deskew code reaches the eye centre")
    best_error = min(error for error, _ in candidates)
    step = float(np.max(np.diff(delays))) if len(delays) > 1 else 0.0
    fitting = [code for error, code in candidates if error <= best_error + step / 2]
    return min(fitting, key=lambda code: abs(code - PROBE_CODE))


PROBE_CODE = 30
DESKEW_CODES = (0, 15, 30, 45, 60)


def deskew_delays(env, folder):
    """Clock delay of every code, interpolated between a few simulated codes."""
    rows = deskew_table.delay_table(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, codes=DESKEW_CODES)
    codes = [row[0] for row in rows]
    delays = [row[1] * 1e-12 for row in rows]
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise LaneError(f"deskew delays are not monotonic: {rows}")
    every = np.arange(61)
    return dict(zip(every.tolist(), np.interp(every, codes, delays).tolist()))


# BIT COMPARISON

PRBS_PERIOD = 127
ALIGN_BITS = 48


def compare_prbs(received, sent, first_bit, nbits):
    """Errors and bits compared over the whole received bytes that carry the PRBS bits sent.

    The alignment search can land a whole PRBS period away from the true one,
    because the pattern repeats, so the shifts a period either side are tried
    too and the one that matches most bits is kept. Every whole received byte
    from the one that holds the first PRBS bit is compared, so an early error
    cannot hide in front of the alignment point.
    """
    sent = list(sent[:first_bit + nbits])
    # The idle zeros in front would line up with the receiver's own idle zeros,
    # so only the PRBS part is searched.
    alignment = measure.find_alignment(received, sent[first_bit:], min_bits=ALIGN_BITS)
    best = None
    for periods in range(-3, 4):
        shift = alignment.shift - first_bit + periods * PRBS_PERIOD
        first = (first_bit + shift) // 8 * 8
        if first < 0 or first - shift < 0 or first >= len(received):
            continue
        try:
            errors, compared = measure.compare_aligned(received, sent, shift, first)
        except measure.MeasureError:
            continue
        if best is None or compared - errors > best[1] - best[0]:
            best = (errors, compared)
    if best is None:
        raise LaneError("no whole received byte lines up with the PRBS bits sent")
    return best


# EYE AT THE LATCH INPUT

def latch_eye(time, signals, sent, timing, first_bit, nbits):
    """Eye height of the line against the latch reference at the middle of each bit.

    The line's crossings give its delay modulo one UI from the transmit bit
    slots; the whole UIs are the ones whose samples agree best with the bits sent.
    """
    first_capture, latency = timing
    line = signals["v(rxpad)"] - signals["v(xslice.xrx.xlatch.vrc)"]
    slot0 = first_capture + latency
    window = (time > slot0 + first_bit * UI) & (time < slot0 + (first_bit + nbits) * UI)
    crossings = measure.crossings(time[window], line[window], 0.0, "both")
    phase = circular_mean(crossings - slot0, UI)
    indices = np.arange(first_bit, first_bit + nbits)
    labels = np.array([sent[n] for n in indices])
    best = None
    for whole in range(4):
        centres = slot0 + indices * UI + phase + whole * UI + UI / 2
        inside = centres < time[-1]
        samples = measure.sample_at(time, line, centres[inside])
        agreement = np.mean((samples > 0) == (labels[inside] == 1))
        if best is None or agreement > best[0]:
            best = (agreement, centres[inside], labels[inside])
    _, centres, labels = best
    return measure.eye_height(time, line, centres, labels, 0.0)


# LANE RUN

def simulate_lane(env, folder, bits, timing, trim, dsk, dcc):
    write_spiceinit(folder)
    first_capture, latency = timing
    stop = first_capture + math.ceil((DATA_START - first_capture) / BYTE) * BYTE + len(bits) * UI + latency + TAIL
    deck, sent, start, first_bit = lane_deck(env, bits, first_capture, latency, trim, dsk, dcc, stop)
    (folder / "lane.sp").write_text(deck)
    run_ngspice(folder, "lane.sp")
    time, signals = measure.read_wrdata(folder / "lane.txt", SAVED)
    return time, signals, sent, start, first_bit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--dsk", type=int, help="deskew code, skips the search")
    parser.add_argument("--trim", type=int, help="offset code, skips the search")
    args = parser.parse_args()

    env = corner_environment()
    vdd = env["vdd"]
    work = pathlib.Path(env["SIGNOFF_DIR"])

    if args.trim is None:
        codes = offset_search.find_codes(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work / "offset")
        trim = codes["trim_code"]
        print(f"up_code = {codes['up_code']}\ndown_code = {codes['down_code']}")
    else:
        trim = args.trim
    print(f"trim_code = {trim}")

    timing = transmit_timing(env, work / "txclock")
    dcc = 4

    if args.dsk is None:
        table = deskew_delays(env, work / "deskew")
        probe_bits = measure.prbs7(PROBE_BITS)
        time, signals, _, _, _ = simulate_lane(env, work / "probe", probe_bits, timing, trim, PROBE_CODE, dcc)
        dsk = choose_deskew_code(table, (time, signals), vdd)
    else:
        dsk = args.dsk
    print(f"dsk_code = {dsk}")

    bits = measure.prbs7(args.bits)
    time, signals, sent, start, first_bit = simulate_lane(env, work / "final", bits, timing, trim, dsk, dcc)

    # BYTE COMPARISON
    received = measure.sample_bytes(time, signals["v(rxclk2)"], [signals[f"v(q{i})"] for i in range(8)],
                                    vdd, edge="fall")
    errors, compared = compare_prbs(received, sent, first_bit, len(bits))
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    eye = latch_eye(time, signals, sent, timing, first_bit, len(bits))
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")

    # ENERGY
    t0 = start + 1e-9
    t1 = start + len(bits) * UI
    currents = {name: signals[f"i({name})"] for name in ("vtxd", "vrxd", "vtxc", "vrxc")}
    weights = {"vtxd": 1.0, "vrxd": 1.0, "vtxc": 1 / 16, "vrxc": 1 / 16}
    energy = measure.energy_per_bit(time, currents, vdd, t0, t1, weights, UI)
    print(f"energy_pj = {energy:.4f}")
    for name in currents:
        share = measure.energy_per_bit(time, {name: currents[name]}, vdd, t0, t1, {name: weights[name]}, UI)
        print(f"energy_{name[1:]}_pj = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, offset_search.SearchError, RuntimeError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
