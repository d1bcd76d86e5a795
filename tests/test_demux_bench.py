import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clock_path as clock  # noqa: E402
import demux  # noqa: E402
from demux import DemuxError  # noqa: E402

VDD = 0.7
STEP = 0.25
OFFSETS = {1: np.arange(-3.0, 12.0), 0: np.arange(2.0, 17.0)}


def grid(stop):
    return np.arange(0.0, stop, STEP)


def levels_wave(time, start, changes, edge=4.0):
    """A logic wave that starts at start and takes each (midpoint, level) with a linear edge."""
    points = demux.edges_to_points(start, changes)
    return np.interp(time, [t for t, _ in points], [VDD * level for _, level in points])


def clock_wave(time, rises, high):
    return levels_wave(time, 0, [edge for rise in rises for edge in ((rise, 1), (rise + high, 0))])


# SWEEP PLAN

def test_each_kind_meets_every_offset_once_in_order():
    plan = demux.sweep_plan(OFFSETS)
    halves, directions = demux.edge_kinds(plan)
    for half in (0, 1):
        for direction in (0, 1):
            kind = plan["tested"] & (halves == half) & (directions == direction)
            assert plan["offset"][kind] == pytest.approx(OFFSETS[direction])


def test_data_changes_exactly_at_its_edges():
    plan = demux.sweep_plan(OFFSETS)
    changes = np.flatnonzero(np.diff(plan["level"])) + 1
    assert np.array_equal(changes, np.flatnonzero(~np.isnan(plan["offset"]))[1:])
    holds = np.flatnonzero(np.isnan(plan["offset"]))
    assert np.all((holds - demux.WARM_SLOTS) % demux.PATTERN == demux.PATTERN - 1)


def test_warm_up_and_flush_edges_sit_between_clock_edges():
    plan = demux.sweep_plan(OFFSETS)
    untested = ~plan["tested"] & ~np.isnan(plan["offset"])
    assert set(np.abs(plan["offset"][untested])) == {demux.CLEAN_PS}
    assert plan["tested"][:demux.WARM_SLOTS].sum() == 0
    assert plan["tested"][-demux.FLUSH_SLOTS:].sum() == 0


def test_unequal_ranges_fill_with_clean_edges():
    plan = demux.sweep_plan({1: [-2.0, -1.0, 0.0, 1.0, 2.0], 0: [0.0, 1.0, 2.0]})
    halves, directions = demux.edge_kinds(plan)
    falling = plan["tested"] & (directions == 0) & (halves == 0)
    assert plan["offset"][falling] == pytest.approx([0.0, 1.0, 2.0])
    assert plan["tested"].sum() == 2 * 5 + 2 * 3


@pytest.mark.parametrize("offsets", [
    {1: [1.0, 0.0, 2.0], 0: [0.0, 1.0, 2.0]},
    {1: [0.0, 1.0], 0: [0.0, 1.0, 2.0]},
    {1: [0.0, float("nan"), 2.0], 0: [0.0, 1.0, 2.0]},
    {1: [0.0, 1.0, 2.0]},
])
def test_garbled_offsets_fail(offsets):
    with pytest.raises(DemuxError):
        demux.sweep_plan(offsets)


def test_overlapping_source_edges_fail():
    assert demux.edges_to_points(0, [(100.0, 1), (200.0, 1), (300.0, 0)]) == [
        (0.0, 0), (90.0, 0), (110.0, 1), (290.0, 1), (310.0, 0)]
    with pytest.raises(DemuxError):
        demux.edges_to_points(0, [(100.0, 1), (110.0, 0)])


# CLOCK EDGES AND DATA OFFSETS

def sampled_run(plan, clock_delay=20.0, data_delay=20.0, shift=0.0):
    """Clocks and data of a whole plan, each a fixed delay after its source."""
    slots = len(plan["level"])
    time = grid(demux.stop_ps(plan, shift))
    rises = np.array([demux.slot_time_ps(slot, shift) for slot in range(slots + 4)]) + clock_delay
    even = clock_wave(time, rises[0::2], 50.0)
    odd = clock_wave(time, rises[1::2], 50.0)
    changes = [(when + data_delay, level) for when, level in demux.data_edges(plan, shift)]
    return time, even, odd, levels_wave(time, 0, changes)


@pytest.mark.parametrize("shift", [0.0, -3.0])
def test_clock_edges_and_offsets_known_answer(shift):
    plan = demux.sweep_plan(OFFSETS)
    time, even, odd, data = sampled_run(plan, clock_delay=20.0, data_delay=23.0, shift=shift)
    edges = demux.slot_clock_edges(time, even, odd, VDD, len(plan["level"]), shift)
    nominal = np.array([demux.slot_time_ps(slot, shift) for slot in range(len(plan["level"]))])
    assert edges - nominal == pytest.approx(20.0, abs=0.05)
    assert edges[1] - edges[0] == pytest.approx(demux.UI_PS + shift, abs=0.05)
    offsets = demux.data_offsets(time, data, VDD, plan, edges, shift)
    has = ~np.isnan(plan["offset"])
    assert offsets[has] == pytest.approx(plan["offset"][has] + 3.0, abs=0.05)
    assert np.isnan(offsets[~has]).all()


def test_missing_clock_edges_fail():
    plan = demux.sweep_plan(OFFSETS)
    time, even, odd, _ = sampled_run(plan)
    with pytest.raises(DemuxError, match="fewer"):
        demux.slot_clock_edges(time[: time.size // 2], even[: time.size // 2], odd[: time.size // 2],
                               VDD, len(plan["level"]), 0.0)
    with pytest.raises(DemuxError):
        demux.slot_clock_edges(time, np.zeros_like(time), odd, VDD, len(plan["level"]), 0.0)


def test_drifting_clock_fails():
    plan = demux.sweep_plan(OFFSETS)
    slots = len(plan["level"])
    time = grid(demux.stop_ps(plan))
    rises = np.array([demux.slot_time_ps(slot, 0.0) for slot in range(slots + 4)])
    drift = rises + 20.0 + 0.2 * np.arange(rises.size)
    with pytest.raises(DemuxError, match="follow"):
        demux.slot_clock_edges(time, clock_wave(time, drift[0::2], 60.0), clock_wave(time, rises[1::2] + 20, 60.0),
                               VDD, slots, 0.0)


def test_data_glitch_fails():
    plan = demux.sweep_plan(OFFSETS)
    time, even, odd, data = sampled_run(plan)
    edges = demux.slot_clock_edges(time, even, odd, VDD, len(plan["level"]), 0.0)
    runt = (time > 1000.0) & (time < 1003.0)
    data[runt] = VDD - data[runt]
    with pytest.raises(DemuxError, match="crosses"):
        demux.data_offsets(time, data, VDD, plan, edges, 0.0)


# DECISIONS

def test_sampler_decisions_and_clock_to_q():
    edges = np.arange(6) * demux.UI_PS + 100.0
    time = grid(600.0)
    # even slots decide 1 then 0, odd slots 1 then 1; the even output moves 25 ps after its edge
    even = levels_wave(time, 0, [(edges[0] + 25.0, 1), (edges[2] + 25.0, 0)])
    odd = levels_wave(time, 0, [(edges[1] + 30.0, 1)])
    high = np.full_like(time, VDD)
    # each decision node dips below mid-rail after its edge, except in slot 3
    dips = {0: high.copy(), 1: high.copy()}
    for slot in (0, 1, 2):
        dips[slot % 2][(time > edges[slot] + 10.0) & (time < edges[slot] + 40.0)] = 0.1
    decisions = {0: (dips[0], high), 1: (high, dips[1])}
    decided, delay, resolved = demux.sampler_decisions(time, {0: even, 1: odd}, decisions, VDD, edges)
    assert list(decided) == [1, 1, 0, 1]
    assert delay[0] == pytest.approx(25.0, abs=0.1)
    assert delay[1] == pytest.approx(30.0, abs=0.1)
    assert delay[2] == pytest.approx(25.0, abs=0.1)
    assert np.isnan(delay[3])
    assert list(resolved) == [True, True, True, False]


def test_decision_window_known_answer_in_either_order():
    offsets = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    new = [True, True, False, True, False, False, False]
    assert demux.decision_window(offsets, new) == (-1.0, 0.0)
    assert demux.decision_window(offsets[::-1], new[::-1]) == (-1.0, 0.0)
    assert demux.window_width(offsets, new) == pytest.approx(2.0)
    assert demux.window_width(offsets[::-1], new[::-1]) == pytest.approx(2.0)


def test_clean_decision_has_no_window():
    offsets = np.arange(-3.0, 4.0)
    new = offsets < 0.5
    assert demux.decision_window(offsets, new) == (1.0, 0.0)
    assert demux.window_width(offsets, new) == 0.0


def test_wrong_bit_far_from_the_window_widens_it():
    offsets = np.arange(-10.0, 11.0)
    new = offsets < 0.5
    new[2] = False
    assert demux.window_width(offsets, new) == pytest.approx(0.0 - (-8.0) + 1.0)
    assert demux.window_width(offsets, np.ones(offsets.size, dtype=bool)) == pytest.approx(21.0)


@pytest.mark.parametrize("offsets, new", [
    ([0.0, 1.0, 2.0], [False, False, False]),
    ([0.0, 1.0, 2.0], [True, True, True]),
    ([0.0, 1.0, 2.0], [False, True, True]),
    ([0.0, 1.0], [True]),
    ([0.0, float("nan")], [True, False]),
])
def test_window_that_is_not_crossed_fails(offsets, new):
    with pytest.raises(DemuxError):
        demux.decision_window(offsets, new)


def test_unresolved_decision_counts_both_ways():
    offsets = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    new = [True, True, True, True, False, False, False]
    resolved = [True, True, False, True, True, True, True]
    assert demux.decision_window(offsets, new, resolved) == (-1.0, 0.0)
    with pytest.raises(DemuxError):
        demux.decision_window(offsets, new, [True] * 6 + [False])


def test_right_decisions_leave_out_the_window():
    plan = demux.sweep_plan(OFFSETS)
    slots = len(plan["level"]) - 2
    offsets = plan["offset"].copy()
    before = np.concatenate(([0], plan["level"][:-1]))
    decided = np.where(np.isnan(offsets) | (offsets < 5.5), plan["level"], before)[:slots]
    resolved = np.ones(slots, dtype=bool)
    halves, directions = demux.edge_kinds(plan)
    # one rising even edge at 4 ps decided old, and an odd falling one at 9 ps unresolved
    late = np.flatnonzero(plan["tested"] & (halves == 0) & (directions == 1) & (offsets == 4.0))[0]
    decided[late] = before[late]
    stuck = np.flatnonzero(plan["tested"] & (halves == 1) & (directions == 0) & (offsets == 9.0))[0]
    resolved[stuck] = False
    right, windows = demux.right_decisions(plan, offsets, decided, resolved)
    assert windows[(0, 1)] == (4.0, 5.0)
    assert windows[(1, 1)] == (6.0, 5.0)
    assert windows[(1, 0)] == (6.0, 9.0)
    assert not right[late]
    five = np.flatnonzero(plan["tested"] & (halves == 0) & (directions == 1) & (offsets == 5.0))[0]
    assert not right[five]
    assert right[~plan["tested"][:slots]].all()
    assert np.count_nonzero(~right) == 2 + 4


def sampler_signals(time, plan, edges, instants, stuck=(), delay=25.0):
    """Samplers that decide new data when its source offset lies below the direction's instant.

    Slots in stuck leave their decision nodes high and hold the bit before.
    """
    before = np.concatenate(([0], plan["level"][:-1]))
    signals = {}
    held = {0: 0, 1: 0}
    for half, name in ((0, "even"), (1, "odd")):
        changes = []
        dips = np.full_like(time, VDD)
        for slot in range(half, len(plan["level"]), 2):
            offset = plan["offset"][slot]
            if slot in stuck:
                value = held[half]
            else:
                new = np.isnan(offset) or offset < instants[int(plan["level"][slot])]
                value = int(plan["level"][slot] if new else before[slot])
                dips[(time > edges[slot] + 10.0) & (time < edges[slot] + 30.0)] = 0.1
            held[half] = value
            changes.append((edges[slot] + delay, value))
        signals[f"v({name})"] = levels_wave(time, 0, changes)
        signals[f"v(x{name}.set_b)"] = dips
        signals[f"v(x{name}.reset_b)"] = np.full_like(time, VDD)
    return signals


def probe_signals(instants, stuck=()):
    plan = demux.probe_plan()
    shift = demux.RUNS[demux.PROBE_RUN]["odd_shift_ps"]
    time, even, odd, data = sampled_run(plan, shift=shift)
    edges = demux.slot_clock_edges(time, even, odd, VDD, len(plan["level"]), shift)
    signals = {"v(sclk)": even, "v(sclk_b)": odd, "v(nrz)": data,
               **sampler_signals(time, plan, edges, instants, stuck)}
    return time, signals, plan


def test_probe_finds_each_direction_window():
    time, signals, plan = probe_signals({1: 7.0, 0: 13.0})
    spans = demux.decision_spans(time, signals, VDD, plan)
    assert spans[1] == pytest.approx((6.0, 8.0))
    assert spans[0] == pytest.approx((12.0, 14.0))


def test_probe_widens_over_unresolved_decisions():
    plan = demux.probe_plan()
    halves, directions = demux.edge_kinds(plan)
    stuck = set(np.flatnonzero(plan["tested"] & (halves == 1) & (directions == 1)
                               & (plan["offset"] >= 8.0) & (plan["offset"] <= 12.0)))
    time, signals, plan = probe_signals({1: 7.0, 0: 13.0}, stuck)
    spans = demux.decision_spans(time, signals, VDD, plan)
    assert spans[1] == pytest.approx((6.0, 12.0))


def test_probe_outside_its_range_fails():
    time, signals, plan = probe_signals({1: 7.0, 0: 50.0})
    with pytest.raises(DemuxError, match="does not cross"):
        demux.decision_spans(time, signals, VDD, plan)


def test_sweep_covers_each_window_in_steps_of_one_ps():
    offsets = demux.sweep_offsets({1: (6.0, 8.0), 0: (12.0, 18.0)})
    assert offsets[1] == pytest.approx(np.arange(0.0, 15.0))
    assert offsets[0] == pytest.approx(np.arange(6.0, 25.0))


# BYTES

def test_bytes_line_up_at_the_best_shift():
    generator = np.random.default_rng(3)
    decided = generator.integers(0, 2, 200)
    received = np.concatenate((generator.integers(0, 2, 13), decided[20:]))
    bits = demux.align_bytes(received, decided, 20, 150)
    assert np.array_equal(bits[20:], decided[20:])
    assert (bits[:20] == -1).all()


def test_periodic_data_lines_up_where_the_decisions_change():
    pattern = np.tile([1, 0, 1, 0, 0, 1, 0, 1, 0, 0], 20)
    decided = pattern.copy()
    decided[100:103] = 1 - decided[100:103]
    received = np.concatenate((np.zeros(7, dtype=int), decided))
    bits = demux.align_bytes(received, decided, 10, 180)
    assert np.array_equal(bits[10:], decided[10:])


def test_ambiguous_or_foreign_bytes_fail():
    pattern = np.tile([1, 0, 1, 0, 0, 1, 0, 1, 0, 0], 20)
    with pytest.raises(DemuxError, match="two shifts"):
        demux.align_bytes(np.concatenate((pattern, pattern)), pattern, 10, 150)
    generator = np.random.default_rng(5)
    with pytest.raises(DemuxError, match="do not carry"):
        demux.align_bytes(generator.integers(0, 2, 300), generator.integers(0, 2, 200), 10, 150)
    with pytest.raises(DemuxError):
        demux.align_bytes(np.zeros(50, dtype=int), pattern, 10, 150)


# SLACK

def enables(time, closings, width=62.5, skew=0.0):
    """en falls and en_b rises skew later at each closing; both reopen width later."""
    en = levels_wave(time, 1, [edge for close in closings for edge in ((close, 0), (close + width, 1))])
    en_b = levels_wave(time, 0, [edge for close in closings for edge in ((close + skew, 1), (close + skew + width, 0))])
    return en, en_b


def test_stage_slack_known_answer():
    time = grid(1000.0)
    closings = [200.0, 325.0, 450.0, 575.0]
    en, en_b = enables(time, closings, skew=6.0)
    # rising data 30 ps before the closing at 325, falling data 20 ps after the closing at 450
    data = levels_wave(time, 0, [(295.0, 1), (456.0 + 20.0, 0)])
    latch = {1: (10.0, -4.0), 0: (12.0, -6.0)}
    setup, hold = demux.stage_slack(time, data, en, en_b, VDD, latch, (0.0, 1000.0))
    # the rising edge is timed against en, the falling one against en_b
    assert setup == pytest.approx(min(325.0 - 295.0 - 10.0, 581.0 - 476.0 - 12.0), abs=0.1)
    assert hold == pytest.approx(min(295.0 - 200.0 + 4.0, 476.0 - 456.0 + 6.0), abs=0.1)


def test_stage_slack_takes_the_worst_edge_in_either_order():
    time = grid(1200.0)
    closings = [200.0, 325.0, 450.0, 575.0, 700.0, 825.0]
    en, en_b = enables(time, closings)
    latch = {1: (0.0, 0.0), 0: (0.0, 0.0)}
    early_tight = levels_wave(time, 0, [(320.0, 1), (420.0, 0)])
    late_tight = levels_wave(time, 0, [(420.0, 1), (570.0, 0)])
    first = demux.stage_slack(time, early_tight, en, en_b, VDD, latch, (0.0, 1200.0))
    second = demux.stage_slack(time, late_tight, en, en_b, VDD, latch, (0.0, 1200.0))
    assert first[0] == pytest.approx(5.0, abs=0.1)
    assert second[0] == pytest.approx(5.0, abs=0.1)
    assert first[1] == pytest.approx(min(320.0 - 200.0, 420.0 - 325.0), abs=0.1)
    assert second[1] == pytest.approx(min(420.0 - 325.0, 570.0 - 450.0), abs=0.1)


def test_stage_slack_swapped_direction_gives_another_answer():
    time = grid(1000.0)
    en, en_b = enables(time, [200.0, 325.0, 450.0], skew=10.0)
    latch = {1: (0.0, 0.0), 0: (0.0, 0.0)}
    rising = levels_wave(time, 0, [(300.0, 1)])
    falling = levels_wave(time, 1, [(300.0, 0)])
    assert demux.stage_slack(time, rising, en, en_b, VDD, latch, (0.0, 1000.0))[0] == pytest.approx(25.0, abs=0.1)
    assert demux.stage_slack(time, falling, en, en_b, VDD, latch, (0.0, 1000.0))[0] == pytest.approx(35.0, abs=0.1)


def test_stage_slack_keeps_only_chosen_edges():
    time = grid(1000.0)
    en, en_b = enables(time, [200.0, 325.0, 450.0])
    latch = {1: (0.0, 0.0), 0: (0.0, 0.0)}
    data = levels_wave(time, 0, [(230.0, 1), (320.0, 0)])
    assert demux.stage_slack(time, data, en, en_b, VDD, latch, (0.0, 1000.0))[0] == pytest.approx(5.0, abs=0.1)
    kept = demux.stage_slack(time, data, en, en_b, VDD, latch, (0.0, 1000.0), keep=lambda when: when < 300.0)
    assert kept[0] == pytest.approx(95.0, abs=0.1)
    with pytest.raises(DemuxError):
        demux.stage_slack(time, data, en, en_b, VDD, latch, (0.0, 1000.0), keep=lambda when: False)
    with pytest.raises(DemuxError):
        demux.stage_slack(time, np.zeros_like(time), en, en_b, VDD, latch, (0.0, 1000.0))


def test_capture_keeps_the_edges_of_right_decisions():
    edges = np.arange(12) * demux.UI_PS
    right = np.ones(10, dtype=bool)
    right[4] = False
    keep = demux.bit_keep(edges, right, 0, 0)
    assert keep(edges[2] + 20.0)
    assert not keep(edges[4] + 20.0)
    assert not keep(edges[0] - 5.0)
    assert keep(edges[6] + 20.0)


def test_later_stages_trace_their_bit_back():
    edges = np.arange(20) * demux.UI_PS
    right = np.ones(16, dtype=bool)
    right[4] = False
    # e1 changes after the odd edge three slots after its even slot
    keep = demux.bit_keep(edges, right, 3, 1)
    assert not keep(edges[7] + 30.0)
    assert keep(edges[9] + 30.0)
    assert keep(edges[5] + 30.0)
    # slots beyond the decisions belong to the clean flush
    assert keep(edges[19] + 30.0)


# LATCH SETUP AND HOLD

def latch_run(capture_before=12.0, quiet_after=-8.0, delay=15.0):
    """A latch closing every 125 ps that captures data arriving at least capture_before ps
    ahead of its closing edge, late for the last 2 ps of that, and whose output glitches for
    data up to quiet_after ps after the closing edge."""
    offsets, levels = demux.latch_plan()
    closings = demux.FIRST_EDGE_PS + 10.0 + np.arange(offsets.size + 1) * demux.PERIOD_PS
    time = grid(closings[-1] + 100.0)
    en, en_b = enables(time, closings, width=62.5)
    data_changes, output_changes, glitches = [], [], []
    for period, (offset, level) in enumerate(zip(offsets, levels)):
        close = closings[period]
        edge = close + offset
        data_changes.append((edge, int(level)))
        if offset <= -capture_before:
            slow = 3.0 * delay if offset > -capture_before - 2.0 else delay
            output_changes.append((edge + slow, int(level)))
        else:
            output_changes.append((close + 62.5 + delay, int(level)))
            if offset < quiet_after:
                glitches.append((close + 5.0, close + 15.0))
    data = levels_wave(time, 0, data_changes)
    output = levels_wave(time, 0, output_changes)
    for begin, end in glitches:
        inside = (time > begin) & (time < end)
        output[inside] = np.where(output[inside] > VDD / 2, 0.6 * VDD, 0.4 * VDD)
    return time, data, output, en, en_b


def test_latch_times_known_answer():
    time, data, output, en, en_b = latch_run(capture_before=12.0, quiet_after=-8.0)
    times = demux.latch_times(time, data, output, en, en_b, VDD)
    for direction in (0, 1):
        setup, hold = times[direction]
        assert setup == pytest.approx(14.0, abs=0.3)
        assert hold == pytest.approx(-8.0, abs=0.3)


def test_latch_times_move_with_the_latch():
    time, data, output, en, en_b = latch_run(capture_before=6.0, quiet_after=-3.0)
    times = demux.latch_times(time, data, output, en, en_b, VDD)
    assert times[1][0] == pytest.approx(8.0, abs=0.3)
    assert times[1][1] == pytest.approx(-3.0, abs=0.3)


def test_latch_sweep_that_never_fails_setup_fails():
    time, data, output, en, en_b = latch_run(capture_before=-40.0, quiet_after=-50.0)
    with pytest.raises(DemuxError):
        demux.latch_times(time, data, output, en, en_b, VDD)


def test_latch_without_edges_fails():
    time, data, output, en, en_b = latch_run()
    with pytest.raises(DemuxError):
        demux.latch_times(time, np.zeros_like(time), output, en, en_b, VDD)


def test_latch_table_reads_both_flops_and_needs_every_wave():
    time, data, output, en, en_b = latch_run(capture_before=12.0, quiet_after=-8.0)
    slow = latch_run(capture_before=20.0, quiet_after=-14.0)
    signals = {"v(clk)": en_b, "v(d_capture)": data, "v(capture_m)": output, "v(ck_b)": en, "v(ck)": en_b,
               "v(d_shift)": slow[1], "v(xshift.m)": slow[2], "v(sck)": slow[4]}
    # both flops close on the same ck_b, so the shift flop's falling data sees its own sck
    table = demux.latch_table(time, signals, VDD)
    assert table["capture"][1] == pytest.approx((14.0, -8.0), abs=0.3)
    assert table["capture"][0] == pytest.approx((14.0, -8.0), abs=0.3)
    assert table["shift"][0] == pytest.approx((22.0, -14.0), abs=0.3)
    del signals["v(xshift.m)"]
    with pytest.raises(DemuxError, match="xshift"):
        demux.latch_table(time, signals, VDD)


def test_each_stage_takes_its_own_latch_times():
    latch = {"capture": {1: (17.0, -13.0), 0: (16.0, -12.0)}, "shift": {1: (20.0, -15.0), 0: (14.0, -10.0)}}
    assert demux.latch_for(latch, "o0") == latch["capture"]
    assert demux.latch_for(latch, "q3") == latch["shift"]
    assert demux.latch_for(latch, "e1") == {1: (20.0, -13.0), 0: (16.0, -10.0)}


# ENERGY AND REPORT

def test_energy_known_answer():
    time = grid(400.0)
    current = np.where((time > 100.0) & (time < 200.0), -1e-3, 0.0)
    assert demux.energy_fj(time, current, 0.7, 0.0, 300.0) == pytest.approx(70.0, rel=0.01)
    with pytest.raises(DemuxError):
        demux.energy_fj(time, current, 0.7, 500.0, 600.0)


def run_result(setup, hold, window):
    stages = {name: (60.0, 40.0) for name, *_ in demux.STAGES}
    stages["o1"] = (setup, 50.0)
    stages["e0"] = (70.0, hold)
    return {"stages": stages, "high_time": 60.0, "odd_spacing": 62.5, "window_even": window, "window_odd": 1.0,
            "sampler_window_even": window, "sampler_window_odd": 1.0, "clk_to_q_settled": 30.0,
            "clk_to_q_worst": 50.0, "demux_errors": 0, "energy_demux": 5.0, "energy_dividers": 3.0,
            "energy_samplers": 4.0, "windows": {(0, 1): (5.0, 4.0), (0, 0): (9.0, 8.0)}}


def test_report_takes_the_worst_run_in_either_order():
    latch = {"capture": {1: (17.0, -13.0), 0: (16.0, -12.0)}, "shift": {1: (20.0, -15.0), 0: (22.0, -16.0)}}
    one = {"nominal": run_result(20.0, 30.0, 2.0), "short": run_result(12.0, 35.0, 6.0)}
    two = {"short": run_result(12.0, 35.0, 6.0), "nominal": run_result(20.0, 30.0, 2.0)}
    for runs in (one, two):
        _, figures = demux.report(latch, runs)
        assert figures["setup_slack_ps"] == pytest.approx(12.0)
        assert figures["hold_slack_ps"] == pytest.approx(30.0)
        assert figures["window_ps"] == pytest.approx(6.0)
        assert figures["capture_latch_setup_ps"] == pytest.approx(17.0)
        assert figures["capture_latch_hold_ps"] == pytest.approx(-12.0)
        assert figures["shift_latch_setup_ps"] == pytest.approx(22.0)
        assert figures["shift_latch_hold_ps"] == pytest.approx(-15.0)
        assert figures["capture_setup_slack_ps"] == pytest.approx(60.0)


# DECKS AND RUNS

def settings(tmp_path, wire_scale=2.0):
    header = tmp_path / "header.sp"
    header.write_text(f".param vdd=0.7\n.param wire_scale={wire_scale}\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "0.7", "SIGNOFF_WIRE_SCALE": str(wire_scale)}


@pytest.mark.parametrize("run", list(demux.RUNS))
def test_deck_carries_the_wire_scale_and_the_run(tmp_path, run):
    found = clock.corner_settings(settings(tmp_path, 2.0))
    text = demux.main_deck(found, run, demux.sweep_plan(OFFSETS))
    assert "wire_scale 2.0" in text.splitlines()[0]
    assert "{3.15f*cp_scale*wire_scale}" in text
    assert ".param wire_scale" not in text
    assert "Xdmx even odd sclk sclk_b clk4 clk4_b clk2 clk2_b q0 q1 q2 q3 q4 q5 q6 q7 vdd_dmx 0 demux" in text
    assert [line for line in text.splitlines() if line.startswith(".save")] == [".save " + " ".join(demux.WAVES)]
    latch = demux.latch_deck(found)
    assert "wire_scale 2.0" in latch.splitlines()[0]
    for cell in ("demux_capture", "demux_shift_clock", "demux_flop"):
        assert cell in latch


def test_short_run_moves_the_clock():
    plan = demux.sweep_plan(OFFSETS)
    stop = demux.stop_ps(plan)
    nominal = demux.clock_lines(demux.RUNS["nominal"]["high_ps"], 0.0, stop)
    short = demux.clock_lines(demux.RUNS["short"]["high_ps"], demux.RUNS["short"]["odd_shift_ps"], stop)
    assert "252.500p" in nominal and "240.000p" in short
    assert demux.RUNS["short"]["high_ps"] < 53.6


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body", [
    "echo 'doAnalyses: TRAN:  Timestep too small'\necho 'demux run complete'\n",
    "echo 'no end line'\n",
    "echo 'demux run complete'\nexit 1\n",
    "printf '1 0.1 0.2\\n2 x 0.3\\n' > demux.txt\necho 'demux run complete'\n",
    "echo 'demux run complete'\n",
])
def test_failed_or_garbled_run_fails(tmp_path, monkeypatch, body):
    folder = fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(DemuxError):
        demux.run_deck(tmp_path / "run", "demux", "* deck\n", ["v(a)", "v(b)"])


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert demux.main() == 1
    assert "setup_slack_ps" not in capsys.readouterr().out
