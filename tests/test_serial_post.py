import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import serial_post  # noqa: E402

VDD = 0.7
UI = 62.5e-12
STEP = 0.25e-12
CAPTURE = 833e-12
LATENCY = 300e-12
BYTES = [0x00, 0x00, 0x11, 0x22, 0x44, 0x88, 0x00, 0xFF, 0xEE, 0xDD, 0xBB, 0x77, 0xFF, 0x55, 0xAA, 0x55, 0x00, 0x00]
STOP = CAPTURE + len(BYTES) * 8 * UI + 2 * LATENCY


def ramp(time, events, start, edge):
    """Level 0 or 1 scaled to VDD, with a linear edge of the given 0-100% time centred on each event.

    edge may be a (rising, falling) pair.
    """
    rising_edge, falling_edge = edge if isinstance(edge, tuple) else (edge, edge)
    wave = np.full(time.shape, float(start))
    level = start
    for when, new in events:
        if new == level:
            continue
        length = rising_edge if new > level else falling_edge
        fraction = np.clip((time - when) / length + 0.5, 0, 1)
        wave += (new - level) * fraction
        level = new
    return wave * VDD


def clock(time, first_rise, period, high, edge, start_high=False):
    events = []
    rise = first_rise
    while rise < time[-1]:
        events += [(rise, 1), (rise + high, 0)]
        rise += period
    return ramp(time, events, int(start_high), edge)


def waveforms(rise_shift=0.0, fall_shift=0.0, clock_high=UI, bit_shift=None, data_lead=250e-12,
              serial_edge=10e-12):
    """Signals of a serialiser whose output edges are moved by known amounts.

    bit_shift = (index, seconds) moves the edge that ends bit index of the stream.
    """
    time = np.arange(0, STOP, STEP)
    signals = {}
    signals["v(clk2)"] = clock(time, CAPTURE, 8 * UI, 4 * UI, 15e-12)
    signals["v(clk8)"] = clock(time, 100e-12, 2 * UI, clock_high, 15e-12)
    signals["v(clk8_b)"] = clock(time, 100e-12 + UI, 2 * UI, clock_high, 15e-12)
    for bit in range(8):
        events = [(CAPTURE + (k - 1) * 8 * UI - data_lead, (value >> bit) & 1)
                  for k, value in enumerate(BYTES) if k > 0]
        signals[f"v(d{bit})"] = ramp(time, events, BYTES[0] >> bit & 1, 20e-12)
    stream = measure.bits_from_bytes(BYTES)
    events = []
    for index, (previous, level) in enumerate(zip(stream, stream[1:])):
        when = CAPTURE + LATENCY + (index + 1) * UI
        if bit_shift and bit_shift[0] == index:
            when += bit_shift[1]
        if level != previous:
            events.append((when + (rise_shift if level else fall_shift), level))
    signals["v(xtx.serial)"] = ramp(time, events, stream[0], serial_edge)
    return time, signals


def test_known_widths_and_edges():
    time, signals = waveforms(rise_shift=3e-12, fall_shift=-1e-12)
    result = serial_post.figures(time, signals, VDD)
    assert result["min_width_ps"] == pytest.approx(58.5, abs=0.05)
    assert result["max_width_ps"] == pytest.approx(66.5, abs=0.05)
    assert result["min_one_ps"] == pytest.approx(58.5, abs=0.05)
    assert result["min_zero_ps"] == pytest.approx(66.5, abs=0.05)
    assert result["edge_ps"] == pytest.approx(6.0, abs=0.05)
    assert result["clk8_edge_ps"] == pytest.approx(9.0, abs=0.05)
    assert result["clk8_duty_ps"] == pytest.approx(0.0, abs=0.05)


def test_narrow_zero_is_picked_in_the_other_order():
    time, signals = waveforms(rise_shift=-1e-12, fall_shift=3e-12)
    result = serial_post.figures(time, signals, VDD)
    assert result["min_width_ps"] == pytest.approx(58.5, abs=0.05)
    assert result["min_zero_ps"] == pytest.approx(58.5, abs=0.05)
    assert result["min_one_ps"] == pytest.approx(66.5, abs=0.05)


@pytest.mark.parametrize("index, widest", [(16, 62.5), (125, 67.5)])
def test_one_narrow_bit_early_or_late(index, widest):
    stream = measure.bits_from_bytes(BYTES)
    assert stream[index] != stream[index - 1] and stream[index] != stream[index + 1]
    time, signals = waveforms(bit_shift=(index, -5e-12))
    result = serial_post.figures(time, signals, VDD)
    assert result["min_width_ps"] == pytest.approx(57.5, abs=0.05)
    assert result["max_width_ps"] == pytest.approx(widest, abs=0.05)


@pytest.mark.parametrize("high, error", [(UI + 1e-12, 1.0), (UI - 1.5e-12, -1.5)])
def test_clock_duty_sign(high, error):
    time, signals = waveforms(clock_high=high)
    assert serial_post.figures(time, signals, VDD)["clk8_duty_ps"] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("edges", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_slow_output_edge_in_either_direction(edges):
    time, signals = waveforms(serial_edge=edges)
    assert serial_post.figures(time, signals, VDD)["edge_ps"] == pytest.approx(18.0, abs=0.05)


def test_runt_fails():
    time, signals = waveforms(bit_shift=(16, -40e-12))
    with pytest.raises(measure.MeasureError):
        serial_post.figures(time, signals, VDD)


def test_lost_bit_fails():
    time, signals = waveforms()
    stream = measure.bits_from_bytes(BYTES)
    index = 16
    assert stream[index] == 1
    start = CAPTURE + LATENCY + index * UI
    window = (time > start - UI / 4) & (time < start + 1.25 * UI)
    signals["v(xtx.serial)"][window] = 0.0
    with pytest.raises(measure.MeasureError):
        serial_post.figures(time, signals, VDD)


def test_data_near_capture_edge_fails():
    time, signals = waveforms(data_lead=40e-12)
    with pytest.raises(measure.MeasureError):
        serial_post.figures(time, signals, VDD)


def test_quiet_output_fails():
    time, signals = waveforms()
    signals["v(xtx.serial)"] = np.full(time.shape, VDD)
    with pytest.raises(measure.MeasureError):
        serial_post.figures(time, signals, VDD)


def write_wrdata(path, time, signals):
    columns = [time] + [signals[name] for name in serial_post.NAMES]
    header = "time " + " ".join(serial_post.NAMES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "serial_post.py")], env=env,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    time, signals = waveforms(rise_shift=3e-12, fall_shift=-1e-12)
    write_wrdata(tmp_path / "serial.txt", time[::4], {k: v[::4] for k, v in signals.items()})
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["min_width_ps"]) == pytest.approx(58.5, abs=0.1)


def test_main_fails_without_data(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "min_width_ps" not in result.stdout


def test_main_fails_on_garbled_data(tmp_path):
    (tmp_path / "serial.txt").write_text((ROOT / "tests" / "cases" / "serial_garbled.txt").read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_main_fails_on_missing_column(tmp_path):
    time, signals = waveforms()
    columns = [time[::4]] + [signals[name][::4] for name in serial_post.NAMES[:-1]]
    np.savetxt(tmp_path / "serial.txt", np.column_stack(columns))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_deck_scales_its_own_wire_loads():
    deck = (ROOT / "benches" / "serial.sp").read_text().lower()
    loads = [line for line in deck.splitlines() if line.startswith("cw_")]
    assert loads and all("wire_scale" in line for line in loads)
    assert ".param wire_scale" not in deck
