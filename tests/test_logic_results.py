import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

JUNIT = """<testsuites><testsuite name="all">
<testcase name="reset_unknown" classname="cases_link"/>
<testcase name="wakeup_tt" classname="cases_link"><failure message="ended in FAIL"/></testcase>
<testcase name="dead_clock" classname="cases_link"/>
<testcase name="registers" classname="cases_link"><skipped/></testcase>
<testcase name="cut_window" classname="cases_link"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# COCOTB RESULTS

def test_results_count_ran_and_failed(tmp_path):
    ran, failed = logic.read_results(write(tmp_path, "results.xml", JUNIT))
    assert (ran, failed) == (4, 2)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "results.xml")


def test_results_garbled_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, "results.xml", "<testsuites><testcase name="))


def test_results_with_no_case_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, "results.xml", "<testsuites><testsuite/></testsuites>"))


# RECORDED FIGURES

def figures(tmp_path, *entries):
    return logic.read_figures(write(tmp_path, "figures.jsonl", "".join(json.dumps(entry) + "\n" for entry in entries)))


def test_reset_count_and_wakeup_times(tmp_path):
    records = figures(tmp_path,
                      {"case": "reset_unknown", "reset_unknown_bits": 3},
                      {"case": "wakeup_tt", "corner": "tt", "wakeup_ns": 1397.5},
                      {"case": "wakeup_ss_cold", "corner": "ss_cold", "wakeup_ns": 1410.0},
                      {"case": "wakeup_ff_hot", "corner": "ff_hot", "wakeup_ns": None})
    assert logic.reset_unknown_bits(records) == 3
    assert logic.wakeup_times(records) == {"tt": 1397.5, "ss_cold": 1410.0, "ff_hot": None}


def test_reset_count_missing_fails(tmp_path):
    records = figures(tmp_path, {"case": "wakeup_tt", "corner": "tt", "wakeup_ns": 900.0})
    with pytest.raises(logic.BenchError):
        logic.reset_unknown_bits(records)


def test_reset_count_not_a_count_fails(tmp_path):
    for value in (None, -1, 2.5, True, "0"):
        records = figures(tmp_path, {"case": "reset_unknown", "reset_unknown_bits": value})
        with pytest.raises(logic.BenchError):
            logic.reset_unknown_bits(records)


def test_garbled_figures_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_figures(write(tmp_path, "figures.jsonl", '{"case": "reset_unknown", "reset_unk'))
    with pytest.raises(logic.BenchError):
        logic.read_figures(write(tmp_path, "figures.jsonl", '{"reset_unknown_bits": 0}\n'))
    with pytest.raises(logic.BenchError):
        logic.read_figures(tmp_path / "absent.jsonl")


def test_wakeup_time_not_a_number_fails(tmp_path):
    records = figures(tmp_path, {"case": "wakeup_tt", "corner": "tt", "wakeup_ns": "fast"})
    with pytest.raises(logic.BenchError):
        logic.wakeup_times(records)


# BENCH EXIT

def test_bench_fails_when_cases_cannot_run(tmp_path, monkeypatch, capsys):
    def broken(folder, testcase=None):
        raise RuntimeError("icarus not found")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", broken)
    assert logic.main([]) != 0
    assert "failures" not in capsys.readouterr().out


def test_bench_fails_on_missing_results(tmp_path, monkeypatch, capsys):
    def no_results(folder, testcase=None):
        return folder / "results.xml", folder / "figures.jsonl"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", no_results)
    assert logic.main([]) != 0
    assert "failures" not in capsys.readouterr().out


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    def good(folder, testcase=None):
        write(folder, "results.xml", JUNIT)
        figures(folder, {"case": "reset_unknown", "reset_unknown_bits": 0},
                {"case": "wakeup_tt", "corner": "tt", "wakeup_ns": 1397.5})
        return folder / "results.xml", folder / "figures.jsonl"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", good)
    assert logic.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 2", "tests = 4", "reset_unknown_bits = 0", "wakeup_ns_tt = 1397.5"]


# TRAINING SPREAD

def spread_entry(corner, seed, centre, duty, state="ACTIVE"):
    return {"case": "training_spread", "corner": corner, "seed": seed, "state": state, "wakeup_ns": 1427.5,
            "centre_error_ps": centre, "duty_ps": duty}


def lanes(first, last):
    return [first] + [0.5] * 14 + [last]


def test_spread_runs_parse():
    assert logic.parse_spread("tt:21, ff_cold:3") == [("tt", 21), ("ff_cold", 3)]


def test_spread_runs_garbled_fail():
    for text in ("tt", "nokit:3", "tt:x", "", "tt:21,,ss_hot:2"):
        with pytest.raises(logic.BenchError):
            logic.parse_spread(text)


def test_spread_worst_of_each_run_in_both_orders(tmp_path):
    records = figures(tmp_path, spread_entry("tt", 21, lanes(-3.25, 1.0), lanes(0.2, -2.5)),
                      spread_entry("ss_hot", 4, lanes(1.0, -3.5), lanes(-2.75, 0.2)))
    spread = logic.spread_figures(records, [("tt", 21), ("ss_hot", 4)])
    assert spread[("tt", 21)][:2] == (3.25, 2.5)
    assert spread[("ss_hot", 4)][:2] == (3.5, 2.75)


def test_spread_missing_or_failed_run_fails(tmp_path):
    records = figures(tmp_path, spread_entry("tt", 21, lanes(1.0, 1.0), lanes(1.0, 1.0)),
                      spread_entry("ff_hot", 6, [], [], state="FAIL"))
    with pytest.raises(logic.BenchError):
        logic.spread_figures(records, [("tt", 22)])
    with pytest.raises(logic.BenchError):
        logic.spread_figures(records, [("ff_hot", 6)])


def test_spread_garbled_lanes_fail(tmp_path):
    for centre in (lanes(None, 1.0), lanes(1.0, 1.0)[:15], "1.0", lanes(True, 1.0), lanes(float("nan"), 1.0)):
        records = figures(tmp_path, spread_entry("tt", 21, centre, lanes(1.0, 1.0)))
        with pytest.raises(logic.BenchError):
            logic.spread_figures(records, [("tt", 21)])


def test_bench_prints_spread(tmp_path, monkeypatch, capsys):
    def good(folder, testcase=None, environment=None):
        assert testcase == "training_spread"
        assert json.loads(environment["LOGIC_SPREAD"]) == [["tt", 21], ["ff_cold", 3]]
        write(folder, "results.xml", '<testsuites><testcase name="training_spread"/></testsuites>')
        figures(folder, spread_entry("tt", 21, lanes(-1.5, 0.0), lanes(2.0, 0.0)),
                spread_entry("ff_cold", 3, lanes(2.5, 0.0), lanes(-1.0, 0.0)))
        return folder / "results.xml", folder / "figures.jsonl"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", good)
    assert logic.main(["--spread", "tt:21,ff_cold:3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "failures = 0"
    assert lines[-2:] == ["centre_worst_ps = 2.50", "duty_worst_ps = 2.00"]


def test_bench_spread_fails_on_missing_results(tmp_path, monkeypatch, capsys):
    def no_results(folder, testcase=None, environment=None):
        return folder / "results.xml", folder / "figures.jsonl"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_cases", no_results)
    assert logic.main(["--spread", "tt:21"]) != 0
    assert "worst" not in capsys.readouterr().out
