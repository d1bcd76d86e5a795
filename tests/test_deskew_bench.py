import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clock_path as clock  # noqa: E402
import deskew  # noqa: E402

PS = 1e-12
PERIOD = 125 * PS
VDD = 0.7


def square(edges_rise, width, stop, step=0.5 * PS):
    """A clock sampled every step, high for width after each rising edge."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for edge in edges_rise:
        values[(time >= edge) & (time < edge + width)] = VDD
    return time, values


# GRAY CODE

def test_one_port_changes_a_step():
    for code in range(60):
        before, after = clock.code_levels(code), clock.code_levels(code + 1)
        assert sum(before[port] != after[port] for port in clock.CODE_PORTS) == 1


def test_known_gray_word():
    # code 22 is tap 5, phase 2; gray(22) = 0b011101
    assert clock.code_levels(22) == {"ph0": 1, "ph1": 0, "tap0": 1, "tap1": 1, "tap2": 1, "tap3": 0}


def test_late_weight_reverses_on_odd_taps():
    expected = [phase if tap % 2 == 0 else 4 - phase for tap in range(16) for phase in range(4)][:61]
    assert [clock.late_weight(code) for code in range(61)] == expected


def test_only_the_idle_tap_moves():
    for code in range(60):
        taps, weight = clock.selected_taps(code), clock.late_weight(code)
        after, weight_after = clock.selected_taps(code + 1), clock.late_weight(code + 1)
        if taps["early"] != after["early"]:
            assert weight_after == 4 or weight == 4
        if taps["late"] != after["late"]:
            assert weight_after == 0 or weight == 0
        assert abs(weight_after - weight) == 1


@pytest.mark.parametrize("code", [-1, 61, 2.0, True, "3"])
def test_bad_code_fails(code):
    with pytest.raises(clock.ClockError):
        clock.code_levels(code)


# DELAYS

def test_settled_phase_known_delay():
    source = np.arange(10) * PERIOD
    output = source + 37 * PS
    phase = clock.settled_phase(source, output, (0, 9.5 * PERIOD), PERIOD, 0.5 * PS)
    assert phase == pytest.approx(37 * PS)


def test_long_delay_is_read_modulo_the_period():
    source = np.arange(10) * PERIOD
    output = source[:8] + 290 * PS
    phase = clock.settled_phase(source, output, (0, 10 * PERIOD), PERIOD, 0.5 * PS)
    assert phase == pytest.approx(40 * PS)


def test_unsettled_delay_fails():
    source = np.arange(10) * PERIOD
    output = source + np.arange(10) * 2 * PS + 20 * PS
    with pytest.raises(clock.ClockError, match="moving"):
        clock.settled_phase(source, output, (0, 9.5 * PERIOD), PERIOD, 0.5 * PS)


def test_unwrap_crosses_the_period():
    phases = [120 * PS, 123 * PS, 1 * PS, 4 * PS]
    delays = clock.unwrap_delays(phases, PERIOD)
    assert np.diff(delays) == pytest.approx([3 * PS, 3 * PS, 3 * PS])


def test_step_figures_known_table():
    got = clock.step_figures([10.0, 13.0, 15.5, 19.5])
    assert got == pytest.approx({"span": 9.5, "max_step": 4.0, "min_step": 2.5})


def test_non_monotonic_table_gives_negative_step():
    assert clock.step_figures([10.0, 13.0, 12.0, 16.0])["min_step"] == pytest.approx(-1.0)


@pytest.mark.parametrize("table", [[], [1.0], [1.0, float("nan")], [1.0, "x"]])
def test_bad_table_fails(table):
    with pytest.raises((clock.ClockError, ValueError)):
        clock.step_figures(table)


# PULSES

def test_glitch_gives_its_width():
    time, values = square(np.arange(1, 8) * PERIOD, PERIOD / 2, 9 * PERIOD)
    values[(time >= 4.7 * PERIOD) & (time < 4.7 * PERIOD + 12 * PS)] = VDD
    widths = clock.pulse_widths(time, values, VDD, 0.5 * PERIOD)
    assert widths.min() == pytest.approx(12 * PS, abs=1 * PS)


def test_clean_clock_has_half_period_pulses():
    time, values = square(np.arange(1, 8) * PERIOD, PERIOD / 2, 9 * PERIOD)
    widths = clock.pulse_widths(time, values, VDD, 0.5 * PERIOD)
    assert widths.min() == pytest.approx(PERIOD / 2, abs=1 * PS)


# DECK

def settings(tmp_path, wire_scale=2.0):
    header = tmp_path / "header.sp"
    header.write_text(f".param vdd=0.7\n.param wire_scale={wire_scale}\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "0.7", "SIGNOFF_WIRE_SCALE": str(wire_scale)}


@pytest.mark.parametrize("shard", deskew.SHARDS)
def test_deck_carries_the_wire_scale(tmp_path, shard):
    found = clock.corner_settings(settings(tmp_path, 2.0))
    found["loads"] = tmp_path / "loads.sp"
    text = deskew.deck_text(found, shard)
    assert "wire_scale 2.0" in text.splitlines()[0]
    assert "{0.2f*40*cp_scale*wire_scale}" in text
    assert ".param wire_scale" not in text


def test_step_limit_and_saved_nodes(tmp_path):
    found = clock.corner_settings(settings(tmp_path))
    found["loads"] = tmp_path / "loads.sp"
    lines = deskew.deck_text(found, "up").splitlines()
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[1] == "2.5p" and tran[0].split()[4] == "3p"
    assert [line for line in lines if line.startswith(".save")] == [".save " + " ".join(deskew.WAVES)]


def test_header_that_disagrees_with_the_variable_fails(tmp_path):
    environment = settings(tmp_path, 2.0)
    environment["SIGNOFF_WIRE_SCALE"] = "1.0"
    with pytest.raises(clock.ClockError, match="wire_scale"):
        clock.corner_settings(environment)


def test_missing_variable_fails(tmp_path):
    environment = settings(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(clock.ClockError):
        clock.corner_settings(environment)


def test_code_sources_follow_the_sweep():
    text = clock.step_source("tap0", "tap0", [0, 1, 1, 0], [0.0, 100.0, 200.0, 300.0], 15.0)
    assert "100.000p {0*vdd} 115.000p {1*vdd}" in text
    assert "300.000p {1*vdd} 315.000p {0*vdd}" in text
    assert "200.000p" not in text


# SWEEP

def test_each_shard_steps_one_code_at_a_time():
    assert deskew.sequence("up") == list(range(61))
    assert deskew.sequence("down") == list(range(60, -1, -1))
    for shard in deskew.SHARDS:
        codes = deskew.sequence(shard)
        assert all(abs(after - before) == 1 for before, after in zip(codes, codes[1:]))
    with pytest.raises(clock.ClockError):
        deskew.sequence("sideways")


def test_holds_follow_the_phase():
    up = np.diff(deskew.change_times_ps("up"))
    assert up[0] == pytest.approx(deskew.SETTLE_PS)
    # codes 4, 5, 6 and 7 hold 4, 5, 3 and 3 periods plus 13 ps
    assert up[4:8] == pytest.approx([513.0, 638.0, 388.0, 388.0])
    down = np.diff(deskew.change_times_ps("down"))
    # codes 59, 58, 57, 56 and 55 on the way down
    assert down[1:6] == pytest.approx([388.0, 263.0, 263.0, 263.0, 388.0])
    windows = deskew.windows_s()
    assert len(windows) == 61
    assert windows[5][1] - windows[5][0] == pytest.approx(638e-12)


def test_longer_holds_only_on_the_named_phase_of_the_way_up():
    base = np.diff(deskew.change_times_ps("up"))
    longer = np.diff(deskew.change_times_ps("up", {0: 2}))
    # codes 4 to 7 hold 2 periods longer at phase 0 only
    assert longer[4:8] - base[4:8] == pytest.approx([250.0, 0.0, 0.0, 0.0])
    assert longer[0] == pytest.approx(deskew.SETTLE_PS)
    assert deskew.stop_ps("up", {0: 2}) - deskew.stop_ps("up") == pytest.approx(250.0 * 15)
    assert deskew.change_times_ps("down") == deskew.change_times_ps("down", {0: 2})
    windows = deskew.windows_s({0: 2})
    assert windows[4][1] - windows[4][0] == pytest.approx(763e-12)


def clock_pair(stop, delay_ps, glitch=None, step=0.5 * PS):
    """rclk and sclk pairs where each output edge lags its source edge by delay_ps(edge time)."""
    time = np.arange(0, stop, step)
    # Edges sit between samples, so every crossing is read with the same offset.
    rises = np.arange(0, stop, PERIOD) + 10.25 * PS
    waves = {}
    for source, output, offset in (("rclk", "sclk", 0.0), ("rclk_b", "sclk_b", PERIOD / 2)):
        edges = rises + offset
        waves[source] = np.zeros_like(time)
        waves[output] = np.zeros_like(time)
        for edge in edges:
            waves[source][(time >= edge) & (time < edge + PERIOD / 2)] = VDD
            late = edge + delay_ps(edge) * PS
            waves[output][(time >= late) & (time < late + PERIOD / 2)] = VDD
    if glitch is not None:
        waves["sclk_b"][(time >= glitch) & (time < glitch + 20 * PS)] = VDD
    return time, waves


def code_at(shard, moment):
    starts = np.array(deskew.change_times_ps(shard)) * PS
    return deskew.sequence(shard)[int(np.searchsorted(starts, moment, side="right")) - 1]


def test_analyse_known_sweep():
    up = clock_pair(deskew.stop_ps("up") * PS, lambda moment: 20 + 1.5 * code_at("up", moment))
    down = clock_pair(deskew.stop_ps("down") * PS, lambda moment: 20 + 1.5 * code_at("down", moment))
    result = deskew.analyse(up, down, VDD)
    for half in ("even", "odd"):
        assert result[half]["span"] == pytest.approx(90, abs=0.2)
        assert result[half]["max_step"] == pytest.approx(1.5, abs=0.2)
        assert result[half]["min_step"] == pytest.approx(1.5, abs=0.2)
    # a step down shortens one low phase by the step
    assert result["shortest_up"] == pytest.approx(PERIOD / PS / 2, abs=0.6)
    assert result["shortest_down"] == pytest.approx(PERIOD / PS / 2 - 1.5, abs=0.6)


@pytest.mark.parametrize("shard", deskew.SHARDS)
def test_shortest_pulse_comes_from_either_shard(shard):
    glitch = 5000.25 * PS + PERIOD / 2 + 70 * PS
    runs = {name: clock_pair(deskew.stop_ps(name) * PS, lambda moment: 100.0,
                             glitch if name == shard else None) for name in deskew.SHARDS}
    result = deskew.analyse(runs["up"], runs["down"], VDD)
    assert result[f"shortest_{shard}"] == pytest.approx(20, abs=0.6)
    assert result["shortest_pulse"] == pytest.approx(20, abs=0.6)
    other = "down" if shard == "up" else "up"
    assert result[f"shortest_{other}"] == pytest.approx(PERIOD / PS / 2, abs=0.6)


def test_analyse_fails_without_clock():
    time = np.arange(0, 2e-9, 1e-12)
    waves = {name: np.zeros_like(time) for name in ("rclk", "rclk_b", "sclk", "sclk_b")}
    with pytest.raises(clock.ClockError):
        deskew.analyse((time, waves), (time, waves), VDD)


def test_unsettled_code_fails():
    # every code drifts 1 ps a period, so no hold settles
    up = clock_pair(deskew.stop_ps("up") * PS, lambda moment: 20 + moment / PERIOD)
    down = clock_pair(deskew.stop_ps("down") * PS, lambda moment: 100.0)
    with pytest.raises(clock.ClockError, match="moving"):
        deskew.analyse(up, down, VDD)


def test_missing_pulse_fails():
    up = clock_pair(deskew.stop_ps("up") * PS, lambda moment: 20.0)
    down = clock_pair(deskew.stop_ps("down") * PS, lambda moment: 20.0)
    time, waves = down
    # one sclk high phase swallowed
    waves["sclk"][(time > 5000 * PS) & (time < 5000 * PS + PERIOD)] = 0.0
    with pytest.raises(clock.ClockError, match="lost"):
        deskew.analyse(up, down, VDD)


def test_short_run_fails():
    up = clock_pair(deskew.stop_ps("up") * PS, lambda moment: 100.0)
    down = clock_pair(deskew.stop_ps("down") * PS / 2, lambda moment: 100.0)
    with pytest.raises(clock.ClockError):
        deskew.analyse(up, down, VDD)


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert deskew.main() == 1
    assert "span_ps" not in capsys.readouterr().out


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "sweep.txt"
    wave.write_text("1e-12 0.1 0.2\n2e-12 x 0.3\n")
    with pytest.raises(Exception):
        clock.measure.read_wrdata(wave, ["v(sclk)"])


# SESSION

RC_DECK = """* rc
V1 a 0 dc 0
R1 a b 1k
C1 b 0 1p
.tran 1p 6n uic
.end
"""


def test_session_runs_in_stretches_and_alters_sources(tmp_path):
    with clock.Session(tmp_path, "rc", RC_DECK) as session:
        session.advance(2000.0)
        time, waves = session.waves(["v(b)"])
        assert time[-1] == pytest.approx(2e-9, abs=2e-12) and waves["v(b)"][-1] == pytest.approx(0.0, abs=1e-9)
        session.alter({"v1": 1.0})
        session.advance(4000.0)
        time, waves = session.waves(["v(b)"])
        # one time constant after the source steps at 2 ns, and one more
        assert waves["v(b)"][-1] == pytest.approx(1 - np.exp(-2.0 * (time[-1] - 2e-9) / 2e-9), abs=2e-3)
        assert waves["v(b)"][np.argmin(np.abs(time - 3e-9))] == pytest.approx(1 - np.exp(-1.0), abs=2e-3)


def test_session_that_runs_past_the_end_fails(tmp_path):
    with clock.Session(tmp_path, "rc", RC_DECK) as session:
        with pytest.raises(clock.ClockError, match="ended before"):
            session.advance(9000.0)


def test_session_on_a_broken_deck_fails(tmp_path):
    with pytest.raises(clock.ClockError):
        with clock.Session(tmp_path, "broken", "* broken\nX1 a 0 no_such_cell\n.tran 1p 10p\n.end\n") as session:
            session.advance(5.0)



# LONGER HOLDS

def late_settling(longer, periods):
    """Delay of the way up that moves 1 ps a period for the first periods of each phase 0 hold."""
    starts = np.array(deskew.change_times_ps("up", longer)) * PS
    codes = deskew.sequence("up")

    def delay(moment):
        index = int(np.searchsorted(starts, moment, side="right")) - 1
        code = codes[index]
        settled = 20 + 1.5 * code
        if code % 4 or index == 0:
            return settled
        elapsed = (moment - starts[index]) / PERIOD
        return settled - max(periods - elapsed, 0.0)

    return clock_pair(deskew.stop_ps("up", longer) * PS, delay)


def test_moving_phases_names_the_late_phase():
    assert deskew.moving_phases(late_settling({}, 4.5), VDD) == {0}
    assert deskew.moving_phases(late_settling({}, 0.0), VDD) == set()


def test_settled_sweep_holds_the_late_phase_longer(monkeypatch, tmp_path):
    runs = []

    def run_shard(settings, folder, shard, longer=None):
        runs.append((shard, dict(longer)))
        return late_settling(longer, 3.5)

    monkeypatch.setattr(deskew, "run_shard", run_shard)
    up, longer = deskew.settled_sweep({"vdd": VDD}, tmp_path, late_settling({}, 3.5))
    # the sampling edge trails its source edge, so the drift reaches it up to a period later
    assert longer == {0: 2} and runs == [("up", {0: 1}), ("up", {0: 2})]
    result = deskew.analyse(up, clock_pair(deskew.stop_ps("down") * PS, lambda moment: 100.0), VDD, longer)
    assert result["even"]["max_step"] == pytest.approx(1.5, abs=0.2)


def test_settled_sweep_needs_no_rerun_when_settled(monkeypatch, tmp_path):
    monkeypatch.setattr(deskew, "run_shard", lambda *args, **kwargs: pytest.fail("rerun"))
    up = late_settling({}, 0.0)
    assert deskew.settled_sweep({"vdd": VDD}, tmp_path, up) == (up, {})


def test_sweep_that_never_settles_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(deskew, "run_shard", lambda settings, folder, shard, longer=None: late_settling(longer, 12.0))
    up, longer = deskew.settled_sweep({"vdd": VDD}, tmp_path, late_settling({}, 12.0))
    assert longer == {0: deskew.LONGER_HOLD_RUNS}
    with pytest.raises(clock.ClockError, match="moving"):
        deskew.analyse(up, clock_pair(deskew.stop_ps("down") * PS, lambda moment: 100.0), VDD, longer)
