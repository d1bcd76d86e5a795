import argparse
import json
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["coupler_pkg.sv", "bit_sync.sv", "reset_sync.sv", "lane_fifo.sv", "word_fifo.sv", "window_tracker.sv",
       "lane_train.sv", "lane_receive.sv", "tx_control.sv", "link_sequencer.sv", "link_regs.sv",
       "coupler_link.sv"]
BENCH_TOP = "tb_link"
CASES = "cases_link"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


class BenchError(Exception):
    pass


def read_results(xml_path):
    """Cases that ran and cases that failed, from cocotb's JUnit file."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {xml_path}: {error}") from error
    ran = failed = 0
    for case in tree.getroot().iter("testcase"):
        if case.find("skipped") is not None:
            continue
        ran += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed += 1
    if ran == 0:
        raise BenchError(f"{xml_path} holds no test case that ran")
    return ran, failed


def read_figures(jsonl_path):
    """Figures that the cases recorded, one JSON object a line."""
    try:
        lines = pathlib.Path(jsonl_path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {jsonl_path}: {error}") from error
    records = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except ValueError as error:
            raise BenchError(f"{jsonl_path} line {number} is not JSON: {error}") from error
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str):
            raise BenchError(f"{jsonl_path} line {number} names no case")
        records.append(entry)
    return records


def reset_unknown_bits(records):
    values = [entry.get("reset_unknown_bits") for entry in records if entry["case"] == "reset_unknown"]
    if len(values) != 1:
        raise BenchError(f"{len(values)} reset results, expected one")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"reset result {value!r} is not a count")
    return value


def wakeup_times(records):
    """Wake-up time of each corner's case; None where the link never came up."""
    times = {}
    for entry in records:
        corner = entry.get("corner")
        if entry["case"].startswith("wakeup_") and corner in CORNERS:
            value = entry.get("wakeup_ns")
            if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise BenchError(f"wake-up time {value!r} at {corner} is not a number")
            times[corner] = value
    return times


def parse_spread(text):
    """Corner and seed pairs from 'tt:21,ss_hot:22'."""
    runs = []
    for item in text.split(","):
        corner, _, seed = item.strip().partition(":")
        if corner not in CORNERS or not seed.isdigit():
            raise BenchError(f"{item!r} is not CORNER:SEED with a corner of {', '.join(CORNERS)}")
        runs.append((corner, int(seed)))
    return runs


def spread_figures(records, runs):
    """Worst eye-centre and duty error over the lanes of each spread run, in ps.

    Every run asked for must have brought the link up and left a centre
    error and a duty error for each of the sixteen lanes.
    """
    figures = {}
    for corner, seed in runs:
        found = [entry for entry in records
                 if entry["case"] == "training_spread" and entry.get("corner") == corner and entry.get("seed") == seed]
        if len(found) != 1:
            raise BenchError(f"{len(found)} spread records for {corner} seed {seed}, expected one")
        entry = found[0]
        if entry.get("state") != "ACTIVE":
            raise BenchError(f"{corner} seed {seed} ended in {entry.get('state')!r}")
        worst = {}
        for name in ("centre_error_ps", "duty_ps"):
            values = entry.get(name)
            if not isinstance(values, list) or len(values) != 16:
                raise BenchError(f"{corner} seed {seed}: {name} is not sixteen lanes")
            for lane, value in enumerate(values):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BenchError(f"{corner} seed {seed}: {name} of lane {lane} is {value!r}")
            worst[name] = max(abs(value) for value in values)
        figures[(corner, seed)] = (worst["centre_error_ps"], worst["duty_ps"], entry.get("wakeup_ns"))
    return figures


def run_cases(folder, testcase=None, environment=None):
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results_xml = folder / "results.xml"
    figures = folder / "figures.jsonl"
    for stale in (results_xml, figures):
        if stale.exists():
            stale.unlink()
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL] + [ROOT / "tests" / "logic" / "tb_link.sv"]
    runner.build(sources=sources, hdl_toplevel=BENCH_TOP, build_args=["-g2012"], build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # The runner hands its own sys.path to the simulator's Python.
    for entry in (str(ROOT), str(ROOT / "tests" / "logic")):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner.test(test_module=CASES, hdl_toplevel=BENCH_TOP, build_dir=build, test_dir=folder,
                results_xml=str(results_xml), testcase=testcase, seed=1, log_file=folder / "cases.log",
                extra_env={"LOGIC_RESULTS": str(figures), "LOGIC_TRACE": str(folder / "training_trace.csv"),
                           "LOGIC_ROOT": str(ROOT), **(environment or {})})
    return results_xml, figures


def train(params_path, folder, seed=1):
    """Runs the logic on one parameter file and returns its wake-up record.

    The record holds the state reached, wake-up_ns, lane_ok and each lane's
    [os_code, dsk_code, dcc_code, cal_en]. A run that does not reach ACTIVE
    is returned as it is, and a run that leaves no record raises.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _, figures = run_cases(folder, "wakeup_given",
                           {"LOGIC_PARAMS": str(pathlib.Path(params_path).resolve()), "LOGIC_SEED": str(seed)})
    records = [entry for entry in read_figures(figures) if entry["case"] == "wakeup_given" and "lane_ok" in entry]
    if len(records) != 1:
        raise BenchError(f"{figures} holds {len(records)} training records")
    return records[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupler_link cases in Icarus on the link model")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--spread", metavar="CORNER:SEED,...",
                        help="run only the training spread over these corners and seeds")
    options = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if options.spread:
            return spread_main(folder, parse_spread(options.spread))
        results_xml, figures = run_cases(folder, options.case)
        ran, failed = read_results(results_xml)
        records = read_figures(figures)
        unknown = reset_unknown_bits(records) if not options.case or "reset_unknown" in options.case else None
        times = wakeup_times(records)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a crash of the simulator or of cocotb is a failed check
        print(f"logic bench: cases did not run: {error!r}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"tests = {ran}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    for corner in CORNERS:
        if times.get(corner) is not None:
            print(f"wakeup_ns_{corner} = {times[corner]:.1f}")
    return 0


def spread_main(folder, runs):
    results_xml, figures = run_cases(folder, "training_spread", {"LOGIC_SPREAD": json.dumps(runs)})
    ran, failed = read_results(results_xml)
    spread = spread_figures(read_figures(figures), runs)
    print(f"failures = {failed}")
    for (corner, seed), (centre, duty, wakeup) in spread.items():
        print(f"spread {corner} seed {seed}: centre_worst_ps = {centre:.2f}, duty_worst_ps = {duty:.2f}, "
              f"wakeup_ns = {wakeup}")
    print(f"centre_worst_ps = {max(value[0] for value in spread.values()):.2f}")
    print(f"duty_worst_ps = {max(value[1] for value in spread.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
