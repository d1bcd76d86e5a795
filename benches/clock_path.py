import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure

PERIOD_PS = 125.0
SPICE = Path(__file__).resolve().parents[1] / "spice"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi {OSDI}\n"
SIGMA_ONE_FIN_V = 0.025
CODE_PORTS = ("ph0", "ph1", "tap0", "tap1", "tap2", "tap3")
# ngspice never steps past the print step of .tran, so 1p held the line at 0.9 ps steps.
# At 2.5p truncation error sets the step and delays move by 0.6 ps, common to both halves.
TRAN_STEP = "2.5p"


class ClockError(RuntimeError):
    pass


# CORNER FROM THE ENVIRONMENT

def corner_settings(environment):
    """Header, netlist, folder, supply and wire scale from the SIGNOFF_* variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_WIRE_SCALE")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ClockError(f"{', '.join(missing)} not set")
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ClockError(f"{path} does not exist")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        wire_scale = float(environment["SIGNOFF_WIRE_SCALE"])
    except ValueError as error:
        raise ClockError(f"corner variable is not a number: {error}") from None
    if not (0.3 < vdd < 1.2 and 0 < wire_scale < 10):
        raise ClockError(f"vdd {vdd} or wire scale {wire_scale} is out of range")

    # The decks take wire_scale from the header, so the header must agree with the variable.
    found = re.search(r"(?im)^\.param\s+wire_scale\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not found or not math.isclose(float(found[1]), wire_scale, rel_tol=1e-6):
        raise ClockError(f"{header} does not set wire_scale = {wire_scale}")
    return {"header": header, "netlist": netlist, "folder": Path(environment["SIGNOFF_DIR"]),
            "vdd": vdd, "wire_scale": wire_scale}


# DESKEW CODE

def gray(value):
    return value ^ (value >> 1)


def code_levels(code):
    """Port levels of a deskew code (4 x tap + phase) as the lane receives it, in Gray code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 60:
        raise ClockError(f"deskew code {code!r} is outside 0 to 60")
    word = gray(int(code))
    return {port: (word >> bit) & 1 for bit, port in enumerate(CODE_PORTS)}


def gray_value(bits):
    """Binary value of Gray bits given most significant first."""
    value = 0
    for bit in bits:
        value = (value << 1) | (bit ^ (value & 1))
    return value


def late_weight(code):
    """Quarters of weight on late that pi4 decodes from ph1, ph0 and the tap parity."""
    levels = code_levels(code)
    odd = levels["tap3"] ^ levels["tap2"] ^ levels["tap1"] ^ levels["tap0"]
    return gray_value([levels["ph1"], levels["ph0"]]) + odd


def selected_taps(code):
    """Taps that the even and odd muxes of dly_line pick for a code."""
    levels = code_levels(code)
    odd = levels["tap3"] ^ levels["tap2"] ^ levels["tap1"] ^ levels["tap0"]
    pair = gray_value([levels["tap3"], levels["tap2"], levels["tap1"]])
    return {"early": 2 * (pair + odd), "late": 2 * pair + 1}


def trim_levels(trim):
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 15:
        raise ClockError(f"duty trim {trim!r} is outside 0 to 15")
    return {f"dcc{bit}": (int(trim) >> bit) & 1 for bit in range(4)}


def step_source(name, node, levels, times_ps, edge_ps, resistance="1k"):
    """A PWL source through a resistor that holds levels[i] from times_ps[i] on."""
    if len(levels) != len(times_ps) or not levels:
        raise ClockError("step source needs one time per level")
    points = [f"0 {{{levels[0]}*vdd}}"]
    for before, after, time in zip(levels, levels[1:], times_ps[1:]):
        if after != before:
            points.append(f"{time:.3f}p {{{before}*vdd}} {time + edge_ps:.3f}p {{{after}*vdd}}")
    return (f"V{name} {name}_src 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_src {node} {{{resistance}*r_scale}}")


# NETLISTS

def device_names_to_n(text):
    return re.sub(r"(?im)^M(\S+)", r"NM\1", text)


def load_blocks(folder, names=("clk_div2",)):
    """Copy blocks that only load the bench, with the device names that the OSDI model needs."""
    path = Path(folder) / "load_blocks.sp"
    path.write_text("".join(device_names_to_n((SPICE / f"{name}.sp").read_text()) for name in names))
    return path


def mismatch_netlist(netlist_text, seed, blocks):
    """Give every device of the named blocks and their helpers its own delvtrand, drawn from the seed."""
    generator = np.random.default_rng(seed)
    lines, inside, count = [], None, 0
    for line in netlist_text.split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            name = words[1].lower()
            inside = any(name == block or name.startswith(block + "_") for block in blocks)
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("n"):
            found = re.search(r"\bnfin=(\d+)", line)
            if not found:
                raise ClockError(f"device without nfin: {line}")
            sigma = SIGMA_ONE_FIN_V / math.sqrt(int(found[1]))
            # A trailing $ comment would swallow the parameter, so it goes ahead of it.
            device, _, comment = line.partition("$")
            line = f"{device.rstrip()} delvtrand={generator.normal(0.0, sigma):.5f}"
            line += f" ${comment}" if comment else ""
            count += 1
        lines.append(line)
    if count == 0:
        raise ClockError(f"no devices of {', '.join(blocks)} found")
    return "\n".join(lines), count


# RUNS

def run_deck(folder, name, text, wave_names):
    """Run one deck in its own folder and return (time, {vector: values})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck, wave, log_path = folder / f"{name}.sp", folder / f"{name}.txt", folder / f"{name}.log"
    wave.unlink(missing_ok=True)
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    failed = (done.returncode != 0 or "clock run complete" not in log or "simulation(s) aborted" in log
              or "Timestep too small" in log or re.search(r"(?m)^\s*(Error|ERROR)\b", log)
              or not wave.exists())
    if failed:
        raise ClockError(f"ngspice failed on {deck}, see {log_path}")
    try:
        return measure.read_wrdata(wave, wave_names)
    except measure.MeasureError as error:
        raise ClockError(str(error)) from None


class Session:
    """One ngspice process in pipe mode that runs a transient in stretches.

    A bench reads the waves and alters sources between stretches, so that a search can
    go on from a settled circuit instead of settling it again in a new run.
    """

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.name, self.marks, self.started = name, 0, False
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        try:
            self.command([])
        except ClockError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def command(self, lines):
        """Send lines and return what ngspice printed for them; any error or abort raises."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise ClockError(f"ngspice stopped in {self.folder / self.name}.sp") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            raise ClockError(f"ngspice stopped in {self.folder / self.name}.sp, see its log")
        text = "".join(printed)
        if ("simulation(s) aborted" in text or "Timestep too small" in text
                or re.search(r"(?m)(^|-> )\s*(Error|ERROR)\b", text)):
            raise ClockError(f"ngspice failed in {self.folder / self.name}.sp, see its log")
        return text

    def advance(self, stop_ps):
        """Run on to the first time point past stop_ps."""
        text = self.command(["delete all", f"stop when time > {stop_ps:.3f}p", "resume" if self.started else "run"])
        self.started = True
        if "condition met" not in text:
            raise ClockError(f"the run in {self.folder / self.name}.sp ended before {stop_ps:.0f} ps")

    def alter(self, levels):
        """New DC values for named voltage sources."""
        self.command([f"alter {name} dc = {value:.5f}" for name, value in levels.items()])

    def waves(self, names):
        wave = self.folder / f"{self.name}.txt"
        wave.unlink(missing_ok=True)
        self.command([f"wrdata {wave.name} {' '.join(names)}"])
        try:
            return measure.read_wrdata(wave, names)
        except measure.MeasureError as error:
            raise ClockError(str(error)) from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


# MEASUREMENTS

def rising_edges(time, values, vdd):
    return measure.crossings(time, values, vdd / 2, "rise", allow_none=True)


def pulse_widths(time, values, vdd, start):
    """High and low pulse widths in s between crossings after start."""
    edges = measure.crossings(time, values, vdd / 2, "both", allow_none=True)
    edges = edges[edges > start]
    return np.diff(edges)


def wrap(value, period):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def settled_phase(source_edges, output_edges, window, period, tolerance=None):
    """Phase of the last output edge in window against the source, in s modulo one period.

    With a tolerance, the last two output edges in the window must agree within it, so a
    delay is read only once the line has settled.
    """
    begin, end = window
    inside = output_edges[(output_edges > begin) & (output_edges <= end)]
    if inside.size < 2:
        raise ClockError(f"fewer than two clock edges between {begin:.4g} and {end:.4g} s")
    phases = []
    for edge in inside[-2:]:
        earlier = source_edges[source_edges <= edge]
        if earlier.size == 0:
            raise ClockError(f"no source edge before the clock edge at {edge:.4g} s")
        phases.append((edge - earlier[-1]) % period)
    if tolerance is not None and abs(wrap(phases[1] - phases[0], period)) > tolerance:
        raise ClockError(f"delay still moving by {abs(phases[1] - phases[0]) * 1e12:.2f} ps at {end:.4g} s")
    return phases[1]


def unwrap_delays(phases, period):
    """Phases of successive codes joined into delays, each step taken as under half a period."""
    phases = [float(value) for value in phases]
    if not phases or not all(math.isfinite(value) for value in phases):
        raise ClockError("phases must be finite numbers")
    delays = [phases[0]]
    for phase in phases[1:]:
        delays.append(delays[-1] + wrap(phase - delays[-1], period))
    return delays


def half_skew(clk_edges, clk_b_edges, window, period):
    """Rising edge of clk_b less the rising edge of clk before it, less half a period, in s."""
    begin, end = window
    ones = clk_b_edges[(clk_b_edges > begin) & (clk_b_edges <= end)]
    if ones.size == 0:
        raise ClockError(f"no clk_b edge between {begin:.4g} and {end:.4g} s")
    last = ones[-1]
    earlier = clk_edges[clk_edges < last]
    # An edge a period or more back belongs to a clk that has stopped.
    if earlier.size == 0 or last - earlier[-1] >= period:
        raise ClockError(f"no clk edge within a period before {last:.4g} s")
    return wrap(last - earlier[-1] - period / 2, period)


def check_running(edges, window, period, name):
    """Fail unless a clock rises at least once a period, give or take a quarter, through a window."""
    begin, end = window
    inside = edges[(edges > begin) & (edges <= end)]
    gaps = np.diff(np.concatenate(([begin], inside, [end])))
    if inside.size == 0 or gaps.max() > 1.25 * period:
        raise ClockError(f"{name} stopped between {begin:.4g} and {end:.4g} s")


def high_widths(time, values, vdd, window):
    """Widths in s of the high pulses that start inside a window and end before the run does."""
    begin, end = window
    rises = measure.crossings(time, values, vdd / 2, "rise", allow_none=True)
    falls = measure.crossings(time, values, vdd / 2, "fall", allow_none=True)
    widths = []
    for rise in rises[(rises > begin) & (rises <= end)]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def step_figures(delays):
    """span, largest and smallest step of a delay table in code order."""
    delays = [float(value) for value in delays]
    if len(delays) < 2 or not all(math.isfinite(value) for value in delays):
        raise ClockError("a delay table needs at least two finite values")
    steps = np.diff(delays)
    return {"span": delays[-1] - delays[0], "max_step": float(steps.max()), "min_step": float(steps.min())}
