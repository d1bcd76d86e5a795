import numpy as np

import deskew_table
import measure
from lane_compare import circular_mean
from lane_deck import CAL_RELEASE, UI, LaneError


# DESKEW SEARCH

def choose_deskew_code(table, probe, vdd):
    """Move the sampling clock to the centre of the data eye at the sampler input."""
    time, signals = probe
    nrz = signals["v(xslice.xrx.nrz)"]
    clock = signals["v(sclk)"]
    late = time > CAL_RELEASE + 1e-9
    transitions = measure.crossings(time[late], nrz[late], vdd / 2, "both", allow_none=True)
    samples = measure.crossings(time[late], clock[late], vdd / 2, "both", allow_none=True)
    if len(transitions) < 8 or len(samples) < 8:
        raise LaneError("probe run shows no data or no sampling clock at the samplers")
    edge_phase = circular_mean(transitions, UI)
    sample_phase = circular_mean(samples, UI)
    centre = (edge_phase + UI / 2) % UI
    wanted = (centre - sample_phase + UI / 2) % UI - UI / 2
    return pick_code(table, table[PROBE_CODE] + wanted)


def pick_code(table, target):
    """Code whose delay is nearest target modulo one UI, taking the candidate nearest the middle code."""
    codes = np.array(sorted(table))
    delays = np.array([table[code] for code in codes])
    candidates = []
    for whole in range(-8, 9):
        wanted = target + whole * UI
        if delays[0] - UI / 4 <= wanted <= delays[-1] + UI / 4:
            nearest = int(np.argmin(np.abs(delays - wanted)))
            candidates.append((abs(delays[nearest] - wanted), int(codes[nearest])))
    if not candidates:
        raise LaneError("no deskew code reaches the eye centre")
    best_error = min(error for error, _ in candidates)
    step = float(np.max(np.diff(delays))) if len(delays) > 1 else 0.0
    fitting = [code for error, code in candidates if error <= best_error + step / 2]
    return min(fitting, key=lambda code: abs(code - PROBE_CODE))


PROBE_CODE = 30
DESKEW_CODES = (0, 15, 30, 45, 60)


def deskew_delays(env, folder):
    """Clock delay of every code, interpolated between a few simulated codes."""
    rows = deskew_table.delay_table(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, codes=DESKEW_CODES)
    codes = [row[0] for row in rows]
    delays = [row[1] * 1e-12 for row in rows]
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise LaneError(f"deskew delays are not monotonic: {rows}")
    every = np.arange(61)
    return dict(zip(every.tolist(), np.interp(every, codes, delays).tolist()))
