import importlib.util
import math
import re
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "tools" / "sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


@pytest.fixture(scope="module")
def tables():
    return {corner: sizing.read_table(sizing.TABLE_DIR / f"{corner}.txt") for corner in sizing.CORNERS}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# CORNER SETTINGS
def test_tables_match_their_corner(tables):
    for corner, table in tables.items():
        setting = sizing.CORNERS[corner]
        assert table["corner"] == corner
        assert table["models"] == setting["models"]
        assert table["vdd"] == pytest.approx(setting["vdd"])
        assert table["temp"] == pytest.approx(setting["temp"])
        assert table["cp_scale"] == pytest.approx(setting["cp_scale"])


def test_vgs_rows_run_from_100_mv_to_vdd(tables):
    for table in tables.values():
        for device in sizing.DEVICES:
            vgs = table[device]["vgs_v"]
            assert vgs[0] == pytest.approx(0.10)
            assert vgs[-1] == pytest.approx(table["vdd"], abs=1e-3)
            assert np.allclose(np.diff(vgs[:-1]), 0.05)


# DRAIN CURRENT
def test_current_rises_with_vgs(tables):
    for table in tables.values():
        for device in sizing.DEVICES:
            assert np.all(np.diff(table[device]["id_ua"]) > 0)


def test_fast_corner_carries_more_current_than_slow(tables):
    for temperature in ("hot", "cold"):
        fast = tables[f"ff_{temperature}"]
        slow = tables[f"ss_{temperature}"]
        for device in sizing.DEVICES:
            count = len(slow[device]["vgs_v"]) - 1  # last row is each corner's own vdd
            assert np.allclose(fast[device]["vgs_v"][:count], slow[device]["vgs_v"][:count])
            assert np.all(fast[device]["id_ua"][:count] > slow[device]["id_ua"][:count])
            assert fast["on_current"][device]["ion_ua"] > slow["on_current"][device]["ion_ua"]


def test_on_current_per_fin_is_tens_of_microamps(tables):
    for table in tables.values():
        for device in sizing.DEVICES:
            ion = table["on_current"][device]["ion_ua"]
            assert 15 < ion < 80
            assert ion > table[device]["id_ua"][-1]  # full Vds beats half Vds


def test_lvt_leaks_more_than_rvt(tables):
    for corner, table in tables.items():
        for polarity in ("nmos", "pmos"):
            low = table["on_current"][f"{polarity}_lvt"]
            regular = table["on_current"][f"{polarity}_rvt"]
            assert low["ion_ua"] > regular["ion_ua"]
            assert table[f"{polarity}_lvt"]["id_ua"][0] > 5 * table[f"{polarity}_rvt"]["id_ua"][0]

            # Cold off currents sit on a gate and junction leakage floor of a few pA.
            if not corner.endswith("cold"):
                assert low["ioff_na"] > 2 * regular["ioff_na"]


def test_leakage_rises_with_temperature(tables):
    for models in ("ss", "ff"):
        for device in sizing.DEVICES:
            hot = tables[f"{models}_hot"]["on_current"][device]["ioff_na"]
            cold = tables[f"{models}_cold"]["on_current"][device]["ioff_na"]
            assert hot > 10 * cold


# SMALL SIGNAL
def test_gm_over_id_stays_below_the_thermal_bound(tables):
    assert 1 / thermal_voltage(25) == pytest.approx(38.9, abs=0.1)
    for table in tables.values():
        bound = 1 / thermal_voltage(table["temp"])
        for device in sizing.DEVICES:
            ratio = table[device]["gm_id_per_v"]
            assert np.all(ratio < bound)
            assert np.all(ratio > 0)


def test_gm_over_id_is_near_the_bound_in_weak_inversion(tables):
    for table in tables.values():
        bound = 1 / thermal_voltage(table["temp"])
        for device in sizing.DEVICES:
            ratio = table[device]["gm_id_per_v"]
            assert ratio[0] > 0.7 * bound
            assert ratio[-1] < ratio[0] / 4


def test_transit_frequency_follows_gm_and_cgg(tables):
    for table in tables.values():
        for device in sizing.DEVICES:
            rows = table[device]
            gm = rows["gm_id_per_v"] * rows["id_ua"] * 1e-6
            expected = gm / (2 * math.pi * rows["cgg_ff"] * 1e-15) / 1e9
            assert np.allclose(rows["ft_ghz"], expected, rtol=2e-3)
            assert 50 < rows["ft_ghz"].max() < 1000


def test_gate_capacitance_per_fin_grows_into_inversion(tables):
    for table in tables.values():
        for device in sizing.DEVICES:
            cgg = table[device]["cgg_ff"]
            assert 0.015 < cgg[0] < 0.035  # overlap and fringe only
            assert 0.04 < cgg[-1] < 0.09
            assert cgg[-1] > 1.5 * cgg[0]


# DELAY
def test_slow_corner_fo4_is_above_fast(tables):
    for flavor in sizing.FLAVORS:
        for name in (f"fo4_{flavor}", f"inv2_10ff_{flavor}"):
            slow = min(tables[c]["delay"][name]["mean_ps"] for c in ("ss_hot", "ss_cold"))
            fast = max(tables[c]["delay"][name]["mean_ps"] for c in ("ff_hot", "ff_cold"))
            typical = tables["tt"]["delay"][name]["mean_ps"]
            assert slow > typical > fast


def test_delay_rows_are_consistent(tables):
    for table in tables.values():
        delay = table["delay"]
        for name, row in delay.items():
            assert row["mean_ps"] == pytest.approx((row["rise_ps"] + row["fall_ps"]) / 2, rel=2e-3)
            assert 2 < row["mean_ps"] < 300
        assert delay["fo4_rvt"]["mean_ps"] > delay["fo4_lvt"]["mean_ps"]
        for flavor in sizing.FLAVORS:
            assert delay[f"inv2_10ff_{flavor}"]["mean_ps"] > 2 * delay[f"fo4_{flavor}"]["mean_ps"]


def test_ten_femtofarad_delay_matches_charge_over_current(tables):
    # Half the swing of 10 fF taken at the on current of two fins gives a lower estimate.
    for table in tables.values():
        for flavor in sizing.FLAVORS:
            ion = min(table["on_current"][f"{p}_{flavor}"]["ion_ua"] for p in ("nmos", "pmos"))
            estimate = 10e-15 * table["cp_scale"] * table["vdd"] / 2 / (2 * ion * 1e-6) * 1e12
            measured = table["delay"][f"inv2_10ff_{flavor}"]["mean_ps"]
            assert 0.9 * estimate < measured < 1.8 * estimate


# MEASUREMENT FUNCTIONS
def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 100e-12, 1001)
    wave = ramp(time, 20e-12, 10e-12, 0, 0.7)
    assert sizing.crossing(time, wave, 0.35, rising=True) == pytest.approx(25e-12, abs=1e-15)
    with pytest.raises(ValueError):
        sizing.crossing(time, wave, 0.35, rising=False)
    with pytest.raises(ValueError):
        sizing.crossing(time, wave, 0.35, rising=True, after=40e-12)


@pytest.mark.parametrize("rise, fall", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_stage_delays_keep_rise_and_fall_apart(rise, fall):
    time = np.linspace(0, 200e-12, 4001)
    wave_in = ramp(time, 20e-12, 10e-12, 0, 0.7) - ramp(time, 120e-12, 10e-12, 0, 0.7)
    wave_out = 0.7 - ramp(time, 20e-12 + fall, 10e-12, 0, 0.7) + ramp(time, 120e-12 + rise, 10e-12, 0, 0.7)
    measured = sizing.stage_delays(time, wave_in, wave_out, 0.35)
    assert measured == pytest.approx((rise, fall), abs=1e-15)


def test_stage_delays_reject_a_missing_output_edge():
    time = np.linspace(0, 200e-12, 4001)
    wave_in = ramp(time, 20e-12, 10e-12, 0, 0.7) - ramp(time, 120e-12, 10e-12, 0, 0.7)
    stuck = np.full_like(time, 0.7)
    with pytest.raises(ValueError):
        sizing.stage_delays(time, wave_in, stuck, 0.35)


def test_gm_over_id_of_an_exponential():
    vgs = np.arange(0.1, 0.3, 0.0025)
    current = 1e-9 * np.exp(vgs / 0.05)
    assert np.allclose(sizing.gm_over_id(vgs, current)[1:-1], 20.0, rtol=1e-3)
    assert np.allclose(sizing.gm_over_id(vgs, -current)[1:-1], 20.0, rtol=1e-3)
    with pytest.raises(ValueError):
        sizing.gm_over_id(vgs[::-1], current[::-1])
    with pytest.raises(ValueError):
        sizing.gm_over_id(vgs, np.zeros_like(vgs))


# PARSING AND COMPARISON
@pytest.fixture(scope="module")
def text():
    return (sizing.TABLE_DIR / "tt.txt").read_text()


def test_table_names_its_origin(text):
    assert text.splitlines()[0].startswith("# tools/sizing.py wrote this table")


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.read_table(tmp_path / "tt.txt")


@pytest.mark.parametrize(
    "garble",
    [
        lambda t: t.split("\n", 1)[1],
        lambda t: t.replace("[delay]", "[delays]"),
        lambda t: t.replace("[pmos_rvt]", ""),
        lambda t: t.replace("fo4_lvt", "fo4_slow"),
        lambda t: t.replace("\n0.300 ", "\n0.300 abc ", 1),
        lambda t: re.sub(r"\n0\.300 \S+", "\n0.300 nan", t, count=1),
        lambda t: t.replace("\n0.150 ", "\n0.050 ", 1),
        lambda t: t.replace("vdd_v", "supply"),
        lambda t: t[: len(t) // 2],
        lambda t: "",
    ],
)
def test_garbled_table_raises(text, garble):
    with pytest.raises(ValueError):
        sizing.parse_table(garble(text))


def test_comparison_tolerates_one_percent(text):
    reference = sizing.parse_table(text)
    assert sizing.compare_tables(reference, sizing.parse_table(text)) == []

    close = sizing.parse_table(text)
    close["nmos_lvt"]["id_ua"] = close["nmos_lvt"]["id_ua"] * 1.005
    assert sizing.compare_tables(reference, close) == []

    far = sizing.parse_table(text)
    far["delay"]["fo4_rvt"]["fall_ps"] *= 0.97
    problems = sizing.compare_tables(reference, far)
    assert len(problems) == 1 and "fo4_rvt fall_ps" in problems[0]


def test_formatted_table_reads_back():
    vgs = sizing.table_vgs(0.665)
    assert vgs[0] == pytest.approx(0.10) and vgs[-2] == pytest.approx(0.65) and vgs[-1] == 0.665
    rows = [[value, 10 * value, 20.0, 100.0, 0.05] for value in vgs]
    result = dict(
        corner="ss_cold",
        devices={device: rows for device in sizing.DEVICES},
        currents={device: (30.0, 0.01) for device in sizing.DEVICES},
        delays={name: (12e-12, 10e-12) for name in sizing.DELAY_ROWS},
    )
    table = sizing.parse_table(sizing.format_table(result))
    assert table["temp"] == -40
    assert table["nmos_rvt"]["id_ua"][-1] == pytest.approx(6.65)
    assert table["delay"]["fo4_lvt"] == {"rise_ps": 12, "fall_ps": 10, "mean_ps": 11}
