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
OUT_DELAY = 50e-12


def synthetic(bits, step_up, step_down, rest=0.0, out_delay=None):
    """Driver input, a line that moves by a set step with a short RC edge after each
    drive edge, and a latch output that follows each drive edge after out_delay(edge, rising)."""
    time = np.arange(0, (len(bits) + 4) * UI, 0.5e-12)
    drive = np.zeros_like(time)
    line = np.full_like(time, rest)
    out = np.zeros_like(time)
    level = rest
    previous = 0
    edge = 0
    for index, bit in enumerate(bits):
        start = (index + 1) * UI
        drive[time >= start] = bit * VDD
        if bit != previous:
            step = step_up if bit else -step_down
            after = time >= start + DELAY
            line[after] = level + step * (1 - np.exp(-(time[after] - start - DELAY) / TAU))
            level += step
            delay = OUT_DELAY if out_delay is None else out_delay(edge, bool(bit))
            out[time >= start + delay] = bit * VDD
            edge += 1
        previous = bit
    reference = np.zeros_like(time)
    return time, {"v(drv_in)": drive, "v(rxpad)": line, "v(xlatch.vrc)": reference, "v(out)": out}


def pattern():
    long_one = [1] * 45 + [0] + [1] * 4
    long_zero = [0] * 45 + [1] + [0] * 4
    return [0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0] + long_one + long_zero


def test_known_steps_and_the_smaller_one_is_picked_in_both_orders():
    for up, down in ((0.100, 0.070), (0.070, 0.100)):
        time, signals = synthetic(pattern(), up, down)
        result = pulse_post.figures(time, signals, VDD)
        assert result["amplitude"] == pytest.approx(0.070, abs=0.002)
        assert result["overshoot"] == pytest.approx(0.0, abs=1e-4)


def test_lone_bit_level_is_the_distance_beyond_the_reference_on_the_new_side():
    # Resting at -40 mV, 100 mV steps put the line at +60 mV for ones and -40 mV
    # for zeros, so the lone zero sits 40 mV beyond the reference and the worst
    # level is 40 mV. A swapped sign would give -60 mV.
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04)
    result = pulse_post.figures(time, signals, VDD)
    assert result["level"] == pytest.approx(0.040, abs=0.002)
    assert result["rest_min"] == pytest.approx(0.040, abs=0.002)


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


# EDGE SPREAD

def edge_count(bits):
    return sum(1 for a, b in zip([0] + bits, bits) if a != b)


def test_timed_edges_pick_long_run_edges_and_both_edges_of_isolated_bits():
    edges = np.array([0, 3, 4, 50, 51, 60, 61, 62, 110]) * UI
    # 3-4 is isolated (runs of 3 and 46 around it), 50-51 is isolated after a long run,
    # 60-61-62 is 1010 and is not picked, 110 ends a long run.
    assert list(pulse_post.timed_edges(edges)) == [1, 2, 3, 4, 8]


def test_equal_delays_give_no_spread():
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04)
    result = pulse_post.figures(time, signals, VDD)
    assert result["ddj"] == pytest.approx(0.0, abs=1e-12)
    assert result["skew"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("late_rising", [True, False])
def test_one_late_edge_sets_the_spread_in_its_own_direction(late_rising):
    bits = pattern()
    last = edge_count(bits) - 1

    def delay(edge, rising):
        # The last edge is the return of the lone one, a falling isolated-bit edge, and
        # the one before it is the rising long-run edge.
        late = (last - 1) if late_rising else last
        return OUT_DELAY + (8e-12 if edge == late else 0.0)

    time, signals = synthetic(bits, 0.1, 0.1, rest=-0.04, out_delay=delay)
    result = pulse_post.figures(time, signals, VDD)
    assert result["ddj"] == pytest.approx(8e-12, abs=0.6e-12)
    assert result["rise" if late_rising else "fall"] == pytest.approx(8e-12, abs=0.6e-12)
    assert result["fall" if late_rising else "rise"] == pytest.approx(0.0, abs=0.6e-12)


def test_rise_to_fall_skew_has_the_sign_of_the_later_rise():
    def delay(edge, rising):
        return 56e-12 if rising else 50e-12

    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04, out_delay=delay)
    result = pulse_post.figures(time, signals, VDD)
    assert result["skew"] == pytest.approx(6e-12, abs=0.6e-12)
    assert result["ddj"] == pytest.approx(6e-12, abs=0.6e-12)


def test_a_delay_longer_than_one_ui_is_still_paired_with_its_own_edge():
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04, out_delay=lambda edge, rising: 90e-12)
    result = pulse_post.figures(time, signals, VDD)
    assert result["ddj"] == pytest.approx(0.0, abs=1.1e-12)


def test_an_edge_the_latch_did_not_follow_fails():
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04)
    out = signals["v(out)"]
    # Remove the lone zero's dip in the first long run: two edges go missing.
    lone = (time > 58 * UI) & (time < 60 * UI)
    out[lone] = VDD
    with pytest.raises(measure.MeasureError):
        pulse_post.timing(time, signals["v(drv_in)"], out, VDD,
                          measure.crossings(time, signals["v(drv_in)"], VDD / 2, "both"))
    result = pulse_post.figures(time, signals, VDD)
    assert "ddj" not in result and result["timing_error"]
    assert result["amplitude"] == pytest.approx(0.1, abs=0.005)


def test_a_latch_that_lags_too_long_fails():
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.04, out_delay=lambda edge, rising: 4 * UI)
    result = pulse_post.figures(time, signals, VDD)
    assert "ddj" not in result and "lags" in result["timing_error"]


def test_a_dead_latch_prints_the_line_figures_and_no_edge_spread(tmp_path, monkeypatch, capsys):
    time, signals = synthetic(pattern(), 0.012, 0.012, rest=-0.004)
    signals["v(out)"][:] = 0.0
    names = ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"]
    rows = np.column_stack([time] + [signals[name] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(tmp_path / "pulse.txt", rows, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pulse_post.main()
    printed = capsys.readouterr()
    assert "amplitude_mv = 12.00" in printed.out or "amplitude_mv = 11.9" in printed.out
    assert "ddj_ps" not in printed.out
    assert "no edge spread" in printed.err


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("time v(drv_in) v(rxpad) v(xlatch.vrc) v(out)\n0 0 0 0 nan?\n1e-12 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"])


# RECEIVER DELAYS

@pytest.mark.parametrize("rise_delay, fall_delay", [(90e-12, 80e-12), (80e-12, 90e-12)])
def test_receiver_delays_start_at_the_line_crossing(rise_delay, fall_delay):
    # Steps of 100 mV about -50 mV cross the reference TAU*ln(2) after the line starts,
    # so the receiver's own delay is the output delay less 50.5 ps in both directions.
    def delay(edge, rising):
        return rise_delay if rising else fall_delay

    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.05, out_delay=delay)
    result = pulse_post.figures(time, signals, VDD)
    crossing = DELAY + TAU * np.log(2)
    assert result["latch_rise"] == pytest.approx(rise_delay - crossing, abs=0.6e-12)
    assert result["latch_fall"] == pytest.approx(fall_delay - crossing, abs=0.6e-12)
    assert result["latch_skew"] == pytest.approx(rise_delay - fall_delay, abs=0.6e-12)


def test_a_line_that_never_crosses_the_reference_leaves_only_the_receiver_delays_out(tmp_path, monkeypatch, capsys):
    time, signals = synthetic(pattern(), 0.1, 0.1, rest=-0.05, out_delay=lambda edge, rising: 80e-12)
    signals["v(xlatch.vrc)"][:] = 0.2
    result = pulse_post.figures(time, signals, VDD)
    assert "latch_skew" not in result and "reference" in result["receiver_error"]
    assert result["ddj"] == pytest.approx(0.0, abs=1e-12)

    names = ["v(drv_in)", "v(rxpad)", "v(xlatch.vrc)", "v(out)"]
    rows = np.column_stack([time] + [signals[name] for name in names])
    np.savetxt(tmp_path / "pulse.txt", rows, header=" ".join(["time"] + names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pulse_post.main()
    printed = capsys.readouterr()
    assert "ddj_ps = " in printed.out
    assert "latch_skew_ps" not in printed.out and "no receiver delays" in printed.err
