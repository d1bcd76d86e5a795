#!/usr/bin/env python3
"""Pulse and offset benches at the crossed corners, as hand decks outside signoff."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_CARDS = {"ss": "7nm_SS.pm", "ff": "7nm_FF.pm", "tt": "7nm_TT.pm"}

# CROSSINGS
CROSSINGS = {
    "ss_cold_high_vdd": {"process": "ss", "temp": -40, "vdd": 0.735,
                         "cc_scale": 0.85, "cp_scale": 1.15, "r_scale": 1.2},
    "ff_hot_low_vdd": {"process": "ff", "temp": 125, "vdd": 0.665,
                       "cc_scale": 1.15, "cp_scale": 0.85, "r_scale": 0.8},
    "ss_hot_fast_passives": {"process": "ss", "temp": 125, "vdd": 0.665,
                             "cc_scale": 1.15, "cp_scale": 0.85, "r_scale": 0.8},
    "ff_cold_slow_passives": {"process": "ff", "temp": -40, "vdd": 0.735,
                              "cc_scale": 0.85, "cp_scale": 1.15, "r_scale": 1.2},
}
PARAMETERS = ("cc_scale", "cp_scale", "r_scale")
SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n"


class CrossedError(RuntimeError):
    pass


def header_lines(name, wire_scale):
    crossing = CROSSINGS[name]
    lines = [f"* {name}", f".include {PDK}/asap7/models/ngspice/{MODEL_CARDS[crossing['process']]}",
             ".option seed=1 num_threads=1", f".temp {crossing['temp']}", f".param vdd={crossing['vdd']}"]
    lines += [f".param {key}={crossing[key]}" for key in PARAMETERS]
    lines.append(f".param wire_scale={wire_scale:g}")
    return lines


def environment(name, folder, wire_scale):
    crossing = CROSSINGS[name]
    env = dict(os.environ)
    env["PATH"] = f"{ROOT / '.venv' / 'bin'}:{env.get('PATH', '')}"
    env.update({
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": crossing["process"],
        "SIGNOFF_VDD": str(crossing["vdd"]), "SIGNOFF_TEMP": str(crossing["temp"]), "SIGNOFF_SEED": "1",
        "SIGNOFF_WIRE_SCALE": f"{wire_scale:g}",
    })
    env.update({f"SIGNOFF_{key.upper()}": str(crossing[key]) for key in PARAMETERS})
    return env


# PULSE DECK

def pulse_deck(template, name, wire_scale):
    """The template's run.sp with its corner header and trailing parameters replaced."""
    lines = template.read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    end = next((k for k, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if start is None or end is None:
        raise CrossedError(f"{template} has no '.include cells.spice' or no '.endc'")
    body = lines[start:end + 1]
    if any(re.match(r"\s*\.(param|temp|lib)\b", line, re.I) for line in body):
        raise CrossedError(f"{template} sets a corner parameter inside its body")
    body[0] = f".include {template.parent / 'cells.spice'}"
    return "\n".join(header_lines(name, wire_scale) + body + [".end"]) + "\n"


def run_pulse(name, template, folder, wire_scale):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(pulse_deck(template, name, wire_scale))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # ngspice can stop early and still exit 0, so the end marker is required.
    if result.returncode != 0 or "pulse run done" not in log:
        raise CrossedError(f"ngspice failed on {folder / 'run.sp'} (exit {result.returncode})")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "pulse_post.py")], cwd=ROOT,
                          env=environment(name, folder, wire_scale), capture_output=True, text=True, check=False)
    return post.returncode, post.stdout, post.stderr


# OFFSET BENCH

def run_offset(name, netlist, folder, wire_scale, seeds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header_lines(name, wire_scale)) + "\n")
    shutil.copyfile(netlist, folder / "netlist.spice")
    env = environment(name, folder, wire_scale)
    env["SIGNOFF_HEADER"] = str(folder / "header.spice")
    env["SIGNOFF_NETLIST"] = str(folder / "netlist.spice")
    env["OFFSET_SEEDS"] = str(seeds)
    result = subprocess.run(["python3", str(ROOT / "benches" / "offset.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout, result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("pulse", "offset"))
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--template", required=True, type=pathlib.Path,
                        help="pulse: a signoff run.sp beside its cells.spice; offset: the netlist signoff wrote")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--seeds", type=int, default=8, help="offset: the first N named seeds")
    args = parser.parse_args()
    folder = args.out.resolve()
    template = args.template.resolve()
    if not template.is_file():
        raise CrossedError(f"{template} does not exist")

    if args.bench == "pulse":
        code, stdout, stderr = run_pulse(args.crossing, template, folder, args.wire_scale)
    else:
        code, stdout, stderr = run_offset(args.crossing, template, folder, args.wire_scale, args.seeds)
    sys.stdout.write(stdout)
    sys.stderr.write(stderr)
    return code


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossedError, OSError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
