import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError, NoAlignment, NoEdges  # noqa: E402

UI = 62.5e-12


def piecewise(t, corners):
    """Piecewise-linear waveform through (time, value) corners, flat outside them."""
    times, values = zip(*corners)
    return np.interp(t, times, values)


# WRDATA FILES

TIME = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
VALUES = {"v(a)": np.array([0.0, 0.1, 0.7, 0.7]), "i(vtx)": np.array([0.0, -2e-4, -1e-3, -5e-4])}


def write(path, header, rows):
    lines = [" ".join(f"{token:<15}" for token in header)] if header else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def pair_rows():
    return [[x for name in VALUES for x in (TIME[k], VALUES[name][k])] for k in range(TIME.size)]


def single_rows():
    return [[TIME[k]] + [VALUES[name][k] for name in VALUES] for k in range(TIME.size)]


@pytest.mark.parametrize("layout", ["pairs", "pairs_named", "single", "single_named"])
def test_read_wrdata_layouts(tmp_path, layout):
    if layout.startswith("pairs"):
        header = ["time", "v(a)", "time", "i(Vtx)"] if layout.endswith("named") else None
        path = write(tmp_path / "out.txt", header, pair_rows())
    else:
        header = ["time", "v(a)", "i(Vtx)"] if layout.endswith("named") else None
        path = write(tmp_path / "out.txt", header, single_rows())

    time, data = measure.read_wrdata(path, ["a", "i(vtx)"])
    assert np.array_equal(time, TIME)
    assert np.array_equal(data["a"], VALUES["v(a)"])
    assert np.array_equal(data["i(vtx)"], VALUES["i(vtx)"])


def test_read_wrdata_ngspice_text(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(
        " time            v(a)            time            v(b)           \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  7.00000000e-01 \n"
        " 1.00000000e-14  3.50000000e-01  1.00000000e-14  6.00000000e-01 \n")
    time, data = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert time.tolist() == [0.0, 1e-14]
    assert data["v(a)"].tolist() == [0.0, 0.35]
    assert data["v(b)"].tolist() == [0.7, 0.6]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n 2e-12 0.5 2e-12\n",
    " 0.0 0.1 0.0 0.2\n 1e-12 zz 1e-12 0.4\n",
    " 0.0 0.1 0.0 0.2\n 1e-12 nan 1e-12 0.4\n",
    " 0.0 0.1 0.0 0.2\n 2e-12 0.3 2e-12 0.4\n 1e-12 0.5 1e-12 0.6\n",
    " 0.0 0.1 0.0 0.2\n 1e-12 0.3 2e-12 0.4\n",
    " 0.0 0.1 0.2 0.9\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n",
    " 0.0 0.1 0.0 0.2 0.0 0.3\n 1e-12 0.1 1e-12 0.2 1e-12 0.3\n",
    " time v(a) time v(c)\n 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n",
    " time v(a)\n 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n",
    " 0.0 0.1 0.0 0.2\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# BIT STREAMS

def test_prbs7_recurrence_and_period():
    seed = 0x5A
    bits = measure.prbs7(300, seed)
    history = [(seed >> shift) & 1 for shift in range(6, -1, -1)] + bits
    assert all(history[n] == history[n - 6] ^ history[n - 7] for n in range(7, len(history)))
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    assert measure.prbs7(5) == [0, 0, 0, 0, 0]
    assert measure.prbs7(8)[5:] == [0, 1, 0]


def test_prbs7_runs():
    text = "".join(map(str, measure.prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


@pytest.mark.parametrize("nbits, seed", [(-1, 0x7F), (8, 0), (8, 128), (2.5, 0x7F)])
def test_prbs7_bad_arguments(nbits, seed):
    with pytest.raises(MeasureError):
        measure.prbs7(nbits, seed)


def test_byte_bit_order():
    assert measure.bytes_from_bits([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == [1, 128]
    assert measure.bits_from_bytes([0x03, 0x80]) == [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    bits = measure.prbs7(64)
    assert measure.bits_from_bytes(measure.bytes_from_bits(bits)) == bits


@pytest.mark.parametrize("call", [
    lambda: measure.bytes_from_bits([1, 0, 1]),
    lambda: measure.bytes_from_bits([2, 0, 0, 0, 0, 0, 0, 0]),
    lambda: measure.bytes_from_bits([]),
    lambda: measure.bits_from_bytes([256]),
    lambda: measure.bits_from_bytes([-1]),
    lambda: measure.bits_from_bytes([]),
])
def test_byte_bit_bad_input(call):
    with pytest.raises(MeasureError):
        call()


# WAVEFORMS

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_directions():
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25, "both") == pytest.approx(
        [0.25, 1.75, 2.25, 3.75])


def test_crossings_none():
    with pytest.raises(NoEdges):
        measure.crossings(TRIANGLE_T, TRIANGLE_V, 1.5, "rise")
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 1.5, "rise", allow_none=True).size == 0


@pytest.mark.parametrize("t, v, direction", [
    (TRIANGLE_T, [0.0, 1.0, np.nan, 1.0, 0.0], "rise"),
    (TRIANGLE_T, TRIANGLE_V[:4], "rise"),
    ([0.0, 2.0, 1.0, 3.0, 4.0], TRIANGLE_V, "rise"),
    (TRIANGLE_T, TRIANGLE_V, "up"),
    ([], [], "rise"),
])
def test_crossings_bad_input(t, v, direction):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, direction)


def test_sample_at():
    assert measure.sample_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], [0.25, 0.5, 1.5]) == pytest.approx(
        [0.5, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.sample_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], [2.5])


def byte_bench(values, vdd=0.7, period=500e-12, edge=10e-12):
    """Clock rising at 0.05 and falling at 0.6 of each period, q changing at 0.1."""
    t = np.arange(0.0, (len(values) + 0.5) * period, 1e-12)
    clock_corners = [(0.0, 0.0)]
    for n in range(len(values) + 1):
        rise, fall = (n + 0.05) * period, (n + 0.6) * period
        clock_corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                          (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    clock = piecewise(t, clock_corners)
    q_signals = []
    for bit in range(8):
        corners, level = [(0.0, 0.0)], 0.0
        for n, value in enumerate(values):
            new = vdd * ((value >> bit) & 1)
            change = (n + 0.1) * period
            corners += [(change - edge / 2, level), (change + edge / 2, new)]
            level = new
        q_signals.append(piecewise(t, corners))
    return t, clock, q_signals


def test_sample_bytes_edges():
    values = [0x01, 0x80, 0xA5, 0x3C]
    t, clock, q_signals = byte_bench(values)
    assert measure.sample_bytes(t, clock, q_signals, 0.7) == measure.bits_from_bytes(values)
    rising = measure.sample_bytes(t, clock, q_signals, 0.7, edge="rise")
    assert rising == measure.bits_from_bytes([0] + values)


def test_sample_bytes_bad_input():
    t, clock, q_signals = byte_bench([0x01, 0x02])
    with pytest.raises(MeasureError):
        measure.sample_bytes(t, clock, q_signals[:7], 0.7)
    with pytest.raises(NoEdges):
        measure.sample_bytes(t, np.zeros_like(t), q_signals, 0.7)
    with pytest.raises(MeasureError):
        measure.sample_bytes(t, clock, q_signals, 0.7, edge="both")


# ALIGNMENT AND BIT ERRORS

def test_alignment_known_shift():
    sent = measure.prbs7(320)
    received = [1] * 37 + sent[:283]
    assert measure.find_alignment(received, sent) == (37, 37)


def test_alignment_negative_shift():
    sent = measure.prbs7(320)
    assert measure.find_alignment(sent[20:300], sent) == (-20, 0)


def test_alignment_past_an_early_error():
    sent = measure.prbs7(320)
    received = [0] * 30 + sent[:290]
    received[40] ^= 1
    assert measure.find_alignment(received, sent) == (30, 41)


@pytest.mark.parametrize("received", [
    list(np.random.default_rng(7).integers(0, 2, 320)),
    [bit ^ (index % 40 == 39) for index, bit in enumerate(measure.prbs7(320))],
    measure.prbs7(40),
])
def test_alignment_garbled(received):
    with pytest.raises(NoAlignment):
        measure.find_alignment(received, measure.prbs7(320))


def test_alignment_empty():
    with pytest.raises(MeasureError):
        measure.find_alignment([], measure.prbs7(320))


def test_compare_counts_error_once():
    sent = measure.prbs7(320)
    received = [1] * 37 + sent[:283]
    assert measure.compare_aligned(received, sent, 37, 37) == (0, 280)
    received[100] ^= 1
    assert measure.compare_aligned(received, sent, 37, 37) == (1, 280)


def test_compare_whole_bytes_covered_by_sent():
    sent = measure.prbs7(320)
    received = [1] * 37 + sent[:283]
    received[38] ^= 1
    assert measure.compare_aligned(received, sent[:200], 37, 37) == (0, 192)


@pytest.mark.parametrize("shift, start_bit", [(37, 30), (37, 400), (37.0, 37), (318, 318)])
def test_compare_bad_alignment(shift, start_bit):
    sent = measure.prbs7(320)
    with pytest.raises(MeasureError):
        measure.compare_aligned([1] * 37 + sent[:283], sent, shift, start_bit)


# LINE STEPS

def line_bench(steps, delay=20e-12):
    """Line stepping delay after each edge, peaking at amplitude plus overshoot, settling in 20 ps."""
    t = np.arange(0.0, 1.2e-9, 0.5e-12)
    corners, level, edges = [(0.0, 0.0)], 0.0, []
    for index, (sign, amplitude, overshoot) in enumerate(steps):
        edge = 0.2e-9 + 0.4e-9 * index
        start = edge + delay - 5e-12
        corners += [(start, level), (start + 10e-12, level + sign * (amplitude + overshoot)),
                    (start + 30e-12, level + sign * amplitude)]
        level += sign * amplitude
        edges.append(edge)
    return t, piecewise(t, corners), np.array(edges)


@pytest.mark.parametrize("steps", [
    [(1, 0.12, 0.01), (-1, 0.09, 0.03)],
    [(-1, 0.09, 0.03), (1, 0.12, 0.01)],
])
def test_step_amplitudes(steps):
    t, v, edges = line_bench(steps)
    amplitude, overshoot = measure.step_amplitudes(t, v, edges, UI)
    assert amplitude == pytest.approx([step[1] for step in steps], abs=1e-9)
    assert overshoot == pytest.approx([step[2] for step in steps], abs=1e-9)
    assert measure.min_amplitude(amplitude) == pytest.approx(0.09)
    assert measure.max_overshoot(overshoot) == pytest.approx(0.03)


def test_line_edges_follow_their_own_transmit_edge():
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    edges = np.array([0.2e-9, 0.2e-9 + UI])
    v = piecewise(t, [(edges[0] + 15e-12, 0.0), (edges[0] + 25e-12, 0.1),
                      (edges[1] + 15e-12, 0.1), (edges[1] + 25e-12, 0.0)])
    assert measure.line_edge_times(t, v, edges, UI) == pytest.approx(edges + 20e-12, abs=5.1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_edge_follows_the_edge_direction_past_a_faster_slew_before_it(sign):
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    edges = np.array([0.1e-9, 0.2e-9])
    # The first step is still slewing hard when the second edge's window opens.
    v = sign * piecewise(t, [(0.19e-9, 0.0), (0.205e-9, 0.15), (0.215e-9, 0.15), (0.245e-9, 0.05)])
    directions = [sign, -sign]
    found = measure.line_edge_times(t, v, edges, UI, directions)
    assert found[1] == pytest.approx(0.23e-9, abs=16e-12)
    assert measure.line_edge_times(t, v, edges, UI)[1] < 0.206e-9


@pytest.mark.parametrize("directions", [[1], [1, 0], [1, 2], ["up", "down"]])
def test_line_edge_refuses_garbled_directions(directions):
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    v = piecewise(t, [(0.1e-9, 0.0), (0.12e-9, 0.1)])
    with pytest.raises(MeasureError):
        measure.line_edge_times(t, v, [0.1e-9, 0.2e-9], UI, directions)


def test_step_needs_a_steady_input():
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    edges = [0.2e-9, 0.2e-9 + UI]
    v = piecewise(t, [(0.215e-9, 0.0), (0.225e-9, 0.1), (0.215e-9 + UI, 0.1), (0.225e-9 + UI, 0.0)])
    with pytest.raises(MeasureError, match="before its step settles"):
        measure.step_amplitudes(t, v, edges, UI)


def test_step_without_overshoot():
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    v = piecewise(t, [(0.215e-9, 0.3), (0.225e-9, 0.18)])
    amplitude, overshoot = measure.step_amplitudes(t, v, [0.2e-9], UI)
    assert amplitude == pytest.approx([0.12])
    assert overshoot == pytest.approx([0.0], abs=1e-12)


def test_step_starts_from_the_transmit_edge():
    t = np.arange(0.0, 0.6e-9, 0.5e-12)
    v = piecewise(t, [(0.1e-9, 0.0), (0.2e-9, 0.03), (0.215e-9, 0.03), (0.225e-9, 0.13)])
    amplitude, _ = measure.step_amplitudes(t, v, [0.2e-9], UI)
    assert amplitude == pytest.approx([0.1])


@pytest.mark.parametrize("values", [[0.05, 0.02, 0.04], [0.02, 0.05, 0.04]])
def test_worst_picks(values):
    assert measure.min_amplitude(values) == 0.02
    assert measure.max_overshoot(values) == 0.05


@pytest.mark.parametrize("edges", [[], [0.2e-9, 0.1e-9], [1.15e-9], [np.nan]])
def test_step_bad_edges(edges):
    t, v, _ = line_bench([(1, 0.1, 0.0)])
    with pytest.raises(MeasureError):
        measure.step_amplitudes(t, v, edges, UI)


def test_worst_of_nothing():
    with pytest.raises(MeasureError):
        measure.min_amplitude([])
    with pytest.raises(MeasureError):
        measure.max_overshoot([0.01, np.nan])


# SUPPLY ENERGY

ENERGY_T = np.linspace(0.0, 2e-9, 201)


def test_energy_constant_current():
    current = np.full(ENERGY_T.size, -1e-3)
    energy = measure.energy_per_bit(ENERGY_T, {"vdd_tx": current}, 0.7, 0.5e-9, 1.5e-9,
                                    {"vdd_tx": 1.0}, UI)
    assert energy == pytest.approx(0.7e-3 * 1e-9 * 1e12 / 16)
    doubled = measure.energy_per_bit(ENERGY_T, {"vdd_tx": 2 * current}, 0.7, 0.5e-9, 1.5e-9,
                                     {"vdd_tx": 1.0}, UI)
    assert doubled == pytest.approx(2 * energy)


def test_energy_weights_and_window():
    currents = {"vdd_tx": -1e-3 * ENERGY_T / 1e-9, "vdd_clk": np.full(ENERGY_T.size, -2e-3)}
    t0, t1 = 0.503e-9, 1.507e-9
    energy = measure.energy_per_bit(ENERGY_T, currents, 0.7, t0, t1,
                                    {"vdd_tx": 1.0, "vdd_clk": 1 / 16}, UI)
    joules = 0.7 * (1e-3 / 1e-9 * (t1**2 - t0**2) / 2 + 2e-3 * (t1 - t0) / 16)
    assert energy == pytest.approx(joules * 1e12 / ((t1 - t0) / UI))


@pytest.mark.parametrize("currents, weights, t0, t1", [
    ({"vdd_tx": np.full(201, 1e-3)}, {"vdd_tx": 1.0}, 0.5e-9, 1.5e-9),
    ({"vdd_tx": np.full(201, -1e-3)}, {"vdd_rx": 1.0}, 0.5e-9, 1.5e-9),
    ({"vdd_tx": np.full(201, -1e-3)}, {"vdd_tx": 1.0}, 1.5e-9, 0.5e-9),
    ({"vdd_tx": np.full(201, -1e-3)}, {"vdd_tx": 1.0}, 0.5e-9, 2.5e-9),
    ({"vdd_tx": np.full(200, -1e-3)}, {"vdd_tx": 1.0}, 0.5e-9, 1.5e-9),
    ({"vdd_tx": np.append(np.full(200, -1e-3), np.nan)}, {"vdd_tx": 1.0}, 0.5e-9, 1.5e-9),
    ({}, {}, 0.5e-9, 1.5e-9),
])
def test_energy_bad_input(currents, weights, t0, t1):
    with pytest.raises(MeasureError):
        measure.energy_per_bit(ENERGY_T, currents, 0.7, t0, t1, weights, UI)


# EYE

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_eye_height(order):
    levels = np.array([0.8, 0.2, 0.7, 0.35])[order]
    bits = np.array([1, 0, 1, 0])[order]
    t = np.arange(4) * UI
    height, low_margin, high_margin = measure.eye_height(t, levels, t, bits, 0.5)
    assert high_margin == pytest.approx(0.2)
    assert low_margin == pytest.approx(0.15)
    assert height == pytest.approx(0.35)


def test_eye_closed_is_negative():
    t = np.arange(2) * UI
    height, low_margin, high_margin = measure.eye_height(t, [0.45, 0.6], t, [1, 0], 0.5)
    assert (height, low_margin, high_margin) == pytest.approx((-0.15, -0.1, -0.05))


@pytest.mark.parametrize("bits, times", [([1, 1], [0.0, UI]), ([1, 0], [0.0]), ([1, 0], [0.0, 9 * UI])])
def test_eye_bad_input(bits, times):
    t = np.arange(2) * UI
    with pytest.raises(MeasureError):
        measure.eye_height(t, [0.7, 0.1], times, bits, 0.5)
