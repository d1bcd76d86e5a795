import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import characterise as ch  # noqa: E402

VDD = 0.7
UI = ch.UI_PS


def ramp(time, when, low, high, edge=15.0):
    return low + (high - low) * np.clip((time - when) / edge, 0.0, 1.0)


# STEP TABLES

def step_shape(age):
    return np.clip((age - 30.0) / 20.0, 0.0, 1.0)


def synthetic_line(tau=1000.0, step=100.0, rest=45.0, xtalk=5.0, delay=80.0, aggressor_flip=False, rest_low=None,
                   tau_low=None):
    rest_low = rest if rest_low is None else rest_low
    tau_low = tau if tau_low is None else tau_low
    time = np.arange(0.0, ch.LINE_STOP, 0.5)
    drive = ramp(time, ch.VICTIM_RISE, 0, VDD) - ramp(time, ch.VICTIM_FALL, 0, VDD)
    attack = ramp(time, ch.AGGRESSOR_RISE, 0, VDD) - ramp(time, ch.AGGRESSOR_FALL, 0, VDD)
    rise = ch.VICTIM_RISE + 7.5
    fall = ch.VICTIM_FALL + 7.5

    def response(edge, size, constant=tau):
        age = time - edge
        return np.where(age > 0, size * step_shape(age) * np.exp(-np.maximum(age, 0) / constant), 0.0)

    def bias(flip, before, after, constant):
        return np.where(time < flip, before, after + (before - after) * np.exp(-np.maximum(time - flip, 0) / constant))

    # The bias carries on from wherever it has come to when the output falls.
    out_rise, out_fall = rise + delay, fall + delay
    line = response(rise, step) + response(fall, -step, tau_low)
    high = bias(out_rise, -rest_low, rest, tau)
    at_fall = float(np.interp(out_fall, time, high))
    line += np.where(time < out_fall, high, bias(out_fall, at_fall, -rest_low, tau_low))
    line += response(ch.AGGRESSOR_RISE + 7.5, xtalk) + response(ch.AGGRESSOR_FALL + 7.5, -xtalk)
    out = np.where((time > out_rise) & (time < out_fall), VDD, 0.0)
    if aggressor_flip:
        out = np.where((time > ch.AGGRESSOR_RISE + 100) & (time < ch.AGGRESSOR_RISE + 300), VDD, out)
    reference = 0.35
    signals = {"v(drv_in)": drive, "v(agg_in)": attack, "v(rxpad)": reference + line * 1e-3, "v(out)": out}
    return time, signals, reference


def test_line_tables_recover_a_known_step():
    time, signals, reference = synthetic_line(tau=1000.0, step=100.0, rest=45.0, xtalk=5.0)
    tables = ch.line_tables(time, signals, VDD, reference)
    assert tables["tau_ps"] == pytest.approx(1000.0, rel=0.01)
    assert tables["rest_high_mv"] == pytest.approx(45.0, abs=0.1)
    assert tables["rest_low_mv"] == pytest.approx(45.0, abs=0.1)
    ages = np.arange(ch.TABLE_UI * ch.GRID) * UI / ch.GRID
    expected = 100.0 * step_shape(ages) * np.exp(-ages / 1000.0)
    assert np.max(np.abs(np.array(tables["step_rise_mv"]) - expected)) < 1.0
    assert np.max(np.abs(np.array(tables["step_fall_mv"]) + expected)) < 1.0
    assert max(tables["xtalk_rise_mv"]) == pytest.approx(5.0 * np.max(step_shape(ages) * np.exp(-ages / 1000.0)),
                                                         abs=0.1)
    assert min(tables["xtalk_fall_mv"]) < -4.5
    assert tables["data_delay_ps"] == pytest.approx(80.0, abs=0.6)


def test_line_tables_track_the_time_constant():
    time, signals, reference = synthetic_line(tau=2000.0)
    assert ch.line_tables(time, signals, VDD, reference)["tau_ps"] == pytest.approx(2000.0, rel=0.01)


def test_rest_levels_and_time_constant_from_unsettled_tails():
    # Two time constants of hold leave the line 7.6 mV above its high level at the fall.
    time, signals, reference = synthetic_line(tau=2500.0, step=150.0, rest=45.0, rest_low=49.0)
    line = (signals["v(rxpad)"] - reference) * 1e3
    assert np.interp(ch.VICTIM_FALL - 50.0, time, line) - 45.0 > 7.0
    tables = ch.line_tables(time, signals, VDD, reference)
    assert tables["rest_high_mv"] == pytest.approx(45.0, abs=0.05)
    assert tables["rest_low_mv"] == pytest.approx(49.0, abs=0.05)
    assert tables["tau_ps"] == pytest.approx(2500.0, rel=0.005)
    assert tables["tau_high_ps"] == pytest.approx(2500.0, rel=0.005)
    assert tables["tau_low_ps"] == pytest.approx(2500.0, rel=0.005)

    # The fall table is the fall's own response, since its bias starts from the unsettled level.
    ages = np.arange(ch.TABLE_UI * ch.GRID) * UI / ch.GRID
    expected = 150.0 * step_shape(ages) * np.exp(-ages / 2500.0)
    assert np.max(np.abs(np.array(tables["step_rise_mv"]) - expected)) < 0.1
    assert np.max(np.abs(np.array(tables["step_fall_mv"]) + expected)) < 0.1


def test_fitted_tail_gives_back_its_level_and_time_constant():
    time = np.arange(0.0, 6000.0, 2.0)
    for level, amplitude, tau in ((47.0, 20.0, 2500.0), (-44.0, -90.0, 600.0), (3.0, 5.0, 1200.0)):
        values = level + amplitude * np.exp(-(time - 500.0) / tau)
        found = ch.fit_tail(time, values, 500.0, 5500.0, "test")
        assert found[0] == pytest.approx(level, abs=0.01)
        assert found[1] == pytest.approx(amplitude, rel=0.002)
        assert found[2] == pytest.approx(tau, rel=0.002)


@pytest.mark.parametrize("damage", ["short", "noise", "flat", "growing", "nan"])
def test_a_missing_or_garbled_tail_fails(damage):
    time = np.arange(0.0, 6000.0, 2.0)
    values = 47.0 + 20.0 * np.exp(-(time - 500.0) / 2500.0)
    stop = 5500.0
    if damage == "short":
        time, values = time[time < 3000.0], values[time < 3000.0]
    elif damage == "noise":
        values = values + np.random.default_rng(1).normal(0.0, 1.0, time.size)
    elif damage == "flat":
        values = np.full_like(time, 47.0)
    elif damage == "growing":
        values = 47.0 + 20.0 * np.exp((time - 6000.0) / 2500.0)
    elif damage == "nan":
        values[1000] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.fit_tail(time, values, 500.0, stop, "test")


def test_a_tail_shorter_than_its_time_constant_allows_fails():
    time = np.arange(0.0, 6000.0, 2.0)
    values = 47.0 + 20.0 * np.exp(-(time - 500.0) / 4000.0)
    with pytest.raises(ch.CharacteriseError, match="lengthened"):
        ch.fit_tail(time, values, 500.0, 5500.0, "test")


def test_states_with_different_time_constants_fail():
    time, signals, reference = synthetic_line(tau=1000.0, tau_low=1400.0)
    with pytest.raises(ch.CharacteriseError, match="time constants"):
        ch.line_tables(time, signals, VDD, reference)


def test_an_aggressor_that_flips_the_victim_fails():
    time, signals, reference = synthetic_line(aggressor_flip=True)
    with pytest.raises(ch.CharacteriseError, match="aggressor"):
        ch.line_tables(time, signals, VDD, reference)


def test_a_line_that_never_flips_the_latch_fails():
    time, signals, reference = synthetic_line()
    signals["v(out)"] = np.zeros_like(time)
    with pytest.raises(ch.CharacteriseError):
        ch.line_tables(time, signals, VDD, reference)


# THRESHOLDS, DAC AND DELAY

def test_thresholds_read_the_input_at_each_flip():
    points, segments, stop = ch.ramp_schedule([0.35, 0.36], 0.02, 0.01)
    time = np.arange(0.0, stop, 1.0)
    line = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    out = np.zeros_like(time)
    state = 0
    for index, value in enumerate(line):
        centre = 0.352 if time[index] < segments[0][2] + 100 else 0.361
        if state == 0 and value > centre + 0.004:
            state = 1
        elif state == 1 and value < centre - 0.004:
            state = 0
        out[index] = VDD * state
    found = ch.thresholds(time, {"v(rxpad)": line, "v(out)": out}, VDD, segments)
    assert found[0] == pytest.approx((0.356, 0.348), abs=2e-5)
    assert found[1] == pytest.approx((0.365, 0.357), abs=2e-5)


def test_dac_table_and_offset_from_thresholds():
    codes = (0, 31, 32, 63)
    step = 2.5e-3
    reference = 0.35
    offset = 3e-3
    coarse = [(reference + offset - (code - 31.5) * step + 0.004, reference + offset - (code - 31.5) * step - 0.004)
              for code in codes]
    table, measured = ch.dac_table(coarse, {}, codes, reference)
    assert measured == pytest.approx(3.0)
    assert table[63] - table[0] == pytest.approx(63 * 2.5)
    assert table[32] == pytest.approx(1.25)


def test_dac_direction_is_checked_and_a_local_fall_is_kept():
    codes = (0, 31, 32, 63)
    coarse = [(0.35 + code * 1e-3, 0.34 + code * 1e-3) for code in codes]
    with pytest.raises(ch.CharacteriseError):
        ch.dac_table(coarse, {}, codes, 0.35)
    coarse = [(0.35 - code * 1e-3, 0.34 - code * 1e-3) for code in codes]
    table, _ = ch.dac_table(coarse, {}, codes, 0.35)
    assert table[63] - table[0] == pytest.approx(63.0)
    coarse[1], coarse[2] = coarse[2], coarse[1]
    table, _ = ch.dac_table(coarse, {}, codes, 0.35)
    assert table[32] < table[31]


def test_scan_reaches_from_rail_to_rail_less_the_guard():
    assert ch.scan_span(0.35, 0.7) == pytest.approx(0.35 - ch.SCAN_GUARD_MV * 1e-3)
    assert ch.scan_span(0.30, 0.7) == pytest.approx(0.30 - ch.SCAN_GUARD_MV * 1e-3)
    assert ch.scan_span(0.40, 0.7) == pytest.approx(0.30 - ch.SCAN_GUARD_MV * 1e-3)


@pytest.mark.parametrize("reference", [0.05, 0.68, float("nan")])
def test_a_scan_without_room_fails(reference):
    with pytest.raises(ch.CharacteriseError):
        ch.scan_span(reference, 0.7)


def test_scan_centres_of_the_end_codes():
    found = {0: (0.478, 0.440), 63: (0.153, 0.121)}
    centres = ch.scan_centres(found, (0, 63), 0.326, 0.286)
    assert centres == pytest.approx([0.459, 0.137])
    assert ch.scan_centres(found, (63, 0), 0.326, 0.286) == pytest.approx([0.137, 0.459])


def test_scan_centres_take_flips_up_to_the_scan_edge():
    found = {0: (0.600, 0.500), 63: (0.118, 0.052)}
    assert ch.scan_centres(found, (0, 63), 0.326, 0.286) == pytest.approx([0.550, 0.085])


@pytest.mark.parametrize("found", [{0: (0.478, 0.440)}, {0: (0.478, 0.440), 63: (0.153, 0.045)},
                                   {0: (0.607, 0.560), 63: (0.153, 0.121)},
                                   {0: (0.478, 0.440), 63: (float("nan"), 0.121)}])
def test_a_code_missing_or_flipping_at_the_end_of_the_scan_fails(found):
    with pytest.raises(ch.CharacteriseError):
        ch.scan_centres(found, (0, 63), 0.326, 0.286)


def test_threshold_decks_integrate_with_gear_and_the_others_do_not(tmp_path):
    corner = ch.corner_from_env(ch.write_corner_files("ff_cold", tmp_path))
    ramps, _ = ch.threshold_deck(corner, "ends", (0, 63), [0.35, 0.35], 0.3, ch.SCAN_RATE)
    assert ramps.index(".option method=gear\n") < ramps.index(".tran ")
    assert "method=gear" not in ch.line_deck(corner)
    assert "method=gear" not in ch.delay_deck(corner, 0.35, 0.35, 0.008, 0.045, 0.045)[0]


def delay_waves(delays, low_edge=0.346, high_edge=0.354):
    """Steps from 0.30 V (and 0.40 V) to each overdrive past the far threshold, output after a known delay."""
    marks, now = [], 300.0
    for overdrive in ch.OVERDRIVES_MV:
        marks.append(("rise", overdrive, now))
        marks.append(("fall", overdrive, now + 1200.0))
        now += 2400.0
    time = np.arange(0.0, now, 0.25)
    line = np.full_like(time, 0.30)
    out = np.zeros_like(time)
    for direction, overdrive, when in marks:
        start = 0.30 if direction == "rise" else 0.40
        level = high_edge if direction == "rise" else low_edge
        target = level + overdrive * 1e-3 if direction == "rise" else level - overdrive * 1e-3
        span = (time >= when - 400.0) & (time < when + 800.0)
        line[span] = ramp(time[span], when, start, target, 20.0)
        crossing = when + 20.0 * (level - start) / (target - start)
        delay = delays.get(overdrive)
        if delay is not None:
            out[span] = np.where(time[span] >= crossing + delay, VDD if direction == "rise" else 0.0,
                                 0.0 if direction == "rise" else VDD)
        else:
            out[span] = 0.0 if direction == "rise" else VDD
    return time, {"v(rxpad)": line, "v(out)": out}, marks


def test_latch_delay_against_overdrive():
    delays = {od: 30.0 + 40.0 / od for od in ch.OVERDRIVES_MV}
    time, signals, marks = delay_waves(delays)
    overdrives, rise, fall = ch.latch_delays(time, signals, VDD, marks, (0.346, 0.354))
    assert overdrives == list(ch.OVERDRIVES_MV)
    assert rise == pytest.approx([delays[od] for od in overdrives], abs=0.3)
    assert fall == pytest.approx([delays[od] for od in overdrives], abs=0.3)


def test_latch_delay_table_needs_enough_resolved_steps():
    time, signals, marks = delay_waves({64.0: 40.0, 128.0: 35.0})
    with pytest.raises(ch.CharacteriseError):
        ch.latch_delays(time, signals, VDD, marks, (0.346, 0.354))


# SAMPLER

def sampler_waves(aperture=-3.0, settled=20.0, slow=40.0, width=2.0):
    warm = 4
    first = 300.0
    time = np.arange(0.0, first + (warm + ch.SAMPLER_OFFSETS_PS.size + 1) * 125.0, 0.25)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    q = np.zeros_like(time)
    level = 0
    held = 0
    for cycle in range(warm + ch.SAMPLER_OFFSETS_PS.size):
        rise = first + cycle * 125.0
        clock += ramp(time, rise - 7.5, 0, VDD) - ramp(time, rise + 55.0, 0, VDD)
        offset = ch.SAMPLER_OFFSETS_PS[cycle - warm] if cycle >= warm else -40.0
        new = 1 - level
        data += (new - level) * ramp(time, rise + offset - 7.5, 0, VDD)
        caught = new if offset < aperture else level
        delay = settled + (slow if abs(offset - aperture) < width / 2 else 0.0)
        if caught != held:
            q += (caught - held) * ramp(time, rise + delay - 2.0, 0, VDD, 4.0)
            held = caught
        level = new
    return time, {"v(ck)": clock, "v(d)": data, "v(q)": q}, warm


def test_sampler_aperture_and_window():
    time, signals, warm = sampler_waves(aperture=-3.0, width=2.0)
    setup, window = ch.sampler_window(time, signals, VDD, warm)
    assert setup == pytest.approx(3.0, abs=0.3)
    assert window == pytest.approx(1.5, abs=0.3)


def test_sampler_aperture_follows_its_sign():
    time, signals, warm = sampler_waves(aperture=4.0, width=4.0)
    setup, window = ch.sampler_window(time, signals, VDD, warm)
    assert setup == pytest.approx(-4.0, abs=0.3)
    assert window == pytest.approx(3.5, abs=0.3)


# CLOCK PATH

def clock_waves(delays, odd_extra=2.0, dropped=(), lag=0.0, pull=0.0):
    period = 125.0
    _, windows, stop = ch.sweep_schedule([(code, 8, ch.HOLD_PERIODS) for code in range(len(delays))])
    starts = [start for start, _ in windows]
    time = np.arange(0.0, stop + 400.0, 0.25)
    drive = np.zeros_like(time)
    even = np.zeros_like(time)
    odd = np.zeros_like(time)

    def code_at(when):
        return max([k for k, start in enumerate(starts) if start <= when], default=0)

    def delay_of(edge, extra):
        # An edge takes the code that the interpolator held 100 ps before the edge leaves it.
        delay = delays[code_at(edge)] + extra
        for _ in range(4):
            code = code_at(edge + delay - 100.0)
            delay = delays[code] + extra
        if lag and code and edge + delay - 100.0 < starts[code] + period:
            # the first edge after a code step has not settled yet
            delay -= lag * (delays[code] - delays[code - 1])
        if pull and code + 1 < len(starts) and starts[code + 1] < edge + delay < starts[code + 1] + 45.0:
            # the next step's bit edges pull an edge that is still in flight
            delay -= pull
        return delay

    for edge in np.arange(200.0, stop, period):
        drive += ramp(time, edge, 0, VDD) - ramp(time, edge + 62.5, 0, VDD)
        delay = delay_of(edge, 0.0)
        if not any(start < edge < start + period for k, (start, _) in enumerate(windows) if k in dropped):
            even += ramp(time, edge + delay, 0, VDD, 5.0) - ramp(time, edge + delay + 62.5, 0, VDD, 5.0)
        delay = delay_of(edge, 62.5 + odd_extra)
        odd += ramp(time, edge + delay, 0, VDD, 5.0) - ramp(time, edge + delay + 62.5, 0, VDD, 5.0)
    signals = {"v(rclk)": drive, "v(rclk_b)": VDD - drive, "v(sclk)": even, "v(sclk_b)": odd}
    return time, signals, windows


def test_clock_delays_follow_the_codes_past_one_period():
    delays = [90.0 + 4.0 * code for code in range(20)]
    time, signals, windows = clock_waves(delays)
    even, odd = ch.clock_delays(time, signals, VDD, windows)
    # ramps cross half way 7.5 ps into the source edge and 2.5 ps into the clock edge
    assert even == pytest.approx(np.array(delays) - 5.0, abs=0.2)
    assert odd - even == pytest.approx(np.full(20, 64.5), abs=0.2)


def test_a_dropped_sampling_edge_after_a_code_step_is_passed_over():
    delays = [90.0 + 4.0 * code for code in range(12)]
    time, signals, windows = clock_waves(delays, dropped=(4, 8))
    even, _ = ch.clock_delays(time, signals, VDD, windows)
    assert even == pytest.approx(np.array(delays) - 5.0, abs=0.2)


def test_the_settled_edge_of_a_hold_is_read():
    delays = [90.0 + 4.0 * code for code in range(12)]
    time, signals, windows = clock_waves(delays, lag=0.5)
    even, _ = ch.clock_delays(time, signals, VDD, windows)
    assert even == pytest.approx(np.array(delays) - 5.0, abs=0.2)


@pytest.mark.parametrize("base", [90.0, 330.0, 360.0])
def test_each_half_is_read_before_the_next_code_step(base):
    # From 330 ps the odd edge that follows the last even edge of a hold lands after the
    # next step, and from 360 ps the even edge does as well.
    # The first hold cannot tell delays a period apart, and the tables use differences.
    delays = [base + 3.0 * code for code in range(12)]
    time, signals, windows = clock_waves(delays, pull=1.0)
    even, odd = ch.clock_delays(time, signals, VDD, windows)
    assert even - even[0] == pytest.approx(3.0 * np.arange(12), abs=0.2)
    assert odd - even == pytest.approx(np.full(12, 64.5), abs=0.2)


def test_a_hold_without_a_settled_edge_fails():
    delays = [90.0 + 4.0 * code for code in range(6)]
    time, signals, windows = clock_waves(delays)
    short = windows[:1] + [(start, start + 200.0) for start, _ in windows[1:]]
    with pytest.raises(ch.CharacteriseError, match="too short"):
        ch.clock_delays(time, signals, VDD, short)


def front_waves(receiver, line, odd_extra=2.0, drift=0.0):
    """ckp into the receiver (rclk) and on through the line at code 0 (sclk, sclk_b), settling by drift."""
    time = np.arange(0.0, 1500.0, 0.25)
    waves = {name: np.zeros_like(time) for name in ("v(ckp)", "v(rclk)", "v(sclk)", "v(sclk_b)")}
    for edge in np.arange(-500.0, 1500.0, 125.0):
        late = drift * np.exp(-max(edge, 0.0) / 150.0)
        for name, at in (("v(ckp)", edge), ("v(rclk)", edge + receiver), ("v(sclk)", edge + receiver + line + late),
                         ("v(sclk_b)", edge + receiver + line + 62.5 + odd_extra - late)):
            waves[name] += ramp(time, at, 0, VDD, 5.0) - ramp(time, at + 62.5, 0, VDD, 5.0)
    waves["v(rclk_b)"] = VDD - waves["v(rclk)"]
    return time, waves


@pytest.mark.parametrize("receiver, line", [(124.3, 127.0), (72.8, 69.3), (126.0, 60.0), (50.0, 130.0)])
def test_front_delay_follows_each_stage_past_a_period(receiver, line):
    time, waves = front_waves(receiver, line, drift=-3.0)
    even, odd = ch.front_delays(time, waves, VDD, 700.0, 1375.0)
    assert even == pytest.approx(receiver + line, abs=0.05)
    assert odd - even == pytest.approx(64.5, abs=0.05)


def test_a_front_without_sampling_edges_in_its_window_fails():
    time, waves = front_waves(100.0, 100.0)
    waves["v(sclk)"] = np.where(time < 900.0, waves["v(sclk)"], 0.0)
    with pytest.raises(ch.CharacteriseError, match="delay line"):
        ch.front_delays(time, waves, VDD, 950.0, 1375.0)


def deskew_delays(tap_steps=None):
    """Delays of all 61 codes from uneven taps and fractions that differ between even and odd taps."""
    rng = np.random.default_rng(3)
    steps = 13.0 + rng.uniform(-0.5, 0.5, 15) if tap_steps is None else tap_steps
    taps = 120.0 + np.concatenate([[0.0], np.cumsum(steps)])
    fractions = {0: (0.26, 0.53, 0.79), 1: (0.28, 0.55, 0.77)}
    table = np.empty(61)
    for code in range(61):
        tap, phase = divmod(code, 4)
        table[code] = taps[tap] + (fractions[tap % 2][phase - 1] * steps[tap] if phase else 0.0)
    return table


def test_inner_nodes_of_a_subcircuit():
    text = "\n".join([
        ".subckt cell in out vdd vss route_um=760",
        "Na mid in vss vss nmos_lvt l=20n nfin=2 $ comment naming node x9",
        "Mb mid in vdd vdd pmos_lvt l=20n nfin=2",
        "R1 mid out2 {1k*r_scale}",
        "Xbuf out2 out vdd vss buffer load_ff=2",
        "Cw_mid mid vss {0.15f*cp_scale*wire_scale}",
        ".ends",
        ".subckt other a b",
        "R9 a inner 1k",
        ".ends",
    ])
    assert ch.subckt_nodes(text, "cell") == ["mid", "out2"]
    assert ch.subckt_nodes(text, "other") == ["inner"]
    with pytest.raises(ch.CharacteriseError, match="nokit_cell"):
        ch.subckt_nodes(text, "nokit_cell")


def test_front_end_state_is_the_last_point_of_its_run():
    time = np.array([0.0, 100.0, 8000.0])
    signals = {"v(rclk)": np.array([0.0, 0.7, 0.1]), "v(xrx.a1)": np.array([0.3, 0.2, 0.35])}
    assert ch.front_end_state(time, signals, 8000.0) == {"rclk": 0.1, "xrx.a1": 0.35}
    with pytest.raises(ch.CharacteriseError, match="ended"):
        ch.front_end_state(time[:2], {name: values[:2] for name, values in signals.items()}, 8000.0)


def test_a_running_clock_starts_where_its_previous_period_leaves_it():
    quiet = ch.clock_sources(600.0, "ck", ("p", "n"), "100")
    assert "pwl(0.000p 0 200.000p 0 215.000p {vdd}" in quiet[0]
    running = ch.clock_sources(600.0, "ck", ("p", "n"), "100", 75.0, running=True)
    # the previous rise was at -50 ps, so the true side is high and falls from 12.5 ps
    assert "pwl(0.000p {vdd} 12.500p {vdd} 27.500p 0 75.000p 0 90.000p {vdd}" in running[0]
    assert "pwl(0.000p 0 12.500p 0 27.500p {vdd} 75.000p {vdd} 90.000p 0" in running[2]
    halfway = ch.clock_sources(600.0, "ck", ("p", "n"), "100", 55.0, running=True)
    assert "pwl(0.000p {0.500000*vdd}" in halfway[0]


def test_codes_between_taps_follow_the_interpolator_fractions():
    table = deskew_delays()
    measured = {code: table[code] for code, _, _ in ch.sweep_steps()}
    assert len(measured) < 25
    assert ch.interpolated_table(measured, "even") == pytest.approx(table, abs=1e-9)


def test_interpolation_needs_every_tap_and_both_parities():
    table = deskew_delays()
    measured = {code: table[code] for code, _, _ in ch.sweep_steps()}
    with pytest.raises(ch.CharacteriseError, match="taps at codes \\[44\\]"):
        ch.interpolated_table({code: value for code, value in measured.items() if code != 44}, "even")
    with pytest.raises(ch.CharacteriseError, match="no odd tap"):
        ch.interpolated_table({code: value for code, value in measured.items() if code not in (29, 30, 31)}, "even")


def test_interpolator_fractions_out_of_order_fail():
    table = deskew_delays()
    measured = {code: table[code] for code, _, _ in ch.sweep_steps()}
    measured[34], measured[35] = measured[35], measured[34]
    with pytest.raises(ch.CharacteriseError, match="do not rise"):
        ch.interpolated_table(measured, "odd")


def test_sweep_tables_split_deskew_and_trim_steps():
    steps = ch.sweep_steps()
    table = deskew_delays()
    trim = np.array([2.8 * (8 - dcc) + (0.4 if dcc == 11 else 0.0) for dcc in range(16)])
    even = [table[code] - trim[dcc] / 2 for code, dcc, _ in steps]
    odd = [table[code] + 64.0 + trim[dcc] / 2 for code, dcc, _ in steps]
    even_table, odd_table, dcc = ch.sweep_tables(steps, even, odd)
    assert even_table == pytest.approx(table, abs=1e-9)
    assert odd_table == pytest.approx(table + 64.0, abs=1e-9)
    assert dcc == pytest.approx(trim, abs=1e-9)
    assert dcc[0] > 0 > dcc[15]
    with pytest.raises(ch.CharacteriseError, match="trim codes \\[3\\]"):
        ch.sweep_tables([step for step in steps if step[:2] != (30, 3)],
                        *zip(*[(e, o) for step, e, o in zip(steps, even, odd) if step[:2] != (30, 3)]))


def test_sweep_visits_every_tap_and_trim_code_in_single_trim_steps():
    steps = ch.sweep_steps()
    codes = [code for code, dcc, _ in steps if dcc == ch.DCC_REFERENCE]
    assert codes == sorted(codes) and set(range(0, 61, 4)) <= set(codes)
    trims = [dcc for code, dcc, _ in steps if code == ch.DCC_CODE]
    assert sorted(trims) == list(range(16))
    assert max(abs(later - earlier) for earlier, later in zip(trims, trims[1:])) <= 8


def test_a_jump_of_the_sampling_clock_fails():
    delays = [90.0, 94.0, 98.0, 150.0]
    time, signals, windows = clock_waves(delays)
    with pytest.raises(ch.CharacteriseError, match="jumps"):
        ch.clock_delays(time, signals, VDD, windows)


# TRANSMIT PULSE WIDTH

def serial_waves(extra, skipped=None):
    holds = [(1000.0 + k * ch.PATTERN_BYTES * 500.0, pattern) for k, pattern in enumerate(ch.PATTERNS)]
    stop = 1000.0 + len(ch.PATTERNS) * ch.PATTERN_BYTES * 500.0
    time = np.arange(0.0, stop, 0.25)
    serial = np.zeros_like(time)
    for start, pattern in holds:
        if pattern == skipped:
            serial += VDD * ((time >= start) & (time < start + 500.0 * ch.PATTERN_BYTES))
            continue
        ones = bin(pattern).count("1") < 4
        if not ones:
            serial += VDD * ((time >= start) & (time < start + 500.0 * ch.PATTERN_BYTES))
        lone = [bit for bit in range(8) if (pattern >> bit) & 1 == ones]
        for byte in range(ch.PATTERN_BYTES):
            for bit in lone:
                begin = start + byte * 500.0 + 100.0 + bit * UI
                if ones:
                    serial += ramp(time, begin, 0, VDD, 5.0) - ramp(time, begin + UI + extra, 0, VDD, 5.0)
                else:
                    serial -= ramp(time, begin, 0, VDD, 5.0) - ramp(time, begin + UI - extra, 0, VDD, 5.0)
    return time, {"v(serial)": serial}, holds, stop


@pytest.mark.parametrize("extra", [3.0, -2.0])
def test_pulse_width_distortion_of_known_pulses(extra):
    time, signals, holds, stop = serial_waves(extra)
    pwd, widths = ch.pulse_width(time, signals, VDD, holds, stop)
    assert pwd == pytest.approx(extra, abs=0.1)
    assert len(widths[1]) == 2 and len(widths[0]) == 2


def test_a_pattern_without_isolated_bits_fails():
    time, signals, holds, stop = serial_waves(1.0, skipped=0xDE)
    with pytest.raises(ch.CharacteriseError, match="0xde"):
        ch.pulse_width(time, signals, VDD, holds, stop)


# LOGS, CORNER AND DECKS

def test_noise_and_reference_logs():
    low = "v(out) = 1.2e-05\n"
    assert ch.parse_noise(low + "inoise_total = 4.000000e-04\n", VDD) == pytest.approx(0.4)
    assert ch.parse_reference("v(rxpad) = 3.373771e-01\n" + low, VDD) == pytest.approx(0.3373771)
    for garbled in ("", "inoise_total = nan\n", "inoise_total = -1e-9\n"):
        with pytest.raises(ch.CharacteriseError):
            ch.parse_noise(low + garbled, VDD)
    with pytest.raises(ch.CharacteriseError):
        ch.parse_reference("v(out) = 0.7\n", VDD)


@pytest.mark.parametrize("log", ["v(rxpad) = 0.33\nv(out) = 0.69\n", "v(rxpad) = 0.33\n"])
def test_a_latch_found_high_or_unread_fails(log):
    with pytest.raises(ch.CharacteriseError, match="latch"):
        ch.parse_reference(log, VDD)
    with pytest.raises(ch.CharacteriseError, match="latch"):
        ch.parse_noise(log.replace("v(rxpad) = 0.33", "inoise_total = 4e-4"), VDD)


def test_start_state_check():
    time = np.arange(0.0, 100.0, 1.0)
    low = np.zeros_like(time)
    ch.check_start_low(time, {"v(out)": low, "v(aout)": low}, VDD, ["v(out)", "v(aout)"], "run")
    high = np.full_like(time, VDD)
    for order in (["v(out)", "v(aout)"], ["v(aout)", "v(out)"]):
        with pytest.raises(ch.CharacteriseError, match="v\\(aout\\)"):
            ch.check_start_low(time, {"v(out)": low, "v(aout)": high}, VDD, order, "run")


def test_latch_decks_hold_the_start_state(tmp_path):
    corner = ch.corner_from_env(ch.write_corner_files("tt", tmp_path))
    line = ch.line_deck(corner)
    assert ".nodeset" not in line
    assert ".ic v(xlatch.hc)=0 v(xlatch.hd)={vdd}\n" in line
    assert ".ic v(xalatch.hc)=0 v(xalatch.hd)={vdd}\n" in line
    assert "v(aout)" in line.split("wrdata")[1]
    ramps, _ = ch.threshold_deck(corner, "coarse", (0, 63), [0.3, 0.3], 0.2, 0.12)
    assert ".ic v(xlatch.hc)=0" in ramps and ".nodeset" not in ramps
    noise = ch.noise_deck(corner)
    assert noise.index("\nop\nprint v(out)") < noise.index("\nrun\n")


def test_missing_corner_variables_fail(tmp_path):
    env = ch.write_corner_files("tt", tmp_path)
    del env["SIGNOFF_HEADER"]
    with pytest.raises(ch.CharacteriseError, match="SIGNOFF_HEADER"):
        ch.corner_from_env(env)


def test_header_and_variable_must_agree_on_wire_scale(tmp_path):
    env = ch.write_corner_files("ss_cold", tmp_path, wire_scale=2.0)
    env["SIGNOFF_WIRE_SCALE"] = "1"
    with pytest.raises(ch.CharacteriseError, match="wire_scale"):
        ch.corner_from_env(env)


def test_written_decks_carry_the_doubled_wire_scale(tmp_path):
    env = ch.write_corner_files("ff_hot", tmp_path, wire_scale=2.0)
    corner = ch.corner_from_env(env)
    assert corner.wire_scale == 2.0
    header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    assert ".param wire_scale=2.0" in header and ".param cc_scale=1.15" in header and ".temp 125" in header
    text = ch.line_deck(corner)
    assert f'.include "{env["SIGNOFF_HEADER"]}"' in text
    assert "{0.15f*cp_scale*wire_scale}" in text
    assert ".param wire_scale" not in text


def test_netlist_devices_are_renamed_for_the_model(tmp_path):
    env = ch.write_corner_files("tt", tmp_path)
    cells = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text().splitlines()
    assert not any(line.startswith("M") for line in cells)
    assert any(line.startswith("NM") for line in cells)
    assert "" in cells


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.run_deck(tmp_path, "broken", "* broken\nR1 a\n.tran 1p 10p\n.end\n")


def test_every_transient_deck_loads_its_wires_with_the_corner_scale(tmp_path):
    env = ch.write_corner_files("ss_hot", tmp_path, wire_scale=2.0)
    corner = ch.corner_from_env(env)
    schedule, _, stop = ch.sweep_schedule([(0, 8, 4), (1, 8, 4)])
    decks = [ch.line_deck(corner), ch.deskew_deck(corner, "deskew", schedule, stop),
             ch.front_end_deck(corner, 5000.0, 0.3, ["rclk", "xclock.n1"]),
             ch.front_deck(corner, 2000.0, {"rclk": 0.1, "xrx.a1": 0.3}, 75.0), ch.serial_deck(corner)[0],
             ch.sampler_deck(corner)[0],
             ch.threshold_deck(corner, "fine", (31, 32), [0.3, 0.3], 0.02, 0.01)[0]]
    for text in decks:
        assert "wire_scale}" in text
        assert ".param wire_scale" not in text
        assert f'.include "{env["SIGNOFF_HEADER"]}"' in text
