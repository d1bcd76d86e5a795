#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

UI = 62.5e-12
BYTE = 8 * UI
DATA_MARGIN = 0.3 * BYTE  # the bench changes each byte half a clk2 period from its edge
NAMES = ["v(clk8)", "v(clk8_b)", "v(clk2)", "v(xtx.serial)"] + [f"v(d{bit})" for bit in range(8)]


def captured_bits(time, signals, vdd):
    """Bits taken by ser_tree on each rising clk2 edge, bit 0 of each byte first.

    A data edge too close to a capture edge means that the bench timing no longer
    fits the corner, so the measurement stops there.
    """
    edges = measure.crossings(time, signals["v(clk2)"], vdd / 2, "rise")
    edges = edges[edges < time[-1] - UI]
    if len(edges) < 4:
        raise measure.MeasureError(f"clk2 rose only {len(edges)} times")
    period = np.diff(edges)
    if np.any(np.abs(period - BYTE) > 0.05 * BYTE):
        raise measure.MeasureError(f"clk2 periods run from {period.min() * 1e12:.1f} to "
                                   f"{period.max() * 1e12:.1f} ps, not {BYTE * 1e12:.0f} ps")

    bits = []
    for bit in range(8):
        data = signals[f"v(d{bit})"]
        changes = measure.crossings(time, data, vdd / 2, "both", allow_none=True)
        for change in changes:
            gap = np.min(np.abs(edges - change))
            if gap < DATA_MARGIN:
                raise measure.MeasureError(f"d{bit} changes {gap * 1e12:.0f} ps from a clk2 capture edge")
        bits.append(measure.sample_at(time, data, edges) > vdd / 2)
    return edges, np.column_stack(bits).astype(int).ravel()


def bit_centres(time, crossings):
    """Centres of the bit cells on the serial output, from the phase of its edges."""
    angle = 2 * np.pi * crossings / UI
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * UI
    first = np.ceil((time[0] - phase) / UI)
    last = np.floor((time[-1] - phase) / UI) - 1
    return phase + UI / 2 + UI * np.arange(first, last + 1)


def pattern_span(sent):
    """First and last lone-bit candidates of the pattern, which starts and ends with idle zeros.

    Whatever the pipeline holds ahead of the first captured byte is not compared.
    """
    ones = np.flatnonzero(sent)
    if len(ones) == 0:
        raise measure.MeasureError("the captured bytes hold no pattern")
    if ones[0] == 0 or ones[-1] + 2 >= len(sent):
        raise measure.MeasureError("the captured pattern has no idle bits around it")
    return int(ones[0]), int(ones[-1]) + 1


def align(received, sent, start, end):
    """Index of the received bit that carries sent bit 0, checked from the idle bit before start to end."""
    for shift in range(1 - start, len(received) - end):
        if np.array_equal(received[shift + start - 1:shift + end + 1], sent[start - 1:end + 1]):
            return shift
    raise measure.MeasureError("the serial output does not carry the captured bytes")


def edge_time(time, value, level, after, before, direction):
    found = measure.crossings(time, value, level, direction, allow_none=True)
    found = found[(found > after) & (found < before)]
    if len(found) == 0:
        raise measure.MeasureError(f"an edge near {after * 1e12:.0f} ps does not cross {level:.3f} V")
    return found


def edge_20_80(time, value, vdd, midpoint, rising):
    """20-80% time of the edge whose vdd/2 crossing is at midpoint."""
    low, high = 0.2 * vdd, 0.8 * vdd
    direction = "rise" if rising else "fall"
    first, second = (low, high) if rising else (high, low)
    start = edge_time(time, value, first, midpoint - UI / 2, midpoint, direction)[-1]
    end = edge_time(time, value, second, midpoint, midpoint + UI / 2, direction)[0]
    return end - start


def clock_figures(time, signals, vdd, settle):
    """Worst 20-80% edge and worst high-time error on clk8 and clk8_b after settle."""
    edges, duty = [], []
    for name in ("v(clk8)", "v(clk8_b)"):
        value = signals[name]
        rises = measure.crossings(time, value, vdd / 2, "rise")
        falls = measure.crossings(time, value, vdd / 2, "fall")
        rises = rises[(rises > settle) & (rises < time[-1] - UI)]
        falls = falls[(falls > settle) & (falls < time[-1] - UI)]
        if len(rises) < 4 or len(falls) < 4:
            raise measure.MeasureError(f"{name} has too few edges after {settle * 1e12:.0f} ps")
        period = float(np.median(np.diff(rises)))
        for rise in rises[:-1]:
            fall = falls[falls > rise][0]
            duty.append(fall - rise - period / 2)
        edges += [edge_20_80(time, value, vdd, t, True) for t in rises]
        edges += [edge_20_80(time, value, vdd, t, False) for t in falls]
    worst = max(duty, key=abs)
    return max(edges), worst


def figures(time, signals, vdd):
    serial = signals["v(xtx.serial)"]
    captures, sent = captured_bits(time, signals, vdd)

    # DECODE THE OUTPUT
    crossings = measure.crossings(time, serial, vdd / 2, "both")
    crossings = crossings[crossings > captures[0]]
    if len(crossings) < 4:
        raise measure.MeasureError("the serial output hardly toggles")
    centres = bit_centres(time, crossings)
    centres = centres[centres > captures[0]]
    received = (measure.sample_at(time, serial, centres) > vdd / 2).astype(int)
    start, end = pattern_span(sent)
    shift = align(received, sent, start, end)

    # LONE BITS
    widths, levels = [], []
    for index in range(start, end + 1):
        if sent[index] == sent[index - 1] or sent[index] == sent[index + 1]:
            continue
        centre = centres[shift + index]
        before = crossings[crossings < centre]
        after = crossings[crossings > centre]
        if len(before) == 0 or len(after) == 0 or centre - before[-1] > UI or after[0] - centre > UI:
            raise measure.MeasureError(f"the lone bit at {centre * 1e12:.0f} ps has no edge within a UI")
        widths.append(after[0] - before[-1])
        levels.append(sent[index])
    widths, levels = np.array(widths), np.array(levels)
    if not (np.any(levels == 1) and np.any(levels == 0)):
        raise measure.MeasureError("the captured bytes lack a lone one or a lone zero")

    # OUTPUT EDGES
    first = centres[shift + start] - UI
    last = centres[shift + end] + UI
    edges = []
    for when in crossings[(crossings > first) & (crossings < last)]:
        rising = measure.sample_at(time, serial, [when + UI / 4])[0] > vdd / 2
        edges.append(edge_20_80(time, serial, vdd, when, rising))

    clock_edge, clock_duty = clock_figures(time, signals, vdd, captures[0])
    return {
        "min_width_ps": widths.min() * 1e12,
        "max_width_ps": widths.max() * 1e12,
        "edge_ps": max(edges) * 1e12,
        "min_one_ps": widths[levels == 1].min() * 1e12,
        "min_zero_ps": widths[levels == 0].min() * 1e12,
        "lone_bits": len(widths),
        "clk8_edge_ps": clock_edge * 1e12,
        "clk8_duty_ps": clock_duty * 1e12,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, signals = measure.read_wrdata(folder / "serial.txt", NAMES)
    result = figures(time, signals, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError, IndexError) as error:
        print(f"serial post failed: {error}", file=sys.stderr)
        sys.exit(1)
