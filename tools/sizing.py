#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "tools" / "tables"
RUN_DIR = pathlib.Path("/tmp/work/tables")
MODEL_DIR = pathlib.Path("/opt/pdk/asap7/models/ngspice")
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# CORNERS
CORNERS = {
    "tt": dict(models="TT", vdd=0.700, temp=25, cc_scale=1.00, cp_scale=1.00, r_scale=1.0),
    "ss_hot": dict(models="SS", vdd=0.665, temp=125, cc_scale=0.85, cp_scale=1.15, r_scale=1.2),
    "ss_cold": dict(models="SS", vdd=0.665, temp=-40, cc_scale=0.85, cp_scale=1.15, r_scale=1.2),
    "ff_hot": dict(models="FF", vdd=0.735, temp=125, cc_scale=1.15, cp_scale=0.85, r_scale=0.8),
    "ff_cold": dict(models="FF", vdd=0.735, temp=-40, cc_scale=1.15, cp_scale=0.85, r_scale=0.8),
}

DEVICES = ["nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt"]
FLAVORS = ["lvt", "rvt"]
DEVICE_COLUMNS = ["vgs_v", "id_ua", "gm_id_per_v", "ft_ghz", "cgg_ff"]
ON_COLUMNS = ["device", "ion_ua", "ioff_na"]
DELAY_COLUMNS = ["stage", "rise_ps", "fall_ps", "mean_ps"]
DELAY_ROWS = ["fo4_lvt", "fo4_rvt", "inv2_10ff_lvt", "inv2_10ff_rvt"]
FIRST_LINE = "# tools/sizing.py wrote this table"

SWEEP_STEP = 0.0025  # V, for the numerical gm
AC_FREQUENCY = 1e9
TRAN_STOP = 1100e-12
EDGE_TIME = 10e-12
RISE_START = 20e-12
FALL_START = 520e-12
CHECK_TOLERANCE = 0.01

SPICEINIT = f"set ngbehavior=hsa\nset num_threads=1\nosdi {OSDI}\n"


def junction(nfin):
    area = nfin * 0.92e-15
    perimeter = (68 + 54 * nfin) * 1e-9
    return f"asej={area:.3e} adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}"


def table_vgs(vdd):
    steps = int(math.floor((vdd - 0.10) / 0.05 + 1e-9))
    values = [round(0.10 + 0.05 * k, 4) for k in range(steps + 1)]
    if vdd - values[-1] > 1e-6:
        values.append(round(vdd, 4))
    return values


def deck_header(title, corner):
    setting = CORNERS[corner]
    return [
        f"{title} {corner}",
        f".include {MODEL_DIR / ('7nm_' + setting['models'] + '.pm')}",
        f".param vdd={setting['vdd']} cc_scale={setting['cc_scale']} cp_scale={setting['cp_scale']}"
        f" r_scale={setting['r_scale']} wire_scale=1",
        f".temp {setting['temp']}",
    ]


# DEVICE DECK
def device_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    top = vdd + 0.05
    lines = deck_header("sizing devices", corner)
    for device in DEVICES:
        sign = 1 if device.startswith("n") else -1
        lines += [
            f"vd_{device} d_{device} 0 {sign * vdd / 2}",
            f"vg_{device} g_{device} 0 0 ac 1",
            f"N{device} d_{device} g_{device} 0 0 {device} l=20n nfin=1 {junction(1)}",
        ]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]

    for device in DEVICES:
        if device.startswith("n"):
            lines.append(f"dc vg_{device} 0 {top:.4f} {SWEEP_STEP}")
        else:
            lines.append(f"dc vg_{device} {-top:.4f} 0 {SWEEP_STEP}")
        lines.append(f"wrdata dc_{device}.txt i(vd_{device})")

    for vgs in table_vgs(vdd):
        for device in DEVICES:
            sign = 1 if device.startswith("n") else -1
            lines.append(f"alter vg_{device} dc={sign * vgs:.4f}")
        lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        names = []
        for number, device in enumerate(DEVICES):
            lines.append(f"let c{number} = -imag(i(vg_{device}))/(2*pi*{AC_FREQUENCY:g})")
            names.append(f"$&c{number}")
        lines.append(f'echo "cgg {vgs:.4f} {" ".join(names)}"')

    # Gate and drain at full supply for Ion, gate at zero for Ioff
    for device in DEVICES:
        sign = 1 if device.startswith("n") else -1
        lines.append(f"alter vd_{device} dc={sign * vdd:.4f}")
        lines.append(f"alter vg_{device} dc={sign * vdd:.4f}")
    lines.append("op")
    lines.append('echo "ion ' + " ".join(f"$&i(vd_{device})" for device in DEVICES) + '"')
    for device in DEVICES:
        lines.append(f"alter vg_{device} dc=0")
    lines.append("op")
    lines.append('echo "ioff ' + " ".join(f"$&i(vd_{device})" for device in DEVICES) + '"')
    lines += ['echo "sizing run complete"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# DELAY DECK
def inverter_subckt(flavor, nfin):
    return [
        f".subckt inv_{flavor}_{nfin} a y vdd vss",
        f"Nn y a vss vss nmos_{flavor} l=20n nfin={nfin} {junction(nfin)}",
        f"Np y a vdd vdd pmos_{flavor} l=20n nfin={nfin} {junction(nfin)}",
        ".ends",
    ]


def wire(node):
    return f"Cw_{node} {node} 0 {{0.15f*cp_scale*wire_scale}}"


def delay_deck(corner):
    lines = deck_header("sizing delays", corner)
    for flavor in FLAVORS:
        for nfin in (1, 2, 4):
            lines += inverter_subckt(flavor, nfin)
    lines.append("vsupply vdd 0 {vdd}")
    rise_end = RISE_START + EDGE_TIME
    fall_end = FALL_START + EDGE_TIME
    lines.append(
        f"vin in 0 pwl(0 0 {RISE_START:.4g} 0 {rise_end:.4g} {{vdd}} {FALL_START:.4g} {{vdd}} {fall_end:.4g} 0)"
    )

    # Every chain node fans out to the next stage and three copies, and every copy sees four fins
    # of load, so the stage under test has an FO4 input slope and an FO4 load.
    for flavor in FLAVORS:
        lines.append(f"X{flavor}_1 in {flavor}_n1 vdd 0 inv_{flavor}_1")
        for stage in (1, 2, 3):
            node = f"{flavor}_n{stage}"
            lines.append(wire(node))
            lines.append(f"X{flavor}_{stage + 1} {node} {flavor}_n{stage + 1} vdd 0 inv_{flavor}_1")
            for copy in range(3):
                out = f"{flavor}_d{stage}{copy}"
                sink = f"{flavor}_s{stage}{copy}"
                lines += [
                    f"X{flavor}_d{stage}{copy} {node} {out} vdd 0 inv_{flavor}_1",
                    f"X{flavor}_s{stage}{copy} {out} {sink} vdd 0 inv_{flavor}_4",
                    wire(out),
                    wire(sink),
                ]
        last = f"{flavor}_n4"
        lines += [wire(last), f"X{flavor}_s4 {last} {flavor}_s4 vdd 0 inv_{flavor}_4", wire(f"{flavor}_s4")]

        lines += [
            f"X{flavor}_b1 in {flavor}_m1 vdd 0 inv_{flavor}_1",
            wire(f"{flavor}_m1"),
            f"X{flavor}_b2 {flavor}_m1 {flavor}_m2 vdd 0 inv_{flavor}_1",
            wire(f"{flavor}_m2"),
            f"X{flavor}_b3 {flavor}_m2 {flavor}_out vdd 0 inv_{flavor}_2",
            f"Cl_{flavor} {flavor}_out 0 {{10f*cp_scale}}",
        ]

    saved = []
    for flavor in FLAVORS:
        saved += [f"v({flavor}_n2)", f"v({flavor}_n3)", f"v({flavor}_m2)", f"v({flavor}_out)"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran 0.1p {TRAN_STOP * 1e12:.0f}p 0 0.1p",
        "wrdata tran.txt " + " ".join(saved),
        'echo "sizing run complete"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS
def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 3 or vgs.shape != current.shape or np.any(np.diff(vgs) <= 0):
        raise ValueError("gm/ID needs a rising sweep of at least three points")
    if np.any(current <= 0):
        raise ValueError("gm/ID needs a nonzero current")
    return np.gradient(current, vgs) / current


def crossing(time, wave, level, rising, after=None):
    time = np.asarray(time, dtype=float)
    offset = np.asarray(wave, dtype=float) - level
    if rising:
        hits = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        hits = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        raise ValueError("no crossing of %.4g V" % level)
    index = hits[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def stage_delays(time, wave_in, wave_out, level):
    """Delays of an inverting stage as (output rising, output falling)."""
    input_falls = crossing(time, wave_in, level, rising=False)
    input_rises = crossing(time, wave_in, level, rising=True)
    rise = crossing(time, wave_out, level, rising=True, after=input_falls) - input_falls
    fall = crossing(time, wave_out, level, rising=False, after=input_rises) - input_rises
    if rise <= 0 or fall <= 0:
        raise ValueError("output crossed before its input")
    return rise, fall


# RUNS
def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    # ngspice can stop early and still exit with code 0
    if result.returncode != 0 or "sizing run complete" not in result.stdout:
        raise RuntimeError(f"ngspice run {folder / name} did not complete")
    return result.stdout


def read_columns(path):
    return np.loadtxt(path, skiprows=1, ndmin=2)


def echoed(stdout, key):
    rows = []
    for line in stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            rows.append([float(value) for value in fields[1:]])
    if not rows:
        raise RuntimeError(f"ngspice printed no {key} line")
    return rows


def characterize(corner, folder):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    stdout = run_ngspice(folder, "devices", device_deck(corner))
    vgs_rows = table_vgs(vdd)

    cgg = {row[0]: row[1:] for row in echoed(stdout, "cgg")}
    if sorted(cgg) != vgs_rows:
        raise RuntimeError("ngspice printed an incomplete Cgg sweep")
    devices = {}
    for number, device in enumerate(DEVICES):
        data = read_columns(folder / f"dc_{device}.txt")
        vgs = np.abs(data[:, 0])
        current = np.abs(data[:, 1])
        order = np.argsort(vgs)
        vgs, current = vgs[order], current[order]
        ratio = gm_over_id(vgs, current)
        rows = []
        for value in vgs_rows:
            index = int(np.argmin(np.abs(vgs - value)))
            if abs(vgs[index] - value) > 1e-6:
                raise RuntimeError(f"{device} sweep misses {value} V")
            capacitance = cgg[value][number]
            if capacitance <= 0:
                raise RuntimeError(f"{device} Cgg is not positive at {value} V")
            gm = ratio[index] * current[index]
            rows.append(
                [value, current[index] * 1e6, ratio[index], gm / (2 * math.pi * capacitance) / 1e9,
                 capacitance * 1e15]
            )
        devices[device] = rows

    on = echoed(stdout, "ion")[0]
    off = echoed(stdout, "ioff")[0]
    currents = {device: (abs(on[k]) * 1e6, abs(off[k]) * 1e9) for k, device in enumerate(DEVICES)}

    run_ngspice(folder, "delays", delay_deck(corner))
    data = read_columns(folder / "tran.txt")
    time = data[:, 0]
    waves = {}
    column = 1
    for flavor in FLAVORS:
        for node in ("n2", "n3", "m2", "out"):
            waves[f"{flavor}_{node}"] = data[:, column]
            column += 1
    delays = {}
    for flavor in FLAVORS:
        delays[f"fo4_{flavor}"] = stage_delays(time, waves[f"{flavor}_n2"], waves[f"{flavor}_n3"], vdd / 2)
        delays[f"inv2_10ff_{flavor}"] = stage_delays(
            time, waves[f"{flavor}_m2"], waves[f"{flavor}_out"], vdd / 2
        )
    return dict(corner=corner, devices=devices, currents=currents, delays=delays)


# TABLE TEXT
def format_table(result):
    corner = result["corner"]
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [
        f"{FIRST_LINE} from ngspice runs of the ASAP7 BSIM-CMG devices, l=20n, one fin per device.",
        "[corner]",
        f"name {corner}",
        f"models {setting['models']}",
        f"vdd_v {vdd:.3f}",
        f"temp_c {setting['temp']}",
        f"cp_scale {setting['cp_scale']:.2f}",
        "",
        f"# |Vds| = {vdd / 2:.4f} V. id_ua is the .dc drain current per fin. gm_id_per_v is d(ln ID)/dVgs from a",
        f"# {SWEEP_STEP * 1e3:g} mV .dc sweep (central difference). cgg_ff is Im(Ig)/(2 pi f) of a {AC_FREQUENCY / 1e9:g} GHz .ac run",
        "# at the bias point, with the drain and source held. ft_ghz is gm/(2 pi Cgg).",
    ]
    for device in DEVICES:
        lines += ["", f"[{device}]", " ".join(DEVICE_COLUMNS)]
        for row in result["devices"][device]:
            lines.append(f"{row[0]:.3f} {row[1]:.5g} {row[2]:.5g} {row[3]:.5g} {row[4]:.5g}")

    lines += [
        "",
        "# ion_ua at |Vgs| = |Vds| = vdd and ioff_na at Vgs = 0, |Vds| = vdd, per fin, from .op runs.",
        "[on_current]",
        " ".join(ON_COLUMNS),
    ]
    for device in DEVICES:
        ion, ioff = result["currents"][device]
        lines.append(f"{device} {ion:.5g} {ioff:.5g}")

    lines += [
        "",
        "# 50 % crossings of a .tran run (0.1 ps step). fo4: 1 n fin and 1 p fin driving four copies of itself",
        "# plus 0.15 fF*cp_scale of wire, inside a chain of FO4 stages. inv2_10ff: 2 n fins and 2 p fins",
        "# driving 10 fF*cp_scale, input from a 1-fin inverter. rise_ps is for the output rising.",
        "[delay]",
        " ".join(DELAY_COLUMNS),
    ]
    for name in DELAY_ROWS:
        rise, fall = result["delays"][name]
        lines.append(f"{name} {rise * 1e12:.4g} {fall * 1e12:.4g} {(rise + fall) / 2 * 1e12:.4g}")
    return "\n".join(lines) + "\n"


def parse_table(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith(FIRST_LINE):
        raise ValueError("table does not start with its origin line")
    sections = {}
    current = None
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("[") and line.endswith("]"):
            current = line[1:-1]
            if current in sections:
                raise ValueError(f"line {number}: section {current} repeats")
            sections[current] = []
            continue
        if current is None:
            raise ValueError(f"line {number}: data outside a section")
        sections[current].append(line.split())

    expected = ["corner"] + DEVICES + ["on_current", "delay"]
    if sorted(sections) != sorted(expected):
        raise ValueError(f"sections {sorted(sections)} are not {sorted(expected)}")

    if any(len(fields) != 2 for fields in sections["corner"]):
        raise ValueError("corner section needs key value pairs")
    corner = dict(sections["corner"])
    if sorted(corner) != sorted(["name", "models", "vdd_v", "temp_c", "cp_scale"]):
        raise ValueError(f"corner keys {sorted(corner)} are incomplete")
    table = dict(
        corner=corner["name"],
        models=corner["models"],
        vdd=float(corner["vdd_v"]),
        temp=float(corner["temp_c"]),
        cp_scale=float(corner["cp_scale"]),
    )

    for device in DEVICES:
        rows = sections[device]
        if not rows or rows[0] != DEVICE_COLUMNS:
            raise ValueError(f"{device} has no column line")
        values = np.array([_numbers(row, len(DEVICE_COLUMNS)) for row in rows[1:]])
        if values.shape[0] < 3 or np.any(np.diff(values[:, 0]) <= 0):
            raise ValueError(f"{device} Vgs rows are missing or out of order")
        table[device] = {name: values[:, k] for k, name in enumerate(DEVICE_COLUMNS)}

    table["on_current"] = _named_rows(sections["on_current"], ON_COLUMNS, DEVICES)
    table["delay"] = _named_rows(sections["delay"], DELAY_COLUMNS, DELAY_ROWS)
    return table


def _numbers(fields, count):
    if len(fields) != count:
        raise ValueError(f"row {' '.join(fields)} does not have {count} fields")
    values = [float(field) for field in fields]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"row {' '.join(fields)} is not finite")
    return values


def _named_rows(rows, columns, names):
    if not rows or rows[0] != columns:
        raise ValueError(f"no column line {' '.join(columns)}")
    result = {}
    for fields in rows[1:]:
        result[fields[0]] = dict(zip(columns[1:], _numbers(fields[1:], len(columns) - 1)))
    if sorted(result) != sorted(names):
        raise ValueError(f"rows {sorted(result)} are not {sorted(names)}")
    return result


def read_table(path):
    return parse_table(pathlib.Path(path).read_text())


# COMPARISON
def table_values(table):
    values = {}
    for device in DEVICES:
        for name in DEVICE_COLUMNS:
            for vgs, value in zip(table[device]["vgs_v"], table[device][name]):
                values[f"{device} {name} {vgs:.3f}"] = value
    for section in ("on_current", "delay"):
        for row, fields in table[section].items():
            for name, value in fields.items():
                values[f"{section} {row} {name}"] = value
    return values


def compare_tables(reference, fresh, tolerance=CHECK_TOLERANCE):
    old = table_values(reference)
    new = table_values(fresh)
    problems = [f"{key} is missing" for key in sorted(set(old) ^ set(new))]
    for key in sorted(set(old) & set(new)):
        if abs(new[key] - old[key]) > tolerance * max(abs(old[key]), 1e-12):
            problems.append(f"{key}: committed {old[key]:.5g}, fresh {new[key]:.5g}")
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)

    subfolder = "check" if args.check else "build"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {
            corner: pool.submit(characterize, corner, RUN_DIR / subfolder / corner) for corner in corners
        }
        texts = {corner: format_table(future.result()) for corner, future in futures.items()}

    failed = False
    for corner, text in texts.items():
        path = TABLE_DIR / f"{corner}.txt"
        if args.check:
            try:
                problems = compare_tables(read_table(path), parse_table(text))
            except (OSError, ValueError) as error:
                problems = [str(error)]
            for problem in problems:
                print(f"{corner}: {problem}")
            failed |= bool(problems)
            print(f"{corner}: {'differs' if problems else 'matches'} {path.relative_to(ROOT)}")
        else:
            TABLE_DIR.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"{corner}: wrote {path.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
