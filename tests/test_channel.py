import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CHANNEL = Path(__file__).resolve().parent.parent / "channel"
sys.path.insert(0, str(CHANNEL))

import ladder  # noqa: E402
import measure_loss  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

ATTENUATOR = """.subckt attenuator in out vss
R1 in mid {series}
R2 mid out {series}
R3 mid vss {shunt}
.ends attenuator"""

LC_SECTIONS = 10
LC_INDUCTANCE = 50e-12
LC_CAPACITANCE = 20e-15


def attenuator(loss_db, impedance=50.0):
    k = 10 ** (loss_db / 20)
    series = impedance * (k - 1) / (k + 1)
    shunt = 2 * impedance * k / (k * k - 1)
    return ATTENUATOR.format(series=f"{series:.6g}", shunt=f"{shunt:.6g}")


def lossless_ladder():
    lines = [".subckt lc_ladder n0 n10 vss"]
    for index in range(LC_SECTIONS + 1):
        share = 0.5 if index in (0, LC_SECTIONS) else 1.0
        lines.append(f"C{index} n{index} vss {LC_CAPACITANCE * share:.6g}")
        if index < LC_SECTIONS:
            lines.append(f"L{index} n{index} n{index + 1} {LC_INDUCTANCE:.6g}")
    lines.append(".ends lc_ladder")
    return "\n".join(lines)


# GENERATED NETLIST


def test_trace_file_is_current():
    assert ladder.main(["--check", "--quiet"]) == 0


def test_check_flags_a_stale_file(tmp_path, monkeypatch):
    stale = tmp_path / "trace.sp"
    stale.write_text(ladder.TRACE_FILE.read_text().replace("0.85*r_scale", "0.86*r_scale", 1))
    monkeypatch.setattr(ladder, "TRACE_FILE", stale)
    assert ladder.main(["--check", "--quiet"]) == 1


def test_netlist_shape():
    text = ladder.TRACE_FILE.read_text()
    assert text.startswith("* Written by channel/ladder.py")
    assert re.findall(r"^\.subckt .*$", text, re.M) == [".subckt trace_pair v_in v_out a_in a_out vss"]
    nodes = set()
    for line in text.splitlines():
        if line[:1] in ("R", "L", "C"):
            nodes.update(line.split()[1:3])
    assert "eq" not in nodes
    assert len(re.findall(r"^Cm\d+ ", text, re.M)) == ladder.SECTIONS + 1
    for line in text.splitlines():
        if line.startswith("R"):
            assert "*r_scale}" in line
        if line.startswith("C"):
            assert "*cp_scale}" in line
        if line.startswith("L"):
            assert "{" not in line


def test_fit_totals_at_8ghz():
    values = ladder.branch_values(ladder.fit_skin_scale())
    series, shunt = ladder.section_impedances(values, [8e9])
    section = ladder.LENGTH_MM / ladder.SECTIONS
    omega = 2 * np.pi * 8e9
    assert series.imag[0] / omega == pytest.approx(ladder.L_LINE * section, rel=2e-3)
    assert shunt.imag[0] / omega == pytest.approx(ladder.C_LINE * section, rel=2e-3)
    assert series.real[0] > 1.4 * ladder.R_DC * section


# LOSS MEASUREMENT, KNOWN ANSWERS


@needs_ngspice
@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_attenuator_loss(tmp_path, loss_db):
    result = measure_loss.two_port(attenuator(loss_db), "X{tag} {in_p} {out_p} 0 attenuator", tmp_path, 1e9, 1e9, 1)
    assert result.loss_db[0] == pytest.approx(loss_db, abs=0.02)
    assert abs(result.impedance[0]) == pytest.approx(50.0, rel=1e-3)


@needs_ngspice
def test_lossless_ladder(tmp_path):
    result = measure_loss.two_port(lossless_ladder(), "X{tag} {in_p} {out_p} 0 lc_ladder", tmp_path, 1e9, 10e9, 10)
    delay = LC_SECTIONS * np.sqrt(LC_INDUCTANCE * LC_CAPACITANCE)
    assert np.all(result.loss_db < 0.01)
    assert abs(result.impedance[0]) == pytest.approx(50.0, rel=0.01)
    assert result.delay[0] == pytest.approx(delay, rel=0.01)


def test_missing_output_fails(tmp_path):
    with pytest.raises(measure_loss.ChannelRunError):
        measure_loss.two_port_result(tmp_path / "two_port.txt")


GOOD_HEADER = " frequency v(in_open) v(in_open) v(out_open) v(out_open) i(vopen) i(vopen) i(vshort) i(vshort)\n"
GOOD_ROW = " 8e9 1 0 0.8 -0.1 -0.01 -0.02 -0.02 0.01\n"


@pytest.mark.parametrize(
    "content",
    [
        "",
        GOOD_HEADER,
        GOOD_ROW,
        GOOD_HEADER + " 8e9 1 0 0.8 -0.1 -0.01 -0.02 -0.02\n",
        GOOD_HEADER + " 8e9 1 0 0.8 -0.1 -0.01 -0.02 -0.02 O.01\n",
        GOOD_HEADER + " 8e9 1 0 0.8 -0.1 -0.01 -0.02 -0.02 nan\n",
        GOOD_HEADER.replace("v(out_open)", "v(out_short)") + GOOD_ROW,
        GOOD_HEADER + " 8e9 1 0 0 0 -0.01 -0.02 -0.02 0.01\n",
    ],
)
def test_garbled_output_fails(tmp_path, content):
    path = tmp_path / "two_port.txt"
    path.write_text(content)
    with pytest.raises(measure_loss.ChannelRunError):
        measure_loss.two_port_result(path)


def test_well_formed_output_reads(tmp_path):
    path = tmp_path / "two_port.txt"
    path.write_text(GOOD_HEADER + GOOD_ROW)
    result = measure_loss.two_port_result(path)
    assert result.ratio[0] == pytest.approx(1 / (0.8 - 0.1j))


@needs_ngspice
def test_aborted_run_fails(tmp_path):
    deck = "* broken\n.include /nonexistent/trace.sp\nX1 a b c d 0 trace_pair\n.control\nac lin 1 1e9 1e9\n.endc\n.end\n"
    with pytest.raises(measure_loss.ChannelRunError):
        measure_loss.run_deck(deck, tmp_path, "broken")


# TRACE


@needs_ngspice
def test_loss_at_8ghz(tmp_path):
    result = measure_loss.trace_loss(tmp_path, 8e9, 8e9, 1)
    assert result.loss_db[0] == pytest.approx(2.5, abs=0.1)
    assert 45 < abs(result.impedance[0]) < 55
    assert result.delay[0] == pytest.approx(18.6e-12, abs=1e-12)


@needs_ngspice
def test_loss_follows_corners(tmp_path):
    slow = measure_loss.trace_loss(tmp_path, 8e9, 8e9, 1, cp_scale=1.15, r_scale=1.2).loss_db[0]
    fast = measure_loss.trace_loss(tmp_path, 8e9, 8e9, 1, cp_scale=0.85, r_scale=0.8).loss_db[0]
    assert fast < 2.4 and slow > 2.6


@needs_ngspice
def test_odd_mode_sees_the_mutual_capacitance(tmp_path):
    even = measure_loss.trace_loss(tmp_path, 8e9, 8e9, 1, mode="even")
    odd = measure_loss.trace_loss(tmp_path, 8e9, 8e9, 1, mode="odd")
    assert abs(odd.impedance[0]) < abs(even.impedance[0]) - 2
    assert odd.delay[0] > even.delay[0] + 1e-12


# PULSE AGAINST S21


def test_pulse_spectrum_inverts_to_the_source():
    dt = 0.25e-12
    samples = int(round(measure_loss.PULSE_WINDOW / dt))
    frequency = np.fft.rfftfreq(samples, dt)
    time = np.arange(samples) * dt
    pulse = np.fft.irfft(measure_loss.pulse_spectrum(frequency), samples) / dt
    peak_time, peak_value = measure_loss.peak(time, pulse)
    assert peak_value == pytest.approx(1.0, abs=0.02)
    assert 115e-12 <= peak_time <= 162.5e-12
    width = np.sum(pulse > 0.5) * dt
    assert width == pytest.approx(measure_loss.PULSE_WIDTH, abs=1e-12)


@needs_ngspice
def test_pulse_matches_inverse_fft(tmp_path):
    fft_time, fft_pulse = measure_loss.pulse_from_ac(tmp_path)
    tran_time, tran_pulse = measure_loss.pulse_from_tran(tmp_path)
    fft_peak_time, fft_peak = measure_loss.peak(fft_time, fft_pulse)
    tran_peak_time, tran_peak = measure_loss.peak(tran_time, tran_pulse)

    # half of the source step reaches a matched load, less the trace loss
    assert 0.3 < tran_peak < 0.5
    assert tran_peak == pytest.approx(fft_peak, rel=0.03)
    assert abs(tran_peak_time - fft_peak_time) < 2e-12

    # rising edge at half the peak, against the source's own 50% point
    crossing = tran_time[np.argmax(tran_pulse > tran_peak / 2)]
    source_crossing = measure_loss.PULSE_START + measure_loss.PULSE_EDGE / 2
    assert 17e-12 < crossing - source_crossing < 22e-12

    deviation = np.max(np.abs(np.interp(tran_time, fft_time, fft_pulse) - tran_pulse))
    assert deviation < 0.03 * fft_peak
