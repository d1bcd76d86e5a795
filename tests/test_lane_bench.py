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


# CHARACTERISATION

class Characterised(Exception):
    pass


def test_each_bench_characterises_in_its_own_run_folder(tmp_path, monkeypatch):
    folders = []

    def measure(env, folder):
        folders.append(folder)
        raise Characterised

    monkeypatch.setattr(lane.characterise, "measure_corner", measure)
    for name in ("lane", "model"):
        work = tmp_path / name
        work.mkdir()
        with pytest.raises(Characterised):
            lane.trained_link({}, work)
    assert folders == [tmp_path / "lane" / "characterise", tmp_path / "model" / "characterise"]


# BLOCK SUPPLY METERS

import lane_deck  # noqa: E402

LEVEL = """* a level
.subckt level a b vdd vss
Xone a n vdd vss blk $ comment
Xtwo vdd vss n
+ b vdd vss blk2 size=3
Xpad b vss pad
.ends level
.subckt other a vdd vss
Xthree a vdd vss blk
.ends other
"""


def test_the_meter_goes_in_the_supply_pin_only():
    text, meters = lane_deck.metered_subckt(LEVEL, "level")
    assert meters == ["vm_one", "vm_two"]
    lines = text.splitlines()
    assert "vm_one vdd_one vdd 0" in lines
    assert "Xone a n vdd_one vss blk" in lines
    assert "Xtwo vdd vss n b vdd_two vss blk2 size=3" in lines
    assert "Xpad b vss pad" in lines
    assert "Xthree a vdd vss blk" in lines


@pytest.mark.parametrize("text", ["", LEVEL.replace(".ends level", ""), LEVEL.replace("vdd vss blk", "vdd x blk")
                                  .replace("vdd vss blk2", "vdd x blk2")])
def test_a_level_that_cannot_be_metered_fails(text):
    with pytest.raises(LaneError):
        lane_deck.metered_subckt(text, "level")


def test_every_block_of_the_lane_is_in_one_energy_group():
    saved = {meter for meters in lane_deck.block_meters().values() for meter in meters}
    grouped = [f"i(v.xslice.{meter})" for meters in lane.BLOCK_GROUPS.values() for meter in meters]
    assert len(grouped) == len(set(grouped))
    assert set(grouped) == saved


def meter_signals(current_of):
    time = [0.0, 2e-9]
    signals = {}
    for meters in lane_deck.block_meters().values():
        for meter in meters:
            value = current_of(meter)
            signals[meter] = [value, value]
    return time, signals


def test_block_energy_known_answer():
    # 1 mA from 0.7 V for 1 ns over 16 bits is 43.75 fJ/b; the clock lane counts 1/16
    def current_of(meter):
        return -1e-3 if meter.endswith(("vm_drv)", "vm_rx)")) else 0.0
    time, signals = meter_signals(current_of)
    energies = lane.block_energies(time, signals, 0.7, 0.5e-9, 1.5e-9)
    assert energies["pulse_drv"] == pytest.approx(0.04375, rel=1e-6)
    assert energies["clock_rx"] == pytest.approx(0.04375 / 16, rel=1e-6)
    assert energies["ser_tree_hr_mux"] == 0.0


def test_block_energy_needs_every_meter():
    time, signals = meter_signals(lambda meter: -1e-3)
    del signals["i(v.xslice.xrx.vm_dly)"]
    with pytest.raises(LaneError):
        lane.block_energies(time, signals, 0.7, 0.5e-9, 1.5e-9)
