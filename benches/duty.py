import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import clock_path as clock
from lane_deck import channel_nodes

SEEDS = [101 + 17 * index for index in range(32)]
MISMATCH_BLOCKS = ("clk_rx", "dly_line", "pi4")
DESKEW_CODE = 30
MIDDLE_TRIM = 8
SETTLE_PS = 8 * clock.PERIOD_PS
# A seed's run reads its middle code four periods earlier than the nominal run. The pads
# still drift by about 0.03 ps a period then, which moved untrimmed errors by up to
# 0.33 ps at ss_hot against a read at 12 periods.
SEED_SETTLE_PS = 4 * clock.PERIOD_PS
DWELL_PS = 4 * clock.PERIOD_PS
SOURCE_EDGE_PS = 20.0
SETTLED_PS = 0.5
PARALLEL = 2
SEARCH_RUNS = 4
# With doubled wire loads at ss_hot a seed's duty error can still creep by 0.5 to 1.5 ps a
# period at the end of a hold. Such a hold goes on a period at a time, at most this often.
LONGER_READS = 4
# The forwarded clock's drivers and pads and the demux divider only load the bench.
BENCH_BLOCKS = ("pulse_drv", "pad", "clk_div2")
TRACE = clock.SPICE.parent / "channel" / "trace.sp"
FRONT_PERIODS = 40

FRONT = """Vcp cp_src 0 pwl({points_p})
Vcn cn_src 0 pwl({points_n})
Rcp cp_src cp_drv {{200*r_scale}}
Rcn cn_src cn_drv {{200*r_scale}}
Cw_cp cp_drv 0 {{0.15f*cp_scale*wire_scale}}
Cw_cn cn_drv 0 {{0.15f*cp_scale*wire_scale}}
Xdrvp cp_drv txp vdd_tx 0 pulse_drv
Xdrvn cn_drv txn vdd_tx 0 pulse_drv
Xtxpadp txp 0 pad
Xtxpadn txn 0 pad
Xtrace txp padp txn padn 0 trace_pair
Xrxpadp padp 0 pad
Xrxpadn padn 0 pad"""

DECK = """* duty error at the sampler clocks, {title}, wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"
.include "{loads}"
.include "{trace}"

Vdd vdd 0 {{vdd}}
Vdd_tx vdd_tx 0 {{vdd}}
Vdd_rx vdd_rx 0 {{vdd}}
Vdd_line vdd_line 0 {{vdd}}
Vrst rst_n 0 {{vdd}}

* FORWARDED CLOCK
* The sources stand in for the clock lane's hr_mux copies, with their edge and output
* resistance, and feed the real drivers, pads and trace pair.
{front}

* CODES
{sources}

* CLOCK PATH
Xrx padp padn rclk rclk_b vdd_rx 0 clk_rx
Xdly rclk rclk_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd_line 0 dly_line
Xpi early early_b late late_b odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 sclk sclk_b vdd_line 0 pi4

* SAMPLERS, DIVIDER AND DEMUX CLOCK INPUTS
Xeven 0 sclk q_even q_even_b vdd 0 sampler
Xodd 0 sclk_b q_odd q_odd_b vdd 0 sampler
Xdiv sclk sclk_b rst_n clk4 clk4_b vdd 0 clk_div2
Nd8n ck8 sclk_b 0 0 nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07
Nd8p ck8 sclk_b vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07
Nd8bn ck8_b sclk 0 0 nmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07
Nd8bp ck8_b sclk vdd vdd pmos_lvt l=20n nfin=6 asej=5.52e-15 adej=5.52e-15 psej=3.92e-07 pdej=3.92e-07
Cw_ck8 ck8 0 {{0.15f*cp_scale*wire_scale}}
Cw_ck8_b ck8_b 0 {{0.15f*cp_scale*wire_scale}}
Cw_clk4 clk4 0 {{0.15f*cp_scale*wire_scale}}
Cw_clk4_b clk4_b 0 {{0.15f*cp_scale*wire_scale}}

* The whole path has no operating point that converges, so the trace and pads start
* from the bias that clk_rx's own operating point gives, with the charge that the
* coupling capacitors hold in the steady state.
{initial}
.tran {step} {stop}p uic
{control}.end
"""


def clock_points(stop_ps, inverted):
    """Square wave from 0 to vdd with real edges, starting halfway through a high phase."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    half, edge = clock.PERIOD_PS / 2, SOURCE_EDGE_PS / 2
    points = [f"0 {high}"]
    time = -half / 2
    while time < stop_ps:
        for offset, level in ((edge, high), (half - edge, high), (half + edge, low), (2 * half - edge, low)):
            if time + offset > 0:
                points.append(f"{time + offset:.1f}p {level}")
        time += clock.PERIOD_PS
    return " ".join(points)


def trim_starts_ps(count):
    return [0.0] + [SETTLE_PS + index * DWELL_PS for index in range(count - 1)]


def stop_ps(count):
    starts = trim_starts_ps(count)
    return starts[-1] + DWELL_PS + (SETTLE_PS if count == 1 else 0.0)


FRONT_DECK = """* forwarded clock front end, {title}
.include "{header}"
.include "{netlist}"
.include "{loads}"
.include "{trace}"

Vdd vdd 0 {{vdd}}
Vdd_tx vdd_tx 0 {{vdd}}
{front}
Xrx padp padn rclk rclk_b vdd 0 clk_rx

{initial}
.tran {step} {stop}p uic
.control
run
wrdata {wave} {nodes}
echo clock run complete
.endc
.end
"""


def subckt_nodes(netlist_text, name):
    """Internal nodes of one subcircuit, from its device, resistor and capacitor lines."""
    inside, ports, nodes = False, set(), set()
    for line in netlist_text.split("\n"):
        words = line.split("$")[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            if inside:
                ports = {word.lower() for word in words[2:] if "=" not in word}
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "nm":
            nodes.update(word.lower() for word in words[1:5])
        elif inside and first[0] in "rc":
            nodes.update(word.lower() for word in words[1:3])
    nodes -= ports | {"0", "gnd"}
    if not nodes:
        raise clock.ClockError(f"no subcircuit {name} in the netlist")
    return sorted(nodes)


def start_guess(vdd):
    """Drivers, trace and pads halfway through a high phase of padp, from the step estimate."""
    half_step = "vdd*220f*cc_scale/(220f*cc_scale+(300f+380f+76f)*cp_scale)/2"
    state = {"cp_drv": "{vdd}", "xdrvp.a": "0", "xdrvp.b": "{vdd}", "xdrvp.c": "0", "xdrvp.d": "{vdd}",
             "xdrvp.e": "{vdd}", "cn_drv": "0", "xdrvn.a": "{vdd}", "xdrvn.b": "0", "xdrvn.c": "{vdd}",
             "xdrvn.d": "0", "xdrvn.e": "0"}
    levels = {"v": f"{{{vdd / 2:.4f}+{half_step}}}", "a": f"{{{vdd / 2:.4f}-{half_step}}}"}
    for node in channel_nodes():
        state[f"xtrace.{node}"] = levels[node[0]]
    state.update({"txp": levels["v"], "padp": levels["v"], "txn": levels["a"], "padn": levels["a"]})
    return state


def initial_conditions(state):
    return "\n".join(f".ic v({node})={value}" for node, value in state.items())


def front_state(settings, netlist, name):
    """Node voltages of the drivers, trace, pads and clk_rx after FRONT_PERIODS periods.

    The pads settle through clk_rx's input bias in about a nanosecond, too slowly for the
    whole path, so this short run of the front end alone gives the clock path its start.
    """
    folder = settings["folder"] / "duty" / name
    text = Path(netlist).read_text()
    nodes = list(start_guess(settings["vdd"])) + ["rclk", "rclk_b"]
    nodes += [f"xrx.{node}" for node in subckt_nodes(text, "clk_rx") if node not in ("clk", "clk_b")]
    stop = FRONT_PERIODS * clock.PERIOD_PS
    front = FRONT.format(points_p=clock_points(stop, False), points_n=clock_points(stop, True))
    deck = FRONT_DECK.format(title=name, header=settings["header"], netlist=netlist, loads=settings["loads"],
                             trace=TRACE, front=front, initial=initial_conditions(start_guess(settings["vdd"])),
                             step=clock.TRAN_STEP, stop=f"{stop:.1f}", wave="front.txt",
                             nodes=" ".join(f"v({node})" for node in nodes))
    time, waves = clock.run_deck(folder, "front", deck, [f"v({node})" for node in nodes])
    if abs(time[-1] - stop * 1e-12) > 0.01e-12:
        raise clock.ClockError(f"front end run ended at {time[-1]:.4g} s")
    state = {node: f"{waves[f'v({node})'][-1]:.5f}" for node in nodes}
    for node in ("padp", "padn"):
        level = float(state[node])
        if not 0.1 * settings["vdd"] < level < 0.9 * settings["vdd"]:
            raise clock.ClockError(f"pad {node} settles at {level:.3f} V, outside the supply")
    return state


CONTROL = """.control
run
wrdata {wave} v(sclk) v(sclk_b) i(Vdd_line) i(Vdd_rx)
echo clock run complete
.endc
"""


def code_sources():
    return [f"V{port} {port} 0 {{{level}*vdd}}" for port, level in clock.code_levels(DESKEW_CODE).items()]


def deck_text(settings, netlist, trims, title, wave, state=None):
    """A batch run that steps the trim codes, each holding DWELL_PS after the first settles."""
    starts, stop = trim_starts_ps(len(trims)), stop_ps(len(trims))
    sources = code_sources()
    for port in ("dcc0", "dcc1", "dcc2", "dcc3"):
        levels = [clock.trim_levels(trim)[port] for trim in trims]
        sources.append(clock.step_source(port, port, levels, starts, 15.0))
    return DECK.format(title=title, wire_scale=settings["wire_scale"], header=settings["header"],
                       netlist=netlist, loads=settings["loads"], trace=TRACE,
                       front=FRONT.format(points_p=clock_points(stop, False), points_n=clock_points(stop, True)),
                       sources="\n".join(sources), stop=f"{stop:.1f}", step=clock.TRAN_STEP,
                       initial=initial_conditions(state or start_guess(settings["vdd"])),
                       control=CONTROL.format(wave=wave))


def trim_values(trim, vdd):
    return {f"v{port}": level * vdd for port, level in clock.trim_levels(trim).items()}


def session_deck(settings, netlist, title, state):
    """A run for a seed's trim search, whose trim pins the search sets between stretches.

    Each trim pin is a DC source that the search alters, behind an RC of about the
    edge that the batch runs give their trim pins.
    """
    stop = session_stop_ps()
    sources = code_sources()
    for name, value in trim_values(MIDDLE_TRIM, settings["vdd"]).items():
        port = name[1:]
        sources += [f"V{port} {port}_set 0 dc {value:.5f}", f"R{port}_edge {port}_set {port}_src 1k",
                    f"C{port}_edge {port}_src 0 10f", f"R{port} {port}_src {port} {{1k*r_scale}}"]
    return DECK.format(title=title, wire_scale=settings["wire_scale"], header=settings["header"],
                       netlist=netlist, loads=settings["loads"], trace=TRACE,
                       front=FRONT.format(points_p=clock_points(stop, False), points_n=clock_points(stop, True)),
                       sources="\n".join(sources), stop=f"{stop:.1f}", step=clock.TRAN_STEP,
                       initial=initial_conditions(state), control="")


def session_stop_ps():
    """Long enough for the middle code and every code that the search can try."""
    return SEED_SETTLE_PS + (DWELL_PS + LONGER_READS * clock.PERIOD_PS) * (1 + 2 * SEARCH_RUNS) + clock.PERIOD_PS


def windows_s(count):
    starts = trim_starts_ps(count)
    ends = starts[1:] + [stop_ps(count)]
    return [(max(begin, end - DWELL_PS) * 1e-12, end * 1e-12) for begin, end in zip(starts, ends)]


def skews_ps(time, waves, vdd, count):
    """Duty error at each trim code of a run: clk_b rising less clk rising less half a period."""
    skews, failures = table_reads(time, waves, vdd, count)
    if failures:
        raise clock.ClockError("; ".join(failures))
    return skews


def table_reads(time, waves, vdd, count):
    """Duty error at each trim code of a run, None where the read failed, and each failure by code."""
    skews, failures = [], []
    for trim, window in enumerate(windows_s(count)):
        try:
            skews.append(window_skew_ps(time, waves, vdd, window))
        except clock.ClockError as error:
            skews.append(None)
            failures.append(f"trim {trim}: {error}")
    return skews, failures


def search_table(table):
    """The nominal table for a seed's trim search, a straight line through the codes read
    where some code failed."""
    codes = [code for code, value in enumerate(table) if value is not None]
    if len(codes) == len(table):
        return table
    if len(codes) < 2:
        raise clock.ClockError("fewer than two trim codes of the nominal run were read")
    slope, offset = np.polyfit(codes, [table[code] for code in codes], 1)
    return [offset + slope * code for code in range(len(table))]


def window_skew_ps(time, waves, vdd, window):
    """Duty error at the last clk_b edge of a window, which must agree with the edge before it."""
    period = clock.PERIOD_PS * 1e-12
    clk = clock.rising_edges(time, waves["sclk"], vdd)
    clk_b = clock.rising_edges(time, waves["sclk_b"], vdd)
    # A sampling clock that stops leaves old edges behind, which would read as a duty error.
    clock.check_running(clk, window, period, "clk")
    clock.check_running(clk_b, window, period, "clk_b")
    begin, end = window
    inside = clk_b[(clk_b > begin) & (clk_b <= end)]
    if inside.size < 2:
        raise clock.ClockError(f"fewer than two clk_b edges between {begin:.4g} and {end:.4g} s")
    first = clock.half_skew(clk, clk_b, (begin, inside[-2]), period)
    last = clock.half_skew(clk, clk_b, (begin, end), period)
    if abs(last - first) > SETTLED_PS * 1e-12:
        raise clock.ClockError(f"duty error still moving by {abs(last - first) * 1e12:.2f} ps at {end:.4g} s")
    return last * 1e12


def narrowest_high_ps(time, waves, vdd, window):
    """Narrowest high pulse of either sampling clock that starts inside a window, in ps."""
    widths = np.concatenate([clock.high_widths(time, waves[name], vdd, window) for name in ("sclk", "sclk_b")])
    if widths.size == 0:
        raise clock.ClockError(f"no whole sampling clock pulse between {window[0]:.4g} and {window[1]:.4g} s")
    return float(widths.min()) * 1e12


def run(settings, name, netlist, trims, state):
    """Duty error at each trim code in ps (None where it failed), the failures, the narrowest
    sampling clock pulse in ps, and the energy per bit in fJ of clk_rx and of dly_line with pi4."""
    folder = settings["folder"] / "duty" / name
    deck = deck_text(settings, netlist, trims, name, f"{name}.txt", state)
    time, waves = clock.run_deck(folder, name, deck, ["v(sclk)", "v(sclk_b)", "i(Vdd_line)", "i(Vdd_rx)"])
    energy = {"line": supply_energy_fj(time, waves.pop("i(Vdd_line)"), settings["vdd"]),
              "receiver": supply_energy_fj(time, waves.pop("i(Vdd_rx)"), settings["vdd"])}
    waves = {key[2:-1]: values for key, values in waves.items()}
    table, failures = table_reads(time, waves, settings["vdd"], len(trims))
    windows = [window for window, value in zip(windows_s(len(trims)), table) if value is not None]
    narrowest = min((narrowest_high_ps(time, waves, settings["vdd"], window) for window in windows), default=None)
    return table, failures, narrowest, energy


def supply_energy_fj(time, current, vdd):
    """Energy drawn from one supply per 16 Gb/s bit over the last two settled periods."""
    end = time[-1]
    begin = end - 2 * clock.PERIOD_PS * 1e-12
    inside = time >= begin
    charge = -np.trapezoid(current[inside], time[inside])
    if not np.isfinite(charge) or charge <= 0:
        raise clock.ClockError("no supply current drawn by the clock path")
    return charge * vdd / 4 * 1e15


def trim_figures(table):
    """Largest step and the smaller reach from the middle code of a nominal trim table in ps."""
    values = [float(value) for value in table]
    if len(values) != 16 or not all(np.isfinite(values)):
        raise clock.ClockError("a trim table needs 16 finite values")
    steps = np.abs(np.diff(values))
    reach = min(abs(values[15] - values[MIDDLE_TRIM]), abs(values[0] - values[MIDDLE_TRIM]))
    return {"trim_step": float(steps.max()), "trim_range": float(reach)}


def duty_figures(untrimmed, trimmed):
    untrimmed, trimmed = np.asarray(untrimmed, dtype=float), np.asarray(trimmed, dtype=float)
    if untrimmed.size == 0 or untrimmed.size != trimmed.size or not np.all(np.isfinite(untrimmed)) \
            or not np.all(np.isfinite(trimmed)):
        raise clock.ClockError("duty errors must be finite, one pair a seed")
    return {"untrimmed": float(np.abs(untrimmed).max()), "trimmed": float(np.abs(trimmed).max())}


def next_trims(table, measured):
    """Trim codes for a seed's next run, or none once the best code is known.

    The best code is known once the zero crossing lies between two measured codes, or a code
    lies within half a step of zero.

    measured maps trim codes to the seed's duty error. The slope is the seed's own once it has
    two codes, because mismatch changes the trim's step by a third at ss_hot.
    """
    codes = sorted(measured)
    if not codes or not all(np.isfinite(measured[code]) for code in codes):
        raise clock.ClockError("a trim search needs finite duty errors")
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and measured[low] * measured[high] <= 0:
            return []
    slope = (table[15] - table[0]) / 15
    if len(codes) >= 2 and measured[codes[-1]] != measured[codes[0]]:
        slope = (measured[codes[-1]] - measured[codes[0]]) / (codes[-1] - codes[0])
    best = min(codes, key=lambda code: abs(measured[code]))
    if abs(measured[best]) <= abs(slope) / 2:
        return []
    target = min(max(best - measured[best] / slope, 0.0), 15.0)
    nearest = int(round(target))
    beyond = nearest + 1 if target > nearest else nearest - 1
    return sorted(code for code in {nearest, beyond} if 0 <= code <= 15 and code not in measured)


def seed_run(settings, seed, table):
    """Untrimmed duty error of a seed, its duty error at every trim code tried and its
    narrowest sampling clock pulse."""
    netlist_text, _ = clock.mismatch_netlist(settings["netlist"].read_text(), seed, MISMATCH_BLOCKS)
    folder = settings["folder"] / "duty" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.sp"
    netlist.write_text(netlist_text)
    state = front_state(settings, netlist, f"seed{seed}")
    narrowest, late = [], [0.0]
    with clock.Session(folder, f"seed{seed}", session_deck(settings, netlist, f"seed {seed}", state)) as session:
        def read(end):
            session.advance(end)
            time, waves = session.waves(["v(sclk)", "v(sclk_b)"])
            waves = {key[2:-1]: values for key, values in waves.items()}
            window = ((end - DWELL_PS) * 1e-12, end * 1e-12)
            skew = window_skew_ps(time, waves, settings["vdd"], window)
            narrowest.append(narrowest_high_ps(time, waves, settings["vdd"], window))
            return skew

        # A longer hold moves every later hold of the run by as much.
        def hold(end):
            skew, read_end = settled_hold(read, end + late[0])
            late[0] = read_end - end
            return skew

        first, measured = trim_search(table, hold, lambda trim: session.alter(trim_values(trim, settings["vdd"])))
    return first, measured, min(narrowest)


def settled_hold(read, end):
    """Duty error of a hold that ends at end, or up to LONGER_READS periods later while it
    still moves, and the end of the hold that was read."""
    for _ in range(LONGER_READS):
        try:
            return read(end), end
        except clock.ClockError as error:
            if "moving" not in str(error):
                raise
        end += clock.PERIOD_PS
    return read(end), end


def seed_outcome(settings, seed, table):
    """A seed's results, or the error that stopped it, so that every seed is run."""
    try:
        return seed_run(settings, seed, table)
    except clock.ClockError as error:
        return error


def seed_line(seed, outcome):
    if isinstance(outcome, clock.ClockError):
        return f"seed {seed}  failed: {outcome}"
    first, measured, high = outcome
    tried = ", ".join(f"{trim}: {measured[trim]:.2f}" for trim in sorted(measured))
    return f"seed {seed}  untrimmed {first:7.2f} ps  by trim code {tried}  narrowest high {high:.1f} ps"


def trim_search(table, hold, set_trim):
    """Untrimmed duty error and the error at every trim code tried, in one run.

    hold(end) reads the duty error at the end of a hold in ps, and set_trim(code) moves the
    trim pins. The middle code holds through SEED_SETTLE_PS and DWELL_PS, every later code
    DWELL_PS.
    """
    end = SEED_SETTLE_PS + DWELL_PS
    first = hold(end)
    measured = {MIDDLE_TRIM: first}
    for _ in range(SEARCH_RUNS):
        trims = next_trims(table, measured)
        if not trims:
            break
        # A pair stops early once its first code settles the search.
        for trim in trims:
            if trim not in next_trims(table, measured):
                break
            set_trim(trim)
            end += DWELL_PS
            measured[trim] = hold(end)
    return first, measured


def main():
    try:
        settings = clock.corner_settings(os.environ)
        (settings["folder"] / "duty").mkdir(parents=True, exist_ok=True)
        settings["loads"] = clock.load_blocks(settings["folder"] / "duty", BENCH_BLOCKS)
        state = front_state(settings, settings["netlist"], "nominal")
        table, table_failures, nominal_high, energy = run(settings, "nominal", settings["netlist"],
                                                          list(range(16)), state)
        guide = search_table(table)
        with ThreadPoolExecutor(PARALLEL) as pool:
            results = list(pool.map(lambda seed: seed_outcome(settings, seed, guide), SEEDS))
        failed = [seed for seed, outcome in zip(SEEDS, results) if isinstance(outcome, clock.ClockError)]
        if failed or table_failures:
            for trim, value in enumerate(table):
                print(f"trim {trim:2d}  " + ("failed" if value is None else f"nominal duty error {value:7.2f} ps"))
            for seed, outcome in zip(SEEDS, results):
                print(seed_line(seed, outcome))
            messages = [f"nominal {failure}" for failure in table_failures]
            if failed:
                messages.append(f"{len(failed)} of {len(SEEDS)} seeds failed: " + ", ".join(str(seed) for seed in failed))
            raise clock.ClockError("; ".join(messages))
        untrimmed = [first for first, _, _ in results]
        trimmed = [min(measured.values(), key=abs) for _, measured, _ in results]
        narrowest = min([nominal_high] + [high for _, _, high in results])
        figures = duty_figures(untrimmed, trimmed) | trim_figures(table)
    except clock.ClockError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1

    for trim, value in enumerate(table):
        print(f"trim {trim:2d}  nominal duty error {value:7.2f} ps")
    for seed, outcome in zip(SEEDS, results):
        print(seed_line(seed, outcome))
    print(f"seeds = {len(SEEDS)}")
    print(f"nominal_ps = {table[MIDDLE_TRIM]:.3f}")
    print(f"line_energy_fj = {energy['line']:.2f}")
    print(f"receiver_energy_fj = {energy['receiver']:.2f}")
    print(f"untrimmed_ps = {figures['untrimmed']:.3f}")
    print(f"trimmed_ps = {figures['trimmed']:.3f}")
    print(f"trim_step_ps = {figures['trim_step']:.3f}")
    print(f"trim_range_ps = {figures['trim_range']:.3f}")
    print(f"narrowest_high_ps = {narrowest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
