import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pulse_post  # noqa: E402

UI = pulse_post.UI
VDD = 0.7
DELAY = 45e-12
TAU = 8e-12


def synthetic(bits, step_up, step_down, rest=0.0):
    """Driver input and a line that moves by a set step with a short RC edge after each drive edge."""
    time = np.arange(0, (len(bits) + 4) * UI, 0.5e-12)
    drive = np.zeros_like(time)
    line = np.full_like(time, rest)
    level = rest
    previous = 0
    for index, bit in enumerate(bits):
        start = (index + 1) * UI
        drive[time >= start] = bit * VDD
        if bit != previous:
            step = step_up if bit else -step_down
            after = time >= start + DELAY
            line[after] = level + step * (1 - np.exp(-(time[after] - start - DELAY) / TAU))
            level += step
        previous = bit
    reference = np.zeros_like(time)
    return time, {"v(drv_in)": drive, "v(rxpad)": line, "v(xlatch.vrc)": reference}


def pattern():
    long_one = [1] * 45 + [0] + [1] * 4
    long_zero = [0] * 45 + [1] + [0] * 4
    return [0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0] + long_one + long_zero


def test_known_steps_and_the_smaller_one_is_picked_in_both_orders():
    for up, down in ((0.100, 0.070), (0.070, 0.100)):
        time, signals = synthetic(pattern(), up, down)
        amplitude, overshoot, _ = pulse_post.figures(time, signals, VDD)
        assert amplitude == pytest.approx(0.070, abs=0.002)
        assert overshoot == pytest.approx(0.0, abs=1e-4)


def test_lone_bit_level_is_the_distance_beyond_the_reference_on_the_new_side():
    # Resting at -40 mV, 100 mV steps put the line at +60 mV for ones and -40 mV
    # for zeros, so the lone zero sits 40 mV beyond the reference and the worst
    # level is 40 mV. A swapped sign would give -60 mV.
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04)
    _, _, level = pulse_post.figures(time, signals, VDD)
    assert level == pytest.approx(0.040, abs=0.002)


def test_settled_edges_need_two_steady_ui_on_both_sides():
    edges = np.array([0, 1, 4, 7, 8, 20]) * UI
    kept = pulse_post.settled_edges(edges)
    assert list(np.round(kept / UI)) == [4, 20]


def test_long_run_edges_pick_the_lone_bit_and_its_return():
    edges = np.array([0, 3, 50, 51, 60, 110, 111]) * UI
    assert pulse_post.long_run_edges(edges) == [2, 3, 5, 6]


def test_a_run_with_no_long_run_fails():
    time, signals = synthetic([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0], 0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        pulse_post.figures(time, signals, VDD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "pulse.txt", ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"])
