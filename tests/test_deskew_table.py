import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deskew_table as deskew  # noqa: E402

PS = 1e-12


def table(rise, fall, first=0):
    return [(first + index, r, f) for index, (r, f) in enumerate(zip(rise, fall))]


# TABLE FIGURES

def test_even_steps():
    rise = [100 + 3 * code for code in range(61)]
    got = deskew.figures(table(rise, rise))
    assert got["span_ps"] == pytest.approx(180)
    assert got["max_step_ps"] == pytest.approx(3)
    assert got["min_step_ps"] == pytest.approx(3)


@pytest.mark.parametrize("worst_on_rise", [True, False])
def test_worst_edge_either_order(worst_on_rise):
    plain = [10.0, 13.0, 16.0, 19.0]
    uneven = [10.0, 15.0, 15.5, 18.0]
    rise, fall = (uneven, plain) if worst_on_rise else (plain, uneven)
    got = deskew.figures(table(rise, fall))
    assert got["max_step_ps"] == pytest.approx(5.0)
    assert got["min_step_ps"] == pytest.approx(0.5)
    assert got["span_ps"] == pytest.approx(8.0)


def test_falling_table_is_not_monotonic():
    got = deskew.figures(table([40.0, 38.0, 36.0], [40.0, 38.0, 36.0]))
    assert got["min_step_ps"] == pytest.approx(-2.0)
    assert got["span_ps"] == pytest.approx(-4.0)


@pytest.mark.parametrize("rows", [
    [],
    [(0, 1.0, 1.0)],
    [(0, 1.0, 1.0), (2, 2.0, 2.0)],
    [(1, 1.0, 1.0), (0, 2.0, 2.0)],
    [(0, 1.0, 1.0), (1, math.nan, 2.0)],
    [(0, 1.0, 1.0), (1, 2.0, "x")],
])
def test_garbled_table_raises(rows):
    with pytest.raises(ValueError):
        deskew.figures(rows)


# CODE BITS

def test_code_bits():
    # code 37 is tap 9, phase 1, sent as gray(37) = 0b110111
    bits = deskew.code_bits(37)
    assert [bits[f"tap{bit}"] for bit in range(4)] == [1, 0, 1, 1]
    assert (bits["ph0"], bits["ph1"]) == (1, 1)
    assert [bits[f"dcc{bit}"] for bit in range(4)] == [0, 0, 0, 1]


def test_code_bits_change_one_port_a_step():
    for code in range(60):
        before, after = deskew.code_bits(code), deskew.code_bits(code + 1)
        assert sum(before[port] != after[port] for port in before) == 1


@pytest.mark.parametrize("code", [-1, 61, 2.0, True])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        deskew.code_bits(code)


# EDGE DELAYS

def square(times, edges, vdd):
    """Starts low and toggles at each edge with a 2 ps ramp."""
    values = []
    for time in times:
        level = sum(1 for edge in edges if edge + PS <= time) % 2
        value = vdd * level
        for index, edge in enumerate(edges):
            if abs(time - edge) < PS:
                share = (time - edge + PS) / (2 * PS)
                value = vdd * (share if index % 2 == 0 else 1 - share)
        values.append(value)
    return values


def wave_set(rise_delay, fall_delay, vdd=0.7, glitch=()):
    times = [index * 0.25 * PS for index in range(8000)]
    inputs = []
    for cycle in range(deskew.CYCLES):
        begin = (deskew.QUIET_PS + cycle * deskew.PERIOD_PS) * PS
        inputs += [begin + 5 * PS, begin + 67.5 * PS]
    clock = list(glitch)
    for edge in inputs[0::2]:
        clock += [edge + rise_delay * PS, edge + (rise_delay + 40) * PS]
    complement = []
    for edge in inputs[1::2]:
        complement += [edge + fall_delay * PS, edge + (fall_delay + 40) * PS]
    return times, square(times, inputs, vdd), square(times, clock, vdd), square(times, complement, vdd)


@pytest.mark.parametrize("rise, fall", [(137.0, 121.0), (121.0, 137.0)])
def test_edge_delays_known(rise, fall):
    got = deskew.edge_delays(*wave_set(rise, fall), 0.7)
    assert got[0] == pytest.approx(rise, abs=0.1)
    assert got[1] == pytest.approx(fall, abs=0.1)


def test_edge_delays_longer_than_a_period():
    got = deskew.edge_delays(*wave_set(260.0, 250.0), 0.7)
    assert got == pytest.approx((260.0, 250.0), abs=0.1)


def test_startup_glitch_is_ignored():
    glitch = (50 * PS, 60 * PS)
    got = deskew.edge_delays(*wave_set(90.0, 95.0, glitch=glitch), 0.7)
    assert got == pytest.approx((90.0, 95.0), abs=0.1)


def test_dead_clock_raises():
    times, din, clk, clk_b = wave_set(90.0, 95.0)
    with pytest.raises(RuntimeError):
        deskew.edge_delays(times, din, [0.0] * len(times), clk_b, 0.7)


def test_missing_input_edges_raise():
    times, din, clk, clk_b = wave_set(90.0, 95.0)
    with pytest.raises(RuntimeError):
        deskew.edge_delays(times, [0.0] * len(times), clk, clk_b, 0.7)


# FILES

def test_read_wave_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0 0\n")
    with pytest.raises(RuntimeError):
        deskew.read_wave(path)


def test_read_wave_short(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0.1 0 0.2\n" * 5)
    with pytest.raises(RuntimeError):
        deskew.read_wave(path)


def test_supply_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=0.665\n.param cc_scale=0.85\n")
    assert deskew.supply_of(header) == pytest.approx(0.665)
    header.write_text(".temp -40\n")
    with pytest.raises(RuntimeError):
        deskew.supply_of(header)


def test_cli_needs_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert deskew.main() != 0
