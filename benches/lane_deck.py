import math
import os
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402

UI = 62.5e-12
BYTE = 8 * UI
SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""
LEVEL_FILES = ["tx_lane", "rx_lane", "clk_lane_tx", "clk_lane_rx", "slice"]

# BENCH TIMING
# The receiver goes through the calibration handover in short, in the logic's
# order: preset by code 0 with cal_en high while the transmitter flushes its
# pipeline to the idle 0, then cal_en released, then the trimmed code (every
# changing bit rises). Data follows 2.3 bias time constants later, so the line
# is within 10% of its rest level; the logic waits 5 ns, which only adds margin.
CLOCK_DELAY = 100e-12
TX_RESET_RELEASE = 0.485e-9
RX_RESET_RELEASE = 1.45e-9
CAL_RELEASE = 3.2e-9
CODE_LOAD = 3.4e-9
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

def lane_stimulus(env, bits, first_capture, latency, data_start=DATA_START):
    """Victim bytes changing on clk2 falls, and the aggressor's driver input on the same bit slots."""
    vdd = env["vdd"]
    idle = math.ceil((data_start - first_capture) / BYTE)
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
    """Codes preset at 0 with cal_en high, then cal_en released and the trimmed code loaded."""
    lines = []
    for bit in range(6):
        level = vdd if (trim_code >> bit) & 1 else 0.0
        lines += pwl_source(f"code{bit}", f"code{bit}", [(0, 0), (CODE_LOAD, 0), (CODE_LOAD + 20e-12, level)], "1k")
    lines += pwl_source("cal", "cal_en", [(0, vdd), (CAL_RELEASE, vdd), (CAL_RELEASE + 20e-12, 0)], "1k")
    return lines


def lane_deck(env, bits, first_capture, latency, trim_code, dsk_code, dcc_code, stop, data_start=DATA_START):
    vdd = env["vdd"]
    data, sent, start, first_bit = lane_stimulus(env, bits, first_capture, latency, data_start)
    gray = dsk_code ^ (dsk_code >> 1)
    includes = [f".include {ROOT / 'spice' / name}.sp" for name in LEVEL_FILES if name not in METERED]
    metered = [metered_subckt((ROOT / "spice" / f"{name}.sp").read_text(), name)[0] for name in METERED]
    lines = [
        "* baud-coupler lane",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *includes,
        f".include {ROOT / 'channel' / 'trace.sp'}",
        "",
        "* LANE LEVELS, EACH BLOCK'S SUPPLY THROUGH A ZERO-VOLT METER",
        *metered,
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
        *code_sources(vdd, "ph", gray & 3, 2),
        *code_sources(vdd, "tap", gray >> 2, 4),
        *code_sources(vdd, "dcc", dcc_code, 4),
        "",
        "* BYTES",
        *data,
        "",
        "* SLICE",
        "Xslice d0 d1 d2 d3 d4 d5 d6 d7 ckinp ckinn tx_rst_n clk8 clk8_b clk4 clk4_b clk2 clk2_b",
        "+ txpad txckp txckn rxpad rxckp rxckn cal_en code0 code1 code2 code3 code4 code5",
        "+ tap0 tap1 tap2 tap3 ph0 ph1 dcc0 dcc1 dcc2 dcc3 rx_rst_n q0 q1 q2 q3 q4 q5 q6 q7 sclk rxclk2",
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


# BLOCK SUPPLY METERS
# The lane levels are written into the deck with each block's vdd pin on its
# own net, fed from the level's vdd through a zero-volt source whose current is
# saved. The meters drop no voltage, so the circuit is the one in spice/.

METERED = {"tx_lane": ("xslice.xtx", "vtxd"), "rx_lane": ("xslice.xrx", "vrxd"),
           "clk_lane_tx": ("xslice.xclktx", "vtxc"), "clk_lane_rx": ("xslice.xclkrx", "vrxc")}


def metered_subckt(text, name):
    """The subcircuit name from text with a meter in each instance's vdd pin, and the meters' names."""
    lines, joined = [], []
    for line in text.splitlines():
        body = line.split("$")[0].rstrip()
        if body.startswith("+") and joined:
            joined[-1] += " " + body[1:].strip()
        else:
            joined.append(body)
    inside, found, meters = False, False, []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise LaneError(f"subcircuit {name} has no .ends before the next .subckt")
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
            lines.append(line)
            continue
        if not inside or not keyword.startswith("x"):
            lines.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if len(nodes) >= 3 and nodes[-3] == "vdd" and nodes[-2] == "vss":
            instance = words[0].lower()
            meter = f"vm_{instance[1:]}"
            nodes[-3] = f"vdd_{instance[1:]}"
            lines.append(f"{meter} {nodes[-3]} vdd 0")
            meters.append(meter)
        lines.append(" ".join([words[0], *nodes, *params]))
    if not found or inside:
        raise LaneError(f"no whole subcircuit {name} to meter")
    if not meters:
        raise LaneError(f"subcircuit {name} has no instance on vdd and vss")
    return "\n".join(lines), meters


def block_meters():
    """Saved current of each block meter, by the supply that feeds it."""
    found = {}
    for name, (path, supply) in METERED.items():
        _, meters = metered_subckt((ROOT / "spice" / f"{name}.sp").read_text(), name)
        found[supply] = [f"i(v.{path}.{meter})" for meter in meters]
    return found


SAVED = [
    "v(rxclk2)", *[f"v(q{i})" for i in range(8)], "v(rxpad)", "v(xslice.xrx.nrz)", "v(sclk)",
    "v(xslice.xrx.xlatch.vrc)", "v(xslice.xtx.serial)", "v(agg_in)", "i(vtxd)", "i(vrxd)", "i(vtxc)", "i(vrxc)",
    *[meter for meters in block_meters().values() for meter in meters],
]


# INITIAL CONDITIONS
# The run starts from zero, and the data lines would take tens of ns to charge
# through the latch's weak bias. The lines start near the level that their bias
# holds them at instead: the latch's state bias for data, the input inverters'
# own trip for the forwarded clock. The clock drivers toggle from the start,
# which lifts the clock lines by Cc / Ctotal of half the supply, so those start
# that much lower.

DATA_LEVEL = 0.48
CLOCK_LEVEL = 0.48
CHANNELS = {"xdata": ("txpad", "rxpad", "aggpad", "aggrx"), "xclock": ("txckp", "rxckp", "txckn", "rxckn")}
LINE_FF = 830.0
COUPLING_FF = 220.0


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
    coupling = COUPLING_FF * cc_scale / (COUPLING_FF * cc_scale + LINE_FF * cp_scale)
    levels = {"xdata": DATA_LEVEL * vdd, "xclock": CLOCK_LEVEL * vdd - coupling * vdd / 2}
    lines = []
    for instance, ports in CHANNELS.items():
        names = [f"{instance}.{node}" for node in channel_nodes()] + list(ports)
        lines += [f".ic v({name})={levels[instance]:.4f}" for name in names]
    return lines


# LANE RUN

def simulate_lane(env, folder, bits, timing, trim, dsk, dcc, data_start=DATA_START):
    if data_start < DATA_START:
        raise LaneError(f"data at {data_start * 1e9:.2f} ns starts before the handover's {DATA_START * 1e9:.2f} ns")
    write_spiceinit(folder)
    first_capture, latency = timing
    stop = first_capture + math.ceil((data_start - first_capture) / BYTE) * BYTE + len(bits) * UI + latency + TAIL
    deck, sent, start, first_bit = lane_deck(env, bits, first_capture, latency, trim, dsk, dcc, stop, data_start)
    (folder / "lane.sp").write_text(deck)
    run_ngspice(folder, "lane.sp")
    time, signals = measure.read_wrdata(folder / "lane.txt", SAVED)
    return time, signals, sent, start, first_bit
