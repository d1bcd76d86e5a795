import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# A print step of 1p would hold ngspice at 1 ps steps.
STEP = "2.5p"

PERIOD_PS = 125.0
EDGE_PS = 10.0
QUIET_PS = 200.0
CYCLES = 6
SETTLED = 3
TAIL_PS = 450.0
PARALLEL = 2

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi {OSDI}\n"

DECK = """* deskew code {code}
.include "{header}"
.include "{netlist}"

* DRIVING INVERTER
.subckt deskew_driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07
Nn y a vss vss nmos_lvt l=20n nfin=4 asej=3.68e-15 adej=3.68e-15 psej=2.84e-07 pdej=2.84e-07
.ends deskew_driver

Vdd vdd 0 {{vdd}}
Vclk src 0 pwl({source})
Vclk_b src_b 0 pwl({source_b})
Xdrv src din vdd 0 deskew_driver
Xdrv_b src_b din_b vdd 0 deskew_driver
Cw_din din 0 {{0.15f*cp_scale*wire_scale}}
Cw_din_b din_b 0 {{0.15f*cp_scale*wire_scale}}

* CODE
{code_sources}

* DELAY LINE, INTERPOLATOR AND SAMPLER LOAD
Xdly din din_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd 0 dly_line
Xpi early early_b late late_b odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 clk clk_b vdd 0 pi4
Xeven 0 clk q_even q_even_b vdd 0 sampler
Xodd 0 clk_b q_odd q_odd_b vdd 0 sampler

* The operating point of the whole line does not always converge, so the run
* starts from zero and settles during the quiet time before the first edge.
.tran {step} {stop}p uic
.control
run
wrdata {wave} v(din) v(clk) v(clk_b)
echo deskew run complete
.endc
.end
"""


def code_bits(code):
    """Port levels of a deskew code in the Gray code that the lane receives, trim at its middle."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 60:
        raise ValueError(f"deskew code {code!r} is outside 0 to 60")
    word = code ^ (code >> 1)
    bits = {"ph0": word & 1, "ph1": word >> 1 & 1}
    bits |= {f"tap{bit}": (word >> (bit + 2)) & 1 for bit in range(4)}
    bits |= {"dcc0": 0, "dcc1": 0, "dcc2": 0, "dcc3": 1}
    return bits


def source_points(inverted=False):
    """The source idles high (din low), runs CYCLES periods and stops high again; din_b is its complement."""
    high, low = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    points = [f"0 {high}", f"{QUIET_PS}p {high}"]
    for cycle in range(CYCLES):
        begin = QUIET_PS + cycle * PERIOD_PS
        points += [f"{begin + EDGE_PS}p {low}", f"{begin + PERIOD_PS / 2}p {low}",
                   f"{begin + PERIOD_PS / 2 + EDGE_PS}p {high}", f"{begin + PERIOD_PS}p {high}"]
    return " ".join(points)


def deck_text(code, header_path, netlist_path, wave):
    bits = code_bits(code)
    sources = "\n".join(f"V{name} {name} 0 {{{'vdd' if level else '0'}}}" for name, level in bits.items())
    stop = QUIET_PS + CYCLES * PERIOD_PS + TAIL_PS
    return DECK.format(code=code, header=header_path, netlist=netlist_path, source=source_points(),
                       source_b=source_points(inverted=True),
                       code_sources=sources, stop=stop, wave=wave, step=STEP)


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def edge_delays(times, din, clk, clk_b, vdd):
    """Rising-edge delays of clk and clk_b in ps over the last settled cycles.

    The run starts from zero, so edges before the quiet time has nearly passed are dropped.
    The input stops after CYCLES periods, so the last output edge belongs to the last
    input edge whatever the startup did, and earlier edges pair by counting back.
    """
    level, settled = vdd / 2, (QUIET_PS - 50) * 1e-12

    def edges(values, rising):
        return [time for time in crossings(times, values, level, rising) if time > settled]

    pairs = ((edges(din, True), edges(clk, True)), (edges(din, False), edges(clk_b, True)))
    delays = []
    for inputs, outputs in pairs:
        if len(inputs) != CYCLES or len(outputs) < SETTLED:
            raise RuntimeError(f"expected {CYCLES} input edges and at least {SETTLED} output edges, "
                               f"found {len(inputs)} and {len(outputs)}")
        each = [(output - source) * 1e12 for source, output in zip(inputs[-SETTLED:], outputs[-SETTLED:])]
        if min(each) <= 0 or max(each) - min(each) > 1.0:
            raise RuntimeError(f"delays not settled: {each}")
        delays.append(sum(each) / len(each))
    return tuple(delays)


def read_wave(path):
    columns = [[], [], [], []]
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise RuntimeError(f"unexpected line in {path}: {line!r}")
        for column, word in zip(columns, (words[0], words[1], words[3], words[5])):
            column.append(float(word))
    if len(columns[0]) < 100:
        raise RuntimeError(f"{path} holds too few points")
    return columns


def supply_of(header_path):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header_path).read_text())
    if not found:
        raise RuntimeError(f"{header_path} sets no vdd")
    return float(found[1])


def simulate(code, header_path, netlist_path, workdir):
    folder = Path(workdir)
    deck = folder / f"code{code:02d}.sp"
    wave = folder / f"code{code:02d}.txt"
    wave.unlink(missing_ok=True)
    deck.write_text(deck_text(code, header_path, netlist_path, wave.name))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or "deskew run complete" not in log or "simulation(s) aborted" in log \
            or "Timestep too small" in log or re.search(r"(?m)^\s*(Error|ERROR)\b", log) or not wave.exists():
        raise RuntimeError(f"ngspice failed on code {code}, see {deck.with_suffix('.log')}")
    return edge_delays(*read_wave(wave), supply_of(header_path))


def delay_table(header_path, netlist_path, workdir, codes=range(61)):
    """[(code, clk rise delay ps, clk_b rise delay ps)] in code order."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    codes = list(codes)
    header_path, netlist_path = Path(header_path).resolve(), Path(netlist_path).resolve()
    with ThreadPoolExecutor(PARALLEL) as pool:
        delays = list(pool.map(lambda code: simulate(code, header_path, netlist_path, folder), codes))
    return [(code, rise, fall) for code, (rise, fall) in zip(codes, delays)]


def figures(table):
    """span, largest and smallest step in ps, the worst over both clock edges."""
    rows = list(table)
    if len(rows) < 2:
        raise ValueError("a deskew table needs at least two codes")
    codes = [row[0] for row in rows]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"deskew codes must be consecutive and ascending, got {codes}")
    columns = []
    for index in (1, 2):
        column = [row[index] for row in rows]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in column):
            raise ValueError(f"deskew table holds a value that is not a finite number: {column}")
        columns.append(column)
    steps = [later - earlier for column in columns for earlier, later in zip(column, column[1:])]
    span = min(column[-1] - column[0] for column in columns)
    return {"span_ps": span, "max_step_ps": max(steps), "min_step_ps": min(steps)}


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not header or not netlist or not folder:
        print("deskew_table: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    table = delay_table(header, netlist, Path(folder) / "deskew")
    for code, rise, fall in table:
        print(f"code {code:2d}  clk {rise:8.2f} ps  clk_b {fall:8.2f} ps")
    for name, value in figures(table).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
