#!/usr/bin/env python3
"""Timing and voltage margin of the transistor lane, stepping the deskew and offset codes away from the trained ones."""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane as lane_bench  # noqa: E402
import model  # noqa: E402
from model.link import CDJ_PS, RJ_PS  # noqa: E402

CONFIG = "signoff/baud_coupler.toml"
WORK = ROOT / "build" / "margins"
TABLE = ROOT / "doc" / "margin_scan.rst"
PLOT = ROOT / "doc" / "plots" / "margin_scan.png"
INPUTS = str(WORK / "inputs" / "{corner}-w{wire}" / "spec" / "{bench}" / "{point}")
CASES = ("tt:1", "ss_hot:1", "tt:2", "ss_hot:2")

# The lane bench compares whole received bytes, so up to seven of the bits that it
# counts are idle zeros ahead of the PRBS (two at tt, three at ss_hot in CI) and as
# many PRBS bits at the end go unchecked. 136 bits sent keeps at least 128 PRBS bits compared.
BITS = 136
MIN_COMPARED = 128
REFERENCE_BITS = 20_000
MODEL_SEED = lane_bench.MODEL_SEED
MODEL_WARMUP = 40        # bits that model.lane_errors leaves out ahead of its comparison
COARSE = 3
RANGES = {"offset": 63, "deskew": 60}
CODE_INDEX = {"offset": 0, "deskew": 1}


class ScanError(RuntimeError):
    pass


class Stopped(ScanError):
    pass


# SEARCH

@dataclasses.dataclass(frozen=True)
class Edge:
    code: int | None        # last passing code on this side, None when the trained code fails
    failing: int | None     # its failing neighbour, None at the end of the range


def find_edge(evaluate, trained, direction, limit, start=None, coarse=1):
    """Last passing code next to a failing one, on one side of the trained code.

    evaluate takes a list of codes and returns {code: passed}. The search goes
    out from the trained code (from start first, if given, with its outer
    neighbour in the same call) in steps of coarse codes until a code fails,
    then comes back toward the last passing code, coarse while the gap is
    wider than a step and then one code at a time.
    """
    if direction not in (1, -1):
        raise ScanError(f"direction {direction!r} is not +1 or -1")
    for name, value in (("trained", trained), ("limit", limit), ("coarse", coarse)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ScanError(f"{name} {value!r} is not a code")
    if (limit - trained) * direction < 0:
        raise ScanError(f"the range ends at {limit}, on the wrong side of the trained code {trained}")
    if coarse < 1:
        raise ScanError(f"a coarse step of {coarse} codes")

    results = {}

    def run(codes):
        wanted = [code for code in dict.fromkeys(codes) if code not in results]
        if not wanted:
            return
        got = evaluate(wanted)
        for code in wanted:
            if not isinstance(got, dict) or not isinstance(got.get(code), bool):
                raise ScanError(f"no pass or fail for code {code}")
            results[code] = got[code]

    def clamp(code):
        low, high = sorted((trained + direction, limit))
        return min(max(code, low), high)

    if trained == limit:
        run([trained])
        return Edge(trained if results[trained] else None, None)

    # A guess from the model is often within a code of the edge, so the first two steps past it are single codes
    first, strides = [trained], [coarse]
    if start is not None:
        start, strides = clamp(start), [1, 1, coarse]
        first += [start] + ([start + direction] if start != limit else [])
    else:
        start = clamp(trained + direction * coarse)
    run(first)
    if not results[trained]:
        return Edge(None, None)

    # Out until a code fails
    last_pass, probe = trained, start
    while True:
        run([probe])
        if not results[probe]:
            first_fail = probe
            break
        last_pass = probe
        if probe == limit:
            return Edge(limit, None)
        probe = clamp(probe + direction * strides[0])
        strides = strides[1:] or strides

    # The code before the first failure, then the bracket closed in coarse steps from the passing side
    code = first_fail - direction
    if code != last_pass:
        run([code])
        if results[code]:
            return Edge(code, first_fail)
        first_fail = code
    while abs(first_fail - last_pass) > coarse:
        probe = last_pass + direction * coarse
        run([probe])
        if results[probe]:
            last_pass = probe
        else:
            first_fail = probe

    # Back one code at a time
    code = first_fail - direction
    while code != last_pass:
        run([code])
        if results[code]:
            return Edge(code, code + direction)
        code -= direction
    return Edge(last_pass, last_pass + direction)


# CONVERSION TO PS AND MV

def deskew_shift_ps(delays, trained, code):
    """Move of the sampling clocks from the trained deskew code, the mean of the even and odd halves."""
    moves = []
    for half in ("even", "odd"):
        table = delays.get(half) if isinstance(delays, dict) else None
        if table is None or len(table) != RANGES["deskew"] + 1:
            raise ScanError(f"no {half} delay for each of the {RANGES['deskew'] + 1} deskew codes")
        moves.append(table[code] - table[trained])
    return (moves[0] + moves[1]) / 2


def dac_shift_mv(dac_mv, trained, code):
    """Move of the offset DAC from the trained offset code."""
    if len(dac_mv) != RANGES["offset"] + 1:
        raise ScanError(f"the DAC table holds {len(dac_mv)} codes, not {RANGES['offset'] + 1}")
    return dac_mv[code] - dac_mv[trained]


def code_shift(scan, tables, trained, code):
    if code is None:
        return None
    if scan == "deskew":
        return deskew_shift_ps(tables["delays"], trained, code)
    return dac_shift_mv(tables["dac_mv"], trained, code)


DESKEW_LINE = re.compile(r"^code\s+(\d+)\s+duty error\s+(\S+) ps\s+even\s+(\S+) ps\s+odd\s+(\S+) ps\s*$")


def read_deskew_delays(text):
    """Per-code sampling clock delays of both halves from the deskew bench's printout."""
    found = {}
    for line in text.splitlines():
        match = DESKEW_LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            even, odd = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise ScanError(f"deskew code {code} has a garbled delay: {line.strip()!r}") from None
        if not (math.isfinite(even) and math.isfinite(odd)):
            raise ScanError(f"deskew code {code} has no finite delay")
        if code in found:
            raise ScanError(f"deskew code {code} is printed twice")
        found[code] = (even, odd)
    wanted = set(range(RANGES["deskew"] + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        raise ScanError(f"the deskew printout lacks codes {missing[:5]}{'...' if len(missing) > 5 else ''}"
                        if missing else "the deskew printout holds codes outside 0 to 60")
    return {"even": [found[code][0] for code in sorted(found)], "odd": [found[code][1] for code in sorted(found)]}


# INPUTS FROM THE LANE AND DESKEW BENCH RUNS

@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    wire: float

    @property
    def name(self):
        return f"{self.corner}-w{self.wire:g}"

    @property
    def point(self):
        """The run folder's name that signoff sim gives this corner with --at wire_scale."""
        return f"{self.corner}_wire_scale_{self.wire!r}"


def parse_case(text):
    corner, _, wire = text.partition(":")
    if corner not in characterise.corners():
        raise ScanError(f"{corner!r} is not a corner of the configuration")
    try:
        value = float(wire or "1")
    except ValueError:
        raise ScanError(f"{text!r} is not CORNER:WIRE_SCALE") from None
    if not 0.5 <= value <= 4.0:
        raise ScanError(f"wire scale {value} is outside 0.5 to 4")
    return Case(corner, value)


def input_folder(pattern, case, bench):
    return pathlib.Path(pattern.format(corner=case.corner, wire=f"{case.wire:g}", bench=bench, point=case.point))


def normalised_cells(text):
    """Each subcircuit's lines without comments or blank lines, as signoff writes them."""
    blocks, name = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = []
        if name is None:
            continue
        blocks[name].append(".ends" if words[0].lower() == ".ends" else " ".join(words))
        if words[0].lower() == ".ends":
            name = None
    return blocks


def current_cells(case):
    with tempfile.TemporaryDirectory() as folder:
        characterise.write_corner_files(case.corner, folder, case.wire)
        return normalised_cells((pathlib.Path(folder) / "cells.spice").read_text())


def check_run_folder(folder, case, cells):
    """A bench run folder made at this corner and wire scale on today's leaf blocks."""
    try:
        header = (folder / "header.spice").read_text()
        netlist = (folder / "cells.spice").read_text()
    except OSError as error:
        raise ScanError(f"{folder} is not a bench run folder: {error}") from None
    lines = header.splitlines()
    if not lines or lines[0].split()[1:2] != [case.corner]:
        raise ScanError(f"{folder} was run at {lines[0] if lines else 'no corner'}, not {case.corner}")
    wire = re.search(r"^\.param wire_scale=(\S+)", header, re.MULTILINE)
    if not wire or float(wire.group(1)) != case.wire:
        raise ScanError(f"{folder} was run at wire scale {wire.group(1) if wire else 'none'}, not {case.wire:g}")
    blocks = normalised_cells(netlist)
    if not blocks:
        raise ScanError(f"{folder / 'cells.spice'} holds no subcircuit")
    changed = sorted(name for name, body in blocks.items() if cells.get(name) != body)
    if changed:
        raise ScanError(f"{folder} was run on other versions of {', '.join(changed[:4])}")


def load_inputs(case, pattern, deskew_source):
    """Trained codes, model parameters and the deskew delays of one case; anything missing fails."""
    cells = current_cells(case)
    lane_folder = input_folder(pattern, case, "lane")
    check_run_folder(lane_folder, case, cells)
    try:
        record = json.loads((lane_folder / "training.json").read_text())
    except (OSError, ValueError) as error:
        raise ScanError(f"no training record in {lane_folder}: {error}") from None
    try:
        codes = lane_bench.trained_codes(record, 16)[0]
    except lane_bench.LaneError as error:
        raise ScanError(f"{lane_folder / 'training.json'}: {error}") from None
    try:
        params = model.load_params(lane_folder / "model_params.json")
    except model.ParamError as error:
        raise ScanError(str(error)) from None
    if params.corner != case.corner or params.wire_scale != case.wire:
        raise ScanError(f"{lane_folder / 'model_params.json'} is for {params.corner} at wire scale "
                        f"{params.wire_scale:g}, not {case.name}")

    if deskew_source == "params":
        delays = {"even": list(params.clock_even_ps), "odd": list(params.clock_odd_ps)}
        source = "the characterised clock_even_ps and clock_odd_ps tables"
    else:
        deskew_folder = input_folder(deskew_source, case, "deskew")
        check_run_folder(deskew_folder, case, cells)
        try:
            delays = read_deskew_delays((deskew_folder / "command.log").read_text())
        except OSError as error:
            raise ScanError(f"no deskew bench printout in {deskew_folder}: {error}") from None
        source = "the deskew bench's per-code delays"
    return {"codes": list(codes), "params": params, "delays": delays, "delay_source": source,
            "dac_mv": list(params.dac_mv), "lane_run": str(lane_folder)}


def prepare(case, config, jobs):
    """Runs the lane and deskew benches at the case into their own output folder."""
    out = WORK / "inputs" / case.name
    command = ["signoff", "sim", config, "lane", "deskew", "--corner", case.corner,
               "--at", f"wire_scale={case.wire:g}", "--out", str(out), "-j", str(jobs)]
    log = WORK / "inputs" / f"{case.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        # A failing row still leaves the training record and the delays, which load_inputs checks.
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)


# TRANSISTOR POINTS

def point_folder(work, case, codes, bits):
    os_code, dsk_code, dcc_code = codes
    return work / case.name / "points" / f"os{os_code}-dsk{dsk_code}-dcc{dcc_code}-b{bits}"


def parse_point(stdout, stderr, status, bits):
    """Errors and bits compared from the lane bench's printout; a run without them fails the scan.

    A run that finished ngspice but found no alignment of the received bytes
    with those sent is a failing point with no error count.
    """
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(errors|bits) = (\S+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise ScanError(f"the lane bench printed {match.group(1)} twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise ScanError(f"the lane bench printed {line.strip()!r}")
            figures[match.group(1)] = int(match.group(2))
    if not figures:
        message = stderr.strip().splitlines()[-1] if stderr.strip() else ""
        if status != 0 and "aligned = 0" in (line.strip() for line in stdout.splitlines()):
            return {"errors": None, "compared": None, "aligned": False, "note": message}
        raise ScanError(f"the lane bench printed no errors or bits (exit {status}): {message or 'no message'}")
    if set(figures) != {"errors", "bits"}:
        raise ScanError(f"the lane bench printed only {', '.join(figures)}")
    if figures["bits"] < MIN_COMPARED or figures["bits"] > bits:
        raise ScanError(f"the lane bench compared {figures['bits']} bits of the {bits} sent, "
                        f"not at least {MIN_COMPARED}")
    if figures["errors"] > figures["bits"]:
        raise ScanError(f"{figures['errors']} errors in {figures['bits']} bits")
    note = stderr.strip().splitlines()[-1] if status != 0 and stderr.strip() else ""
    return {"errors": figures["errors"], "compared": figures["bits"], "aligned": True, "note": note}


def passed(result):
    return result["aligned"] and result["errors"] == 0


def read_point(path, case, codes, bits):
    """A finished point's result, checked against what was asked."""
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ScanError(f"cannot read {path}: {error}") from None
    return check_point(result, case, codes, bits, path)


def check_point(result, case, codes, bits, where):
    if not isinstance(result, dict) or result.get("codes") != list(codes) or result.get("bits_sent") != bits \
            or result.get("corner") != case.corner or result.get("wire_scale") != case.wire:
        raise ScanError(f"{where} is not the result of {case.name} at codes {list(codes)} with {bits} bits")
    aligned = result.get("aligned")
    if aligned is True:
        for name in ("errors", "compared"):
            value = result.get(name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ScanError(f"{where}: {name} is {value!r}")
        if not MIN_COMPARED <= result["compared"] <= bits or result["errors"] > result["compared"]:
            raise ScanError(f"{where}: {result['errors']} errors in {result['compared']} bits")
    elif aligned is not False or result.get("errors") is not None:
        raise ScanError(f"{where} is garbled")
    cpu = result.get("cpu_s")
    if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or cpu < 0:
        raise ScanError(f"{where}: CPU time {cpu!r}")
    return result


def run_point(work, case, codes, bits):
    """One ngspice run of the lane at these codes in its own folder, or its earlier result."""
    folder = point_folder(work, case, codes, bits)
    kept = folder / "result.json"
    if kept.exists():
        return read_point(kept, case, codes, bits)
    if folder.exists():
        shutil.rmtree(folder)
    env = dict(os.environ)
    env.update(characterise.write_corner_files(case.corner, folder, case.wire))
    command = [sys.executable, str(ROOT / "benches" / "lane.py"), "--codes", ",".join(map(str, codes)),
               "--bits", str(bits)]
    began = time.time()
    with open(folder / "figures.log", "w") as stdout, open(folder / "stderr.log", "w") as stderr:
        child = subprocess.Popen(command, cwd=ROOT, env=env, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    result = parse_point((folder / "figures.log").read_text(), (folder / "stderr.log").read_text(),
                         child.returncode, bits)
    result.update({"corner": case.corner, "wire_scale": case.wire, "codes": list(codes), "bits_sent": bits,
                   "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.time() - began, 1)})
    written = folder / "result.json.part"
    written.write_text(json.dumps(result, indent=1) + "\n")
    written.replace(kept)
    return result


class Slots:
    """At most `jobs` ngspice runs at once; a bench run that keeps two going takes two."""

    def __init__(self, jobs):
        self.free = jobs
        self.jobs = jobs
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def take(self, count):
        count = min(count, self.jobs)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        try:
            yield
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


class Points:
    """Transistor points shared by every search of a case, each run once."""

    def __init__(self, work, bits, slots, stop, runner=None):
        self.work, self.bits, self.slots, self.stop = work, bits, slots, stop
        self.runner = runner or run_point
        self.lock = threading.Lock()
        self.futures = {}

    def get(self, case, codes):
        key = (case, tuple(codes))
        with self.lock:
            future = self.futures.get(key)
            owner = future is None
            if owner:
                future = self.futures[key] = concurrent.futures.Future()
        if owner:
            try:
                with self.slots.take(1):
                    if self.stop.is_set():
                        raise Stopped("stopped after another point failed")
                    future.set_result(self.runner(self.work, case, tuple(codes), self.bits))
            except BaseException as error:  # noqa: BLE001 - handed to every waiter
                future.set_exception(error)
        return future.result()

    def evaluate(self, case, scan, trained):
        """evaluate for find_edge: the scan's code at each of the given values, the other codes held."""
        def one(code):
            codes = list(trained)
            codes[CODE_INDEX[scan]] = code
            return passed(self.get(case, codes))

        def batch(codes):
            with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
                return dict(zip(codes, pool.map(one, codes)))
        return batch

    def done(self, case):
        with self.lock:
            return [future.result() for (point_case, _), future in self.futures.items()
                    if point_case == case and future.done() and not future.exception()]


# MODEL

def model_errors(params, codes, compared):
    """Errors of model lane 0 at these codes with `compared` bits compared.

    The model compares from its best whole-bit shift, which can move with the
    run's length where most bits are wrong. Each length that the shifts near
    its latency give is tried, and where none compares exactly `compared`
    bits the nearest run above is kept.
    """
    best = None
    for lead in range(MODEL_WARMUP, MODEL_WARMUP + 16):
        link = model.Link(params, seed=MODEL_SEED)
        lane = link.lanes[0]
        lane.set_codes(*codes, False)
        result = model.lane_errors(lane, compared + lead)
        found = {"errors": result["errors"], "compared": result["compared"], "sent": compared + lead}
        if result["compared"] == compared:
            return found
        if result["compared"] > compared and (best is None or result["compared"] < best["compared"]):
            best = found
    if best is None:
        raise ScanError(f"the model would not compare {compared} bits at codes {list(codes)}")
    return best


def model_scan(params, trained, scan, compared=None, sent=None):
    """Model lane 0's errors at every code of the scan, the other codes held."""
    table = {}
    for code in range(RANGES[scan] + 1):
        codes = list(trained)
        codes[CODE_INDEX[scan]] = code
        if compared is not None:
            table[code] = model_errors(params, codes, compared)
        else:
            link = model.Link(params, seed=MODEL_SEED)
            link.lanes[0].set_codes(*codes, False)
            result = model.lane_errors(link.lanes[0], sent)
            table[code] = {"errors": result["errors"], "compared": result["compared"], "sent": sent}
    return table


def table_edges(table, trained):
    """Both edges of a scan whose every code is known."""
    def evaluate(codes):
        return {code: table[code]["errors"] == 0 for code in codes}
    limit = max(table)
    return {side: find_edge(evaluate, trained, direction, 0 if direction < 0 else limit)
            for side, direction in (("low", -1), ("high", 1))}


# SCAN OF ONE CASE

def scan_case(case, args, points, slots):
    pattern = args.inputs
    if args.prepare:
        try:
            load_inputs(case, pattern, args.deskew)
        except ScanError:
            with slots.take(2):
                if points.stop.is_set():
                    raise Stopped("stopped after another case failed") from None
                prepare(case, CONFIG, 1)
    inputs = load_inputs(case, pattern, args.deskew)
    params, trained = inputs["params"], inputs["codes"]
    tables = {"delays": inputs["delays"], "dac_mv": inputs["dac_mv"]}

    summary = {"corner": case.corner, "wire_scale": case.wire, "trained": trained, "bits_sent": args.bits,
              "lane_run": inputs["lane_run"], "delay_source": inputs["delay_source"],
              "delays": inputs["delays"], "dac_mv": inputs["dac_mv"], "scans": {}}
    for scan in ("deskew", "offset"):
        centre = trained[CODE_INDEX[scan]]
        same = model_scan(params, trained, scan, compared=args.bits)
        reference = model_scan(params, trained, scan, sent=REFERENCE_BITS)
        entry = {"model": {}, "transistors": None}
        for name, table in (("same_bits", same), ("reference", reference)):
            edges = table_edges(table, centre)
            entry["model"][name] = {
                "errors": {str(code): value for code, value in table.items()},
                "edges": {side: edge_record(scan, tables, centre, edge) for side, edge in edges.items()},
            }
        summary["scans"][scan] = entry

    # A lane that fails at its trained codes has no margin to search
    trained_passes = args.points != "none" and passed(points.get(case, trained))
    if args.points == "all" and not trained_passes:
        for scan in ("deskew", "offset"):
            failed = edge_record(scan, tables, trained[CODE_INDEX[scan]], Edge(None, None))
            summary["scans"][scan]["transistors"] = {"low": failed, "high": failed}
    elif args.points == "all":
        searches = {}
        with concurrent.futures.ThreadPoolExecutor(4) as pool:
            for scan in ("deskew", "offset"):
                centre = trained[CODE_INDEX[scan]]
                guide = summary["scans"][scan]["model"]["same_bits"]["edges"]
                for side, direction in (("low", -1), ("high", 1)):
                    start = guide[side]["code"]
                    searches[scan, side] = pool.submit(
                        find_edge, points.evaluate(case, scan, trained), centre, direction,
                        0 if direction < 0 else RANGES[scan],
                        start=start if start is not None and start != centre else None, coarse=args.coarse)
            for (scan, side), future in searches.items():
                centre = trained[CODE_INDEX[scan]]
                entry = summary["scans"][scan]
                entry["transistors"] = entry["transistors"] or {}
                entry["transistors"][side] = edge_record(scan, tables, centre, future.result())

    summary["points"] = sorted(points.done(case), key=lambda point: point["codes"])
    folder = args.work / case.name
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / "scan.json.part"
    written.write_text(json.dumps(summary, indent=1) + "\n")
    written.replace(folder / "scan.json")
    return summary


def edge_record(scan, tables, trained, edge):
    return {"code": edge.code, "failing": edge.failing,
            "steps": None if edge.code is None else edge.code - trained,
            "shift": code_shift(scan, tables, trained, edge.code)}


def run_scans(args):
    cases = [parse_case(text) for text in args.cases]
    if args.prepare and args.inputs != INPUTS:
        raise ScanError("--prepare writes the default input folders, so it takes no --inputs")
    stop = threading.Event()
    slots = Slots(args.jobs)
    points = Points(args.work, args.bits, slots, stop)
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        futures = {pool.submit(scan_case, case, args, points, slots): case for case in cases}
        done, _ = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        if any(future.exception() for future in done):
            stop.set()
        failures = []
        for future, case in futures.items():
            error = future.exception()
            if error is not None and not isinstance(error, Stopped):
                failures.append(f"{case.name}: {error}")
    if failures:
        raise ScanError("; ".join(failures))
    for case in cases:
        summary = json.loads((args.work / case.name / "scan.json").read_text())
        for point in summary["points"]:
            print(f"{case.name} codes {point['codes']}: {describe_point(point)}")
        for scan_name, entry in summary["scans"].items():
            edges = entry["transistors"] or entry["model"]["same_bits"]["edges"]
            source = "transistors" if entry["transistors"] else "model"
            print(f"{case.name} {scan_name} ({source}): codes {edges['low']['code']} to {edges['high']['code']}")
    return 0


def describe_point(point):
    if not point["aligned"]:
        return f"no alignment, {point['bits_sent']} bits sent, {point['cpu_s'] / 60:.1f} CPU minutes"
    return (f"{point['errors']} errors in {point['compared']} bits ({point['bits_sent']} sent), "
            f"{point['cpu_s'] / 60:.1f} CPU minutes")


# REPORT

def read_scan(path):
    try:
        summary = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ScanError(f"cannot read {path}: {error}") from None
    try:
        trained = summary["trained"]
        for scan_name in ("deskew", "offset"):
            entry = summary["scans"][scan_name]
            for name in ("same_bits", "reference"):
                for side in ("low", "high"):
                    entry["model"][name]["edges"][side]["code"]
            if entry["transistors"] is not None:
                for side in ("low", "high"):
                    entry["transistors"][side]["code"]
        points = summary["points"]
        case = Case(summary["corner"], summary["wire_scale"])
        for point in points:
            check_point(point, case, point.get("codes"), summary["bits_sent"], path)
        if not isinstance(trained, list) or len(trained) != 3:
            raise TypeError
    except (KeyError, TypeError, ScanError) as error:
        raise ScanError(f"{path} is garbled ({error})") from None
    return summary


def span_text(edges, unit, digits):
    low, high = edges["low"], edges["high"]
    if low["code"] is None or high["code"] is None:
        return "fails at the trained code", ""
    marks = [" (range end)" if edge["failing"] is None else "" for edge in (low, high)]
    codes = f"{low['code']}{marks[0]} to {high['code']}{marks[1]}"
    shifts = (f"{low['shift']:+.{digits}f} to {high['shift']:+.{digits}f} {unit} "
              f"({high['shift'] - low['shift']:.{digits}f} {unit})")
    return codes, shifts


def report(args):
    paths = sorted(pathlib.Path(args.work).glob("*/scan.json"))
    if not paths:
        raise ScanError(f"no scan results under {args.work}")
    summaries = [read_scan(path) for path in paths]
    order = {name: index for index, name in enumerate(characterise.corners())}
    summaries.sort(key=lambda item: (item["wire_scale"], order.get(item["corner"], 99)))
    work = pathlib.Path(args.work).resolve()
    write_table(summaries, pathlib.Path(args.table), work.relative_to(ROOT) if work.is_relative_to(ROOT) else work)
    write_plot(summaries, pathlib.Path(args.plot))
    print(f"wrote {args.table} and {args.plot}")
    return 0


def write_table(summaries, path, work=WORK.relative_to(ROOT)):
    lines = [
        f".. Generated by tools/margin_scan.py report from the scan results under {work}; edit the tool,",
        "   not this file.",
        "",
        ".. list-table:: Passing codes of lane 0 around the trained codes, transistors (schematic) and model",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Wire scale",
        "     - Scan",
        "     - Trained code",
        "     - Transistors, passing codes",
        "     - Transistors, move from the trained code",
        "     - Model at the same bits",
        "     - Model at 20,000 bits",
    ]
    sources = set()
    for summary in summaries:
        trained = summary["trained"]
        sources.add(summary["delay_source"])
        for scan_name, unit, digits in (("deskew", "ps", 1), ("offset", "mV", 1)):
            entry = summary["scans"][scan_name]
            if entry["transistors"] is None:
                codes, shifts = ("trained codes only" if summary["points"] else "not run"), ""
            else:
                codes, shifts = span_text(entry["transistors"], unit, digits)
            model_cells = []
            for name in ("same_bits", "reference"):
                model_codes, model_shifts = span_text(entry["model"][name]["edges"], unit, digits)
                model_cells.append(f"{model_codes}, {model_shifts}" if model_shifts else model_codes)
            lines += [
                f"   * - {summary['corner']}",
                f"     - {summary['wire_scale']:g}",
                f"     - {scan_name}",
                f"     - {trained[CODE_INDEX[scan_name]]}",
                f"     - {codes}",
                f"     - {shifts or '-'}",
                f"     - {model_cells[0]}",
                f"     - {model_cells[1]}",
            ]
    lines += [
        "",
        ".. list-table:: Transistor points, PRBS7 with the aggressor running",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Wire scale",
        "     - os, dsk, dcc",
        "     - Errors",
        "     - Bits compared",
        "     - Bits sent",
        "     - CPU minutes",
    ]
    for summary in summaries:
        for point in summary["points"]:
            errors = point["errors"] if point["aligned"] else "no alignment"
            compared = point["compared"] if point["aligned"] else "-"
            lines += [
                f"   * - {summary['corner']}",
                f"     - {summary['wire_scale']:g}",
                f"     - {', '.join(map(str, point['codes']))}",
                f"     - {errors}",
                f"     - {compared}",
                f"     - {point['bits_sent']}",
                f"     - {point['cpu_s'] / 60:.1f}",
            ]
    if not any(summary["points"] for summary in summaries):
        lines += ["   * - none", "     -", "     -", "     -", "     -", "     -", "     -"]
    sent = sorted({summary["bits_sent"] for summary in summaries})
    lines += [
        "",
        f"Every transistor point is one ngspice run of the whole lane on the schematic, with "
        f"{' or '.join(map(str, sent))} PRBS7 bits sent and the aggressor running. A code passes with no error, "
        "and an edge is the last passing code next to a failing one, or the end of the code range. Deskew moves "
        f"are the mean move of the even and odd sampling clocks, from {' and '.join(sorted(sources))}. Offset "
        "moves come from the characterised offset DAC table (dac_mv). The model columns give lane 0 of the link "
        "model at the same codes, once with as many bits compared as a transistor point and once with "
        f"{REFERENCE_BITS:,} PRBS7 bits sent, with {RJ_PS:g} ps rms random and {2 * CDJ_PS:g} ps peak-to-peak "
        "clock-to-data jitter and the characterised noise.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def write_plot(summaries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(len(summaries), 2, figsize=(7.5, 2.2 * len(summaries) + 0.4), squeeze=False,
                                dpi=80)
    for row, summary in zip(axes, summaries):
        trained = summary["trained"]
        for axis, scan_name in zip(row, ("deskew", "offset")):
            centre = trained[CODE_INDEX[scan_name]]
            entry = summary["scans"][scan_name]
            for name, style, label in (("reference", "--", f"model, {REFERENCE_BITS:,} bits"),
                                       ("same_bits", "-", f"model, {summary['bits_sent']} bits")):
                errors = entry["model"][name]["errors"]
                codes = sorted(int(code) for code in errors)
                ratio = [errors[str(code)]["errors"] / errors[str(code)]["compared"] for code in codes]
                axis.plot([code - centre for code in codes], ratio, style, linewidth=1, label=label)
            measured = [point for point in summary["points"]
                        if all(point["codes"][index] == trained[index] for index in range(3)
                               if index != CODE_INDEX[scan_name])]
            xs = [point["codes"][CODE_INDEX[scan_name]] - centre for point in measured]
            ys = [point["errors"] / point["compared"] if point["aligned"] else 0.5 for point in measured]
            axis.plot(xs, ys, "o", markersize=4, color="black", label="transistors")
            reach = [abs(edge["steps"]) for group in [entry["model"]["reference"], entry["model"]["same_bits"]]
                     for edge in group["edges"].values() if edge["steps"] is not None]
            if entry["transistors"]:
                reach += [abs(edge["steps"]) for edge in entry["transistors"].values() if edge["steps"] is not None]
            reach = max(reach + [abs(x) for x in xs] + [6]) + 4
            axis.set_yscale("symlog", linthresh=1e-3)
            axis.set_ylim(-1e-4, 1)
            axis.set_xlim(-reach, reach)
            axis.xaxis.set_major_locator(MaxNLocator(integer=True))
            axis.grid(True, linewidth=0.3)
            axis.set_title(f"{summary['corner']}, wire scale {summary['wire_scale']:g}, {scan_name} "
                           f"(trained {centre})", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.set_ylabel("error ratio", fontsize=7)
        row[0].set_xlabel("deskew code from trained", fontsize=7)
        row[1].set_xlabel("offset code from trained", fontsize=7)
    axes[0][0].legend(fontsize=6, loc="upper center")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("scan", help="run the scans and the model at each case")
    run.add_argument("--cases", nargs="+", default=list(CASES), help="CORNER:WIRE_SCALE (default %(default)s)")
    run.add_argument("--inputs", default=INPUTS,
                     help="run folders of the lane and deskew benches, with {bench}, {corner}, {wire} and {point}")
    run.add_argument("--deskew", help="deskew bench run folders (default: as --inputs), or 'params' for the "
                                      "characterised clock tables")
    run.add_argument("--prepare", action="store_true", help="run the lane and deskew benches where inputs are missing")
    run.add_argument("--points", choices=("all", "trained", "none"), default="all",
                     help="transistor points: the whole search, the trained codes alone, or none (model only)")
    run.add_argument("--bits", type=int, default=BITS)
    run.add_argument("--coarse", type=int, default=COARSE)
    run.add_argument("--jobs", type=int, default=1)
    run.add_argument("--work", type=pathlib.Path, default=WORK)
    table = commands.add_parser("report", help="write the table and the plot from the scan results")
    table.add_argument("--work", type=pathlib.Path, default=WORK)
    table.add_argument("--table", default=str(TABLE))
    table.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    if args.command == "scan":
        if args.bits < MIN_COMPARED or args.jobs < 1 or args.coarse < 1:
            parser.error(f"--bits must be at least {MIN_COMPARED}, --jobs and --coarse at least 1")
        args.deskew = args.deskew or args.inputs
        args.work = args.work.resolve()
        return run_scans(args)
    return report(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ScanError, model.ParamError, model.EyeError, characterise.CharacteriseError, OSError) as error:
        print(f"margin scan failed: {error}", file=sys.stderr)
        sys.exit(1)
