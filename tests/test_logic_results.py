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
