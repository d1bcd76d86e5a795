import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lane_compare  # noqa: E402
import lane_deck  # noqa: E402
import measure  # noqa: E402

UI = lane_deck.UI
VDD = 0.7


def test_circular_mean_wraps_round_the_unit_interval():
    times = np.array([1, 2, 61, 62]) * 1e-12 + 5 * UI
    assert lane_compare.circular_mean(times, UI) == pytest.approx(62.0e-12, abs=0.1e-12) or \
        lane_compare.circular_mean(times, UI) == pytest.approx(0.0, abs=0.6e-12)
    assert lane_compare.circular_mean(np.array([20e-12, 22e-12]), UI) == pytest.approx(21e-12, abs=0.01e-12)


def test_nrz_points_puts_edges_at_the_change_times():
    points = lane_deck.nrz_points([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9], VDD, 20e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 20e-12, VDD), (3e-9, VDD), (3e-9 + 20e-12, 0.0)]


def test_corner_environment_fails_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(lane_deck.LaneError):
        lane_deck.corner_environment()


# BIT COMPARISON

def stream(idle, shift, bits, tail=16):
    """Received stream: the sent one (idle zeros, PRBS, tail zeros) delayed by shift bits, with zeros after."""
    sent = [0] * idle + bits + [0] * tail
    received = [0] * shift + sent + [0] * 40
    return sent, received


def test_compare_prbs_finds_the_shift_behind_idle_zeros():
    bits = measure.prbs7(320)
    sent, received = stream(80, 7, bits)
    errors, compared = lane_compare.compare_prbs(received, sent, 80, 320)
    assert errors == 0
    assert compared == 320


def test_compare_prbs_counts_only_the_prbs_bits_as_compared():
    bits = measure.prbs7(320)
    sent, received = stream(80, 7, bits, tail=0)
    errors, compared = lane_compare.compare_prbs(received, sent, 80, 320)
    assert errors == 0
    assert compared == 313


def test_compare_prbs_counts_an_error_in_the_idle_bits():
    bits = measure.prbs7(320)
    sent, received = stream(80, 7, bits)
    received[80 + 2] ^= 1
    errors, compared = lane_compare.compare_prbs(received, sent, 80, 320)
    assert (errors, compared) == (1, 320)


def test_compare_prbs_counts_a_planted_error_once_and_an_early_one_too():
    bits = measure.prbs7(320)
    sent, received = stream(80, 5, bits)
    for index in (80 + 5 + 2, 80 + 5 + 200):
        received[index] ^= 1
    errors, compared = lane_compare.compare_prbs(received, sent, 80, 320)
    assert errors == 2
    assert compared >= 304


def test_compare_prbs_fails_on_a_garbled_stream():
    bits = measure.prbs7(320)
    sent = [0] * 80 + bits
    noise = np.random.default_rng(7).integers(0, 2, 500).tolist()
    with pytest.raises(measure.MeasureError):
        lane_compare.compare_prbs(noise, sent, 80, 320)


def test_compare_prbs_fails_on_an_empty_stream():
    with pytest.raises(measure.MeasureError):
        lane_compare.compare_prbs([], [0] * 80 + measure.prbs7(320), 80, 320)


# EYE AT THE LATCH INPUT

def line_waveform(bits, first_capture, latency, first_bit, delay, high, low):
    """Line against the reference: high for ones, -low for zeros, switching delay after each bit slot."""
    time = np.arange(0, first_capture + latency + (first_bit + len(bits) + 6) * UI, 0.5e-12)
    line = np.full_like(time, -low)
    for index, bit in enumerate(bits):
        start = first_capture + latency + (first_bit + index) * UI + delay
        line[time >= start] = high if bit else -low
    return time, {"v(rxpad)": line, "v(xslice.xrx.xlatch.vrc)": np.zeros_like(time)}


@pytest.mark.parametrize("high, low", [(0.050, 0.030), (0.030, 0.050)])
def test_latch_eye_height_is_the_sum_of_the_worst_margins(high, low):
    bits = measure.prbs7(200)
    first_bit = 16
    sent = [0] * first_bit + bits
    timing = (1e-9, 0.7e-9)
    for delay in (20e-12, 80e-12):
        time, signals = line_waveform(bits, *timing, first_bit, delay, high, low)
        eye, phase = lane_compare.latch_eye(time, signals, sent, timing, first_bit, len(bits))
        assert phase == pytest.approx(delay + UI / 2, abs=0.5e-12)
        assert eye.height == pytest.approx(high + low, abs=1e-4)
        assert eye.high_margin == pytest.approx(high, abs=1e-4)
        assert eye.low_margin == pytest.approx(low, abs=1e-4)


# INITIAL CONDITIONS

def test_channel_nodes_are_the_ladder_internals_without_its_ports():
    nodes = lane_deck.channel_nodes()
    assert "v10" in nodes and "a10" in nodes
    assert not {"v_in", "v_out", "a_in", "a_out", "vss"} & set(nodes)


def test_clock_lines_start_below_the_data_lines_by_the_coupled_half_supply():
    lines = lane_deck.initial_conditions(0.7, 1.0, 1.0)
    level = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    coupling = 220.0 / (220.0 + lane_deck.LINE_FF)
    assert level["rxpad"] == pytest.approx(0.48 * 0.7, abs=1e-4)
    assert level["rxckp"] == pytest.approx(0.48 * 0.7 - coupling * 0.35, abs=1e-4)
    assert len(lines) == 2 * len(lane_deck.channel_nodes()) + 8



def nrz_wave(rises, falls, stop, edge=2e-12):
    """Latch output with linear edges centred on the given times, starting low."""
    points = [(0.0, 0.0)]
    for moment, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(moment - edge / 2, VDD - level), (moment + edge / 2, level)]
    points.append((stop, points[-1][1]))
    time = np.arange(0.0, stop, 0.1e-12)
    return time, np.interp(time, *zip(*points))


def test_edge_spread_known_answer():
    slot0 = 100e-12
    rises = [slot0 + k * 2 * UI + 20e-12 + (3e-12 if k % 2 else 0.0) for k in range(8)]
    falls = [slot0 + (2 * k + 1) * UI + 20e-12 - 5e-12 + (1e-12 if k % 3 == 0 else 0.0) for k in range(8)]
    time, nrz = nrz_wave(rises, falls, slot0 + 18 * UI)
    spread = lane_compare.edge_spread(time, nrz, slot0, VDD, 0.0, time[-1])
    assert spread["rise"] == pytest.approx(3e-12, abs=0.05e-12)
    assert spread["fall"] == pytest.approx(1e-12, abs=0.05e-12)
    assert spread["all"] == pytest.approx(8e-12, abs=0.05e-12)
    assert spread["rise_minus_fall"] > 4e-12


def test_edge_spread_sign_follows_direction():
    slot0 = 0.0
    rises = [slot0 + k * 2 * UI + 10e-12 for k in range(6)]
    falls = [slot0 + (2 * k + 1) * UI + 17e-12 for k in range(6)]
    time, nrz = nrz_wave(rises, falls, 14 * UI)
    spread = lane_compare.edge_spread(time, nrz, slot0, VDD, 0.0, time[-1])
    assert spread["rise_minus_fall"] == pytest.approx(-7e-12, abs=0.05e-12)
    assert spread["all"] == pytest.approx(7e-12, abs=0.05e-12)


def test_edge_spread_needs_edges():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(lane_deck.LaneError):
        lane_compare.edge_spread(time, np.zeros_like(time), 0.0, VDD, 0.0, time[-1])


# HANDOVER TIME

def test_a_later_data_start_adds_whole_idle_bytes():
    env = {"vdd": 0.7}
    bits = lane_deck.measure.prbs7(16)
    _, short, start_short, first_short = lane_deck.lane_stimulus(env, bits, 0.4e-9, 0.2e-9)
    _, longer, start_long, first_long = lane_deck.lane_stimulus(env, bits, 0.4e-9, 0.2e-9,
                                                                 lane_deck.CODE_LOAD + 5e-9)
    assert start_short >= lane_deck.DATA_START and start_long >= lane_deck.CODE_LOAD + 5e-9
    assert start_long - start_short == pytest.approx((first_long - first_short) / 8 * lane_deck.BYTE)
    assert 5e-9 <= start_long - lane_deck.CODE_LOAD < 5e-9 + lane_deck.BYTE
    assert list(longer[first_long:first_long + 16]) == list(bits)


def test_data_cannot_start_inside_the_handover(tmp_path):
    with pytest.raises(lane_deck.LaneError):
        lane_deck.simulate_lane({"vdd": 0.7}, tmp_path, [1, 0], (0.4e-9, 0.2e-9), 31, 30, 8,
                                lane_deck.DATA_START - 1e-9)
