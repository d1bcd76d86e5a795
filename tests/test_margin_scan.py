import json
import shutil
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import margin_scan as scan  # noqa: E402

CASES = ROOT / "tests" / "cases"


# FAKE LANE

class FakeLane:
    """Passes inside [low, high]; counts every code it is asked for."""

    def __init__(self, low, high, holes=()):
        self.low, self.high, self.holes = low, high, set(holes)
        self.asked = []

    def passes(self, code):
        return self.low <= code <= self.high and code not in self.holes

    def __call__(self, codes):
        self.asked += codes
        return {code: self.passes(code) for code in codes}


def check_edge(lane, edge, direction, limit):
    assert edge.code is not None
    assert edge.code in lane.asked and lane.passes(edge.code)
    if edge.failing is None:
        assert edge.code == limit
    else:
        assert edge.failing == edge.code + direction
        assert edge.failing in lane.asked and not lane.passes(edge.failing)


# SEARCH

@pytest.mark.parametrize("low, high", [(24, 41), (19, 33)])
@pytest.mark.parametrize("coarse", [1, 2, 3, 5])
def test_search_finds_unequal_edges_both_ways(low, high, coarse):
    lane = FakeLane(low, high)
    below = scan.find_edge(lane, 30, -1, 0, coarse=coarse)
    above = scan.find_edge(lane, 30, 1, 63, coarse=coarse)
    assert below == scan.Edge(low, low - 1)
    assert above == scan.Edge(high, high + 1)


@pytest.mark.parametrize("start", [None, 10, 20, 24, 25, 26, 29, 0])
def test_search_from_a_guess_on_either_side_of_the_edge(start):
    lane = FakeLane(25, 40)
    assert scan.find_edge(lane, 30, -1, 0, start=start, coarse=3) == scan.Edge(25, 24)


@pytest.mark.parametrize("start", [None, 31, 36, 37, 38, 50, 63])
def test_search_upward_from_a_guess(start):
    lane = FakeLane(25, 37)
    assert scan.find_edge(lane, 30, 1, 63, start=start, coarse=2) == scan.Edge(37, 38)


def test_search_stops_at_the_end_of_the_range():
    lane = FakeLane(0, 60)
    assert scan.find_edge(lane, 22, -1, 0, coarse=4) == scan.Edge(0, None)
    assert scan.find_edge(lane, 22, 1, 60, coarse=4) == scan.Edge(60, None)
    assert scan.find_edge(FakeLane(0, 60), 60, 1, 60) == scan.Edge(60, None)


def test_search_reports_a_failing_trained_code():
    lane = FakeLane(40, 50)
    assert scan.find_edge(lane, 30, 1, 63, coarse=3) == scan.Edge(None, None)
    assert scan.find_edge(lane, 30, -1, 0, start=25) == scan.Edge(None, None)


@pytest.mark.parametrize("coarse", [1, 2, 4, 6])
@pytest.mark.parametrize("direction, limit", [(1, 63), (-1, 0)])
def test_search_edge_is_a_pass_next_to_a_fail_with_holes(coarse, direction, limit):
    lane = FakeLane(10, 50, holes=(26, 35, 37))
    edge = scan.find_edge(lane, 31, direction, limit, coarse=coarse)
    check_edge(lane, edge, direction, limit)


def test_coarse_steps_save_points():
    fine, coarse = FakeLane(10, 50), FakeLane(10, 50)
    scan.find_edge(fine, 30, 1, 63, coarse=1)
    scan.find_edge(coarse, 30, 1, 63, coarse=4)
    assert len(set(coarse.asked)) < len(set(fine.asked))


@pytest.mark.parametrize("answer", [{}, {30: True}, {30: 0, 31: 1}, None])
def test_search_refuses_a_missing_or_garbled_answer(answer):
    def evaluate(codes):
        return answer
    with pytest.raises(scan.ScanError):
        scan.find_edge(evaluate, 30, 1, 63)


def test_search_refuses_a_range_on_the_wrong_side():
    with pytest.raises(scan.ScanError):
        scan.find_edge(FakeLane(0, 63), 30, 1, 20)
    with pytest.raises(scan.ScanError):
        scan.find_edge(FakeLane(0, 63), 30, 0, 63)


def test_a_crashed_point_stops_the_search():
    def evaluate(codes):
        raise scan.ScanError("ngspice did not finish")
    with pytest.raises(scan.ScanError):
        scan.find_edge(evaluate, 30, 1, 63)


# SHARED POINTS

def test_points_run_each_code_once_within_the_jobs_limit():
    running, most, ran = [0], [0], []
    lock = threading.Lock()

    def runner(work, case, codes, bits):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            ran.append(codes)
        threading.Event().wait(0.01)
        with lock:
            running[0] -= 1
        errors = 0 if 27 <= codes[0] <= 36 and 15 <= codes[1] <= 30 else 3
        return {"errors": errors, "compared": 136, "aligned": True, "codes": list(codes), "bits_sent": bits}

    points = scan.Points(Path("unused"), 136, scan.Slots(2), threading.Event(), runner)
    case = scan.Case("tt", 1.0)
    trained = (31, 22, 8)
    edges = {}
    threads = []
    for name, direction, limit in (("offset", -1, 0), ("offset", 1, 63), ("deskew", -1, 0), ("deskew", 1, 60)):
        def search(name=name, direction=direction, limit=limit):
            centre = trained[scan.CODE_INDEX[name]]
            edges[name, direction] = scan.find_edge(points.evaluate(case, name, trained), centre, direction, limit,
                                                    coarse=3)
        threads.append(threading.Thread(target=search))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert edges == {("offset", -1): scan.Edge(27, 26), ("offset", 1): scan.Edge(36, 37),
                     ("deskew", -1): scan.Edge(15, 14), ("deskew", 1): scan.Edge(30, 31)}
    assert len(ran) == len(set(ran))
    assert ran.count(trained) == 1
    assert most[0] <= 2


def test_points_hand_a_crash_to_every_search():
    def runner(work, case, codes, bits):
        raise scan.ScanError("crashed")
    points = scan.Points(Path("unused"), 136, scan.Slots(1), threading.Event(), runner)
    evaluate = points.evaluate(scan.Case("tt", 1.0), "offset", (31, 22, 8))
    with pytest.raises(scan.ScanError):
        scan.find_edge(evaluate, 31, 1, 63)


def test_alignment_failure_counts_as_a_fail():
    assert not scan.passed({"aligned": False, "errors": None})
    assert not scan.passed({"aligned": True, "errors": 1})
    assert scan.passed({"aligned": True, "errors": 0})


# CONVERSION TO PS AND MV

def dac_table():
    return [2.5 * (code - 32) if code <= 32 else 4.0 * (code - 32) for code in range(64)]


def test_offset_moves_from_the_dac_table():
    dac = dac_table()
    assert scan.dac_shift_mv(dac, 31, 27) == pytest.approx(-10.0)
    assert scan.dac_shift_mv(dac, 31, 35) == pytest.approx(14.5)
    assert scan.dac_shift_mv(dac, 31, 31) == 0.0


def test_deskew_moves_are_the_mean_of_both_halves():
    delays = {"even": [100 + 2.0 * code for code in range(61)], "odd": [160 + 3.0 * code for code in range(61)]}
    assert scan.deskew_shift_ps(delays, 20, 25) == pytest.approx(12.5)
    assert scan.deskew_shift_ps(delays, 20, 14) == pytest.approx(-15.0)


@pytest.mark.parametrize("delays", [{"even": [1.0] * 61}, {"even": [1.0] * 60, "odd": [1.0] * 60}, None])
def test_deskew_move_needs_both_whole_tables(delays):
    with pytest.raises(scan.ScanError):
        scan.deskew_shift_ps(delays, 20, 25)


def test_offset_move_needs_the_whole_dac_table():
    with pytest.raises(scan.ScanError):
        scan.dac_shift_mv(dac_table()[:63], 31, 27)


def test_span_text_gives_codes_moves_and_span():
    edges = {"low": {"code": 27, "failing": 26, "shift": -10.0}, "high": {"code": 35, "failing": None, "shift": 14.5}}
    codes, moves = scan.span_text(edges, "mV", 1)
    assert codes == "27 to 35 (range end)"
    assert moves == "-10.0 to +14.5 mV (24.5 mV)"


# DESKEW BENCH PRINTOUT

def deskew_printout(skip=None, garble=None, twice=None):
    lines = ["deskew bench"]
    for code in range(61):
        if code == skip:
            continue
        even = "x.xx" if code == garble else f"{92.64 + 2.3 * code:.2f}"
        line = f"code {code:2d}  duty error  -0.80 ps  even {even:>8} ps  odd {91.83 + 2.31 * code:8.2f} ps"
        lines += [line] * (2 if code == twice else 1)
    lines += ["span_ps = 140.353", "max_step_ps = 2.641"]
    return "\n".join(lines) + "\n"


def test_deskew_delays_read_from_the_printout():
    delays = scan.read_deskew_delays(deskew_printout())
    assert delays["even"][0] == pytest.approx(92.64)
    assert delays["odd"][60] == pytest.approx(91.83 + 2.31 * 60, abs=0.01)
    assert scan.deskew_shift_ps(delays, 22, 24) == pytest.approx((4.6 + 4.62) / 2, abs=0.01)


@pytest.mark.parametrize("text", [deskew_printout(skip=17), deskew_printout(garble=5), deskew_printout(twice=3), ""])
def test_deskew_delays_refuse_a_missing_or_garbled_printout(text):
    with pytest.raises(scan.ScanError):
        scan.read_deskew_delays(text)


# LANE BENCH PRINTOUT

GOOD = "transmit clock timing\nerrors = 3\nbits = 136\neye_height_mv = 96.63\n"


def test_point_figures_from_the_lane_bench():
    assert scan.parse_point(GOOD, "", 0, 136) == {"errors": 3, "compared": 136, "aligned": True, "note": ""}


def test_no_alignment_is_a_failing_point():
    message = "lane bench failed: no run of 48 received bits matches the sent stream"
    result = scan.parse_point("transmit clock timing\naligned = 0\n", message, 1, 136)
    assert result["aligned"] is False and result["errors"] is None
    assert not scan.passed(result)


@pytest.mark.parametrize("stdout, stderr, status", [
    ("transmit clock timing\n", "lane bench failed: ngspice did not finish lane.sp", 1),
    ("", "", 0),
    ("", "lane bench failed: no run of 48 received bits matches the sent stream", 0),
    ("transmit clock timing\n", "lane bench failed: no run of 48 received bits matches the sent stream", 1),
    ("aligned = 0\n", "lane bench failed: no run of 48 received bits matches the sent stream", 0),
    ("errors = 0\n", "", 0),
    ("bits = 136\n", "", 0),
    ("errors = none\nbits = 136\n", "", 0),
    ("errors = 0\nbits = 13.6\n", "", 0),
    ("errors = 0\nbits = 120\n", "", 0),
    ("errors = 0\nbits = 256\n", "", 0),
    ("errors = 140\nbits = 136\n", "", 0),
    ("errors = 0\nerrors = 1\nbits = 136\n", "", 0),
])
def test_missing_or_garbled_point_fails(stdout, stderr, status):
    with pytest.raises(scan.ScanError):
        scan.parse_point(stdout, stderr, status, 136)


# FINISHED POINTS

def kept_point(tmp_path, **changes):
    result = {"errors": 0, "compared": 136, "aligned": True, "note": "", "corner": "tt", "wire_scale": 1.0,
              "codes": [31, 22, 8], "bits_sent": 136, "cpu_s": 900.0, "wall_s": 950.0}
    result.update(changes)
    folder = scan.point_folder(tmp_path, scan.Case("tt", 1.0), (31, 22, 8), 136)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result))
    return folder


def test_finished_point_is_not_run_again(tmp_path, monkeypatch):
    kept_point(tmp_path, errors=2)

    def refuse(*args, **kwargs):
        raise AssertionError("a finished point ran again")
    monkeypatch.setattr(scan.subprocess, "Popen", refuse)
    result = scan.run_point(tmp_path, scan.Case("tt", 1.0), (31, 22, 8), 136)
    assert result["errors"] == 2


@pytest.mark.parametrize("changes", [{"codes": [31, 23, 8]}, {"bits_sent": 128}, {"wire_scale": 2.0},
                                     {"errors": "0"}, {"compared": 100}, {"aligned": None},
                                     {"aligned": False, "errors": 0}, {"errors": 200}, {"cpu_s": None}])
def test_garbled_point_result_fails(tmp_path, changes):
    kept_point(tmp_path, **changes)
    with pytest.raises(scan.ScanError):
        scan.run_point(tmp_path, scan.Case("tt", 1.0), (31, 22, 8), 136)


def test_unreadable_point_result_fails(tmp_path):
    folder = kept_point(tmp_path)
    (folder / "result.json").write_text("{errors")
    with pytest.raises(scan.ScanError):
        scan.run_point(tmp_path, scan.Case("tt", 1.0), (31, 22, 8), 136)


# INPUTS

TRAINING = {"state": "ACTIVE", "lane_ok": 0xFFFF, "wakeup_ns": 1715.5,
            "codes": [[31, 22, 8, False]] + [[30, 30, 8, False]] * 15}


@pytest.fixture
def runs(tmp_path):
    """A lane and a deskew run folder at tt, wire scale 1, on today's leaf blocks."""
    for bench in ("lane", "deskew"):
        folder = tmp_path / bench / "tt"
        scan.characterise.write_corner_files("tt", folder, 1.0)
    (tmp_path / "lane" / "tt" / "training.json").write_text(json.dumps(TRAINING))
    shutil.copy(CASES / "model_params_tt.json", tmp_path / "lane" / "tt" / "model_params.json")
    (tmp_path / "deskew" / "tt" / "command.log").write_text(deskew_printout())
    return tmp_path


def pattern(root):
    return str(root / "{bench}" / "{corner}")


def test_inputs_from_lane_and_deskew_runs(runs):
    got = scan.load_inputs(scan.Case("tt", 1.0), pattern(runs), pattern(runs))
    assert got["codes"] == [31, 22, 8]
    assert got["delay_source"] == "the deskew bench's per-code delays"
    assert got["delays"]["even"][0] == pytest.approx(92.64)
    assert len(got["dac_mv"]) == 64


def test_inputs_with_the_characterised_clock_tables(runs):
    got = scan.load_inputs(scan.Case("tt", 1.0), pattern(runs), "params")
    assert got["delay_source"] == "the characterised clock_even_ps and clock_odd_ps tables"
    assert got["delays"]["even"] == list(got["params"].clock_even_ps)


@pytest.mark.parametrize("damage", ["no_training", "no_params", "garbled_training", "garbled_params",
                                    "training_failed", "no_deskew", "no_header", "other_netlist", "other_wire"])
def test_missing_or_garbled_inputs_fail(runs, damage):
    lane = runs / "lane" / "tt"
    if damage == "no_training":
        (lane / "training.json").unlink()
    elif damage == "no_params":
        (lane / "model_params.json").unlink()
    elif damage == "garbled_training":
        (lane / "training.json").write_text('{"state": "ACTIVE", "codes": [')
    elif damage == "garbled_params":
        values = json.loads((lane / "model_params.json").read_text())
        del values["dac_mv"]
        (lane / "model_params.json").write_text(json.dumps(values))
    elif damage == "training_failed":
        (lane / "training.json").write_text(json.dumps(dict(TRAINING, state="DESKEW")))
    elif damage == "no_deskew":
        (runs / "deskew" / "tt" / "command.log").unlink()
    elif damage == "no_header":
        (lane / "header.spice").unlink()
    elif damage == "other_netlist":
        text = (lane / "cells.spice").read_text()
        (lane / "cells.spice").write_text(text.replace("nfin=5 ", "nfin=6 ", 1))
    elif damage == "other_wire":
        text = (lane / "header.spice").read_text()
        (lane / "header.spice").write_text(text.replace("wire_scale=1.0", "wire_scale=2.0"))
    with pytest.raises(scan.ScanError):
        scan.load_inputs(scan.Case("tt", 1.0), pattern(runs), pattern(runs))


def test_inputs_for_another_wire_scale_fail(runs):
    with pytest.raises(scan.ScanError):
        scan.load_inputs(scan.Case("tt", 2.0), pattern(runs), pattern(runs))


@pytest.mark.parametrize("text", ["nokit:1", "tt:x", "tt:9"])
def test_unknown_case_fails(text):
    with pytest.raises(scan.ScanError):
        scan.parse_case(text)


def test_case_names_the_signoff_run_folder():
    assert scan.parse_case("ss_hot:2").point == "ss_hot_wire_scale_2.0"
    assert scan.parse_case("tt").wire == 1.0


# MODEL

def test_model_compares_the_asked_bits():
    params = scan.model.load_params(CASES / "model_params_tt.json")
    result = scan.model_errors(params, (31, 30, 8), 136)
    assert result["compared"] == 136
    assert result["sent"] > 136


# REPORT

def test_missing_or_garbled_scan_result_fails(tmp_path):
    with pytest.raises(scan.ScanError):
        scan.report(SimpleNamespace(work=tmp_path, table=tmp_path / "t.rst", plot=tmp_path / "p.png"))
    (tmp_path / "tt-w1").mkdir()
    (tmp_path / "tt-w1" / "scan.json").write_text(json.dumps({"corner": "tt", "trained": [31, 22, 8]}))
    with pytest.raises(scan.ScanError):
        scan.read_scan(tmp_path / "tt-w1" / "scan.json")


def summary():
    def edges(low, high, low_shift, high_shift):
        return {"low": {"code": low, "failing": low - 1, "steps": low - 31, "shift": low_shift},
                "high": {"code": high, "failing": high + 1, "steps": high - 31, "shift": high_shift}}

    def errors(low, high, count):
        return {str(code): {"errors": 0 if low <= code <= high else 9, "compared": count, "sent": count + 46}
                for code in range(low - 3, high + 4)}

    point = {"errors": 0, "compared": 136, "aligned": True, "note": "", "corner": "tt", "wire_scale": 1.0,
             "codes": [31, 22, 8], "bits_sent": 136, "cpu_s": 912.0, "wall_s": 950.0}
    scans = {}
    for name, low, high, shifts in (("deskew", 14, 30, (-18.4, 19.1)), ("offset", 27, 35, (-10.0, 14.5))):
        scans[name] = {"transistors": edges(low, high, *shifts),
                       "model": {"same_bits": {"errors": errors(low - 1, high + 1, 136),
                                               "edges": edges(low - 1, high + 1, *shifts)},
                                 "reference": {"errors": errors(low, high, 19954), "edges": edges(low, high, *shifts)}}}
    return {"corner": "tt", "wire_scale": 1.0, "trained": [31, 22, 8], "bits_sent": 136, "lane_run": "run",
            "delay_source": "the deskew bench's per-code delays", "scans": scans, "points": [point]}


def test_report_writes_the_table_and_plot(tmp_path):
    (tmp_path / "tt-w1").mkdir()
    (tmp_path / "tt-w1" / "scan.json").write_text(json.dumps(summary()))
    scan.report(SimpleNamespace(work=tmp_path, table=tmp_path / "table.rst", plot=tmp_path / "plot.png"))
    table = (tmp_path / "table.rst").read_text()
    assert table.startswith(".. Generated by tools/margin_scan.py")
    assert "-10.0 to +14.5 mV (24.5 mV)" in table
    assert "-18.4 to +19.1 ps (37.5 ps)" in table
    assert "31, 22, 8" in table and "15.2" in table
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_report_refuses_a_garbled_point(tmp_path):
    broken = summary()
    broken["points"][0]["compared"] = 64
    (tmp_path / "tt-w1").mkdir()
    (tmp_path / "tt-w1" / "scan.json").write_text(json.dumps(broken))
    with pytest.raises(scan.ScanError):
        scan.report(SimpleNamespace(work=tmp_path, table=tmp_path / "table.rst", plot=tmp_path / "plot.png"))


# WHOLE SCAN ON A FAKE LANE

def fake_model_scan(params, trained, kind, compared=None, sent=None):
    centre = trained[scan.CODE_INDEX[kind]]
    low, high = (centre - 6, centre + 9) if compared is not None else (centre - 5, centre + 8)
    count = compared or sent - 46
    return {code: {"errors": 0 if low <= code <= high else 7, "compared": count, "sent": count + 46}
            for code in range(scan.RANGES[kind] + 1)}


def fake_point(work, case, codes, bits):
    os_code, dsk_code, _ = codes
    good = 26 <= os_code <= 39 and 18 <= dsk_code <= 27
    return {"errors": 0 if good else 5, "compared": bits, "aligned": True, "note": "", "corner": case.corner,
            "wire_scale": case.wire, "codes": list(codes), "bits_sent": bits, "cpu_s": 600.0, "wall_s": 610.0}


def test_whole_scan_on_a_fake_lane(runs, tmp_path, monkeypatch):
    monkeypatch.setattr(scan, "model_scan", fake_model_scan)
    monkeypatch.setattr(scan, "run_point", fake_point)
    work = tmp_path / "work"
    assert scan.main(["scan", "--cases", "tt:1", "--inputs", pattern(runs), "--jobs", "3", "--work", str(work)]) == 0
    summary = scan.read_scan(work / "tt-w1" / "scan.json")
    offset, deskew = summary["scans"]["offset"], summary["scans"]["deskew"]
    assert [offset["transistors"][side]["code"] for side in ("low", "high")] == [26, 39]
    assert [deskew["transistors"][side]["code"] for side in ("low", "high")] == [18, 27]
    assert [offset["model"]["same_bits"]["edges"][side]["code"] for side in ("low", "high")] == [25, 40]
    assert [deskew["model"]["reference"]["edges"][side]["code"] for side in ("low", "high")] == [17, 30]
    assert deskew["transistors"]["high"]["shift"] == pytest.approx((4.6 + 4.62) / 2 * 2.5, abs=0.05)
    codes = [tuple(point["codes"]) for point in summary["points"]]
    assert len(codes) == len(set(codes)) and (31, 22, 8) in codes
    assert scan.main(["report", "--work", str(work), "--table", str(tmp_path / "t.rst"),
                      "--plot", str(tmp_path / "p.png")]) == 0
    assert "26 to 39" in (tmp_path / "t.rst").read_text()


def test_prepare_runs_both_benches_at_the_case(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(scan, "WORK", tmp_path)
    monkeypatch.setattr(scan.subprocess, "run", lambda command, **kwargs: seen.append(command))
    scan.prepare(scan.Case("ss_hot", 2.0), "signoff/baud_coupler.toml", 1)
    assert seen == [["signoff", "sim", "signoff/baud_coupler.toml", "lane", "deskew", "--corner", "ss_hot",
                     "--at", "wire_scale=2", "--out", str(tmp_path / "inputs" / "ss_hot-w2"), "-j", "1"]]
    assert scan.input_folder(scan.INPUTS, scan.Case("ss_hot", 2.0), "lane").parts[-4:] == \
        ("ss_hot-w2", "spec", "lane", "ss_hot_wire_scale_2.0")


def test_whole_scan_stops_at_a_failing_trained_point(runs, tmp_path, monkeypatch):
    def failing(work, case, codes, bits):
        return dict(fake_point(work, case, codes, bits), errors=4)
    monkeypatch.setattr(scan, "model_scan", fake_model_scan)
    monkeypatch.setattr(scan, "run_point", failing)
    work = tmp_path / "work"
    assert scan.main(["scan", "--cases", "tt:1", "--inputs", pattern(runs), "--work", str(work)]) == 0
    summary = scan.read_scan(work / "tt-w1" / "scan.json")
    assert [point["codes"] for point in summary["points"]] == [[31, 22, 8]]
    for entry in summary["scans"].values():
        assert entry["transistors"]["low"]["code"] is None and entry["transistors"]["high"]["code"] is None
    assert scan.main(["report", "--work", str(work), "--table", str(tmp_path / "t.rst"),
                      "--plot", str(tmp_path / "p.png")]) == 0
    assert "fails at the trained code" in (tmp_path / "t.rst").read_text()


def test_a_crashed_point_fails_the_whole_scan(runs, tmp_path, monkeypatch):
    def crashed(work, case, codes, bits):
        raise scan.ScanError("the lane bench printed no errors or bits (exit 1): ngspice did not finish")
    monkeypatch.setattr(scan, "model_scan", fake_model_scan)
    monkeypatch.setattr(scan, "run_point", crashed)
    with pytest.raises(scan.ScanError):
        scan.main(["scan", "--cases", "tt:1", "--inputs", pattern(runs), "--work", str(tmp_path / "work")])
    assert not (tmp_path / "work" / "tt-w1" / "scan.json").exists()
