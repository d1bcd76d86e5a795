#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TRACE_FILE = HERE / "trace.sp"
RUN_DIR = Path(os.environ.get("CHANNEL_RUN_DIR", "/tmp/work/channel"))

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""
DONE_MARK = "channel_run_complete"
NEPER_DB = 8.685889638065037

TRACE_INSTANCE = "X{tag} {in_p} {out_p} {in_n} {out_n} 0 trace_pair"
PAIR_PHASE = {"even": 0, "odd": 180}

# PULSE CHECK
PULSE_START = 100e-12
PULSE_EDGE = 15e-12
PULSE_WIDTH = 62.5e-12  # between the 50% points
PULSE_WINDOW = 4e-9  # period of the inverse FFT
PULSE_FMAX = 250e9
PULSE_TERMINATION = 50.0


class ChannelRunError(RuntimeError):
    pass


@dataclass
class TwoPort:
    frequency: np.ndarray
    ratio: np.ndarray  # V(in)/V(out) with the far end open
    impedance: np.ndarray  # image impedance from open and short input impedances

    @property
    def loss_db(self):
        return NEPER_DB * np.abs(np.arccosh(self.ratio).real)

    @property
    def delay(self):
        return np.abs(np.arccosh(self.ratio).imag) / (2 * np.pi * self.frequency)

    def at(self, frequency):
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1e-6 * frequency:
            raise ValueError(f"{frequency:g} Hz is not on the sweep")
        return index


def deck_header(title, cp_scale, r_scale):
    return [
        title,
        ".options sparse",
        f".param vdd=0.7 cc_scale=1 cp_scale={cp_scale:g} r_scale={r_scale:g} wire_scale=1",
        ".temp 25",
    ]


def run_deck(deck, run_dir, name):
    """Run one ngspice batch deck in run_dir and return its log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / f"{name}.cir").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.cir"],
        cwd=run_dir,
        capture_output=True,
        text=True,
        check=False,
    )
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)

    # ngspice can stop early with exit code 0, so the deck echoes a mark at its end
    if result.returncode != 0 or DONE_MARK not in result.stdout:
        raise ChannelRunError(f"ngspice did not finish {run_dir / name}.cir, see {name}.log")
    return log


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns (real, imaginary), each under the vector's name.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelRunError(f"missing ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ChannelRunError(f"no data in {path}")
    header = [name.lower() for name in lines[0][1:]]
    expected = [name.lower() for name in names]
    doubled = [name for name in expected for _ in range(2)]
    if header not in (expected, doubled):
        raise ChannelRunError(f"{path} holds {header}, expected {expected}")

    width = len(header) + 1
    if any(len(row) != width for row in lines[1:]):
        raise ChannelRunError(f"ragged rows in {path}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ChannelRunError(f"garbled number in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != width or not np.all(np.isfinite(table)):
        raise ChannelRunError(f"garbled table in {path}")

    scale = table[:, 0]
    if width == len(names) + 1:
        columns = [table[:, k + 1] for k in range(len(names))]
    else:
        columns = [table[:, 2 * k + 1] + 1j * table[:, 2 * k + 2] for k in range(len(names))]
    return scale, columns


def sweep(fstart, fstop, points):
    return f"ac lin {points} {fstart:g} {fstop:g}"


def two_port_deck(circuit, instance, sweep_line, mode, cp_scale, r_scale):
    """Open and shorted far end, side by side, for the image loss and impedance."""
    lines = deck_header("* two-port image loss", cp_scale, r_scale)
    lines.append(circuit)
    for tag in ("open", "short"):
        ports = {"tag": tag, "in_p": f"in_{tag}", "in_n": f"in_{tag}_n"}
        ports["out_p"] = "out_open" if tag == "open" else "0"
        ports["out_n"] = "out_open_n" if tag == "open" else "0"
        lines.append(f"V{tag} {ports['in_p']} 0 dc 0 ac 1")
        if mode is not None:
            lines.append(f"V{tag}_n {ports['in_n']} 0 dc 0 ac 1 {PAIR_PHASE[mode]}")
        lines.append(instance.format(**ports))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        sweep_line,
        "wrdata two_port.txt v(in_open) v(out_open) i(vopen) i(vshort)",
        f"echo {DONE_MARK}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def two_port(circuit, instance, run_dir, fstart, fstop, points, mode=None, cp_scale=1.0, r_scale=1.0):
    """Image loss of a symmetric two-port from ngspice .ac.

    With the far end open, V(in)/V(out) is cosh(theta) of the image propagation
    constant theta, so the loss is 8.686 Re(acosh) in dB. The instance template
    takes {tag}, {in_p}, {out_p} and, for a coupled pair driven in mode "even"
    or "odd", also {in_n} and {out_n}.
    """
    deck = two_port_deck(circuit, instance, sweep(fstart, fstop, points), mode, cp_scale, r_scale)
    run_dir = Path(run_dir)
    output = run_dir / "two_port.txt"
    output.unlink(missing_ok=True)
    run_deck(deck, run_dir, "two_port")
    return two_port_result(output)


def two_port_result(path):
    frequency, (v_in, v_out, i_open, i_short) = read_table(
        path, ["v(in_open)", "v(out_open)", "i(vopen)", "i(vshort)"]
    )
    if np.any(np.abs(v_out) == 0) or np.any(np.abs(i_open) == 0) or np.any(np.abs(i_short) == 0):
        raise ChannelRunError(f"zero response in {path}")
    z_open = -v_in / i_open
    z_short = -v_in / i_short
    impedance = np.sqrt(z_open * z_short)
    return TwoPort(frequency=frequency, ratio=v_in / v_out, impedance=impedance)


def trace_circuit(trace_file=TRACE_FILE):
    return f".include {Path(trace_file).resolve()}"


def trace_loss(run_dir=RUN_DIR, fstart=0.1e9, fstop=20e9, points=200, mode="even", cp_scale=1.0, r_scale=1.0):
    return two_port(trace_circuit(), TRACE_INSTANCE, run_dir, fstart, fstop, points, mode, cp_scale, r_scale)


# PULSE RESPONSE AND S21


def terminated_deck(source, control, termination):
    lines = deck_header("* terminated trace", 1.0, 1.0)
    lines += [
        trace_circuit(),
        source,
        f"Rsource src v_in {termination:g}",
        f"Rload v_out 0 {termination:g}",
        f"Raggressor_in a_in 0 {termination:g}",
        f"Raggressor_out a_out 0 {termination:g}",
        "Xline v_in v_out a_in a_out 0 trace_pair",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += control
    lines += [f"echo {DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer(run_dir, df, fmax, termination=PULSE_TERMINATION):
    """V(v_out)/V(src) and V(a_out)/V(src) on the grid 0, df, 2 df, ... fmax.

    The DC point is taken at 1 Hz, where the inductors are shorts.
    """
    points = int(round(fmax / df))
    control = [
        "ac lin 1 1 1",
        "wrdata transfer_dc.txt v(src) v(v_out) v(a_out)",
        f"ac lin {points} {df:g} {points * df:g}",
        "wrdata transfer.txt v(src) v(v_out) v(a_out)",
    ]
    run_dir = Path(run_dir)
    for name in ("transfer_dc.txt", "transfer.txt"):
        (run_dir / name).unlink(missing_ok=True)
    run_deck(terminated_deck("Vsrc src 0 dc 0 ac 1", control, termination), run_dir, "transfer")

    names = ["v(src)", "v(v_out)", "v(a_out)"]
    _, (src_dc, victim_dc, aggressor_dc) = read_table(run_dir / "transfer_dc.txt", names)
    frequency, (src, victim, aggressor) = read_table(run_dir / "transfer.txt", names)
    if len(frequency) != points or abs(frequency[-1] - points * df) > 1e-6 * fmax:
        raise ChannelRunError("transfer sweep has the wrong grid")
    frequency = np.concatenate([[0.0], frequency])
    victim = np.concatenate([victim_dc / src_dc, victim / src])
    aggressor = np.concatenate([aggressor_dc / src_dc, aggressor / src])
    return frequency, victim, aggressor


def pulse_spectrum(frequency, amplitude=1.0):
    """Spectrum of the trapezoid pulse: a 62.5 ps rectangle smoothed by the edge."""
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return (
        amplitude
        * PULSE_WIDTH
        * np.sinc(frequency * PULSE_WIDTH)
        * np.sinc(frequency * PULSE_EDGE)
        * np.exp(-2j * np.pi * frequency * centre)
    )


def pulse_source(amplitude=1.0):
    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    fall_end = fall_start + PULSE_EDGE
    points = [(0, 0), (PULSE_START, 0), (rise_end, amplitude), (fall_start, amplitude), (fall_end, 0)]
    pwl = " ".join(f"{time * 1e12:.4g}p {value:g}" for time, value in points)
    return f"Vsrc src 0 pwl({pwl})"


def pulse_from_ac(run_dir, dt=0.25e-12, termination=PULSE_TERMINATION):
    df = 1 / PULSE_WINDOW
    frequency, victim, _ = transfer(run_dir, df, PULSE_FMAX, termination)
    samples = int(round(PULSE_WINDOW / dt))
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[: len(frequency)] = victim * pulse_spectrum(frequency)
    response = np.fft.irfft(spectrum, samples) / dt
    return np.arange(samples) * dt, response


def pulse_from_tran(run_dir, step=1e-12, stop=1.5e-9, termination=PULSE_TERMINATION):
    control = [
        f"tran {step * 1e12:g}p {stop * 1e12:g}p 0 {step * 1e12:g}p",
        "wrdata pulse.txt v(v_out)",
    ]
    run_dir = Path(run_dir)
    (run_dir / "pulse.txt").unlink(missing_ok=True)
    run_deck(terminated_deck(pulse_source(), control, termination), run_dir, "pulse")
    time, (victim,) = read_table(run_dir / "pulse.txt", ["v(v_out)"])
    if time[-1] < 0.99 * stop:
        raise ChannelRunError("pulse transient stopped early")
    return time, victim


def peak(time, value):
    index = int(np.argmax(value))
    return time[index], value[index]


# PLOT


def plot(path, run_dir=RUN_DIR):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    even = trace_loss(run_dir, 0.1e9, 20e9, 200)
    odd = trace_loss(run_dir, 0.1e9, 20e9, 200, mode="odd")
    frequency, _, aggressor = transfer(run_dir, 0.1e9, 20e9, termination=47.0)
    fext_db = 20 * np.log10(np.maximum(2 * np.abs(aggressor[1:]), 1e-12))
    mark = even.at(8e9)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(even.frequency / 1e9, even.loss_db, color="tab:blue", label="loss, even mode")
    axis.plot(odd.frequency / 1e9, odd.loss_db, color="tab:blue", linestyle="--", label="loss, odd mode")
    axis.plot([8], [even.loss_db[mark]], "o", color="tab:red")
    axis.annotate(
        f"{even.loss_db[mark]:.2f} dB at 8 GHz",
        (8, even.loss_db[mark]),
        textcoords="offset points",
        xytext=(-100, 10),
        color="tab:red",
    )
    axis.set_xlim(0, 20)
    axis.set_ylim(0, None)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("propagation loss (dB)")
    axis.grid(True, alpha=0.3)

    coupling = axis.twinx()
    coupling.plot(frequency[1:] / 1e9, fext_db, color="tab:green", label="FEXT, 47 ohm ends")
    coupling.set_ylabel("far-end crosstalk (dB)", color="tab:green")
    coupling.set_ylim(-60, 0)

    handles = axis.get_legend_handles_labels()[0] + coupling.get_legend_handles_labels()[0]
    axis.legend(handles=handles, loc="upper left", fontsize=8)
    axis.set_title("2 mm trace pair, 20-section RLGC ladder (tt)")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    return even, odd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Image loss of channel/trace.sp from ngspice .ac")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    parser.add_argument("--cp-scale", type=float, default=1.0)
    parser.add_argument("--r-scale", type=float, default=1.0)
    args = parser.parse_args(argv)

    for mode in ("even", "odd"):
        result = trace_loss(args.run_dir, 8e9, 8e9, 1, mode=mode, cp_scale=args.cp_scale, r_scale=args.r_scale)
        print(
            f"{mode:4s} 8 GHz: loss {result.loss_db[0]:.3f} dB, |Z| {abs(result.impedance[0]):.2f} ohm,"
            f" delay {result.delay[0] * 1e12:.2f} ps"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
