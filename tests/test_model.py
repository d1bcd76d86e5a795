import json
import math
import pathlib
import sys

import numpy as np
import pytest

import model
from model import eye as eye_module
from model import link as link_module
from model.link import GRID, UI_PS, Lanes, mirrored_tails

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))
import lane as lane_bench  # noqa: E402
import link_bench  # noqa: E402

DT = UI_PS / GRID


def shape(age):
    """A 20 ps ramp from 30 ps after the transmit edge."""
    return np.clip((np.asarray(age) - 30.0) / 20.0, 0.0, 1.0)


def synthetic(**changes):
    length = 8 * GRID
    age = np.arange(length) * DT
    values = {
        "generated_by": "tests/test_model.py",
        "corner": "tt",
        "vdd": 0.7,
        "wire_scale": 1.0,
        "dt_ps": DT,
        "step_rise_mv": (50.0 * shape(age)).tolist(),
        "step_fall_mv": (-50.0 * shape(age)).tolist(),
        "xtalk_rise_mv": (5.0 * shape(age)).tolist(),
        "xtalk_fall_mv": (-5.0 * shape(age)).tolist(),
        "tau_ps": 900.0,
        "rest_high_mv": 25.0,
        "rest_low_mv": 25.0,
        "hysteresis_mv": 8.0,
        "offset_mv": 0.0,
        "dac_mv": [(code - 31.5) * 2.5 for code in range(64)],
        "overdrive_mv": [1.0, 10.0, 100.0],
        "delay_rise_ps": [40.0, 30.0, 20.0],
        "delay_fall_ps": [40.0, 30.0, 20.0],
        "sampler_setup_ps": 0.0,
        "sampler_window_ps": 5.0,
        "clock_even_ps": [200.0 + 2.0 * code for code in range(61)],
        "clock_odd_ps": [200.0 + UI_PS + 2.0 * code for code in range(61)],
        "dcc_reference": 8,
        "dcc_ps": [(code - 8) * 1.5 for code in range(16)],
        "noise_mv": 0.0,
        "pwd_ps": 0.0,
        "offset_sigma_mv": 10.0,
        "duty_sigma_ps": 2.0,
    }
    values.update(changes)
    return values


def params(**changes):
    return model.params.from_dict(synthetic(**changes))


# LINE

def still(**changes):
    """Bias of 1 mV and no decay, so the line is the plain sum of the steps."""
    return params(tau_ps=1e7, rest_high_mv=1.0, rest_low_mv=1.0, **changes)


def test_known_steps_sum_to_the_line_level():
    chosen = still(offset_mv=25.0)
    link = model.Link(chosen, lanes=1)
    core = Lanes(link.tables, 1, [0], [0.0], [0.0], [0.0], [0.0])
    core.keep_line = True
    bits = np.array([0] * 8 + [1] * 6 + [0] * 6 + [1] * 4)
    core.run(bits)
    line = core.line_trace[0][0]
    aggressor = model.prbs7(bits.size, 63).astype(int)
    aggressor = np.concatenate([aggressor[:1], aggressor])
    for bit in range(4, bits.size):
        at = bit * UI_PS + 40.0
        victim = 50.0 * sum((bits[k] - bits[k - 1]) * shape(at - k * UI_PS) for k in range(1, bit + 1))
        neighbour = 5.0 * sum((aggressor[k + 1] - aggressor[k]) * shape(at - k * UI_PS) for k in range(bit + 1))
        expected = victim + neighbour
        got = np.interp(at / DT, np.arange(line.size), line)
        # The state bias adds at most its 1 mV rest level.
        assert got == pytest.approx(expected, abs=1.05)


def test_pulse_width_distortion_moves_rising_edges_early():
    flat = {"delay_rise_ps": [30.0] * 3, "delay_fall_ps": [30.0] * 3}
    early = Lanes(model.Link(params(pwd_ps=8.0, **flat), lanes=1).tables, 1, [0], [0.0], [0.0], [0.0], [0.0])
    plain = Lanes(model.Link(params(**flat), lanes=1).tables, 1, [0], [0.0], [0.0], [0.0], [0.0])
    bits = np.array([0] * 8 + [1] * 4 + [0] * 4, dtype=np.uint8)
    for core in (early, plain):
        core.take_samples = lambda count: None
        core.run_piece(bits[None, :].astype(np.int8))
    rise = early.edge_time[0][0] - plain.edge_time[0][0]
    fall = early.edge_time[0][1] - plain.edge_time[0][1]
    assert rise == pytest.approx(-4.0, abs=0.5)
    assert fall == pytest.approx(4.0, abs=0.5)


def test_tails_mirror_after_the_edge_and_keep_the_edge_shape():
    age = np.arange(8 * GRID)
    rise = 60.0 * shape(age * DT) + 2.0
    fall = -50.0 * shape(age * DT)
    mirrored_rise, mirrored_fall = mirrored_tails(rise, fall)
    late = age >= 3 * GRID
    assert np.allclose(mirrored_rise[late], -mirrored_fall[late])
    assert mirrored_rise[-1] == pytest.approx(56.0)
    assert mirrored_fall[-1] == pytest.approx(-56.0)
    assert np.allclose(mirrored_rise[:2 * GRID], rise[:2 * GRID])
    assert np.allclose(mirrored_fall[:2 * GRID], fall[:2 * GRID])
    swapped_fall, swapped_rise = mirrored_tails(fall, rise)
    assert np.allclose(swapped_rise, mirrored_rise) and np.allclose(swapped_fall, mirrored_fall)


def test_long_1010_run_stays_centred_with_unequal_tails():
    age = np.arange(8 * GRID) * DT
    tail = np.exp(-age / 400.0)
    chosen = params(step_rise_mv=(60.0 * shape(age) * tail).tolist(),
                    step_fall_mv=(-63.0 * shape(age) * tail).tolist(),
                    tau_ps=900.0, rest_high_mv=20.0, rest_low_mv=20.0)
    core = Lanes(model.Link(chosen, lanes=1).tables, 1, [0], [0.0], [0.0], [0.0], [0.0])
    core.keep_line = True
    core.noise_on = False
    core.run(np.array([0] * 16 + [1, 0] * 400))
    line = np.concatenate(core.line_trace, axis=1)[0].reshape(-1, GRID)
    # Left in the tails, the 5% imbalance walks the line to about -20 mV.
    assert abs(line[-200:].mean()) < 5.0


# BATHTUB

def test_gaussian_edges_give_the_formula_width():
    draw = np.random.default_rng(5)
    sigma = 1.2
    left = draw.normal(-30.0, sigma, 400_000)
    right = draw.normal(32.0, sigma, 400_000)
    expected = 62.0 - 2 * 7.03 * sigma - 5.0
    assert model.bathtub_width_ps(left, right, 5.0) == pytest.approx(expected, abs=0.4)


def test_swapped_edges_close_the_eye():
    draw = np.random.default_rng(6)
    left = draw.normal(-30.0, 1.0, 100_000)
    right = draw.normal(30.0, 1.0, 100_000)
    assert model.bathtub_width_ps(right, left) < 0


def test_too_few_edges_fail():
    with pytest.raises(eye_module.EyeError):
        model.bathtub_width_ps(np.zeros(10), np.ones(10))


def test_worst_lane_found_in_both_orders():
    lanes = [{"lane": 0, "width_ui": 0.41}, {"lane": 1, "width_ui": 0.33}]
    assert eye_module.worst_lane(lanes)["lane"] == 1
    assert eye_module.worst_lane(lanes[::-1])["lane"] == 1


# PARAMETERS

def test_written_parameters_load_back(tmp_path):
    path = tmp_path / "tt.json"
    model.write_params(params(), path)
    assert model.load_params(path) == params()


@pytest.mark.parametrize("change", [
    {"tau_ps": float("nan")},
    {"tau_ps": "950"},
    {"hysteresis_mv": -1.0},
    {"dac_mv": [0.0] * 63},
    {"delay_rise_ps": [40.0, 30.0]},
    {"overdrive_mv": [10.0, 1.0, 100.0]},
    {"corner": "nokit"},
    {"dcc_reference": 2.5},
    {"surprise": 1.0},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(model.ParamError):
        params(**change)


def test_missing_parameter_fails(tmp_path):
    values = synthetic()
    del values["rest_high_mv"]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParamError, match="rest_high_mv"):
        model.load_params(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{ not json")
    with pytest.raises(model.ParamError):
        model.load_params(path)
    with pytest.raises(model.ParamError):
        model.load_params(tmp_path / "absent.json")


# STREAMING

def test_byte_calls_give_the_same_bits_as_one_call():
    chosen = params(noise_mv=0.5, rest_high_mv=20.0, rest_low_mv=20.0, tau_ps=900.0)
    bits = model.prbs7(3000)
    whole = model.Link(chosen, seed=3, lanes=2)
    parts = model.Link(chosen, seed=3, lanes=2)
    for link in (whole, parts):
        trim = int(np.argmin(np.abs(np.array(chosen.dac_mv) - link.lanes[1].offset_mv)))
        link.lanes[1].set_codes(trim, 20, 9, False)
    one = whole.lanes[1].transfer(bits)
    many = np.concatenate([parts.lanes[1].transfer(bits[k:k + 8]) for k in range(0, bits.size, 8)])
    assert one.dtype == np.uint8 and one.size == bits.size
    assert np.array_equal(one, many)
    assert np.any(one[100:] != one[99:-1])


def test_product_and_look_up_build_the_same_line(monkeypatch):
    chosen = params(xtalk_rise_mv=(4.0 * shape(np.arange(8 * GRID) * DT)).tolist())
    bits = np.stack([model.prbs7(200, 5 * lane) for lane in range(3)]).astype(np.int8)
    built = []
    for small in (10 ** 9, 0):
        monkeypatch.setattr(link_module, "SMALL_CALL", small)
        core = model.Link(chosen, seed=2, lanes=3).lanes[0]._own
        core.count = 3
        core.history = np.zeros((3, core.t.memory + 1), dtype=np.int8)
        core.aggressor = np.zeros((3, core.t.memory + 1), dtype=np.int8)
        core.cal_en = np.zeros(3, dtype=bool)
        built.append(core.open_line(bits))
    assert np.allclose(built[0][0], built[1][0], rtol=0, atol=1e-9)
    assert np.allclose(built[0][1], built[1][1], rtol=0, atol=1e-9)
    assert np.ptp(built[0][0]) > 40.0


def test_whole_link_calls_give_the_same_bits_as_lane_calls():
    chosen = params(noise_mv=0.5, rest_high_mv=20.0, rest_low_mv=20.0)
    together = model.Link(chosen, seed=4, lanes=3)
    apart = model.Link(chosen, seed=4, lanes=3)
    bits = np.stack([model.prbs7(800, 17 * lane) for lane in range(3)])
    for link in (together, apart):
        for lane in link.lanes:
            lane.set_codes(32, 10 + 5 * lane.index, 8, False)
    joined = np.concatenate([together.transfer(bits[:, k:k + 8]) for k in range(0, 800, 8)], axis=1)
    for lane in range(3):
        assert np.array_equal(joined[lane], apart.lanes[lane].transfer(bits[lane]))
    assert together.lanes[1].codes == (32, 15, 8, False)
    assert np.array_equal(together.lanes[2].transfer(bits[2, :40]), apart.lanes[2].transfer(bits[2, :40]))


def test_whole_link_call_with_a_missing_row_or_bad_bits_fails():
    link = model.Link(params(), lanes=2)
    with pytest.raises(ValueError):
        link.transfer(np.zeros((1, 8), dtype=np.uint8))
    with pytest.raises(ValueError):
        link.transfer(np.full((2, 8), 2, dtype=np.uint8))


def test_placed_skew_moves_the_clock_and_is_refused_once_running():
    link = model.Link(params(), seed=2, lanes=2)
    before = link.lanes[1].clock_delay_ps(10)
    link.lanes[1].skew_ps = link.lanes[1].skew_ps + 7.0
    assert link.lanes[1].clock_delay_ps(10) == pytest.approx(before + 7.0)
    link.lanes[1].transfer([0, 1] * 8)
    with pytest.raises(ValueError):
        link.lanes[1].skew_ps = 0.0


def test_same_seed_same_lanes_other_seed_other_lanes():
    chosen = params()
    first = model.Link(chosen, seed=1)
    again = model.Link(chosen, seed=1)
    other = model.Link(chosen, seed=2)
    assert [lane.offset_mv for lane in first.lanes] == [lane.offset_mv for lane in again.lanes]
    assert [lane.skew_ps for lane in first.lanes] != [lane.skew_ps for lane in other.lanes]


def test_lane_zero_is_the_transistor_twin():
    link = model.Link(params(offset_mv=3.5), seed=9)
    zero = link.lanes[0]
    assert (zero.offset_mv, zero.skew_ps, zero.duty_ps) == (3.5, 0.0, 0.0)
    skews = [lane.skew_ps for lane in link.lanes[1:]]
    assert all(-20.0 <= skew <= 20.0 for skew in skews) and len(set(skews)) == 15


def test_clock_delay_follows_the_code_and_skew():
    link = model.Link(params(), seed=4)
    assert link.lanes[0].clock_delay_ps(10) == pytest.approx(220.0)
    lane = link.lanes[5]
    assert lane.clock_delay_ps(30) - lane.clock_delay_ps(0) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        lane.clock_delay_ps(61)


def test_codes_out_of_range_fail():
    lane = model.Link(params(), lanes=1).lanes[0]
    with pytest.raises(ValueError):
        lane.set_codes(64, 0, 0, False)
    with pytest.raises(ValueError):
        lane.set_codes(0, 0, 16, False)


def test_dead_clock_returns_no_bits():
    link = model.Link(params(), lanes=1)
    link.clock_alive = False
    assert link.lanes[0].transfer([0, 1, 0, 1]).size == 0


# CALIBRATION

def switching_codes(lane):
    lane.set_codes(0, 30, 8, True)
    lane.transfer(np.zeros(64, dtype=np.uint8))
    held = []
    up = down = None
    for code in range(64):
        lane.set_codes(code, 30, 8, True)
        held.append(int(lane.transfer(np.zeros(24, dtype=np.uint8))[-1]))
        if held[-1]:
            up = code
            break
    for code in range(63, -1, -1):
        lane.set_codes(code, 30, 8, True)
        if not lane.transfer(np.zeros(24, dtype=np.uint8))[-1]:
            down = code
            break
    return up, down, held


def test_calibration_flips_only_past_the_far_threshold():
    link = model.Link(params(offset_mv=6.0, hysteresis_mv=10.0), lanes=1)
    up, down, held = switching_codes(link.lanes[0])
    dac = np.array(link.params.dac_mv)
    # dac + line crosses offset + H/2 going up and offset - H/2 going down
    assert up == int(np.argmax(dac > 11.0))
    assert down == int(np.nonzero(dac < 1.0)[0][-1])
    assert not any(held[:-1])


def test_calibration_sign_follows_the_offset():
    high = switching_codes(model.Link(params(offset_mv=20.0), lanes=1).lanes[0])
    low = switching_codes(model.Link(params(offset_mv=-20.0), lanes=1).lanes[0])
    assert high[0] - low[0] == 16


# EYE

def test_eye_height_of_a_known_step():
    chosen = still(offset_mv=25.0, xtalk_rise_mv=[0.0] * (8 * GRID), xtalk_fall_mv=[0.0] * (8 * GRID))
    link = model.Link(chosen, lanes=1)
    height = model.eye_height_mv(link.lanes[0], 60.0, bits=127)
    # Lines at +50 and 0 with the 1 mV bias either way
    assert height == pytest.approx(50.0, abs=2.1)


def test_eye_width_runs_every_lane():
    chosen = params(noise_mv=0.3)
    link = model.Link(chosen, seed=2, lanes=3)
    model.train(link, bits=2048)
    result = model.eye_width_ui(link, bits=20_000)
    assert len(result["lanes"]) == 3
    assert result["width_ui"] == min(lane["width_ui"] for lane in result["lanes"])
    assert all(lane["errors"] == 0 for lane in result["lanes"])
    assert 0.1 < result["width_ui"] < 0.9
    assert math.isfinite(result["width_ui"])


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = model.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert bits[:14].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert np.array_equal(model.prbs7(10, 120), bits[120:130])


# RESIDUAL OFFSET

def test_residual_moves_the_thresholds_with_its_sign():
    link = model.Link(params(offset_mv=3.0), lanes=2)
    link.lanes[1].set_codes(30, 10, 8, False)
    before = link.lanes[1]._own.thresholds()[0][0]
    drawn = link.lanes[1].offset_mv
    link.lanes[1].residual_mv = 12.0
    assert link.lanes[1]._own.thresholds()[0][0] == pytest.approx(before + 12.0)
    link.lanes[1].residual_mv = -12.0
    assert link.lanes[1]._own.thresholds()[0][0] == pytest.approx(before - 12.0)
    assert link.lanes[1].offset_mv == drawn
    assert link.lanes[0].residual_mv == 0.0


def test_residual_placed_between_whole_link_calls_stays_with_its_lane():
    chosen = params(noise_mv=0.5, rest_high_mv=20.0, rest_low_mv=20.0)
    together = model.Link(chosen, seed=4, lanes=3)
    apart = model.Link(chosen, seed=4, lanes=3)
    bits = np.stack([model.prbs7(800, 17 * lane) for lane in range(3)])
    for link in (together, apart):
        for lane in link.lanes:
            lane.set_codes(32, 10 + 5 * lane.index, 8, False)
    first = together.transfer(bits[:, :400])
    together.lanes[2].residual_mv = 21.0
    joined = np.concatenate([first, together.transfer(bits[:, 400:])], axis=1)
    apart_first = apart.lanes[2].transfer(bits[2, :400])
    apart.lanes[2].residual_mv = 21.0
    alone = np.concatenate([apart_first, apart.lanes[2].transfer(bits[2, 400:])])
    assert np.array_equal(joined[2], alone)
    assert together.lanes[2]._row()[0].residual.tolist() == [0.0, 0.0, 21.0]


def test_residual_changes_calibration_only_if_placed_before_it():
    plain = switching_codes(model.Link(params(), lanes=1).lanes[0])
    early = model.Link(params(), lanes=1).lanes[0]
    early.residual_mv = 12.0
    raised = switching_codes(early)
    # dac steps of 2.5 mV: +12 mV moves both switching codes up by 12 / 2.5 = 4.8 codes
    assert raised[0] - plain[0] in (4, 5) and raised[1] - plain[1] in (4, 5)
    late = model.Link(params(), lanes=1).lanes[0]
    trimmed = switching_codes(late)
    late.residual_mv = 12.0
    assert trimmed[:2] == plain[:2]


@pytest.mark.parametrize("value", [float("nan"), "12", True, None])
def test_garbled_residual_fails(value):
    lane = model.Link(params(), lanes=1).lanes[0]
    with pytest.raises(ValueError):
        lane.residual_mv = value


def test_bench_places_the_residual_only_after_offset(monkeypatch, tmp_path):
    monkeypatch.setenv("LOGIC_RESULTS", str(tmp_path / "figures.jsonl"))
    bench = link_bench.Bench.__new__(link_bench.Bench)
    bench.link = model.Link(params(), lanes=3)
    bench.residual_mv = -12.0
    bench.residual_time = None
    bench.seen = [(30, 5, 8, True), (33, 5, 8, True), None]
    for state in ("IDLE", "CLOCK", "OFFSET"):
        assert not bench.place_residual(state, 1000)
        assert all(lane.residual_mv == 0.0 for lane in bench.link.lanes)
    assert bench.place_residual("DESKEW", 213500)
    assert [lane.residual_mv for lane in bench.link.lanes] == [-12.0] * 3
    entry = json.loads((tmp_path / "figures.jsonl").read_text())
    assert entry == {"case": "residual", "residual_mv": -12.0, "state": "DESKEW", "time_ns": 213.5,
                     "os_codes": [30, 33, None]}


@pytest.mark.parametrize("text", ["twelve", "", "nan", "inf"])
def test_garbled_residual_request_fails(monkeypatch, text):
    monkeypatch.setenv("LOGIC_RESIDUAL_MV", text)
    with pytest.raises(ValueError):
        link_bench.residual_from_environment()


def test_no_residual_request_places_none(monkeypatch):
    monkeypatch.delenv("LOGIC_RESIDUAL_MV", raising=False)
    assert link_bench.residual_from_environment() is None
    monkeypatch.setenv("LOGIC_RESIDUAL_MV", "-12")
    assert link_bench.residual_from_environment() == -12.0


def test_residual_environment_is_restored(monkeypatch):
    monkeypatch.setenv("LOGIC_RESIDUAL_MV", "3")
    with lane_bench.residual_environment(-12.0):
        assert float(__import__("os").environ["LOGIC_RESIDUAL_MV"]) == -12.0
    assert __import__("os").environ["LOGIC_RESIDUAL_MV"] == "3"
    monkeypatch.delenv("LOGIC_RESIDUAL_MV")
    with lane_bench.residual_environment(None):
        assert "LOGIC_RESIDUAL_MV" not in __import__("os").environ


def test_logic_trims_the_same_codes_with_a_residual(tmp_path, monkeypatch):
    """Training at ss_cold in cocotb with and without +12 mV: the residual lands in DESKEW on the trimmed codes."""
    # Under pytest the cocotb runner exits on a failed case, and the link need not come up here.
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    path = ROOT / "tests" / "cases" / "model_params_ss_cold.json"
    chosen = model.load_params(path)
    _, plain, _ = lane_bench.train_on_model(chosen, path, tmp_path / "plain", finished=False)
    link, shifted, _ = lane_bench.train_on_model(chosen, path, tmp_path / "shifted", finished=False,
                                                 residual_mv=12.0)
    assert [codes[0] for codes in shifted] == [codes[0] for codes in plain]
    placed = [entry for entry in map(json.loads, (tmp_path / "shifted" / "figures.jsonl").read_text().splitlines())
              if entry["case"] == "residual"]
    assert len(placed) == 1 and placed[0]["state"] == "DESKEW" and placed[0]["residual_mv"] == 12.0
    assert placed[0]["os_codes"] == [codes[0] for codes in plain]
    assert all(lane.residual_mv == 12.0 for lane in link.lanes)
    assert not [entry for entry in map(json.loads, (tmp_path / "plain" / "figures.jsonl").read_text().splitlines())
                if entry["case"] == "residual"]


# DUAL-DIRAC WIDTH

def test_known_edge_spread_gives_the_dual_dirac_width():
    left = np.array([-30.0, -25.0, -27.5])
    right = np.array([33.0, 27.0, 30.0])
    # 27 + 25 ps of opening, less 14.07 x 0.8 ps, 6 ps and the 5 ps window
    assert model.dual_dirac_width_ps(left, right, 5.0) == pytest.approx(52.0 - 11.256 - 6.0 - 5.0, abs=1e-9)
    assert model.dual_dirac_width_ps(left, right, 0.0) == pytest.approx(52.0 - 11.256 - 6.0, abs=1e-9)


def test_swapped_edges_give_a_closed_dual_dirac_eye():
    left = np.array([-30.0, -25.0])
    right = np.array([33.0, 27.0])
    assert model.dual_dirac_width_ps(right, left, 2.0) < -60.0


@pytest.mark.parametrize("left, right, window", [
    ([], [30.0], 2.0),
    ([-30.0], [], 2.0),
    ([-30.0, float("nan")], [30.0], 2.0),
    ([[-30.0]], [30.0], 2.0),
    ([-30.0], [30.0], -1.0),
    ([-30.0], [30.0], "2"),
    ([-30.0], [30.0], float("nan")),
])
def test_missing_or_garbled_edges_fail_the_dual_dirac_width(left, right, window):
    with pytest.raises(model.EyeError):
        model.dual_dirac_width_ps(left, right, window)


def test_dual_dirac_run_has_noise_and_jitter_off():
    chosen = params(noise_mv=1.0)
    widths = []
    for seed in (1, 2):
        link = model.Link(chosen, seed=seed, lanes=1)
        link.lanes[0].set_codes(32, 10, 8, False)
        widths.append(model.eye_width_dual_dirac_ui(link, model.prbs7(3000))["width_ui"])
    assert widths[0] == widths[1]
    noisy = [eye_module._edges(*_recorded(chosen, seed), 0, 0)[0] for seed in (1, 2)]
    assert not np.array_equal(noisy[0], noisy[1])


def _recorded(chosen, seed):
    link = model.Link(chosen, seed=seed, lanes=1)
    link.lanes[0].set_codes(32, 10, 8, False)
    batch = eye_module._batch(link, [0])
    eye_module._run(batch, 3000)
    return (batch,)


def test_pulse_width_distortion_narrows_the_dual_dirac_eye():
    flat = {"delay_rise_ps": [30.0] * 3, "delay_fall_ps": [30.0] * 3, "offset_mv": 26.25}
    widths = []
    for pwd in (0.0, 8.0):
        link = model.Link(still(pwd_ps=pwd, **flat), lanes=1)
        link.lanes[0].set_codes(32, 10, 8, False)
        widths.append(model.eye_width_dual_dirac_ui(link, model.prbs7(3000))["width_ui"] * UI_PS)
    # Rising edges 4 ps earlier and falling edges 4 ps later
    assert widths[0] - widths[1] == pytest.approx(8.0, abs=1.0)


def test_dual_dirac_pattern_must_be_long_enough_and_binary():
    link = model.Link(params(), lanes=1)
    with pytest.raises(model.EyeError):
        model.eye_width_dual_dirac_ui(link, model.prbs7(1500))
    with pytest.raises(model.EyeError):
        model.eye_width_dual_dirac_ui(link, np.full(5000, 2))


# LONG-RUN PATTERN

def lfsr31(count):
    state = (1 << 31) - 1
    bits = []
    for _ in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & ((1 << 31) - 1)
        bits.append(bit)
    return bits


def test_prbs31_follows_its_polynomial():
    assert model.prbs31(700).tolist() == lfsr31(700)
    bits = model.prbs31(200_000)
    changes = np.flatnonzero(np.diff(bits))
    assert np.diff(changes).max() <= 31
    assert abs(bits.mean() - 0.5) < 0.01


def test_runs_of_160_sit_where_they_should():
    base = model.prbs31(30_000)
    bits = model.with_runs(base)
    for start in (0, 10_000, 20_000):
        ones = start + 2_500
        zeros = start + 7_500
        assert bits[ones:ones + 160].all() and bits[ones + 160:ones + 165].tolist() == [0, 1, 0, 1, 0]
        assert not bits[zeros:zeros + 160].any() and bits[zeros + 160:zeros + 165].tolist() == [1, 0, 1, 0, 1]
    written = np.zeros(bits.size, dtype=bool)
    for start in (2_500, 7_500, 12_500, 17_500, 22_500, 27_500):
        written[start:start + 165] = True
    assert np.array_equal(bits[~written], base[~written])
    assert bits.size == base.size


@pytest.mark.parametrize("bits, every", [
    (np.array([0, 2, 1] * 400), 1000),
    (np.zeros((2, 600), dtype=np.uint8), 1000),
    (np.zeros(1000, dtype=np.uint8), 300),
])
def test_garbled_run_pattern_fails(bits, every):
    with pytest.raises(ValueError):
        model.with_runs(bits, every=every)


# VOLTAGE MARGIN

def fake_errors(first_error_mv):
    """Lane k errs once the residual reaches first_error_mv[k] on its side, and always where that is 0."""
    def errors(link, rows, residuals, bits):
        found = []
        for row, residual in zip(rows, residuals):
            first = first_error_mv[row]
            found.append(int(first == 0.0 or (residual * first > 0 and abs(residual) >= abs(first))))
        return np.array(found)
    return errors


@pytest.mark.parametrize("order", [(7.3, 3.1), (3.1, 7.3)])
def test_margin_search_finds_the_worst_lane_in_both_orders(monkeypatch, order):
    monkeypatch.setattr(eye_module, "_lane_errors", fake_errors(list(order)))
    result = model.voltage_margin_mv(model.Link(params(), lanes=2), 1)
    assert result["margin_mv"] == 3.25
    assert result["worst_lane"] == order.index(3.1)
    assert sorted(lane["margin_mv"] for lane in result["lanes"]) == [3.25, 7.5]


def test_margin_search_follows_the_sign(monkeypatch):
    monkeypatch.setattr(eye_module, "_lane_errors", fake_errors([-5.6, -9.0]))
    link = model.Link(params(), lanes=2)
    assert model.voltage_margin_mv(link, -1)["margin_mv"] == 5.75
    with pytest.raises(model.EyeError):
        model.voltage_margin_mv(link, 1)


def test_margin_is_zero_for_a_lane_that_errs_without_residual(monkeypatch):
    monkeypatch.setattr(eye_module, "_lane_errors", fake_errors([0.0, 9.0]))
    assert model.voltage_margin_mv(model.Link(params(), lanes=2), 1)["margin_mv"] == 0.0


@pytest.mark.parametrize("sign", [0, 2, "+", None])
def test_margin_sign_must_be_one_or_minus_one(sign):
    with pytest.raises(model.EyeError):
        model.voltage_margin_mv(model.Link(params(), lanes=1), sign)


def test_margin_of_a_known_line():
    # The line steps between -1 and 49 mV (the 1 mV bias stays at its start), and the thresholds
    # sit 4 mV either side of 25 mV, so rises are lost past +20 mV and falls past -22 mV.
    link = model.Link(still(offset_mv=26.25, xtalk_rise_mv=[0.0] * (8 * GRID), xtalk_fall_mv=[0.0] * (8 * GRID)),
                      lanes=1)
    link.lanes[0].set_codes(32, 10, 8, False)
    high = model.voltage_margin_mv(link, 1, bits=2000)["margin_mv"]
    low = model.voltage_margin_mv(link, -1, bits=2000)["margin_mv"]
    assert 18.0 < high <= 20.0
    assert 20.0 < low <= 22.0


def test_delayed_aggressor_idles_then_starts_its_prbs7():
    quiet = [0.0] * (8 * GRID)
    chosen = still(step_rise_mv=quiet, step_fall_mv=quiet)
    lines = []
    for delay in (0, 20):
        core = Lanes(model.Link(chosen, lanes=1).tables, 1, [0], [0.0], [0.0], [0.0], [0.0])
        core.keep_line = True
        core.noise_on = False
        core.delay_aggressor(delay)
        core.run(np.zeros(60, dtype=np.int8))
        lines.append(np.concatenate(core.line_trace, axis=1)[0].reshape(-1, GRID))
    # Only the aggressor moves the line, 5 mV a step
    assert np.ptp(lines[1][:20]) < 1e-9 and np.ptp(lines[0][:20]) > 4.0
    assert np.allclose(lines[1][28:50] - lines[1][27, -1], lines[0][8:30] - lines[0][7, -1], atol=1e-6)
    with pytest.raises(ValueError):
        core.delay_aggressor(3)


def test_lane_errors_follow_the_residual():
    flat = {"offset_mv": 26.25, "xtalk_rise_mv": [0.0] * (8 * GRID), "xtalk_fall_mv": [0.0] * (8 * GRID)}
    counts = []
    for residual in (0.0, 30.0):
        link = model.Link(still(**flat), lanes=1)
        link.lanes[0].set_codes(32, 10, 8, False)
        link.lanes[0].residual_mv = residual
        counts.append(model.lane_errors(link.lanes[0], 2000))
    assert counts[0]["errors"] == 0 and counts[0]["compared"] > 1900
    # Past +20 mV no rise reaches the far threshold, so the output stays at 0 and every 1 is lost.
    assert counts[1]["errors"] > 0.4 * counts[1]["compared"]


@pytest.mark.parametrize("bits", [10, 0, 99.5, True])
def test_lane_errors_refuse_too_few_bits(bits):
    with pytest.raises(model.EyeError):
        model.lane_errors(model.Link(params(), lanes=1).lanes[0], bits)
