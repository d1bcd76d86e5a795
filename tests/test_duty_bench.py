import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clock_path as clock  # noqa: E402
import duty  # noqa: E402

PS = 1e-12
PERIOD = 125 * PS
VDD = 0.7

# 2 ps a code, +16 ps at code 0 down to -14 ps at code 15, zero at the middle code
TABLE = [16.0 - 2.0 * code for code in range(16)]


def clock_pair(stop, skew, step=0.1 * PS):
    """sclk high for half a period from 10 ps on, sclk_b rising half a period plus skew later."""
    time = np.arange(0, stop, step)
    phase = (time - 10 * PS) % PERIOD
    sclk = np.where(phase < PERIOD / 2, VDD, 0.0)
    phase_b = (time - 10 * PS - PERIOD / 2 - skew) % PERIOD
    sclk_b = np.where(phase_b < PERIOD / 2, VDD, 0.0)
    return time, {"sclk": sclk, "sclk_b": sclk_b}


# DUTY ERROR

@pytest.mark.parametrize("skew", [3.0, -4.5])
def test_known_duty_error(skew):
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, skew * PS)
    assert duty.skews_ps(time, waves, VDD, 1) == pytest.approx([skew], abs=0.1)


def test_each_trim_window_is_read():
    count = 3
    stop = duty.windows_s(count)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 2.0 * PS)
    assert duty.skews_ps(time, waves, VDD, count) == pytest.approx([2.0] * count, abs=0.1)


def test_moving_duty_error_fails():
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 0.0)
    drift = np.clip((time - (stop - 300 * PS)) / (300 * PS), 0, 1) * 2 * PS
    phase_b = (time - 10 * PS - PERIOD / 2 - drift) % PERIOD
    waves["sclk_b"] = np.where(phase_b < PERIOD / 2, VDD, 0.0)
    with pytest.raises(clock.ClockError, match="moving"):
        duty.skews_ps(time, waves, VDD, 1)


def test_dead_clock_fails():
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 0.0)
    waves["sclk_b"] = np.zeros_like(time)
    with pytest.raises(clock.ClockError):
        duty.skews_ps(time, waves, VDD, 1)


def test_clock_stopped_before_the_window_fails():
    # sclk stops a nanosecond ahead of the window, so only old clk edges remain
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 2.0 * PS)
    waves["sclk"][time > duty.windows_s(1)[-1][0] - 1000 * PS] = 0.0
    with pytest.raises(clock.ClockError, match="clk stopped"):
        duty.skews_ps(time, waves, VDD, 1)


@pytest.mark.parametrize("name", ["sclk", "sclk_b"])
def test_one_lost_pulse_in_the_window_fails(name):
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 0.0)
    begin = duty.windows_s(1)[-1][0]
    waves[name][(time > begin + 100 * PS) & (time < begin + 100 * PS + 1.5 * PERIOD)] = 0.0
    with pytest.raises(clock.ClockError, match="stopped"):
        duty.skews_ps(time, waves, VDD, 1)


def test_narrowest_high_pulse():
    stop = duty.windows_s(1)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 0.0)
    window = duty.windows_s(1)[-1]
    # one sclk_b high phase cut to 21 ps inside the window
    rises = clock.rising_edges(time, waves["sclk_b"], VDD)
    cut = rises[(rises > window[0]) & (rises < window[1] - PERIOD)][0]
    waves["sclk_b"][(time >= cut + 21 * PS) & (time < cut + PERIOD / 2)] = 0.0
    assert duty.narrowest_high_ps(time, waves, VDD, window) == pytest.approx(21.0, abs=0.2)
    time, waves = clock_pair(stop, 0.0)
    assert duty.narrowest_high_ps(time, waves, VDD, window) == pytest.approx(62.5, abs=0.2)


def test_no_whole_pulse_fails():
    time = np.arange(0, 2e-9, 0.5 * PS)
    waves = {"sclk": np.zeros_like(time), "sclk_b": np.zeros_like(time)}
    with pytest.raises(clock.ClockError):
        duty.narrowest_high_ps(time, waves, VDD, (0.5e-9, 1.5e-9))


@pytest.mark.parametrize("untrimmed, trimmed, worst", [
    ([1.0, -5.0], [0.5, -1.5], (5.0, 1.5)),
    ([-5.0, 1.0], [-1.5, 0.5], (5.0, 1.5)),
])
def test_worst_seed_either_order(untrimmed, trimmed, worst):
    got = duty.duty_figures(untrimmed, trimmed)
    assert (got["untrimmed"], got["trimmed"]) == pytest.approx(worst)


@pytest.mark.parametrize("untrimmed, trimmed", [([], []), ([1.0], []), ([1.0], [float("nan")])])
def test_bad_duty_errors_fail(untrimmed, trimmed):
    with pytest.raises(clock.ClockError):
        duty.duty_figures(untrimmed, trimmed)


# TRIM

def test_trim_figures_known_table():
    assert duty.trim_figures(TABLE) == pytest.approx({"trim_step": 2.0, "trim_range": 14.0})


def test_trim_range_takes_the_shorter_reach():
    table = [10.0 - 1.0 * code for code in range(16)]
    table[15] = -20.0
    assert duty.trim_figures(table)["trim_range"] == pytest.approx(8.0)
    assert duty.trim_figures(table)["trim_step"] == pytest.approx(16.0)


@pytest.mark.parametrize("table", [TABLE[:15], TABLE[:-1] + [float("nan")]])
def test_bad_trim_table_fails(table):
    with pytest.raises(clock.ClockError):
        duty.trim_figures(table)


# NETLIST AND DECK

NETLIST = """.subckt pi4_leg a y vdd vss
NMp y a vdd vdd pmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
.ends pi4_leg
.subckt sampler d clk q vdd vss
NMn q d vss vss nmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
.ends sampler
"""


def test_mismatch_only_on_the_named_blocks():
    text, count = clock.mismatch_netlist(NETLIST, 7, ("pi4",))
    assert count == 1
    lines = text.split("\n")
    assert "delvtrand=" in lines[1]
    assert "delvtrand=" not in lines[4]


def test_mismatch_is_fixed_by_the_seed():
    assert clock.mismatch_netlist(NETLIST, 7, ("pi4",)) == clock.mismatch_netlist(NETLIST, 7, ("pi4",))
    assert clock.mismatch_netlist(NETLIST, 7, ("pi4",)) != clock.mismatch_netlist(NETLIST, 8, ("pi4",))


def test_mismatch_sigma_scales_with_fins():
    body = "\n".join(f"NM{index} y a vdd vdd pmos_lvt l=20n nfin=4" for index in range(4000))
    text, _ = clock.mismatch_netlist(f".subckt dly_line a y vdd vss\n{body}\n.ends\n", 3, ("dly_line",))
    values = np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", text)])
    assert values.std() == pytest.approx(0.0125, rel=0.05)


def test_mismatch_goes_ahead_of_a_comment():
    text, count = clock.mismatch_netlist(".subckt pi4_inv a y vdd vss\nNMp y a vdd vdd pmos_lvt nfin=1 $ 1 fin\n.ends\n",
                                         5, ("pi4",))
    device = text.split("\n")[1]
    assert count == 1 and re.search(r"nfin=1 delvtrand=\S+ \$ 1 fin$", device)


def test_no_devices_fails():
    with pytest.raises(clock.ClockError):
        clock.mismatch_netlist(NETLIST, 7, ("clk_rx",))


def test_deck_carries_the_wire_scale(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n.param wire_scale=2.0\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    settings = clock.corner_settings({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.sp"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_WIRE_SCALE": "2.0"})
    settings["loads"] = tmp_path / "loads.sp"
    text = duty.deck_text(settings, tmp_path / "cells.sp", [8, 9], "test", "test.txt")
    assert "wire_scale 2.0" in text.splitlines()[0]
    assert "{0.15f*cp_scale*wire_scale}" in text
    assert ".param wire_scale" not in text


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert duty.main() == 1
    assert "trimmed_ps" not in capsys.readouterr().out


# SOURCE

def source_wave(inverted):
    pairs = duty.clock_points(40 * 125.0, inverted).replace("{vdd}", str(VDD))
    values = [float(word.rstrip("p")) for word in pairs.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    grid = np.arange(0.0, times[-1], 0.05)
    return grid, np.interp(grid, times, levels)


@pytest.mark.parametrize("inverted", [False, True])
def test_source_has_no_offset_over_whole_periods(inverted):
    grid, level = source_wave(inverted)
    assert np.all(np.diff(grid) > 0)
    inside = grid < 32 * 125.0
    assert level[inside].mean() == pytest.approx(VDD / 2, abs=0.002)


def test_source_starts_halfway_through_a_high_phase():
    grid, level = source_wave(False)
    assert level[0] == pytest.approx(VDD)
    above = level > VDD / 2
    falling = grid[1:][~above[1:] & above[:-1]]
    rising = grid[1:][above[1:] & ~above[:-1]]
    assert falling[0] == pytest.approx(125.0 / 4, abs=0.1)
    assert rising[0] == pytest.approx(3 * 125.0 / 4, abs=0.1)
    assert np.diff(rising) == pytest.approx(125.0, abs=0.1)


def test_inverted_source_is_the_complement():
    grid, level = source_wave(False)
    _, inverted = source_wave(True)
    assert level + inverted == pytest.approx(np.full_like(level, VDD), abs=1e-9)


# FRONT END START

RECEIVER = """.subckt clk_rx inp inn clk clk_b vdd vss route_um=760 load_ff=20
Rfa a1 inp {4k*r_scale}
NMa1p a1 inp vdd vdd pmos_lvt l=20n nfin=24
NMa5p clk_b a1 vdd vdd pmos_lvt l=20n nfin=192 $ spine
Cw_a1 a1 vss {0.15f}
.ends clk_rx
.subckt sampler d clk q q_b vdd vss
NMn q d x vss nmos_lvt l=20n nfin=4
.ends sampler
"""


def test_receiver_nodes_leave_out_ports_and_other_blocks():
    assert duty.subckt_nodes(RECEIVER, "clk_rx") == ["a1"]


def test_missing_receiver_fails():
    with pytest.raises(clock.ClockError):
        duty.subckt_nodes(RECEIVER, "pi4")


def test_start_puts_padp_half_a_step_above_padn():
    state = duty.start_guess(VDD)
    assert state["xdrvp.e"] == "{vdd}" and state["xdrvn.e"] == "0"
    assert "+vdd*220f*cc_scale" in state["padp"] and "-vdd*220f*cc_scale" in state["padn"]
    assert state["xtrace.v1"] == state["padp"] and state["xtrace.a1"] == state["padn"]


def test_front_state_without_receiver_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt sampler d clk q q_b vdd vss\n.ends sampler\n")
    settings = {"folder": tmp_path, "vdd": VDD, "header": tmp_path / "header.sp", "loads": tmp_path / "loads.sp"}
    with pytest.raises(clock.ClockError):
        duty.front_state(settings, netlist, "test")


# TRIM SEARCH

def test_search_stops_once_the_crossing_is_bracketed():
    assert duty.next_trims(TABLE, {8: 3.0, 9: 1.0, 10: -1.0}) == []


def test_search_follows_the_seed_slope():
    # the seed's trim steps are 3 ps against the table's 2, so the table's pick overshoots
    measured = {8: -12.0, 2: 6.5, 3: 3.5}
    assert duty.next_trims(TABLE, measured) == [4, 5]


@pytest.mark.parametrize("measured, expected", [({8: 5.0}, [10, 11]), ({8: -5.0}, [5, 6])])
def test_search_starts_from_the_table_slope(measured, expected):
    assert duty.next_trims(TABLE, measured) == expected


def test_search_stops_within_half_a_step():
    assert duty.next_trims(TABLE, {8: 0.8}) == []
    assert duty.next_trims(TABLE, {8: -1.2}) == [7]


def test_search_stops_at_the_end_of_the_range():
    assert duty.next_trims(TABLE, {8: 40.0, 15: 20.0, 14: 22.0}) == []


def test_search_with_bad_error_fails():
    with pytest.raises(clock.ClockError):
        duty.next_trims(TABLE, {8: float("nan")})


# SEARCH IN ONE RUN

def linear_seed(untrimmed, step):
    """A seed whose duty error moves by step ps a trim code from untrimmed at the middle code."""
    state = {"trim": duty.MIDDLE_TRIM, "ends": [], "trims": []}

    def hold(end):
        state["ends"].append(end)
        return untrimmed + step * (state["trim"] - duty.MIDDLE_TRIM)

    def set_trim(trim):
        state["trims"].append(trim)
        state["trim"] = trim

    return hold, set_trim, state


@pytest.mark.parametrize("untrimmed, best", [(5.0, 11), (-5.0, 5)])
def test_search_finds_the_code_nearest_zero(untrimmed, best):
    hold, set_trim, state = linear_seed(untrimmed, -1.8)
    first, measured = duty.trim_search(TABLE, hold, set_trim)
    assert first == untrimmed
    assert min(measured, key=lambda code: abs(measured[code])) == best
    assert min(abs(value) for value in measured.values()) == pytest.approx(abs(untrimmed - 1.8 * (best - 8)))


def test_search_holds_each_code_after_the_settling():
    hold, set_trim, state = linear_seed(5.0, -2.0)
    _, measured = duty.trim_search(TABLE, hold, set_trim)
    assert state["ends"][0] == duty.SEED_SETTLE_PS + duty.DWELL_PS
    assert np.diff(state["ends"]) == pytest.approx(np.full(len(state["ends"]) - 1, duty.DWELL_PS))
    assert sorted(measured) == sorted([duty.MIDDLE_TRIM] + state["trims"])


def test_search_skips_the_second_code_of_a_pair_once_settled():
    # the table's pick (10, 11) lands at -0.2 ps on code 10, within half a step
    hold, set_trim, state = linear_seed(4.8, -2.5)
    _, measured = duty.trim_search(TABLE, hold, set_trim)
    assert state["trims"] == [10]
    assert measured[10] == pytest.approx(-0.2)


def test_search_that_needs_no_trim_holds_the_middle_code_only():
    hold, set_trim, state = linear_seed(0.4, -2.0)
    assert duty.trim_search(TABLE, hold, set_trim) == (0.4, {8: 0.4})
    assert state["trims"] == []


def test_a_failed_hold_fails_the_search():
    def hold(end):
        raise clock.ClockError("fewer than two clk_b edges")

    with pytest.raises(clock.ClockError):
        duty.trim_search(TABLE, hold, lambda trim: None)


def test_session_deck_drives_the_trim_pins_from_altered_sources(tmp_path):
    settings = {"wire_scale": 1.0, "header": tmp_path / "h.sp", "loads": tmp_path / "l.sp", "vdd": VDD}
    text = duty.session_deck(settings, tmp_path / "cells.sp", "test", duty.start_guess(VDD))
    assert ".control" not in text
    assert f"Vdcc3 dcc3_set 0 dc {VDD:.5f}" in text and "Vdcc0 dcc0_set 0 dc 0.00000" in text
    assert duty.trim_values(9, VDD) == {"vdcc0": VDD, "vdcc1": 0.0, "vdcc2": 0.0, "vdcc3": VDD}
    stop = float(re.search(r"\.tran \S+ ([0-9.]+)p", text)[1])
    assert stop >= duty.SEED_SETTLE_PS + (duty.DWELL_PS + duty.LONGER_READS * 125.0) * (1 + 2 * duty.SEARCH_RUNS)



# EVERY SEED

def test_each_stopped_trim_is_named():
    stop = duty.windows_s(3)[-1][1] + 5 * PS
    time, waves = clock_pair(stop, 1.0 * PS)
    waves["sclk"][time > duty.windows_s(3)[1][0]] = 0.0
    with pytest.raises(clock.ClockError, match=r"trim 1: clk stopped.*; trim 2: clk stopped"):
        duty.skews_ps(time, waves, VDD, 3)


def test_every_seed_runs_and_each_failed_seed_is_named(monkeypatch, capsys, tmp_path):
    stopped = {152: "clk stopped between 5e-10 and 1e-09 s", 441: "clk_b stopped between 1e-09 and 1.5e-09 s"}
    ran = []

    def seed_run(settings, seed, table):
        ran.append(seed)
        if seed in stopped:
            raise clock.ClockError(stopped[seed])
        return -1.5, {8: -1.5, 7: 0.5}, 50.0

    monkeypatch.setattr(duty.clock, "corner_settings", lambda environment: {"folder": tmp_path, "vdd": VDD, "netlist": tmp_path / "cells.sp"})
    monkeypatch.setattr(duty.clock, "load_blocks", lambda folder, names: tmp_path / "loads.sp")
    monkeypatch.setattr(duty, "front_state", lambda settings, netlist, name: {})
    monkeypatch.setattr(duty, "run", lambda *args: (TABLE, [], 55.0, {"line": 1.0, "receiver": 1.0}))
    monkeypatch.setattr(duty, "seed_run", seed_run)
    monkeypatch.setattr(duty, "SEEDS", [101, 152, 169, 441])
    assert duty.main() == 1
    out, err = capsys.readouterr()
    assert sorted(ran) == [101, 152, 169, 441]
    assert "2 of 4 seeds failed: 152, 441" in err
    assert "seed 152  failed: clk stopped" in out and "seed 169  untrimmed   -1.50 ps" in out
    assert "trimmed_ps" not in out


def test_all_seeds_passing_gives_the_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(duty.clock, "corner_settings", lambda environment: {"folder": tmp_path, "vdd": VDD, "netlist": tmp_path / "cells.sp"})
    monkeypatch.setattr(duty.clock, "load_blocks", lambda folder, names: tmp_path / "loads.sp")
    monkeypatch.setattr(duty, "front_state", lambda settings, netlist, name: {})
    monkeypatch.setattr(duty, "run", lambda *args: (TABLE, [], 55.0, {"line": 1.0, "receiver": 1.0}))
    monkeypatch.setattr(duty, "seed_run", lambda settings, seed, table: (-3.0 + seed / 100, {8: -3.0, 9: -0.8}, 48.0))
    monkeypatch.setattr(duty, "SEEDS", [101, 118])
    assert duty.main() == 0
    out = capsys.readouterr().out
    assert "untrimmed_ps = 1.990" in out and "trimmed_ps = 0.800" in out and "narrowest_high_ps = 48.000" in out


def test_search_table_is_a_line_through_the_codes_read():
    table = list(TABLE)
    table[15] = None
    table[0] = None
    assert duty.search_table(table) == pytest.approx(TABLE)
    assert duty.search_table(TABLE) is TABLE
    with pytest.raises(clock.ClockError):
        duty.search_table([None] * 15 + [1.0])


def test_a_failed_nominal_code_still_runs_every_seed(monkeypatch, capsys, tmp_path):
    table = list(TABLE)
    table[15] = None
    guides = []

    def seed_run(settings, seed, guide):
        guides.append(guide)
        return -1.5, {8: -1.5, 7: 0.5}, 50.0

    monkeypatch.setattr(duty.clock, "corner_settings",
                        lambda environment: {"folder": tmp_path, "vdd": VDD, "netlist": tmp_path / "cells.sp"})
    monkeypatch.setattr(duty.clock, "load_blocks", lambda folder, names: tmp_path / "loads.sp")
    monkeypatch.setattr(duty, "front_state", lambda settings, netlist, name: {})
    monkeypatch.setattr(duty, "run", lambda *args: (table, ["trim 15: clk stopped"], 55.0,
                                                    {"line": 1.0, "receiver": 1.0}))
    monkeypatch.setattr(duty, "seed_run", seed_run)
    monkeypatch.setattr(duty, "SEEDS", [101, 118])
    assert duty.main() == 1
    out, err = capsys.readouterr()
    assert len(guides) == 2 and guides[0][15] == pytest.approx(-14.0)
    assert "nominal trim 15: clk stopped" in err and "seeds failed" not in err
    assert "trim 15  failed" in out and "seed 118  untrimmed" in out and "trimmed_ps" not in out


# LONGER HOLDS

def creeping(periods):
    """A read that finds the duty error still moving until periods after the first end asked for."""
    ends = []

    def read(end):
        ends.append(end)
        if end < ends[0] + periods * 125.0:
            raise clock.ClockError(f"duty error still moving by 0.8 ps at {end * 1e-12:.4g} s")
        return 1.25

    return read, ends


def test_settled_hold_reads_once_when_settled():
    read, ends = creeping(0)
    assert duty.settled_hold(read, 1000.0) == (1.25, 1000.0)
    assert ends == [1000.0]


def test_settled_hold_goes_on_a_period_at_a_time():
    read, ends = creeping(2)
    assert duty.settled_hold(read, 1000.0) == (1.25, 1250.0)
    assert ends == [1000.0, 1125.0, 1250.0]


def test_settled_hold_gives_up_after_its_count():
    read, ends = creeping(duty.LONGER_READS + 1)
    with pytest.raises(clock.ClockError, match="moving"):
        duty.settled_hold(read, 1000.0)
    assert len(ends) == duty.LONGER_READS + 1


def test_settled_hold_passes_a_stopped_clock_on_at_once():
    ends = []

    def read(end):
        ends.append(end)
        raise clock.ClockError("clk stopped between 5e-10 and 1e-09 s")

    with pytest.raises(clock.ClockError, match="stopped"):
        duty.settled_hold(read, 1000.0)
    assert ends == [1000.0]
