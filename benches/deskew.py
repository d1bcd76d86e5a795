import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import clock_path as clock

SETTLE_PS = 7 * clock.PERIOD_PS
# Code changes walk across the clock phase. A step onto phase 0 waits for a dly_line mux and
# a step onto phase 1 for a slow pi4 slot. At ss_hot the last two edges of a hold agree within
# 0.5 ps only 480 and 520 ps after such a step, against 380 ps after the others, so those codes
# hold one and two periods longer. Reads agreed within 0.2 ps with holds twice as long at tt
# and ss_hot.
DWELL_PS = {0: 4 * clock.PERIOD_PS + 13.0, 1: 5 * clock.PERIOD_PS + 13.0,
            2: 3 * clock.PERIOD_PS + 13.0, 3: 3 * clock.PERIOD_PS + 13.0}
# The way down is read only for short pulses. A step from phase 0 onto phase 3 of the tap
# below puts weight on the moved mux about two periods late at ss_hot, so that code holds a
# period longer to keep each step's pulses apart from the next step's.
RETURN_DWELL_PS = {0: 2 * clock.PERIOD_PS + 13.0, 1: 2 * clock.PERIOD_PS + 13.0,
                   2: 2 * clock.PERIOD_PS + 13.0, 3: 3 * clock.PERIOD_PS + 13.0}
EDGE_PS = 20.0
CODE_EDGE_PS = 15.0
SKEW_PS = {"ph0": 0.0, "ph1": 8.0, "tap0": 20.0, "tap1": 4.0, "tap2": 16.0, "tap3": 12.0}
SETTLED_PS = 0.5
# Slower select stages (doubled wire loads at ss_hot) can leave a phase still moving at the
# end of its hold. The way up then runs again with that phase held one period longer, at
# most this many times.
LONGER_HOLD_RUNS = 3
TRIM = 8
# A step limit of 3 ps moved delays by at most 0.12 ps and steps by 0.06 ps against 2.5 ps
# at ss_hot, for 13% fewer time points. At 5 ps steps moved by 0.25 ps.
STEP_LIMIT = "3p"
WAVES = ["v(rclk)", "v(rclk_b)", "v(sclk)", "v(sclk_b)"]
SHARDS = ("up", "down")

DECK = """* deskew code sweep {shard} at wire_scale {wire_scale}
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
.tran {step} {stop}p 0 {step_limit} uic
.save v(rclk) v(rclk_b) v(sclk) v(sclk_b)
.control
run
wrdata {wave} v(rclk) v(rclk_b) v(sclk) v(sclk_b)
echo clock run complete
.endc
.end
"""


def sequence(shard):
    if shard == "up":
        return list(range(61))
    if shard == "down":
        return list(range(60, -1, -1))
    raise clock.ClockError(f"unknown shard {shard!r}")


def dwell_ps(shard, code, first, longer=None):
    """How long a code of a shard holds; the first code of a shard holds through the warm-up.

    longer maps a phase to the whole periods added to its holds on the way up.
    """
    if first:
        return SETTLE_PS
    if shard == "up":
        return DWELL_PS[code % 4] + (longer or {}).get(code % 4, 0) * clock.PERIOD_PS
    return RETURN_DWELL_PS[code % 4]


def change_times_ps(shard, longer=None):
    """Start of each code of a shard; the first code holds from time zero."""
    codes = sequence(shard)
    times = [0.0]
    for index, code in enumerate(codes[:-1]):
        times.append(times[-1] + dwell_ps(shard, code, index == 0, longer))
    return times


def stop_ps(shard, longer=None):
    codes, starts = sequence(shard), change_times_ps(shard, longer)
    return starts[-1] + dwell_ps(shard, codes[-1], False, longer) + 50.0


def deck_text(settings, shard, wave="sweep.txt", longer=None):
    codes, starts = sequence(shard), change_times_ps(shard, longer)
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
    return DECK.format(shard=shard, wire_scale=settings["wire_scale"], header=settings["header"],
                       netlist=settings["netlist"], loads=settings["loads"], edge=EDGE_PS,
                       flat=clock.PERIOD_PS / 2 - EDGE_PS, period=clock.PERIOD_PS,
                       sources="\n".join(sources), trim=trim, stop=stop_ps(shard, longer), wave=wave,
                       step=clock.TRAN_STEP, step_limit=STEP_LIMIT)


def windows_s(longer=None):
    """(begin, end) in s over which each code of the way up is read."""
    starts = change_times_ps("up", longer) + [stop_ps("up", longer) - 50.0]
    return [(begin * 1e-12, end * 1e-12) for begin, end in zip(starts, starts[1:])]


def shortest_pulse_s(time, waves, vdd, shard, longer=None):
    """Narrowest high or low pulse of either sampling clock of a shard after its warm-up."""
    start = (SETTLE_PS - 2 * clock.PERIOD_PS) * 1e-12
    stop = (stop_ps(shard, longer if shard == "up" else None) - 50.0) * 1e-12
    if time[-1] < stop:
        raise clock.ClockError(f"the {shard} sweep ended at {time[-1]:.4g} s, before {stop:.4g} s")
    inside = time <= stop
    widths = [clock.pulse_widths(time[inside], waves[name][inside], vdd, start) for name in ("sclk", "sclk_b")]
    # The delay drifts by up to two periods over a sweep, which the count allows for. A lost
    # pulse shows as a phase longer than 0.8 period.
    periods = (stop - start) / (clock.PERIOD_PS * 1e-12)
    if min(width.size for width in widths) < 2 * periods - 6:
        raise clock.ClockError(f"too few clock pulses in the {shard} sweep")
    if max(width.max() for width in widths) > 0.8 * clock.PERIOD_PS * 1e-12:
        raise clock.ClockError(f"a sampling clock pulse was lost in the {shard} sweep")
    return float(min(width.min() for width in widths))


def moving_phases(up, vdd, longer=None):
    """Phases of the codes on the way up whose delay on either half still moves at the end of its hold."""
    time, waves = up
    period = clock.PERIOD_PS * 1e-12
    phases = set()
    for source, output in (("rclk", "sclk"), ("rclk_b", "sclk_b")):
        source_edges = clock.rising_edges(time, waves[source], vdd)
        output_edges = clock.rising_edges(time, waves[output], vdd)
        for code, window in enumerate(windows_s(longer)):
            try:
                clock.settled_phase(source_edges, output_edges, window, period, SETTLED_PS * 1e-12)
            except clock.ClockError as error:
                if "moving" not in str(error):
                    raise
                phases.add(code % 4)
    return phases


def analyse(up, down, vdd, longer=None):
    """Figures from the (time, waves) of the way up and the way down."""
    time, waves = up
    period = clock.PERIOD_PS * 1e-12
    windows = windows_s(longer)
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
    for shard, (shard_time, shard_waves) in zip(SHARDS, (up, down)):
        result[f"shortest_{shard}"] = shortest_pulse_s(shard_time, shard_waves, vdd, shard, longer) * 1e12
    result["shortest_pulse"] = min(result["shortest_up"], result["shortest_down"])
    return result


def run_shard(settings, folder, shard, longer=None):
    time, waves = clock.run_deck(folder, "sweep", deck_text(settings, shard, longer=longer), WAVES)
    return time, {name[2:-1]: values for name, values in waves.items()}


def run_shards(settings, folder):
    """Both shards at once in their own folders; each is one ngspice process."""
    with ThreadPoolExecutor(len(SHARDS)) as pool:
        return list(pool.map(lambda shard: run_shard(settings, folder / shard, shard), SHARDS))


def settled_sweep(settings, folder, up):
    """The way up, run again with longer holds on each phase that had not settled.

    Returns the run and the periods added to each phase.
    """
    longer = {}
    for attempt in range(1, LONGER_HOLD_RUNS + 1):
        moving = moving_phases(up, settings["vdd"], longer)
        if not moving:
            break
        for phase in moving:
            longer[phase] = longer.get(phase, 0) + 1
        up = run_shard(settings, folder / f"up_longer{attempt}", "up", longer)
    return up, longer


def main():
    try:
        settings = clock.corner_settings(os.environ)
        folder = settings["folder"] / "deskew"
        folder.mkdir(parents=True, exist_ok=True)
        settings["loads"] = clock.load_blocks(folder)
        up, down = run_shards(settings, folder)
        up, longer = settled_sweep(settings, folder, up)
        result = analyse(up, down, settings["vdd"], longer)
    except clock.ClockError as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1

    for code in range(61):
        print(f"code {code:2d}  duty error {result['skew'][code]:6.2f} ps  even {result['even']['delays'][code]:8.2f} ps"
              f"  odd {result['odd']['delays'][code]:8.2f} ps")
    for phase in sorted(longer):
        print(f"phase {phase} held {longer[phase]} periods longer on the way up")
    for name in ("span", "max_step", "min_step"):
        for half in ("even", "odd"):
            print(f"{name}_{half}_ps = {result[half][name]:.3f}")
    print(f"span_ps = {min(result['even']['span'], result['odd']['span']):.3f}")
    print(f"max_step_ps = {max(result['even']['max_step'], result['odd']['max_step']):.3f}")
    print(f"min_step_ps = {min(result['even']['min_step'], result['odd']['min_step']):.3f}")
    print(f"shortest_pulse_up_ps = {result['shortest_up']:.3f}")
    print(f"shortest_pulse_down_ps = {result['shortest_down']:.3f}")
    print(f"shortest_pulse_ps = {result['shortest_pulse']:.3f}")
    print(f"duty_error_ps = {np.abs(result['skew']).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
