import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import clock_path as clock

SEEDS = [101 + 17 * index for index in range(32)]
MISMATCH_BLOCKS = ("clk_rx", "dly_line", "pi4")
DESKEW_CODE = 30
MIDDLE_TRIM = 8
START_PS = 50.0
SETTLE_PS = 10 * clock.PERIOD_PS
DWELL_PS = 3 * clock.PERIOD_PS
SOURCE_EDGE_PS = 15.0
SETTLED_PS = 0.5
PARALLEL = 2

DECK = """* duty error at the sampler clocks, {title}, wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"
.include "{loads}"

Vdd vdd 0 {{vdd}}
Vdd_line vdd_line 0 {{vdd}}
Vrst rst_n 0 {{vdd}}

* FORWARDED CLOCK AT THE FAR PADS
Vcp cp_src 0 pwl({points_p})
Vcn cn_src 0 pwl({points_n})
Rcp cp_src cp_drv {{100*r_scale}}
Rcn cn_src cn_drv {{100*r_scale}}
Ccp cp_drv padp {{220f*cc_scale}}
Ccn cn_drv padn {{220f*cc_scale}}
Cpadp padp 0 {{(150f+380f)*cp_scale}}
Cpadn padn 0 {{(150f+380f)*cp_scale}}
Cw_cp cp_drv 0 {{0.15f*cp_scale*wire_scale}}
Cw_cn cn_drv 0 {{0.15f*cp_scale*wire_scale}}

* CODES
{sources}

* CLOCK PATH
Xrx padp padn rclk rclk_b vdd 0 clk_rx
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

* The pads start at the bias that clk_rx holds them at, found by its own operating
* point, because the whole path has none that converges.
.ic v(padp)={bias} v(padn)={bias} v(xrx.vref)={bias} v(cp_drv)={half_supply} v(cn_drv)={half_supply}
.tran {step} {stop}p uic
.control
run
wrdata {wave} v(sclk) v(sclk_b) i(Vdd_line)
echo clock run complete
.endc
.end
"""


def clock_points(stop_ps, inverted):
    """Square wave from 0 to vdd with real edges, held at its mean until START_PS.

    The wave starts halfway through a high phase, so the AC-coupled pads take no offset
    from the first edges and start at their settled level.
    """
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    half, edge = clock.PERIOD_PS / 2, SOURCE_EDGE_PS / 2
    points = ["0 {vdd/2}", f"{START_PS:.1f}p {{vdd/2}}", f"{START_PS + edge:.1f}p {high}"]
    time = START_PS - half / 2 + edge / 2
    while time < stop_ps:
        for offset, level in ((edge, high), (half - edge, high), (half + edge, low), (2 * half - edge, low)):
            if time + offset > START_PS + edge:
                points.append(f"{time + offset:.1f}p {level}")
        time += clock.PERIOD_PS
    return " ".join(points)


def trim_starts_ps(count):
    return [0.0] + [START_PS + SETTLE_PS + index * DWELL_PS for index in range(count - 1)]


BIAS_DECK = """* clk_rx bias, {title}
.include "{header}"
.include "{netlist}"
Vdd vdd 0 {{vdd}}
Xrx padp padn rclk rclk_b vdd 0 clk_rx
.control
op
print v(xrx.vref)
echo clock run complete
.endc
.end
"""


def bias_level(settings, netlist, name):
    """clk_rx's own input bias in V from its operating point alone."""
    folder = settings["folder"] / "duty" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(clock.SPICEINIT)
    deck = folder / "bias.sp"
    deck.write_text(BIAS_DECK.format(title=name, header=settings["header"], netlist=netlist))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "bias.log").write_text(log)
    found = re.search(r"v\(xrx\.vref\)\s*=\s*([-+0-9.eE]+)", log)
    if done.returncode != 0 or "clock run complete" not in log or not found:
        raise clock.ClockError(f"clk_rx operating point failed, see {folder / 'bias.log'}")
    level = float(found[1])
    if not 0.1 * settings["vdd"] < level < 0.9 * settings["vdd"]:
        raise clock.ClockError(f"clk_rx bias {level:.3f} V is outside the supply")
    return level


def deck_text(settings, netlist, trims, title, wave, bias=0.35):
    starts = trim_starts_ps(len(trims))
    stop = starts[-1] + DWELL_PS + (SETTLE_PS + START_PS if len(trims) == 1 else 0.0)
    sources = [f"V{port} {port} 0 {{{level}*vdd}}" for port, level in clock.code_levels(DESKEW_CODE).items()]
    for port in ("dcc0", "dcc1", "dcc2", "dcc3"):
        levels = [clock.trim_levels(trim)[port] for trim in trims]
        sources.append(clock.step_source(port, port, levels, starts, 15.0))
    return DECK.format(title=title, wire_scale=settings["wire_scale"], header=settings["header"],
                       netlist=netlist, loads=settings["loads"],
                       points_p=clock_points(stop, False), points_n=clock_points(stop, True),
                       sources="\n".join(sources), stop=f"{stop:.1f}", wave=wave, step=clock.TRAN_STEP,
                       bias=f"{bias:.5f}", half_supply=f"{settings['vdd'] / 2:.5f}")


def windows_s(count):
    starts = trim_starts_ps(count)
    ends = starts[1:] + [starts[-1] + DWELL_PS + (SETTLE_PS + START_PS if count == 1 else 0.0)]
    return [(max(begin, end - DWELL_PS) * 1e-12, end * 1e-12) for begin, end in zip(starts, ends)]


def skews_ps(time, waves, vdd, count):
    """Duty error at each trim code of a run: clk_b rising less clk rising less half a period."""
    period = clock.PERIOD_PS * 1e-12
    clk = clock.rising_edges(time, waves["sclk"], vdd)
    clk_b = clock.rising_edges(time, waves["sclk_b"], vdd)
    result = []
    for begin, end in windows_s(count):
        inside = clk_b[(clk_b > begin) & (clk_b <= end)]
        if inside.size < 2:
            raise clock.ClockError(f"fewer than two clk_b edges between {begin:.4g} and {end:.4g} s")
        first = clock.half_skew(clk, clk_b, (begin, inside[-2]), period)
        last = clock.half_skew(clk, clk_b, (begin, end), period)
        if abs(last - first) > SETTLED_PS * 1e-12:
            raise clock.ClockError(f"duty error still moving by {abs(last - first) * 1e12:.2f} ps at {end:.4g} s")
        result.append(last * 1e12)
    return result


def run(settings, name, netlist, trims):
    """Duty error at each trim code in ps, and the energy of dly_line and pi4 per bit in fJ."""
    folder = settings["folder"] / "duty" / name
    bias = bias_level(settings, netlist, name)
    deck = deck_text(settings, netlist, trims, name, f"{name}.txt", bias)
    time, waves = clock.run_deck(folder, name, deck, ["v(sclk)", "v(sclk_b)", "i(Vdd_line)"])
    current = waves.pop("i(Vdd_line)")
    waves = {key[2:-1]: values for key, values in waves.items()}
    return skews_ps(time, waves, settings["vdd"], len(trims)), line_energy_fj(time, current, settings["vdd"])


def line_energy_fj(time, current, vdd):
    """Energy drawn by the line and interpolator per 16 Gb/s bit over the last two settled periods."""
    end = time[-1]
    begin = end - 2 * clock.PERIOD_PS * 1e-12
    inside = time >= begin
    charge = -np.trapezoid(current[inside], time[inside])
    if not np.isfinite(charge) or charge <= 0:
        raise clock.ClockError("no supply current drawn by the clock path")
    return charge * vdd / 4 * 1e15


def best_trims(table, error):
    """Trim codes to try on a seed: the one whose nominal shift best cancels its error, and its better neighbour."""
    residual = np.abs(error + np.asarray(table, dtype=float) - table[MIDDLE_TRIM])
    best = int(np.argmin(residual))
    neighbours = [code for code in (best - 1, best + 1) if 0 <= code <= 15]
    return sorted({best, min(neighbours, key=lambda code: residual[code])})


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


def seed_run(settings, seed, table):
    netlist_text, _ = clock.mismatch_netlist(settings["netlist"].read_text(), seed, MISMATCH_BLOCKS)
    folder = settings["folder"] / "duty" / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.sp"
    netlist.write_text(netlist_text)
    first = run(settings, f"seed{seed}", netlist, [MIDDLE_TRIM])[0][0]
    trims = best_trims(table, first)
    errors = run(settings, f"seed{seed}_trim", netlist, trims)[0]
    return first, trims, errors


def main():
    try:
        settings = clock.corner_settings(os.environ)
        (settings["folder"] / "duty").mkdir(parents=True, exist_ok=True)
        settings["loads"] = clock.load_blocks(settings["folder"] / "duty")
        table, energy = run(settings, "nominal", settings["netlist"], list(range(16)))
        with ThreadPoolExecutor(PARALLEL) as pool:
            results = list(pool.map(lambda seed: seed_run(settings, seed, table), SEEDS))
        untrimmed = [first for first, _, _ in results]
        trimmed = [min(errors, key=abs) for _, _, errors in results]
        figures = duty_figures(untrimmed, trimmed) | trim_figures(table)
    except clock.ClockError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1

    for trim, value in enumerate(table):
        print(f"trim {trim:2d}  nominal duty error {value:7.2f} ps")
    for seed, (first, trims, errors) in zip(SEEDS, results):
        tried = ", ".join(f"{trim}: {error:.2f}" for trim, error in zip(trims, errors))
        print(f"seed {seed}  untrimmed {first:7.2f} ps  trimmed {tried}")
    print(f"seeds = {len(SEEDS)}")
    print(f"nominal_ps = {table[MIDDLE_TRIM]:.3f}")
    print(f"line_energy_fj = {energy:.2f}")
    print(f"untrimmed_ps = {figures['untrimmed']:.3f}")
    print(f"trimmed_ps = {figures['trimmed']:.3f}")
    print(f"trim_step_ps = {figures['trim_step']:.3f}")
    print(f"trim_range_ps = {figures['trim_range']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
