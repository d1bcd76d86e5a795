import math
import re
from collections import namedtuple
from collections.abc import Mapping

import numpy as np


class MeasureError(Exception):
    pass


class NoEdges(MeasureError):
    pass


class NoAlignment(MeasureError):
    pass


Alignment = namedtuple("Alignment", "shift start_bit")
Steps = namedtuple("Steps", "amplitude overshoot")
Eye = namedtuple("Eye", "height low_margin high_margin")


# INPUT CHECKS

def _array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _waveform(t, v, what="signal"):
    t = _array(t, "time")
    v = _array(v, what)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but {what} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"{what} needs at least two points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time is not monotonic")
    return t, v


def _bits(bits, what):
    try:
        array = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a list of bits") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be a flat list of bits")
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


# NGSPICE WRDATA FILES

def _vector_name(name):
    name = name.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    voltage = re.fullmatch(r"v\((.+)\)", name)
    if voltage:
        return voltage.group(1)
    return name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with or without wr_singlescale and wr_vecnames.

    Returns (time, {name: values}) with the vectors in the order that they were written.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len({_vector_name(name) for name in names}) != len(names):
        raise MeasureError(f"vector names repeat: {names}")

    try:
        with open(path) as stream:
            lines = [line.split() for line in stream]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = None
    if not all(_is_number(token) for token in lines[0]):
        header = lines.pop(0)
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")

    width = len(lines[0])
    for number, line in enumerate(lines, start=2 if header else 1):
        if len(line) != width:
            raise MeasureError(f"{path} line {number} has {len(line)} columns, expected {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    # column layout
    count = len(names)
    if width == 2 * count:
        time = table[:, 0]
        if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], count, axis=1)):
            raise MeasureError(f"{path} time columns differ")
        columns = [table[:, 2 * index + 1] for index in range(count)]
        written = header[1::2] if header else None
        scales = header[0::2] if header else []
        if any(scale != scales[0] for scale in scales):
            raise MeasureError(f"{path} header has mixed scale columns: {scales}")
    elif width == count + 1:
        time = table[:, 0]
        columns = [table[:, index + 1] for index in range(count)]
        written = header[1:] if header else None
    else:
        raise MeasureError(f"{path} has {width} columns, which fits neither {count} pairs "
                           f"nor one time column and {count} vectors")

    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path} header has {len(header)} names for {width} columns")
        if [_vector_name(name) for name in written] != [_vector_name(name) for name in names]:
            raise MeasureError(f"{path} holds {written}, expected {names}")

    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path} time is not monotonic")
    return time, dict(zip(names, columns))


# BIT STREAMS

def prbs7(nbits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), each output bit being the new bit shifted into the register."""
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or nbits < 0:
        raise MeasureError(f"bit count must be a non-negative integer, got {nbits!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed must be 1 to 127, got {seed!r}")
    state = int(seed)
    bits = []
    for _ in range(nbits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bytes_from_bits(bits):
    """Pack bits into bytes, bit 0 of each byte being the first bit in time."""
    bits = _bits(bits, "bit stream")
    if bits.size % 8:
        raise MeasureError(f"{bits.size} bits do not fill whole bytes")
    weights = 1 << np.arange(8)
    return [int(value) for value in bits.reshape(-1, 8) @ weights]


def bits_from_bytes(values):
    values = list(values)
    if not values:
        raise MeasureError("byte stream is empty")
    bits = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 255:
            raise MeasureError(f"not a byte: {value!r}")
        bits.extend((int(value) >> index) & 1 for index in range(8))
    return bits


# WAVEFORMS

def crossings(t, v, level, direction="both", allow_none=False):
    """Linearly interpolated times at which v crosses level.

    Raises NoEdges when there is none, unless allow_none is set.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")

    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    select = {"rise": rise, "fall": fall, "both": rise | fall}[direction]
    index = np.flatnonzero(select)
    if index.size == 0 and not allow_none:
        raise NoEdges(f"no {direction} crossing of {level:g}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, times):
    t, v = _waveform(t, v)
    times = _array(np.atleast_1d(times), "sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times {times.min():g} to {times.max():g} fall outside "
                           f"the waveform ({t[0]:g} to {t[-1]:g})")
    return np.interp(times, t, v)


def sample_bytes(t, clock, q_signals, vdd, edge="fall"):
    """Sample q0..q7 at every clock edge and return the bits in q0..q7 order, edge by edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    q_signals = list(q_signals)
    if len(q_signals) != 8:
        raise MeasureError(f"expected eight q signals, got {len(q_signals)}")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")

    times = crossings(t, clock, vdd / 2, edge)
    levels = [sample_at(t, q, times) > vdd / 2 for q in q_signals]
    return [int(bit) for bit in np.column_stack(levels).ravel()]


# ALIGNMENT AND BIT ERRORS

def _first_run(matches, length):
    """Start of the first run of at least length true values, or None."""
    if matches.size < length:
        return None
    padded = np.concatenate(([0], matches.astype(np.int32)))
    counts = np.cumsum(padded)
    window = counts[length:] - counts[:-length]
    starts = np.flatnonzero(window == length)
    return int(starts[0]) if starts.size else None


def find_alignment(received_bits, sent_bits, min_bits=64):
    """Find where the sent stream lands in the received one.

    Received bit i lines up with sent bit i - shift, so shift is the latency in bits. The
    alignment point start_bit is the first received bit of a run of min_bits exact matches.
    """
    received = _bits(received_bits, "received stream")
    sent = _bits(sent_bits, "sent stream")
    if isinstance(min_bits, bool) or not isinstance(min_bits, (int, np.integer)) or min_bits < 8:
        raise MeasureError(f"min_bits must be an integer of at least 8, got {min_bits!r}")
    if received.size < min_bits or sent.size < min_bits:
        raise NoAlignment(f"streams of {received.size} and {sent.size} bits are shorter "
                          f"than {min_bits}")

    # A stream sent over more than one PRBS period lines up at several shifts, which compare
    # the same values wherever both overlap. Take the one leaving the most received bits
    # to compare, because the others run off the end of the sent stream early.
    best = None
    for shift in range(min_bits - sent.size, received.size - min_bits + 1):
        first = max(0, shift)
        last = min(received.size, sent.size + shift)
        if last - first < min_bits:
            continue
        start = _first_run(received[first:last] == sent[first - shift:last - shift], min_bits)
        if start is None:
            continue
        start += first
        rank = (last - start, -start)
        if best is None or rank > best[0]:
            best = (rank, Alignment(shift, start))
    if best is None:
        raise NoAlignment(f"no run of {min_bits} received bits matches the sent stream")
    return best[1]


def compare_aligned(received_bits, sent_bits, shift, start_bit):
    """Count bit errors over the whole received bytes from start_bit to the end of the sent stream.

    Returns (errors, bits compared).
    """
    received = _bits(received_bits, "received stream")
    sent = _bits(sent_bits, "sent stream")
    for value, what in ((shift, "shift"), (start_bit, "start_bit")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasureError(f"{what} must be an integer, got {value!r}")
    if not 0 <= start_bit < received.size:
        raise MeasureError(f"start_bit {start_bit} lies outside the {received.size} received bits")
    if start_bit - shift < 0:
        raise MeasureError(f"start_bit {start_bit} comes before the sent stream (shift {shift})")

    first = -(-start_bit // 8) * 8
    last = min(received.size, sent.size + shift) // 8 * 8
    if last <= first:
        raise MeasureError("no whole received byte is covered by the sent stream")
    errors = int(np.count_nonzero(received[first:last] != sent[first - shift:last - shift]))
    return errors, last - first


# LINE STEPS

def line_edge_times(t, v, edge_times, ui, directions=None):
    """Steepest point of the line within 2 UI after each transmit edge.

    The search also stops at the next transmit edge, so a step is never taken for the one before it.
    With directions (+1 for a rising edge, -1 for a falling one) only the slope of the edge's own
    sign counts, because the line can still be slewing from the step before when the window opens.
    """
    t, v = _waveform(t, v, "line voltage")
    edge_times = _array(np.atleast_1d(edge_times), "edge times")
    if directions is None:
        signs = None
    else:
        signs = np.atleast_1d(np.asarray(directions))
        if signs.shape != edge_times.shape or not np.all((signs == 1) | (signs == -1)):
            raise MeasureError("directions must be +1 or -1 for every edge")
    ui = _number(ui, "ui")
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui:g}")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasureError("edge times must increase")
    if edge_times[0] < t[0] or edge_times[-1] + 2 * ui > t[-1]:
        raise MeasureError("the waveform does not cover 2 UI after every edge")

    ends = np.minimum(edge_times + 2 * ui, np.append(edge_times[1:], np.inf))
    step = ui / 250
    line_times = []
    for number, (start, end) in enumerate(zip(edge_times, ends)):
        grid = np.arange(start, end + step / 2, step)
        if grid.size < 2:
            raise MeasureError(f"transmit edges at {start:g} and {end:g} are too close")
        slope = np.diff(np.interp(grid, t, v))
        slope = np.abs(slope) if signs is None else slope * signs[number]
        index = int(np.argmax(slope))
        line_times.append(grid[index] + step / 2)
    return np.array(line_times)


def step_amplitudes(t, v, edge_times, ui):
    """Step height one UI after the line edge and overshoot beyond it, for every transmit edge.

    Both are positive in volts, whichever the step direction.
    """
    t, v = _waveform(t, v, "line voltage")
    line_times = line_edge_times(t, v, edge_times, ui)
    edge_times = np.atleast_1d(np.asarray(edge_times, dtype=float))
    settled = line_times + ui
    if settled[-1] > t[-1]:
        raise MeasureError("the waveform ends before one UI after the last line edge")

    # The settled level is read one UI after the line edge, so a transmit edge before that
    # point would put its own step into the reading.
    early = np.flatnonzero(edge_times[1:] < settled[:-1])
    if early.size:
        k = int(early[0])
        raise MeasureError(f"the edge at {edge_times[k]:.4g} s is followed by another at "
                           f"{edge_times[k + 1]:.4g} s, before its step settles at {settled[k]:.4g} s")

    before = np.interp(edge_times, t, v)
    after = np.interp(settled, t, v)
    amplitude = np.abs(after - before)
    overshoot = []
    for start, end, level, sign in zip(line_times, settled, after, np.sign(after - before)):
        inside = (t > start) & (t < end)
        window = np.concatenate(([np.interp(start, t, v)], v[inside], [level]))
        overshoot.append(max(0.0, float(np.max(sign * (window - level)))))
    return Steps(amplitude, np.array(overshoot))


def min_amplitude(amplitudes):
    return float(np.min(_array(amplitudes, "amplitudes")))


def max_overshoot(overshoots):
    return float(np.max(_array(overshoots, "overshoots")))


# SUPPLY ENERGY

def _integral(t, y, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def energy_per_bit(t, supply_currents, vdd, t0, t1, weights, ui):
    """Weighted supply energy over [t0, t1] in pJ per bit.

    ngspice gives a voltage source's current as flowing into its positive node from outside,
    so a source that delivers power shows a negative current. Each supply is integrated as
    vdd * -i(V), and a negative total means currents of the wrong sign.
    """
    t = _array(t, "time")
    if not isinstance(supply_currents, Mapping) or not supply_currents:
        raise MeasureError("supply currents must be a non-empty mapping of name to current")
    if not isinstance(weights, Mapping) or set(weights) != set(supply_currents):
        raise MeasureError(f"weights {sorted(weights) if isinstance(weights, Mapping) else weights} "
                           f"do not match supplies {sorted(supply_currents)}")
    t0, t1, ui = (_number(value, what) for value, what in ((t0, "t0"), (t1, "t1"), (ui, "ui")))
    if ui <= 0:
        raise MeasureError(f"ui must be positive, got {ui:g}")
    if not t1 > t0:
        raise MeasureError(f"window end {t1:g} is not after its start {t0:g}")

    total = 0.0
    for name, current in supply_currents.items():
        time, current = _waveform(t, current, f"current of {name}")
        if t0 < time[0] or t1 > time[-1]:
            raise MeasureError(f"window {t0:g} to {t1:g} lies outside the waveform")
        if isinstance(vdd, Mapping) and name not in vdd:
            raise MeasureError(f"no vdd given for {name}")
        supply = _number(vdd[name] if isinstance(vdd, Mapping) else vdd, f"vdd of {name}")
        weight = _number(weights[name], f"weight of {name}")
        total += weight * supply * _integral(time, -current, t0, t1)

    if total < 0:
        raise MeasureError(f"supplies absorb {-total:g} J, so the current signs are reversed")
    return total * 1e12 / ((t1 - t0) / ui)


# EYE

def eye_height(t, v, sample_times, bits, reference):
    """Vertical opening at the sample times against reference.

    high_margin is the lowest one above the reference and low_margin the highest zero below
    it, both positive when open, and height is their sum.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    sample_times = _array(np.atleast_1d(sample_times), "sample times")
    if sample_times.size != bits.size:
        raise MeasureError(f"{sample_times.size} sample times for {bits.size} bits")
    if bits.all() or not bits.any():
        raise MeasureError("an eye needs both ones and zeros")
    reference = _number(reference, "reference")

    offset = sample_at(t, v, sample_times) - reference
    high_margin = float(np.min(offset[bits == 1]))
    low_margin = float(-np.max(offset[bits == 0]))
    return Eye(high_margin + low_margin, low_margin, high_margin)
