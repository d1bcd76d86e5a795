from statistics import NormalDist

import numpy as np

from .link import CDJ_PS, GRID, RJ_PS, UI_PS, Lanes, prbs7

Q_1E12 = 7.03
DUAL_DIRAC_Q = 14.07  # both tails at 1e-12
TAIL_TOP = 1e-2      # tail region fitted on the Q scale
CHUNK = 16384
PATTERN_MIN = 1000
LANE_BITS_MIN = 100
WARMUP = 1024        # bits before the edges of a noise-free run are taken, about 30 bias time constants
MARGIN_STEP_MV = 0.25
MARGIN_FIRST_MV = 4.0
MARGIN_TOP_MV = 128.0   # past the largest step less its rest level (192 - 48 mV at ff_cold)


class EyeError(RuntimeError):
    pass


def _tail_fit(values, upper):
    """Gaussian tail fitted on the Q scale: returns the edge position at Q = 7.03."""
    values = np.sort(np.asarray(values, dtype=float))
    if values.size < 200:
        raise EyeError(f"{values.size} edges are too few for a bathtub")
    if not upper:
        values = -values[::-1]
    count = values.size
    rank = np.arange(count)
    survival = (count - rank - 0.5) / count
    chosen = survival <= TAIL_TOP
    normal = NormalDist()
    q = np.array([normal.inv_cdf(1 - p) for p in survival[chosen]])
    x = values[chosen]
    slope, intercept = np.polyfit(q, x, 1)
    if not slope > 0:
        raise EyeError("the edge tail does not widen on the Q scale")
    edge = intercept + slope * Q_1E12
    return edge if upper else -edge


def bathtub_width_ps(left, right, window_ps=0.0):
    """Opening at 1e-12 between the latest left edges and the earliest right edges."""
    return _tail_fit(right, upper=False) - _tail_fit(left, upper=True) - window_ps


def dual_dirac_width_ps(left, right, window_ps):
    """Opening at 1e-12 from the noise-free edges: their deterministic spread, then both jitter tails and the window."""
    edges = []
    for name, values in (("left", left), ("right", right)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise EyeError(f"no {name} edges for a dual-Dirac width")
        if not np.all(np.isfinite(values)):
            raise EyeError(f"the {name} edges are not all finite")
        edges.append(values)
    if isinstance(window_ps, bool) or not isinstance(window_ps, (int, float)) or not 0.0 <= window_ps < UI_PS:
        raise EyeError(f"decision window {window_ps!r} is not a time within one UI")
    return float(edges[1].min() - edges[0].max()) - DUAL_DIRAC_Q * RJ_PS - 2 * CDJ_PS - window_ps


def _batch(link, lanes):
    cores = [link.lanes[i] for i in lanes]
    batch = Lanes(link.tables, link.seed, [lane.index for lane in cores], [lane.offset_mv for lane in cores],
                  [lane.skew_ps for lane in cores], [lane.duty_ps for lane in cores],
                  [lane._phase for lane in cores], [lane.residual_mv for lane in cores])
    for row, lane in enumerate(cores):
        os_code, dsk_code, dcc_code, _ = lane.codes
        batch.os_code[row] = os_code
        batch.dsk_code[row] = dsk_code
        batch.dcc_code[row] = dcc_code
    return batch


def _run(batch, bits, record=True, pattern=None, warmup=0):
    """Runs the batch on PRBS7 or a given pattern, taking edges from bit warmup on."""
    pattern = prbs7(bits) if pattern is None else np.asarray(pattern, dtype=np.uint8)
    if pattern.size != bits or not 0 <= warmup < bits:
        raise EyeError(f"a run of {bits} bits with {warmup} warm-up bits")
    received = []
    batch.record = False
    if warmup:
        received.append(batch.run(pattern[:warmup]))
    batch.record = record
    for first in range(warmup, bits, CHUNK):
        received.append(batch.run(pattern[first:first + CHUNK]))
    return pattern, np.concatenate(received, axis=1)


def _edges(batch, row, parity):
    left = np.concatenate(batch.left[row][parity]) if batch.left[row][parity] else np.zeros(0)
    right = np.concatenate(batch.right[row][parity]) if batch.right[row][parity] else np.zeros(0)
    return left, right


def _errors(pattern, received, latency):
    """Bit errors at the best whole-bit shift near the model's own latency."""
    best = None
    for shift in range(latency - 4, latency + 6):
        if shift < 0:
            continue
        got = received[shift + 40:]
        sent = pattern[40:len(pattern) - shift]
        errors = int(np.count_nonzero(got != sent[:got.size]))
        if best is None or errors < best[0]:
            best = (errors, shift, got.size)
    return best


def eye_width_ui(link, bits=1_000_000):
    """Every lane at its codes on PRBS7 with the aggressor running; the smallest bathtub width."""
    batch = _batch(link, range(len(link.lanes)))
    pattern, received = _run(batch, bits)
    window = link.params.sampler_window_ps
    lanes = []
    for row, lane in enumerate(link.lanes):
        widths = [bathtub_width_ps(*_edges(batch, row, parity), window) for parity in (0, 1)]
        errors, shift, compared = _errors(pattern, received[row], batch.latency)
        lanes.append({"lane": lane.index, "even_ps": float(widths[0]), "odd_ps": float(widths[1]),
                      "width_ui": float(min(widths)) / UI_PS, "errors": errors, "compared": compared, "shift": shift})
    worst = worst_lane(lanes)
    return {"width_ui": worst["width_ui"], "worst_lane": worst["lane"], "bits": bits, "lanes": lanes}


def lane_errors(lane, bits):
    """Errors of one lane at its codes on PRBS7 from the idle line, noise and jitter on."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < LANE_BITS_MIN:
        raise EyeError(f"{bits!r} bits are too few to count errors")
    batch = _batch(lane._link, [lane.index])
    pattern, received = _run(batch, bits, record=False)
    errors, shift, compared = _errors(pattern, received[0], batch.latency)
    return {"errors": errors, "compared": compared, "shift": shift}


def eye_width_dual_dirac_ui(link, pattern, warmup=WARMUP):
    """Every lane at its codes on the given pattern with noise and jitter off; the smallest dual-Dirac width."""
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or pattern.size <= warmup + PATTERN_MIN:
        raise EyeError(f"a pattern of {pattern.size} bits is too short after {warmup} warm-up bits")
    if not (pattern.dtype.kind in "biu" and 0 <= pattern.min() and pattern.max() <= 1):
        raise EyeError("the pattern must be 0 and 1")
    batch = _batch(link, range(len(link.lanes)))
    batch.noise_on = False
    batch.jitter_on = False
    pattern, received = _run(batch, pattern.size, pattern=pattern, warmup=warmup)
    window = link.params.sampler_window_ps
    lanes = []
    for row, lane in enumerate(link.lanes):
        widths = [dual_dirac_width_ps(*_edges(batch, row, parity), window) for parity in (0, 1)]
        errors, shift, compared = _errors(pattern, received[row], batch.latency)
        lanes.append({"lane": lane.index, "even_ps": widths[0], "odd_ps": widths[1], "width_ui": min(widths) / UI_PS,
                      "errors": errors, "compared": compared})
    worst = worst_lane(lanes)
    return {"width_ui": worst["width_ui"], "worst_lane": worst["lane"], "bits": int(pattern.size), "lanes": lanes}


def voltage_margin_mv(link, sign, bits=20_000, step_mv=MARGIN_STEP_MV, top_mv=MARGIN_TOP_MV):
    """Smallest residual offset of the given sign at which a lane errs in `bits` PRBS7 bits at its codes.

    Every lane is searched at once, one row each: doubling from MARGIN_FIRST_MV
    until it errs, then halving the interval down to one step. Returns the
    worst lane's first erring residual as a magnitude, and each lane's.
    """
    if sign not in (1, -1):
        raise EyeError(f"sign {sign!r} is not +1 or -1")
    lanes = len(link.lanes)
    low = np.zeros(lanes)
    high = np.full(lanes, np.inf)
    high[_lane_errors(link, range(lanes), np.zeros(lanes), bits) > 0] = 0.0
    trial = np.full(lanes, MARGIN_FIRST_MV)

    # DOUBLING
    while True:
        rows = np.nonzero(np.isinf(high) & (trial <= top_mv))[0]
        if not rows.size:
            break
        errors = _lane_errors(link, rows, sign * trial[rows], bits)
        for row, found in zip(rows, errors):
            if found:
                high[row] = trial[row]
            else:
                low[row] = trial[row]
                trial[row] *= 2
    if np.isinf(high).any():
        missing = [link.lanes[row].index for row in np.nonzero(np.isinf(high))[0]]
        raise EyeError(f"lanes {missing} ran {bits} bits without error up to {top_mv} mV")

    # HALVING
    while True:
        rows = np.nonzero(high - low > step_mv * 1.001)[0]
        if not rows.size:
            break
        middle = (low[rows] + high[rows]) / 2
        errors = _lane_errors(link, rows, sign * middle, bits)
        for row, value, found in zip(rows, middle, errors):
            if found:
                high[row] = value
            else:
                low[row] = value
    found = [{"lane": lane.index, "margin_mv": float(high[row])} for row, lane in enumerate(link.lanes)]
    worst = min(found, key=lambda item: item["margin_mv"])
    return {"margin_mv": worst["margin_mv"], "worst_lane": worst["lane"], "bits": bits, "lanes": found}


def _lane_errors(link, rows, residuals, bits):
    """Errors of the given lanes at their codes with residual offsets added to their own."""
    batch = _batch(link, rows)
    batch.residual = batch.residual + np.asarray(residuals, dtype=float)
    pattern, received = _run(batch, bits, record=False)
    return np.array([_errors(pattern, received[row], batch.latency)[0] for row in range(batch.count)])


def worst_lane(lanes):
    if not lanes:
        raise EyeError("no lanes")
    return min(lanes, key=lambda item: item["width_ui"])


def train(link, bits=4096):
    """Codes an ideal training would find: trim to the offset, clock at the eye centre, duty trimmed.

    A first pass from the probe code centres on the edge medians, which stay on their own
    side of the sample wherever it starts; a second pass centres the opening itself.
    """
    tables = link.tables
    for lane in link.lanes:
        os_code = int(np.argmin(np.abs(tables.dac - lane.offset_mv)))
        lane.set_codes(os_code, 30, link.params.dcc_reference, False)
    for middle in (np.median, lambda left, right: None):
        batch = _batch(link, range(len(link.lanes)))
        _run(batch, bits)
        for row, lane in enumerate(link.lanes):
            centres = []
            for parity in (0, 1):
                left = np.concatenate(batch.left[row][parity])
                right = np.concatenate(batch.right[row][parity])
                if middle is np.median:
                    centres.append((np.median(left) + np.median(right)) / 2)
                else:
                    centres.append((np.quantile(left, 0.999) + np.quantile(right, 0.001)) / 2)
            os_code, now, dcc_now, _ = lane.codes
            target = tables.even[now] + centres[0]
            best = None
            for whole in range(-6, 7):
                wanted = target + whole * UI_PS
                code = int(np.argmin(np.abs(tables.even - wanted)))
                key = (round(abs(tables.even[code] - wanted), 1), abs(code - 30))
                if best is None or key < best[0]:
                    best = (key, code)
            # The odd sampler moves by the difference of its own centre and the even one's.
            wanted = tables.dcc[dcc_now] + centres[1] - centres[0]
            dcc_code = int(np.argmin(np.abs(tables.dcc - wanted)))
            lane.set_codes(os_code, best[1], dcc_code, False)
    return [lane.codes[:3] for lane in link.lanes]


def eye_height_mv(lane, phase_ps, bits=320, idle=16):
    """Eye height of the model's line at phase_ps after each bit's slot starts at the driver input."""
    link = lane._link
    batch = _batch(link, [lane.index])
    batch.keep_line = True
    batch.noise_on = False
    # The lane bench's aggressor idles with the victim and starts its PRBS7 with it.
    batch.delay_aggressor(idle)
    pattern = np.concatenate([np.zeros(idle, dtype=np.uint8), prbs7(bits)])
    batch.run(pattern)
    line = np.concatenate(batch.line_trace, axis=1)[0]
    times = (np.arange(idle, idle + bits) * UI_PS + phase_ps) / (UI_PS / GRID)
    inside = times < line.size - 1
    values = np.interp(times[inside], np.arange(line.size), line)
    labels = pattern[idle:][inside]
    if labels.all() or not labels.any():
        raise EyeError("an eye needs both ones and zeros")
    return float(values[labels == 1].min() - values[labels == 0].max())
