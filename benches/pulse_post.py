#!/usr/bin/env python3
"""Step amplitude, overshoot and long-run levels at the latch input from the pulse deck."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

UI = 62.5e-12
LONG_RUN_UI = 40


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
    line_times = measure.line_edge_times(time, line, edges, UI)
    rising = measure.sample_at(time, drive, edges + UI / 4) > vdd / 2
    levels = []
    for number, k in enumerate(picked):
        when = line_times[k] + (UI / 2 if number % 2 == 0 else UI)
        offset = measure.sample_at(time, line, [when])[0] - measure.sample_at(time, reference, [when])[0]
        levels.append(offset if rising[k] else -offset)
    return amplitude, overshoot, float(np.min(levels))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"]
    time, signals = measure.read_wrdata(folder / "pulse.txt", names)
    amplitude, overshoot, level = figures(time, signals, vdd)
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"rebound_mv = {overshoot * 1e3:.2f}")
    print(f"long_run_level_mv = {level * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"pulse post failed: {error}", file=sys.stderr)
        sys.exit(1)
