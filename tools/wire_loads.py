#!/usr/bin/env python3
"""Every bench's figures at wire_scale 1 and 2, side by side in doc/wire_loads.csv."""

import argparse
import csv
import io
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/baud_coupler.toml"
OUTPUT = "doc/wire_loads.csv"
MARGINS = "doc/wire_margins.rst"
SWEEP = "build/wires"
COLUMNS = ["bench", "corner", "figure", "row", "limit", "wire_scale_1", "wire_scale_2", "change_pct",
           "margin_1", "margin_2", "run_1", "run_2"]
SCALES = (1.0, 2.0)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A figure line is "name = number", as the benches print them. ngspice's .meas lines
# add the time after the value.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|targ|trig|with)\b.*)?\s*$")
PARAM = re.compile(rf"(?im)^\.param\b.*?\bwire_scale\s*=\s*({NUMBER})")


class WireLoadsError(RuntimeError):
    pass


# CONFIGURATION

def configuration(path=CONFIG, root=ROOT):
    """Benches, corners and rows of the configuration and the limits file it includes."""
    path = pathlib.Path(root) / path
    try:
        settings = tomllib.loads(path.read_text())
        limits = tomllib.loads((pathlib.Path(root) / settings["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise WireLoadsError(f"cannot read the configuration {path}: {error}") from None
    benches = {entry["name"]: entry for entry in settings.get("bench", [])}
    corners = [entry["name"] for entry in limits.get("corner", [])]
    rows = limits.get("spec", []) + settings.get("spec", [])
    if not benches or not corners:
        raise WireLoadsError(f"{path} names no bench or no corner")
    return {"benches": benches, "corners": corners, "rows": rows}


def rows_for(config, bench, corner, figure):
    name = f"{bench}.{figure}"
    return [row for row in config["rows"] if row["figure"] == name and corner in row.get("corners", config["corners"])]


def row_figures(config, bench, corner):
    found = []
    for row in config["rows"]:
        owner, _, figure = row["figure"].partition(".")
        if owner == bench and corner in row.get("corners", config["corners"]) and figure not in found:
            found.append(figure)
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def margin(row, value):
    """Distance inside the row's limits, negative where the figure misses."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    if not inside:
        raise WireLoadsError(f"the row {row['name']} has no limit")
    return min(inside)


# RUN FOLDERS

def read_figures(paths, what):
    """{name: (value, text)} of the figure lines in the logs, in printed order."""
    figures = {}
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except OSError:
            raise WireLoadsError(f"{what}: {path} is missing") from None
        for line in text.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, word = match[1].lower(), match[2]
            if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
                raise WireLoadsError(f"{what}: {name} = {word!r} is not a number ({path})")
            value = float(word)
            if name in figures and not math.isclose(figures[name][0], value, rel_tol=1e-9, abs_tol=1e-12):
                raise WireLoadsError(f"{what}: {name} is printed as both {figures[name][1]} and {word} ({path})")
            figures.setdefault(name, (value, word))
    return figures


def wire_scale_of(folder, deck):
    """The last .param wire_scale of the run's deck (deck bench) or header (command bench)."""
    path = folder / ("run.sp" if deck else "header.spice")
    try:
        found = PARAM.findall(path.read_text(errors="replace"))
    except OSError:
        raise WireLoadsError(f"{path} is missing, so the run's wire scale is unknown") from None
    if not found:
        raise WireLoadsError(f"{path} sets no wire_scale")
    return float(found[-1])


def point_corner(name, corners):
    """Corner and wire scale named by a run folder: tt, or ss_hot_wire_scale_2.0 after --at."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, None
        found = re.fullmatch(rf"{re.escape(corner)}_wire_scale_({NUMBER})", name)
        if found:
            return corner, float(found[1])
    return None, None


def table_values(path, config):
    """{(row, where): value} of a values.csv that signoff leaves beside its run folders."""
    try:
        lines = list(csv.DictReader(io.StringIO(path.read_text())))
    except OSError as error:
        raise WireLoadsError(f"cannot read {path}: {error}") from None
    known = {row["name"] for row in config["rows"]}
    values = {}
    for line in lines:
        if not {"row", "where", "value"} <= set(line) or line["row"] not in known:
            raise WireLoadsError(f"{path} holds a line that names no row of the configuration: {line}")
        try:
            values[(line["row"], line["where"])] = float(line["value"])
        except (TypeError, ValueError):
            raise WireLoadsError(f"{path}: the value {line['value']!r} of {line['row']} is not a number") from None
    return values


def collect(folder, label, config):
    """{(bench, corner, wire_scale): run} of every signoff run folder under folder."""
    folder = pathlib.Path(folder)
    tables = sorted(folder.rglob("values.csv")) if folder.is_dir() else []
    if not tables:
        raise WireLoadsError(f"{folder} holds no signoff results (no values.csv under it)")
    runs = {}
    for table in tables:
        checked = table_values(table, config)
        for bench_folder in sorted(path for path in table.parent.iterdir() if path.is_dir()):
            bench = bench_folder.name
            if bench not in config["benches"]:
                continue
            deck = "deck" in config["benches"][bench]
            for point in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
                corner, named_scale = point_corner(point.name, config["corners"])
                if corner is None:
                    raise WireLoadsError(f"{point} is not a run at a corner of the configuration")
                scale = wire_scale_of(point, deck)
                if named_scale is not None and not math.isclose(scale, named_scale):
                    raise WireLoadsError(f"{point} is named for wire_scale {named_scale:g} and ran at {scale:g}")
                what = f"{bench} at {corner}, wire_scale {scale:g}"
                logs = [point / "run.log", point / "post.log"] if deck else [point / "command.log"]
                if deck and "post" not in config["benches"][bench]:
                    logs = logs[:1]
                figures = read_figures(logs, what)
                where = corner if named_scale is None else f"{corner} wire_scale={named_scale}"
                for (row_name, at), value in checked.items():
                    row = next(row for row in config["rows"] if row["name"] == row_name)
                    owner, _, figure = row["figure"].partition(".")
                    if owner != bench or at != where:
                        continue
                    if figure not in figures:
                        raise WireLoadsError(f"{what}: {table} gives {row_name} but the run printed no {figure}")
                    if not math.isclose(figures[figure][0], value, rel_tol=1e-6, abs_tol=1e-9):
                        raise WireLoadsError(f"{what}: {table} gives {row_name} = {value:g}, the run printed "
                                             f"{figure} = {figures[figure][1]}")
                key = (bench, corner, scale)
                if key in runs:
                    raise WireLoadsError(f"two runs of {what}: {runs[key]['folder']} and {point}")
                try:
                    shown = point.relative_to(folder)
                except ValueError:
                    shown = point
                runs[key] = {"figures": figures, "folder": point, "run": f"{label}: {shown}"}
    return runs


def collect_all(folders, config, scale):
    """collect() over (folder, label) pairs at one wire scale; a bench and corner run twice fails."""
    runs = {}
    for folder, label in folders:
        for key, run in collect(folder, label, config).items():
            if key[2] != scale:
                continue
            if key in runs:
                raise WireLoadsError(f"two runs of {key[0]} at {key[1]}, wire_scale {scale:g}: "
                                     f"{runs[key]['folder']} and {run['folder']}")
            runs[key] = run
    return runs


# DECLARED GAPS
# A run left out on purpose is "not run" and must have no folder. A run that ended without
# some figures is "failed" and must have its folder, which the table names.

def parse_declared(not_run=(), failed=()):
    """{(wire_scale, bench, corner or None, figure or None): (kind, reason)} from the command line."""
    declared = {}
    for kind, entries, longest in (("not run", not_run, 3), ("failed", failed, 4)):
        shape = "SCALE:BENCH[:CORNER]=REASON" if longest == 3 else "SCALE:BENCH:CORNER[:FIGURE]=REASON"
        for entry in entries:
            key, _, reason = entry.partition("=")
            parts = key.split(":")
            shortest = 2 if kind == "not run" else 3
            if not reason.strip() or not shortest <= len(parts) <= longest or not re.fullmatch(NUMBER, parts[0]) \
                    or not all(parts[1:]):
                raise WireLoadsError(f"--{kind.replace(' ', '-')} {entry!r} is not {shape}")
            parts += [None] * (4 - len(parts))
            declared[(float(parts[0]), parts[1], parts[2], parts[3])] = (kind, reason.strip())
    return declared


def declared_for(declared, used, scale, bench, corner, figure=None):
    for key in ((scale, bench, None, None), (scale, bench, corner, None), (scale, bench, corner, figure)):
        if key in declared:
            used.add(key)
            return declared[key]
    return None


# TABLE

def number_text(value):
    return f"{value:.4g}"


def change_text(before, after):
    if before == after:
        return "0.0"
    if before == 0:
        return "n/a"
    return f"{(after - before) / abs(before) * 100:.1f}"


def build_rows(config, base, doubled, benches=None, corners=None, not_run=(), failed=()):
    """The table's lines, with every bench, corner and figure in both sets of runs or declared missing."""
    benches = list(benches or config["benches"])
    corners = list(corners or config["corners"])
    for name in benches:
        if name not in config["benches"]:
            raise WireLoadsError(f"there is no bench {name} in the configuration")
    for name in corners:
        if name not in config["corners"]:
            raise WireLoadsError(f"there is no corner {name} in the configuration")
    declared = parse_declared(not_run, failed)
    used = set()
    sources = {1.0: base, 2.0: doubled}
    lines = []
    for bench in benches:
        entry = config["benches"][bench]
        if entry.get("no_corners"):
            # The bench's rows stand at one corner, and no wire load enters it.
            bench_corners = sorted({corner for row in config["rows"] if row["figure"].startswith(bench + ".")
                                    for corner in row.get("corners", config["corners"])})
            fixed = {2.0: ("not run", f"no analog corner: {entry['no_corners']}")}
        else:
            bench_corners, fixed = corners, {}
        for corner in bench_corners:
            runs, gaps = {}, {}
            for scale in SCALES:
                what = f"{bench} at {corner}, wire_scale {scale:g}"
                run = sources[scale].get((bench, corner, scale))
                gap = fixed.get(scale) or declared_for(declared, used, scale, bench, corner)
                if run and gap and gap[0] == "not run":
                    raise WireLoadsError(f"{what} is declared not run but is in {run['folder']}")
                if not run and gap and gap[0] == "failed":
                    raise WireLoadsError(f"{what} is declared failed but has no run")
                if not run and not gap:
                    raise WireLoadsError(f"no run of {bench} at {corner} with wire_scale {scale:g}")
                runs[scale], gaps[scale] = run, gap
            figures = []
            for scale in SCALES:
                if runs[scale]:
                    figures += [name for name in runs[scale]["figures"] if name not in figures]
            figures += [name for name in row_figures(config, bench, corner) if name not in figures]
            if not figures:
                raise WireLoadsError(f"{bench} at {corner} printed no figure at either wire scale")
            for figure in figures:
                cells = {}
                for scale in SCALES:
                    run = runs[scale]
                    if run and figure in run["figures"]:
                        cells[scale] = run["figures"][figure]
                        continue
                    gap = gaps[scale] or declared_for(declared, used, scale, bench, corner, figure)
                    if not gap:
                        raise WireLoadsError(f"{bench} at {corner}, wire_scale {scale:g} printed no {figure}")
                    cells[scale] = gap
                lines += table_lines(config, bench, corner, figure, cells, runs)
    unused = [key for key in declared if key not in used]
    if unused:
        names = ", ".join(":".join(f"{part:g}" if isinstance(part, float) else part for part in key if part is not None)
                          for key in unused)
        raise WireLoadsError(f"declared missing but nothing of it was missing: {names}")
    return lines


def table_lines(config, bench, corner, figure, cells, runs):
    """One line for each row that judges the figure at the corner, or one line if none does.

    A cell is (value, printed text) or (kind, reason) for a declared gap.
    """
    values = {scale: cell[0] if isinstance(cell[0], float) else None for scale, cell in cells.items()}
    shown = {scale: cell[1] if values[scale] is not None else f"{cell[0]}: {cell[1]}" for scale, cell in cells.items()}
    gaps = [cells[scale][0] for scale in SCALES if values[scale] is None]
    change = gaps[0] if gaps else change_text(values[1.0], values[2.0])
    places = {scale: runs[scale]["run"] if runs[scale] else "not run" for scale in SCALES}
    judged = rows_for(config, bench, corner, figure) or [None]
    lines = []
    for row in judged:
        margins = {}
        for scale in SCALES:
            if row is None:
                margins[scale] = "n/a"
            elif values[scale] is None:
                margins[scale] = cells[scale][0]
            else:
                margins[scale] = number_text(margin(row, values[scale]))
        lines.append({
            "bench": bench, "corner": corner, "figure": figure,
            "row": row["name"] if row else "no row", "limit": limit_text(row) if row else "n/a",
            "wire_scale_1": shown[1.0], "wire_scale_2": shown[2.0], "change_pct": change,
            "margin_1": margins[1.0], "margin_2": margins[2.0], "run_1": places[1.0], "run_2": places[2.0],
        })
    return lines


def write_table(lines, path, generated_from):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by tools/wire_loads.py, {generated_from}; do not edit by hand\n")
        table = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        table.writeheader()
        table.writerows(lines)


# MARGIN TABLE FOR THE DATASHEET

MARGIN_COLUMNS = ("row", "limit", "corner", "wire_scale_1", "wire_scale_2", "margin_1", "margin_2")


def read_table(path):
    """Rows of a written wire-load table, without its generated-by line."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise WireLoadsError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith("# generated by"):
        raise WireLoadsError(f"{path} does not start with its generated-by line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames is None or list(reader.fieldnames) != list(COLUMNS):
        raise WireLoadsError(f"{path} has the columns {reader.fieldnames}, not {list(COLUMNS)}")
    rows = list(reader)
    if any(None in row or any(value is None for value in row.values()) for row in rows):
        raise WireLoadsError(f"{path} has a line with the wrong number of fields")
    return lines[0], rows


def margin_rst(path, config):
    """A list-table of every row of the configuration at both wire scales, corner by corner."""
    header, rows = read_table(path)
    ranked = {name: index for index, name in enumerate(config["corners"])}
    order = {}
    for row in config["rows"]:
        order.setdefault(row["name"], len(order))
    chosen = [row for row in rows if row["row"] != "no row"]
    if not chosen:
        raise WireLoadsError(f"{path} holds no row of the configuration")
    unknown = sorted({row["corner"] for row in chosen} - set(ranked) - {"once"})
    if unknown:
        raise WireLoadsError(f"{path} names corners that the configuration does not: {', '.join(unknown)}")
    strange = sorted({row["row"] for row in chosen} - set(order))
    if strange:
        raise WireLoadsError(f"{path} names rows that the configuration does not: {', '.join(strange)}")
    chosen.sort(key=lambda row: (order[row["row"]], ranked.get(row["corner"], -1)))
    source = header.removeprefix("# generated by tools/wire_loads.py, ").removesuffix("; do not edit by hand")
    lines = [
        f".. Generated by tools/wire_loads.py margins from {pathlib.Path(path).name}; edit the tool, not this file.",
        "",
        f".. list-table:: Every row at wire_scale 1 and 2 ({source})",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Corner",
        "     - Figure at 1",
        "     - Figure at 2",
        "     - Margin at 1",
        "     - Margin at 2",
    ]
    for row in chosen:
        cells = [row[name] for name in MARGIN_COLUMNS]
        cells[0] = f"``{cells[0]}``"
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# SWEEP

def sweep(config, benches, corners, scale, out, root=ROOT):
    """One signoff sim a bench and corner, each in its own folder under out; the exit codes."""
    results = {}
    for bench in benches:
        entry = config["benches"][bench]
        if entry.get("no_corners") and scale != 1.0:
            print(f"{bench}: not run at wire_scale {scale:g}, no analog corner ({entry['no_corners']})", flush=True)
            continue
        for corner in [None] if entry.get("no_corners") else corners:
            folder = pathlib.Path(out) / bench / (corner or "once")
            folder.parent.mkdir(parents=True, exist_ok=True)
            command = ["signoff", "sim", CONFIG, bench, "--out", str(folder)]
            if corner:
                command += ["--corner", corner]
            if scale != 1.0:
                command += ["--at", f"wire_scale={scale:g}"]
            print(" ".join(command), flush=True)
            log = folder.parent / f"{folder.name}.log"
            with open(log, "w") as stream:
                done = subprocess.run(command, cwd=root, stdout=stream, stderr=subprocess.STDOUT, check=False)
            results[(bench, folder.name)] = done.returncode
            print(f"{bench} at {folder.name}: exit {done.returncode}, log {log}", flush=True)
    return results


# COMMAND LINE

def words(text):
    return [word for word in re.split(r"[\s,]+", text or "") if word]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="run benches at corners with signoff sim at one wire scale")
    run.add_argument("--wire-scale", type=float, default=2.0)
    run.add_argument("--benches", default="", help="names with spaces or commas between them (default: all)")
    run.add_argument("--corners", default="", help="names with spaces or commas between them (default: all)")
    run.add_argument("--out", help="folder for the runs (default build/wires/wire_scale_N)")
    write = commands.add_parser("write", help="write the table from runs at wire_scale 1 and 2")
    write.add_argument("--base", required=True, help="signoff results at wire_scale 1 (a CI run's spec folder or sim runs)")
    write.add_argument("--base-label", help="how the table names the wire_scale 1 runs")
    write.add_argument("--doubled", required=True, action="append",
                       help="signoff results at wire_scale 2 (again for runs on other blocks)")
    write.add_argument("--doubled-label", action="append", default=[],
                       help="how the table names the runs of each --doubled, in the same order")
    write.add_argument("--benches", default="")
    write.add_argument("--corners", default="")
    write.add_argument("--not-run", action="append", default=[], metavar="SCALE:BENCH[:CORNER]=REASON",
                       help="runs left out on purpose, and why")
    write.add_argument("--failed", action="append", default=[], metavar="SCALE:BENCH:CORNER[:FIGURE]=REASON",
                       help="a run that printed none or only some of its figures, and why")
    write.add_argument("--out", default=OUTPUT)
    table = commands.add_parser("margins", help="write the datasheet's table of every row at both wire scales")
    table.add_argument("--table", default=OUTPUT)
    table.add_argument("--out", default=MARGINS)
    args = parser.parse_args(argv)

    try:
        config = configuration()
        if args.command == "margins":
            text = margin_rst(args.table, config)
            pathlib.Path(args.out).write_text(text)
            print(f"{text.count('   * - ') - 1} rows written to {args.out}")
            return 0
        benches = words(args.benches) or list(config["benches"])
        corners = words(args.corners) or list(config["corners"])
        unknown = [name for name in benches if name not in config["benches"]] + \
                  [name for name in corners if name not in config["corners"]]
        if unknown:
            raise WireLoadsError(f"not in the configuration: {', '.join(unknown)}")
        if args.command == "sweep":
            out = args.out or f"{SWEEP}/wire_scale_{args.wire_scale:g}"
            failed = {key: code for key, code in sweep(config, benches, corners, args.wire_scale, out).items() if code}
            for (bench, corner), code in failed.items():
                print(f"{bench} at {corner} exited {code}: its rows missed or a run failed", flush=True)
            return 0
        if args.doubled_label and len(args.doubled_label) != len(args.doubled):
            raise WireLoadsError(f"{len(args.doubled_label)} labels for {len(args.doubled)} --doubled folders")

        def label_of(folder, label):
            place = pathlib.Path(folder).resolve()
            return label or str(place.relative_to(ROOT) if place.is_relative_to(ROOT) else place)

        base_label = label_of(args.base, args.base_label)
        base = {key: run for key, run in collect(args.base, base_label, config).items() if key[2] == 1.0}
        doubled_labels = [label_of(folder, label) for folder, label
                          in zip(args.doubled, args.doubled_label or [None] * len(args.doubled))]
        doubled = collect_all(zip(args.doubled, doubled_labels), config, 2.0)
        lines = build_rows(config, base, doubled, benches, corners, args.not_run, args.failed)
        write_table(lines, args.out, f"wire_scale 1 from {base_label}, wire_scale 2 from {' and '.join(doubled_labels)}")
        print(f"{len(lines)} lines written to {args.out}")
        return 0
    except WireLoadsError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
