#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TRACE_FILE = HERE / "trace.sp"
PLOT_FILE = HERE.parent / "doc" / "plots" / "channel_loss.png"

# LINE
LENGTH_MM = 2.0
SECTIONS = 20
R_DC = 8.5  # ohm/mm
L_LINE = 0.42e-9  # H/mm at the fit frequency
C_LINE = 0.19e-12  # F/mm at the fit frequency
C_MUTUAL = 0.1 * C_LINE  # F/mm, victim to aggressor

# FIT TARGET
FIT_FREQUENCY = 8e9
TARGET_LOSS_DB = 2.5

# Skin branches sit at 4 and 16 GHz with resistances in the ratio 1:2, which
# follows a square-root rise from 4 to about 30 GHz. Only the scale is fitted.
SKIN_CORNERS = (4e9, 16e9)
SKIN_WEIGHTS = (1.0, 2.0)

# The dielectric is a single Debye branch with its corner at 20 GHz, set to a
# loss tangent of 0.02 at the fit frequency.
DIELECTRIC_CORNER = 20e9
LOSS_TANGENT = 0.02

NEPER_DB = 20.0 / math.log(10.0)
DIGITS = 4


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def branch_values(skin_scale):
    """Per-section element values for a given skin resistance scale (ohm/mm)."""
    section = LENGTH_MM / SECTIONS

    # SKIN BRANCHES
    skin = []
    inductance_given_back = 0.0
    for corner, weight in zip(SKIN_CORNERS, SKIN_WEIGHTS):
        resistance = skin_scale * weight
        inductance = resistance / (2 * math.pi * corner)
        ratio = FIT_FREQUENCY / corner
        inductance_given_back += inductance / (1 + ratio**2)
        skin.append((rounded(resistance * section), rounded(inductance * section)))

    # DIELECTRIC BRANCH
    ratio = FIT_FREQUENCY / DIELECTRIC_CORNER
    c_dielectric = C_LINE * LOSS_TANGENT * (1 + ratio**2) / ratio
    r_dielectric = 1 / (2 * math.pi * DIELECTRIC_CORNER * c_dielectric)
    c_dielectric_at_fit = c_dielectric / (1 + ratio**2)

    # The external L and C are trimmed so that the totals at the fit frequency
    # are exactly the line values, since the branches add reactance below their corners.
    return {
        "r_dc": rounded(R_DC * section),
        "l_external": rounded((L_LINE - inductance_given_back) * section),
        "skin": skin,
        "c_shunt": rounded((C_LINE - c_dielectric_at_fit) * section),
        "c_dielectric": rounded(c_dielectric * section),
        "r_dielectric": rounded(r_dielectric / section),
        "c_mutual": rounded(C_MUTUAL * section),
        "skin_scale": skin_scale,
    }


def section_impedances(values, frequency, cp_scale=1.0, r_scale=1.0, mode="even"):
    """Series impedance and shunt admittance of one section, with the same scaling as trace.sp."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = values["r_dc"] * r_scale + s * values["l_external"]
    for resistance, inductance in values["skin"]:
        r = resistance * r_scale
        series = series + r * s * inductance / (r + s * inductance)
    c_dielectric = values["c_dielectric"] * cp_scale
    shunt = s * values["c_shunt"] * cp_scale
    shunt = shunt + s * c_dielectric / (1 + s * values["r_dielectric"] * r_scale * c_dielectric)
    if mode == "odd":
        shunt = shunt + 2 * s * values["c_mutual"] * cp_scale
    elif mode != "even":
        raise ValueError(f"unknown mode {mode}")
    return series, shunt


def line_figures(values, frequency, cp_scale=1.0, r_scale=1.0, mode="even"):
    """Image loss (dB), image impedance and phase delay of the ladder of symmetric pi sections."""
    frequency = np.asarray(frequency, dtype=float)
    series, shunt = section_impedances(values, frequency, cp_scale, r_scale, mode)
    theta = SECTIONS * np.arccosh(1 + series * shunt / 2)
    impedance = np.sqrt(series / (shunt * (1 + series * shunt / 4)))
    delay = np.abs(theta.imag) / (2 * np.pi * frequency)
    return np.abs(theta.real) * NEPER_DB, impedance, delay


def loss_at_fit(skin_scale):
    values = branch_values(skin_scale)
    loss, _, _ = line_figures(values, [FIT_FREQUENCY])
    return float(loss[0])


def fit_skin_scale():
    low, high = 1e-3, 50.0
    if not loss_at_fit(low) < TARGET_LOSS_DB < loss_at_fit(high):
        raise RuntimeError("target loss is outside the skin fit range")
    for _ in range(60):
        middle = (low + high) / 2
        if loss_at_fit(middle) < TARGET_LOSS_DB:
            low = middle
        else:
            high = middle
    return rounded((low + high) / 2)


def spice_value(value, unit):
    scale = {"f": 1e-15, "p": 1e-12, "": 1.0, "k": 1e3}[unit]
    return f"{value / scale:.{DIGITS}g}{unit}"


def netlist(values):
    r_dc = spice_value(values["r_dc"], "")
    l_external = spice_value(values["l_external"], "p")
    c_shunt = values["c_shunt"]
    c_dielectric = values["c_dielectric"]
    r_dielectric = values["r_dielectric"]
    c_mutual = values["c_mutual"]

    lines = [
        "* Written by channel/ladder.py. Regenerate with python3 channel/ladder.py, compare with --check.",
        f"* {LENGTH_MM:g} mm in {SECTIONS} pi sections. Per mm at {FIT_FREQUENCY / 1e9:g} GHz:"
        f" R {R_DC:g} ohm at DC, L {L_LINE * 1e9:g} nH, C {C_LINE * 1e12:g} pF, Cm {C_MUTUAL * 1e12:g} pF.",
        f"* Fitted for {TARGET_LOSS_DB:g} dB image loss at {FIT_FREQUENCY / 1e9:g} GHz with both lines driven alike.",
        "",
        ".subckt trace_pair v_in v_out a_in a_out vss",
    ]

    def node(line, index):
        if index == 0:
            return f"{line}_in"
        if index == SECTIONS:
            return f"{line}_out"
        return f"{line}{index}"

    for index in range(SECTIONS + 1):
        end = index in (0, SECTIONS)
        share = 0.5 if end else 1.0
        lines.append("")
        lines.append(f"* NODE {index}")
        for line in ("v", "a"):
            here = node(line, index)
            lines.append(f"C{line}{index} {here} vss {{{spice_value(c_shunt * share, 'f')}*cp_scale}}")
            lines.append(
                f"R{line}{index}_d {here} {line}{index}_d {{{spice_value(r_dielectric / share, 'k')}*r_scale}}"
            )
            lines.append(
                f"C{line}{index}_d {line}{index}_d vss {{{spice_value(c_dielectric * share, 'f')}*cp_scale}}"
            )
        lines.append(f"Cm{index} {node('v', index)} {node('a', index)} {{{spice_value(c_mutual * share, 'f')}*cp_scale}}")
        if index == SECTIONS:
            break

        lines.append(f"* SECTION {index + 1}")
        for line in ("v", "a"):
            start = node(line, index)
            finish = node(line, index + 1)
            prefix = f"{line}{index + 1}"
            inner = [f"{prefix}_r", f"{prefix}_l"] + [f"{prefix}_s{k + 1}" for k in range(len(values["skin"]) - 1)]
            lines.append(f"R{prefix} {start} {inner[0]} {{{r_dc}*r_scale}}")
            lines.append(f"L{prefix} {inner[0]} {inner[1]} {l_external}")
            chain = inner[1:] + [finish]
            for k, (resistance, inductance) in enumerate(values["skin"]):
                lines.append(f"R{prefix}_s{k + 1} {chain[k]} {chain[k + 1]} {{{spice_value(resistance, '')}*r_scale}}")
                lines.append(f"L{prefix}_s{k + 1} {chain[k]} {chain[k + 1]} {spice_value(inductance, 'p')}")

    lines.append("")
    lines.append(".ends trace_pair")
    return "\n".join(lines) + "\n"


def summary(values):
    loss, impedance, delay = line_figures(values, [FIT_FREQUENCY])
    loss_odd, impedance_odd, delay_odd = line_figures(values, [FIT_FREQUENCY], mode="odd")
    skin = ", ".join(
        f"{r:.4g} ohm || {l * 1e12:.4g} pH" for r, l in values["skin"]
    )
    return "\n".join(
        [
            f"skin scale        {values['skin_scale']:.4g} ohm/mm",
            f"per section       R {values['r_dc']:.4g} ohm, L {values['l_external'] * 1e12:.4g} pH, skin {skin}",
            f"                  C {values['c_shunt'] * 1e15:.4g} fF, dielectric {values['r_dielectric'] / 1e3:.4g} kohm"
            f" + {values['c_dielectric'] * 1e15:.4g} fF, Cm {values['c_mutual'] * 1e15:.4g} fF",
            f"even mode 8 GHz   loss {loss[0]:.3f} dB, |Z| {abs(impedance[0]):.2f} ohm, delay {delay[0] * 1e12:.2f} ps",
            f"odd mode 8 GHz    loss {loss_odd[0]:.3f} dB, |Z| {abs(impedance_odd[0]):.2f} ohm,"
            f" delay {delay_odd[0] * 1e12:.2f} ps",
        ]
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write channel/trace.sp, the coupled RLGC ladder of the trace pair")
    parser.add_argument("--check", action="store_true", help="fail if trace.sp differs from a fresh build")
    parser.add_argument("--plot", action="store_true", help="also simulate and draw the loss plot")
    parser.add_argument("--quiet", action="store_true")
    args = parser.parse_args(argv)

    values = branch_values(fit_skin_scale())
    text = netlist(values)

    if args.check:
        current = TRACE_FILE.read_text() if TRACE_FILE.exists() else ""
        if current != text:
            print(f"{TRACE_FILE} is stale, run python3 channel/ladder.py", file=sys.stderr)
            return 1
        if not args.quiet:
            print(f"{TRACE_FILE} is up to date")
        return 0

    TRACE_FILE.write_text(text)
    if not args.quiet:
        print(summary(values))

    if args.plot:
        import measure_loss

        even, odd = measure_loss.plot(PLOT_FILE)
        index = even.at(FIT_FREQUENCY)
        print(f"ngspice .ac at 8 GHz: even {even.loss_db[index]:.3f} dB, odd {odd.loss_db[index]:.3f} dB, plot {PLOT_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
