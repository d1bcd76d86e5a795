#!/usr/bin/env python3
"""Step amplitude, overshoot, long-run levels and edge spread at the latch from the pulse deck."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

UI = 62.5e-12
LONG_RUN_UI = 40
MAX_DELAY_UI = 3


def long_run_edges(edges):
    """Indices of the lone opposite bit after a long run and of its return edge."""
    picked = []
    for k in range(2, len(edges)):
        run = edges[k - 1] - edges[k - 2]
        lone = edges[k] - edges[k - 1]
        if run > LONG_RUN_UI * UI and lone < 1.5 * UI:
            picked += [k - 1, k]
    return picked


def settled_edges(edges):
    """Edges with at least two UI of steady input on both sides.

    Before such an edge the line rests, so its level at the transmit edge is the
    start of the step, and one UI after the line's edge is readable.
    """
    after = np.diff(np.append(edges, np.inf))
    before = np.diff(np.insert(edges, 0, -np.inf))
    return edges[(after >= 2 * UI) & (before >= 2 * UI)]


def timed_edges(edges, ui=UI):
    """Indices of long-run edges and of both edges of every isolated bit.

    A long-run edge ends a run of at least LONG_RUN_UI bits. An isolated bit lasts one
    UI between runs of at least two UI.
    """
    gaps = np.diff(edges)
    picked = set()
    for k in range(1, len(edges)):
        if gaps[k - 1] > LONG_RUN_UI * ui:
            picked.add(k)
    for k in range(1, len(edges)):
        lone = gaps[k - 1] < 1.5 * ui
        before = gaps[k - 2] if k >= 2 else np.inf
        after = gaps[k] if k < len(gaps) else np.inf
        if lone and before >= 2 * ui and after >= 2 * ui:
            picked.update((k - 1, k))
    return np.array(sorted(picked), dtype=int)


def edge_delays(time, drive, out, vdd, edges, ui=UI):
    """Delay from every driver edge to the latch output edge that answers it.

    The latch lags the driver by more than one UI, so the output edges are paired with
    the driver edges in order. Both must alternate alike, and every delay must be
    positive and under MAX_DELAY_UI, or the latch missed or added a flip.
    """
    half = vdd / 2
    rises = measure.crossings(time, out, half, "rise", allow_none=True)
    falls = measure.crossings(time, out, half, "fall", allow_none=True)
    answers = np.concatenate((rises, falls))
    answer_rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(answers)
    answers, answer_rising = answers[order], answer_rising[order]
    answer_rising = answer_rising[answers > edges[0]]
    answers = answers[answers > edges[0]]
    rising = measure.sample_at(time, drive, edges + ui / 4) > half
    if answers.size != edges.size:
        raise measure.MeasureError(f"the latch output made {answers.size} edges for {edges.size} driver edges")
    if np.any(answer_rising != rising):
        raise measure.MeasureError("the latch output edges do not follow the driver's directions")
    delays = answers - edges
    if np.any(delays <= 0) or np.any(delays > MAX_DELAY_UI * ui):
        worst = float(np.max(np.abs(delays)))
        raise measure.MeasureError(f"a latch output edge lags its driver edge by {worst * 1e12:.1f} ps")
    return delays, rising


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("no edge of this kind was found")
    return float(np.max(values) - np.min(values))


def timing(time, drive, out, vdd, edges, ui=UI):
    """Edge spread over the picked edges, and its rising, falling and rise-to-fall parts."""
    picked = timed_edges(edges, ui)
    delays, rising = edge_delays(time, drive, out, vdd, edges, ui)
    delays, rising = delays[picked], rising[picked]
    if not rising.any() or rising.all():
        raise measure.MeasureError("the picked edges do not hold both directions")
    return {
        "ddj": spread(delays),
        "rise": spread(delays[rising]),
        "fall": spread(delays[~rising]),
        "skew": float(np.median(delays[rising]) - np.median(delays[~rising])),
    }


def receiver_delays(time, drive, line, reference, out, vdd, edges, ui=UI):
    """Median delay from the line crossing the reference to the latch output, per direction.

    Only edges that end a long run count, because both directions then start from the rest
    level and cross the reference at the same slope, which keeps the line's history out.
    """
    gaps = np.diff(np.insert(edges, 0, -np.inf))
    picked = np.flatnonzero(gaps > LONG_RUN_UI * ui)
    delays, rising = edge_delays(time, drive, out, vdd, edges, ui)
    difference = line - reference
    own = []
    for k in picked:
        direction = "rise" if rising[k] else "fall"
        crossed = measure.crossings(time, difference, 0.0, direction, allow_none=True)
        crossed = crossed[(crossed > edges[k]) & (crossed < edges[k] + delays[k])]
        if crossed.size == 0:
            raise measure.MeasureError(f"the line does not cross the reference before the latch answers the edge at "
                                       f"{edges[k] * 1e9:.3f} ns")
        own.append(edges[k] + delays[k] - crossed[0])
    own, rising = np.array(own), rising[picked]
    if not rising.any() or rising.all():
        raise measure.MeasureError("the picked edges do not hold both directions")
    rise, fall = float(np.median(own[rising])), float(np.median(own[~rising]))
    return {"latch_rise": rise, "latch_fall": fall, "latch_skew": rise - fall}


def figures(time, signals, vdd):
    drive = signals["v(drv_in)"]
    line = signals["v(rxpad)"]
    reference = signals["v(xlatch.vrc)"]
    edges = measure.crossings(time, drive, vdd / 2, "both")
    if len(edges) < 4:
        raise measure.MeasureError("the driver input shows fewer than four edges")
    steady = settled_edges(edges)
    result = measure.step_amplitudes(time, line, steady, UI)
    amplitude = measure.min_amplitude(result.amplitude)
    overshoot = measure.max_overshoot(result.overshoot)

    # Lone opposite bit after a long run: its level half a UI into the bit, and
    # the level one UI after the edge that returns the line to the run's state.
    picked = long_run_edges(edges)
    if len(picked) < 4:
        raise measure.MeasureError("the long runs with a lone opposite bit were not found")
    rising = measure.sample_at(time, drive, edges + UI / 4) > vdd / 2
    line_times = measure.line_edge_times(time, line, edges, UI, np.where(rising, 1, -1))
    levels = []
    rests = []
    for number, k in enumerate(picked):
        when = line_times[k] + (UI / 2 if number % 2 == 0 else UI)
        offset = measure.sample_at(time, line, [when])[0] - measure.sample_at(time, reference, [when])[0]
        levels.append(offset if rising[k] else -offset)
        if number % 2 == 0:
            # Rest level R: the line against the reference just before the edge that ends the run.
            rest = (measure.sample_at(time, line, [edges[k]])[0]
                    - measure.sample_at(time, reference, [edges[k]])[0])
            rests.append(-rest if rising[k] else rest)
    result = {"amplitude": amplitude, "overshoot": overshoot, "level": float(np.min(levels)),
              "rest_min": float(np.min(rests)), "rest_max": float(np.max(rests))}

    # A latch that misses or adds a flip leaves the edge spread unmeasured, and
    # the line figures still stand, so a weak step fails its own row.
    try:
        result.update(timing(time, drive, signals["v(out)"], vdd, edges))
    except measure.MeasureError as error:
        result["timing_error"] = str(error)
        return result
    try:
        result.update(receiver_delays(time, drive, line, reference, signals["v(out)"], vdd, edges))
    except measure.MeasureError as error:
        result["receiver_error"] = str(error)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"]
    time, signals = measure.read_wrdata(folder / "pulse.txt", names)
    result = figures(time, signals, vdd)
    print(f"amplitude_mv = {result['amplitude'] * 1e3:.2f}")
    print(f"rebound_mv = {result['overshoot'] * 1e3:.2f}")
    print(f"long_run_level_mv = {result['level'] * 1e3:.2f}")
    print(f"rest_min_mv = {result['rest_min'] * 1e3:.2f}")
    print(f"rest_max_mv = {result['rest_max'] * 1e3:.2f}")
    if "timing_error" in result:
        print(f"pulse post: no edge spread, {result['timing_error']}", file=sys.stderr)
        return
    print(f"ddj_ps = {result['ddj'] * 1e12:.2f}")
    print(f"ddj_rise_ps = {result['rise'] * 1e12:.2f}")
    print(f"ddj_fall_ps = {result['fall'] * 1e12:.2f}")
    print(f"rise_fall_skew_ps = {result['skew'] * 1e12:.2f}")
    if "receiver_error" in result:
        print(f"pulse post: no receiver delays, {result['receiver_error']}", file=sys.stderr)
        return
    print(f"latch_rise_ps = {result['latch_rise'] * 1e12:.2f}")
    print(f"latch_fall_ps = {result['latch_fall'] * 1e12:.2f}")
    print(f"latch_skew_ps = {result['latch_skew'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"pulse post failed: {error}", file=sys.stderr)
        sys.exit(1)
