import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402

VDD = 0.7


def code_ramp_output(up_code, down_code, delay=60e-12):
    """out of an ideal latch that flips at the given codes, delay after the code edge."""
    codes, starts, stop = offset.code_sequence()
    time = np.arange(0, stop, 5e-12)
    out = np.zeros_like(time)
    turn = codes.index(offset.CODE_MAX)
    rise = starts[codes.index(up_code)] + delay
    fall = starts[turn + 1 + codes[turn + 1:].index(down_code)] + delay
    out[(time >= rise) & (time < fall)] = VDD
    return time, out, codes, starts


def input_ramp(up, down, reference=0.33):
    """Line ramping up then down, out high between the up and down thresholds."""
    time = np.linspace(0, 20e-9, 4001)
    line = reference + np.interp(time, [0, 10e-9, 20e-9], [-0.03, 0.03, -0.03])
    rising = time < 10e-9
    difference = line - reference
    out = np.where(rising, difference >= up, difference > down) * VDD
    return time, out, line, np.full_like(time, reference)


def test_switching_codes_are_found_from_a_known_ramp():
    time, out, codes, starts = code_ramp_output(37, 29)
    assert offset.switching_codes(time, out, VDD, codes, starts) == (37, 29)
    assert offset.trimmed_code(37, 29) == 33


def test_a_saturated_upward_search_fails():
    codes, starts, stop = offset.code_sequence()
    time = np.arange(0, stop, 5e-12)
    out = np.zeros_like(time)
    with pytest.raises(offset.SeedFailed):
        offset.switching_codes(time, out, VDD, codes, starts)


def test_a_saturated_downward_search_fails():
    codes, starts, stop = offset.code_sequence()
    time = np.arange(0, stop, 5e-12)
    out = np.where(time > starts[codes.index(20)] + 50e-12, VDD, 0.0)
    with pytest.raises(offset.SeedFailed):
        offset.switching_codes(time, out, VDD, codes, starts)


@pytest.mark.parametrize("up, down", [(0.006, -0.002), (-0.002, -0.010)])
def test_input_ramp_gives_offset_and_hysteresis(up, down):
    time, out, line, reference = input_ramp(up, down)
    measured_up, measured_down = offset.thresholds(time, out, line, reference, VDD)
    residual, hysteresis = offset.offset_and_hysteresis(measured_up, measured_down)
    assert residual == pytest.approx((up + down) / 2, abs=2e-4)
    assert hysteresis == pytest.approx(up - down, abs=3e-4)


def test_an_input_ramp_without_a_flip_fails():
    time, out, line, reference = input_ramp(0.05, 0.04)
    with pytest.raises(offset.SeedFailed):
        offset.thresholds(time, out, line, reference, VDD)


def test_worst_hysteresis_is_the_one_farthest_from_8_mv_in_both_orders():
    assert offset.worst_hysteresis([0.007, 0.0105, 0.006]) == pytest.approx(0.0105)
    assert offset.worst_hysteresis([0.0105, 0.004, 0.009]) == pytest.approx(0.004)


def test_range_margin_from_known_ends():
    centres = np.interp(offset.TRANSFER_CODES, [0, 63], [0.075, -0.075])
    offsets = [-0.010, 0.010]
    margin, mean, sigma = offset.range_margin(centres, offsets, [0.008, 0.008])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(0.01414, abs=1e-4)
    assert margin == pytest.approx(0.075 - 4 * 0.01414 - 0.004, abs=1e-4)


def test_mismatch_touches_every_device_with_the_seed():
    text = "NMa a b c c nmos_lvt l=20n nfin=4\nR1 a b 1k\nNMb a b c c pmos_lvt l=20n nfin=1\n"
    first, count = offset.add_mismatch(text, 7)
    again, _ = offset.add_mismatch(text, 7)
    other, _ = offset.add_mismatch(text, 8)
    assert count == 2 and first == again and first != other
    assert "R1 a b 1k\n" in first


def test_netlist_without_devices_fails():
    with pytest.raises(offset.OffsetError):
        offset.add_mismatch("R1 a b 1k\n", 1)


def test_deck_carries_the_wire_scale(tmp_path):
    text = offset.deck("header.spice", tmp_path / "cells.spice", 2.0, "", 1e-9, "codes")
    assert ".param wire_scale=2\n" in text


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(out) v(in) v(xlatch.vrc)\n0 0.1 0.2\n1e-9 oops 0.3 0.3\n")
    with pytest.raises(measure.MeasureError):
        offset.read_run(path)
    with pytest.raises(measure.MeasureError):
        offset.read_run(tmp_path / "missing.txt")


# DELAY AGAINST OVERDRIVE

REFERENCE = 0.33
UP, DOWN = 0.004, -0.004


def delay_run(delay_of, flip_short=False, skip=None, extra=None):
    """Line and out for the delay schedule, out flipping delay_of(direction, overdrive) after
    the line crosses the far threshold."""
    start, moves, marks, stop = offset.delay_schedule(REFERENCE, UP, DOWN)
    time = np.arange(0, stop, 0.5e-12)
    levels = [(0.0, start)]
    for when, value in moves:
        levels += [(when, levels[-1][1]), (when + offset.DELAY_EDGE, value)]
    line = np.interp(time, [t for t, _ in levels], [v for _, v in levels])
    flips = []
    for direction, overdrive, when in marks:
        if overdrive < 0:
            if flip_short:
                flips.append(when + 50e-12)
            continue
        if (direction, overdrive) == skip:
            continue
        level = REFERENCE + (UP if direction == "rise" else DOWN)
        window = (time > when) & (time < when + offset.DELAY_HOLD)
        above = line[window] > level if direction == "rise" else line[window] < level
        crossed = time[window][np.argmax(above)]
        flips.append(crossed + delay_of(direction, overdrive))
        if (direction, overdrive) == extra:
            flips += [crossed + delay_of(direction, overdrive) + 20e-12, crossed + delay_of(direction, overdrive) + 40e-12]
    # Unmarked moves (the return to the high rest before the last short step) flip out too.
    out = np.zeros_like(time)
    state = 0.0
    events = sorted(flips + [moves[-3][0] + 60e-12])
    for when in events:
        state = offset_flip(state)
        out[time >= when] = state
    return time, out, line, np.full_like(time, REFERENCE), marks


def offset_flip(state):
    return 0.0 if state else VDD


def constant_plus(rise_extra=0.0):
    return lambda direction, overdrive: 50e-12 + 240e-15 / overdrive + (rise_extra if direction == "rise" else 0.0)


def test_latch_delays_are_read_from_the_threshold_crossing():
    time, out, line, reference, marks = delay_run(constant_plus())
    delays = offset.latch_delays(time, out, line, reference, VDD, marks, UP, DOWN)
    for overdrive in offset.DELAY_OVERDRIVES_MV:
        for direction in ("rise", "fall"):
            assert delays[(direction, overdrive)] == pytest.approx(50e-12 + 240e-15 / overdrive, abs=1e-12)


@pytest.mark.parametrize("rise_extra", [3e-12, -3e-12])
def test_delay_spread_covers_both_directions_in_both_orders(rise_extra):
    time, out, line, reference, marks = delay_run(constant_plus(rise_extra))
    delays = offset.latch_delays(time, out, line, reference, VDD, marks, UP, DOWN)
    spread = offset.delay_spread(delays)
    own = 240e-15 / 12 - 240e-15 / 64
    assert spread["rise"] == pytest.approx(own, abs=1e-12)
    assert spread["fall"] == pytest.approx(own, abs=1e-12)
    assert spread["skew"] == pytest.approx(rise_extra, abs=1e-12)
    assert spread["spread"] == pytest.approx(own + abs(rise_extra), abs=1e-12)


def test_delay_spread_leaves_out_overdrives_beyond_its_range():
    delays = {(direction, overdrive): 50e-12 for direction in ("rise", "fall")
              for overdrive in offset.DELAY_OVERDRIVES_MV}
    delays[("rise", 4.0)] = 150e-12
    delays[("fall", 128.0)] = 10e-12
    assert offset.delay_spread(delays)["spread"] == pytest.approx(0.0)


def test_a_short_step_that_flips_the_latch_fails():
    time, out, line, reference, marks = delay_run(constant_plus(), flip_short=True)
    with pytest.raises(offset.OffsetError, match="short"):
        offset.latch_delays(time, out, line, reference, VDD, marks, UP, DOWN)


def test_a_step_that_never_flips_the_latch_fails():
    time, out, line, reference, marks = delay_run(constant_plus(), skip=("fall", 16.0))
    with pytest.raises(offset.OffsetError):
        offset.latch_delays(time, out, line, reference, VDD, marks, UP, DOWN)


def test_a_step_that_flips_the_latch_three_times_fails():
    time, out, line, reference, marks = delay_run(constant_plus(), extra=("rise", 24.0))
    with pytest.raises(offset.OffsetError, match="3 times"):
        offset.latch_delays(time, out, line, reference, VDD, marks, UP, DOWN)


def test_delay_spread_without_the_whole_range_fails():
    delays = {("rise", 12.0): 50e-12, ("rise", 64.0): 51e-12, ("fall", 12.0): 50e-12}
    with pytest.raises(offset.OffsetError):
        offset.delay_spread(delays)
    with pytest.raises(offset.OffsetError):
        offset.delay_spread({})
