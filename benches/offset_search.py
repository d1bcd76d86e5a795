#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

CODE_MAX = 63
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# TRIAL TIMING (ns)
PRESET_NS = 1.0
EDGE_PS = 20
END_NS = 2.5


class SearchError(RuntimeError):
    pass


# SEARCH

def search_up(trial):
    """Smallest code that flips the latch to 1 from a preset at code 0."""
    low, high = 0, CODE_MAX
    high_checked = False
    while high - low > 1:
        middle = (low + high) // 2
        if trial(0, middle):
            high, high_checked = middle, True
        else:
            low = middle
    if not high_checked and not trial(0, high):
        raise SearchError(f"upward search saturated at code {CODE_MAX}")
    return high


def search_down(trial):
    """Largest code that flips the latch to 0 from a preset at code 63."""
    low, high = 0, CODE_MAX
    low_checked = False
    while high - low > 1:
        middle = (low + high) // 2
        if not trial(CODE_MAX, middle):
            low, low_checked = middle, True
        else:
            high = middle
    if not low_checked and trial(CODE_MAX, low):
        raise SearchError("downward search saturated at code 0")
    return low


def trimmed(up_code, down_code):
    return (up_code + down_code + 1) // 2


def search(trial):
    up_code = search_up(trial)
    down_code = search_down(trial)
    return {"up_code": up_code, "down_code": down_code, "trim_code": trimmed(up_code, down_code)}


# TRANSISTOR TRIAL

def code_sources(preset, code):
    lines = []
    start, end = PRESET_NS * 1e-9, PRESET_NS * 1e-9 + EDGE_PS * 1e-12
    for bit in range(6):
        before, after = (preset >> bit) & 1, (code >> bit) & 1
        lines.append(f"vcode{bit} code{bit}_src 0 pwl(0 {{{before}*vdd}} {start:.4g} {{{before}*vdd}} "
                     f"{end:.4g} {{{after}*vdd}})")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 1k")
    return "\n".join(lines)


def trial_deck(header_path, netlist_path, preset, code):
    netlist = Path(netlist_path).read_text()
    if re.search(r"^\s*\.subckt\s+pad\s", netlist, re.M | re.I):
        pad = "xpad in 0 pad"
    else:
        pad = "cpad in 0 {150f*cp_scale}"
    sample_before = PRESET_NS * 0.9e-9
    # Start the latch in the preset's state, as the operating point can fail to converge
    # at ss_cold when it has to find the state itself.
    level = "{vdd}" if preset == CODE_MAX else "0"
    return f"""* offset search trial, preset {preset}, code {code}
.include {Path(header_path).resolve()}
.include {Path(netlist_path).resolve()}
vsupply vdd 0 {{vdd}}
vcal cal_en 0 {{vdd}}
{code_sources(preset, code)}
xlatch in cal_en osp osn out out_b vdd 0 rx_latch
xdac code0 code1 code2 code3 code4 code5 osp osn vdd 0 offset_dac
{pad}
* sampler inputs
cout out 0 2f
coutb out_b 0 2f
.nodeset v(out)={level} v(xlatch.hc)={level}
.option rshunt=1e10
.tran 1p {END_NS}n
.control
run
meas tran supply find v(vdd) at={END_NS * 1e-9:.4g}
meas tran before find v(out) at={sample_before:.4g}
meas tran after find v(out) at={END_NS * 1e-9:.4g}
echo TRIAL_DONE
.endc
.end
"""


def parse_trial(text):
    """Return (out before the trial code, out at the end, supply) in volts."""
    if "TRIAL_DONE" not in text:
        raise SearchError("ngspice stopped before the end of the trial")
    values = {}
    for name in ("supply", "before", "after"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SearchError(f"measurement {name} missing")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise SearchError(f"measurement {name} unreadable: {match.group(1)}") from error
    if re.search(r"meas\S*\s.*failed", text, re.I):
        raise SearchError("a measurement failed")
    supply = values["supply"]
    if not 0.5 < supply < 1.0:
        raise SearchError(f"supply {supply} V out of range")
    for name in ("before", "after"):
        # An output between the thresholds means the latch did not settle.
        if abs(values[name] - supply / 2) < 0.3 * supply:
            raise SearchError(f"out {name} the trial code is undecided at {values[name]:.3f} V")
    return values["before"], values["after"], supply


def ngspice_trial(header_path, netlist_path, workdir):
    workdir = Path(workdir)

    def trial(preset, code):
        deck = workdir / f"trial_{preset}_{code}.sp"
        deck.write_text(trial_deck(header_path, netlist_path, preset, code))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                capture_output=True, text=True, check=False)
        (workdir / f"trial_{preset}_{code}.log").write_text(result.stdout + result.stderr)
        before, after, supply = parse_trial(result.stdout + result.stderr)
        preset_high = before > supply / 2
        if preset_high != (preset == CODE_MAX):
            raise SearchError(f"preset at code {preset} left out at {before:.3f} V")
        return after > supply / 2

    return trial


def find_codes(header_path, netlist_path, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi {OSDI}\n")
    return search(ngspice_trial(header_path, netlist_path, workdir))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "offset"
    except KeyError as error:
        print(f"missing environment variable {error}", file=sys.stderr)
        return 2
    try:
        codes = find_codes(header, netlist, workdir)
    except SearchError as error:
        print(f"offset search failed: {error}", file=sys.stderr)
        return 1
    for name in ("up_code", "down_code", "trim_code"):
        print(f"{name} = {codes[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
