import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from lane_deck import LaneError  # noqa: E402


def record(codes=None, state="ACTIVE", lane_ok=0xFFFF):
    codes = codes if codes is not None else [[31, 41, 9, False]] + [[30, 30, 8, False]] * 15
    return {"state": state, "codes": codes, "lane_ok": lane_ok, "wakeup_ns": 1300.5}


def test_trained_codes_keep_each_lane_in_order():
    codes = lane.trained_codes(record(), 16)
    assert codes[0] == (31, 41, 9)
    assert codes[1:] == [(30, 30, 8)] * 15


@pytest.mark.parametrize("broken", [
    record(state="FAIL"),
    record(codes=[[31, 41, 9, False]] * 15),
    record(codes=[[31, 41, 9]] + [[30, 30, 8, False]] * 15),
    record(codes=[[64, 41, 9, False]] + [[30, 30, 8, False]] * 15),
    record(codes=[[31, 61, 9, False]] + [[30, 30, 8, False]] * 15),
    record(codes=[[31, 41, 16, False]] + [[30, 30, 8, False]] * 15),
    record(codes=[[31, "41", 9, False]] + [[30, 30, 8, False]] * 15),
    record(codes=[[31, 41, 9, True]] + [[30, 30, 8, False]] * 15),
    record(lane_ok=0xFFFE),
    record(lane_ok=None),
    record(lane_ok=0x10000),
    record(lane_ok=True),
    {"state": "ACTIVE", "lane_ok": 0xFFFF},
])
def test_trained_codes_refuse_a_missing_or_garbled_record(broken):
    with pytest.raises(LaneError):
        lane.trained_codes(broken, 16)


def test_height_error_is_relative_to_the_transistors():
    assert lane.height_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.height_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.height_error_pct(100.0, 50.0) == pytest.approx(100.0)
    assert lane.height_error_pct(50.0, 100.0) == pytest.approx(50.0)


@pytest.mark.parametrize("closed", [0.0, -5.0, float("nan")])
def test_height_error_needs_an_open_transistor_eye(closed):
    with pytest.raises(LaneError):
        lane.height_error_pct(50.0, closed)


@pytest.mark.parametrize("text", ["31,41", "31,41,9,1", "a,b,c", ""])
def test_hand_codes_must_be_three_numbers(text):
    with pytest.raises(Exception):
        lane.parse_codes(text)


def test_an_unfinished_training_still_gives_codes_for_the_model():
    stopped = record(state="FAIL", lane_ok=0)
    with pytest.raises(LaneError):
        lane.trained_codes(stopped, 16)
    assert lane.trained_codes(stopped, 16, finished=False)[0] == (31, 41, 9)
    with pytest.raises(LaneError):
        lane.trained_codes(record(state="FAIL", codes=[[64, 41, 9, False]] * 16), 16, finished=False)
