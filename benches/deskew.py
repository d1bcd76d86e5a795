import os
import sys
from pathlib import Path

import numpy as np

import clock_path as clock

SETTLE_PS = 1500.0
# Code changes walk across the clock phase. Onto phases 0 and 1 a step waits for a dly_line
# mux or a slow pi4 slot, which takes up to two periods at the slow corners, so it is read a
# period later than other steps.
DWELL_PS = 3 * clock.PERIOD_PS + 13.0
SLOW_DWELL_PS = 4 * clock.PERIOD_PS + 13.0
RETURN_DWELL_PS = 2 * clock.PERIOD_PS + 13.0
EDGE_PS = 20.0
CODE_EDGE_PS = 15.0
SKEW_PS = {"ph0": 0.0, "ph1": 8.0, "tap0": 20.0, "tap1": 4.0, "tap2": 16.0, "tap3": 12.0}
SETTLED_PS = 0.5
TRIM = 8

DECK = """* deskew code sweep at wire_scale {wire_scale}
.include "{header}"
.include "{netlist}"
.include "{loads}"

Vdd vdd 0 {{vdd}}
Vrst rst_n 0 {{vdd}}

* FORWARDED CLOCK
* The clock starts 0.3 ps late, so that its corners do not fall on round times. With
* no delay the time step collapsed at the clock edge 33.3125 ns in at tt and ff_hot.
Vck ck_src 0 pulse(0 {{vdd}} 0.3p {edge}p {edge}p {flat}p {period}p)
Vckb ckb_src 0 pulse({{vdd}} 0 0.3p {edge}p {edge}p {flat}p {period}p)
Rck ck_src rclk {{50*r_scale}}
Rckb ckb_src rclk_b {{50*r_scale}}
Cw_rclk rclk 0 {{0.2f*40*cp_scale*wire_scale}}
Cw_rclk_b rclk_b 0 {{0.2f*40*cp_scale*wire_scale}}

* CODE AND TRIM
{sources}
{trim}

* DELAY LINE AND INTERPOLATOR
Xdly rclk rclk_b tap0 tap1 tap2 tap3 early early_b late late_b odd vdd 0 dly_line
Xpi early early_b late late_b odd ph0 ph1 dcc0 dcc1 dcc2 dcc3 sclk sclk_b vdd 0 pi4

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

* The operating point of the cross-coupled line does not always converge, so the run
* starts from zero and settles before the first code is read.
.tran {step} {stop}p uic
.control
run
wrdata {wave} v(rclk) v(rclk_b) v(sclk) v(sclk_b)
echo clock run complete
.endc
.end
"""


def sequence():
    return list(range(61)) + list(range(59, -1, -1))


def dwell_ps(index):
    """How long entry index of the sequence holds."""
    codes = sequence()
    if index == 0 or index > 60:
        return SETTLE_PS if index == 0 else RETURN_DWELL_PS
    return SLOW_DWELL_PS if codes[index] % 4 in (0, 1) else DWELL_PS


def change_times_ps():
    """Start of each entry of the sequence; the first code holds from time zero.

    The way up holds each code long enough to read its delay. The way back steps
    faster and is read only for short pulses.
    """
    times = [0.0]
    for index in range(len(sequence()) - 1):
        times.append(times[-1] + dwell_ps(index))
    return times


def deck_text(settings, wave="sweep.txt"):
    codes, starts = sequence(), change_times_ps()
    sources = []
    for port in clock.CODE_PORTS:
        levels = [clock.code_levels(code)[port] for code in codes]
        times = [time + SKEW_PS[port] for time in starts]
        sources.append(clock.step_source(port, port, levels, times, CODE_EDGE_PS))
    # The trim pins are driven through a source resistance like the code pins. Held
    # straight from ideal sources they stopped the run at tt and ff_hot with the
    # time step collapsing on a trim source's branch current.
    trim = "\n".join(clock.step_source(port, port, [level], [0.0], CODE_EDGE_PS)
                     for port, level in clock.trim_levels(TRIM).items())
    stop = starts[-1] + dwell_ps(len(codes) - 1) + 50.0
    return DECK.format(wire_scale=settings["wire_scale"], header=settings["header"],
                       netlist=settings["netlist"], loads=settings["loads"], edge=EDGE_PS,
                       flat=clock.PERIOD_PS / 2 - EDGE_PS, period=clock.PERIOD_PS,
                       sources="\n".join(sources), trim=trim, stop=stop, wave=wave,
                       step=clock.TRAN_STEP)


def windows_s():
    """(begin, end) in s over which each code of the way up is read."""
    starts = change_times_ps()[:62]
    return [(max(begin, end - SLOW_DWELL_PS) * 1e-12, end * 1e-12) for begin, end in zip(starts, starts[1:])]


def analyse(time, waves, vdd):
    period = clock.PERIOD_PS * 1e-12
    windows = windows_s()
    result = {}
    for half, source in (("even", "rclk"), ("odd", "rclk_b")):
        output = "sclk" if half == "even" else "sclk_b"
        source_edges = clock.rising_edges(time, waves[source], vdd)
        output_edges = clock.rising_edges(time, waves[output], vdd)
        phases = [clock.settled_phase(source_edges, output_edges, window, period, SETTLED_PS * 1e-12)
                  for window in windows]
        delays = np.array(clock.unwrap_delays(phases, period)) * 1e12
        figures = clock.step_figures(delays)
        result[half] = {"span": figures["span"], "max_step": figures["max_step"],
                        "min_step": figures["min_step"], "delays": delays}
    clk = clock.rising_edges(time, waves["sclk"], vdd)
    clk_b = clock.rising_edges(time, waves["sclk_b"], vdd)
    result["skew"] = np.array([clock.half_skew(clk, clk_b, window, period) for window in windows]) * 1e12
    start = (SETTLE_PS - SLOW_DWELL_PS) * 1e-12
    widths = [clock.pulse_widths(time, waves[name], vdd, start) for name in ("sclk", "sclk_b")]
    if min(len(width) for width in widths) < 2 * (len(windows) + 60):
        raise clock.ClockError("too few clock pulses in the sweep")
    result["shortest_pulse"] = float(min(width.min() for width in widths)) * 1e12
    return result


def main():
    try:
        settings = clock.corner_settings(os.environ)
        folder = settings["folder"] / "deskew"
        folder.mkdir(parents=True, exist_ok=True)
        settings["loads"] = clock.load_blocks(folder)
        time, waves = clock.run_deck(folder, "sweep", deck_text(settings),
                                     ["v(rclk)", "v(rclk_b)", "v(sclk)", "v(sclk_b)"])
        waves = {name[2:-1]: values for name, values in waves.items()}
        result = analyse(time, waves, settings["vdd"])
    except clock.ClockError as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1

    for code in range(61):
        print(f"code {code:2d}  duty error {result['skew'][code]:6.2f} ps  even {result['even']['delays'][code]:8.2f} ps"
              f"  odd {result['odd']['delays'][code]:8.2f} ps")
    for name in ("span", "max_step", "min_step"):
        for half in ("even", "odd"):
            print(f"{name}_{half}_ps = {result[half][name]:.3f}")
    print(f"span_ps = {min(result['even']['span'], result['odd']['span']):.3f}")
    print(f"max_step_ps = {max(result['even']['max_step'], result['odd']['max_step']):.3f}")
    print(f"min_step_ps = {min(result['even']['min_step'], result['odd']['min_step']):.3f}")
    print(f"shortest_pulse_ps = {result['shortest_pulse']:.3f}")
    print(f"duty_error_ps = {np.abs(result['skew']).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
