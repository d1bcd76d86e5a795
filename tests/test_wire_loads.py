import csv
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wire_loads  # noqa: E402
from wire_loads import WireLoadsError  # noqa: E402

CONFIG = {
    "benches": {
        "pulse": {"name": "pulse", "deck": "benches/pulse.sp", "post": "python3 benches/pulse_post.py"},
        "offset": {"name": "offset", "command": "python3 benches/offset.py"},
        "logic": {"name": "logic", "command": "python3 benches/logic.py", "no_corners": "it runs in Icarus"},
    },
    "corners": ["tt", "ss_hot"],
    "rows": [
        {"name": "pulse_slow", "figure": "pulse.amplitude_mv", "min": 60, "unit": "mV", "corners": ["ss_hot"]},
        {"name": "offset_trimmed", "figure": "offset.trimmed_mv", "max": 12, "unit": "mV"},
        {"name": "hysteresis", "figure": "offset.hysteresis_mv", "min": 5.6, "max": 10.4, "unit": "mV"},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
    ],
}

BASE = {
    ("pulse", "tt"): {"amplitude_mv": "139.84", "rebound_mv": "2.79"},
    ("pulse", "ss_hot"): {"amplitude_mv": "92.75", "rebound_mv": "2.89"},
    ("offset", "tt"): {"trimmed_mv": "2.80", "hysteresis_mv": "6.18"},
    ("offset", "ss_hot"): {"trimmed_mv": "3.02", "hysteresis_mv": "10.08"},
    ("logic", "tt"): {"failures": "0", "tests": "15"},
}
DOUBLED = {
    ("pulse", "tt"): {"amplitude_mv": "137.5", "rebound_mv": "3.82"},
    ("pulse", "ss_hot"): {"amplitude_mv": "88.0", "rebound_mv": "2.89"},
    ("offset", "tt"): {"trimmed_mv": "3.50", "hysteresis_mv": "6.00"},
    ("offset", "ss_hot"): {"trimmed_mv": "3.02", "hysteresis_mv": "10.00"},
}


# RESULT FOLDERS AS SIGNOFF LEAVES THEM

def write_results(folder, runs, scale, named=False):
    """A spec folder with values.csv and one run folder a bench and corner."""
    spec = folder / "spec"
    table = ["row,where,value,unit,netlist"]
    for (bench, corner), figures in runs.items():
        point = f"{corner}_wire_scale_{scale}" if named else corner
        where = f"{corner} wire_scale={scale}" if named else corner
        run = spec / bench / point
        run.mkdir(parents=True)
        printed = "".join(f"{name} = {value}\n" for name, value in figures.items())
        params = f"* {corner}\n.param vdd=0.7\n.param wire_scale={scale}\n"
        if "deck" in CONFIG["benches"][bench]:
            (run / "run.sp").write_text(params + "* deck\n.end\n")
            (run / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
            (run / "post.log").write_text(printed)
        else:
            (run / "header.spice").write_text(params)
            (run / "command.log").write_text("progress line\n" + printed)
        for row in CONFIG["rows"]:
            owner, _, figure = row["figure"].partition(".")
            if owner == bench and figure in figures and corner in row.get("corners", CONFIG["corners"]):
                table.append(f"{row['name']},{where},{float(figures[figure])},{row.get('unit', '')},schematic")
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(table) + "\n")
    return spec


@pytest.fixture
def folders(tmp_path):
    base = write_results(tmp_path / "ci", BASE, 1.0)
    doubled = write_results(tmp_path / "sim", DOUBLED, 2.0, named=True)
    return base, doubled


def table(base, doubled, **options):
    runs_1 = wire_loads.collect(base, "CI run", CONFIG)
    runs_2 = wire_loads.collect(doubled, "sim", CONFIG)
    return wire_loads.build_rows(CONFIG, runs_1, runs_2, **options)


def line_of(lines, bench, corner, figure, row=None):
    found = [line for line in lines if (line["bench"], line["corner"], line["figure"]) == (bench, corner, figure)
             and (row is None or line["row"] == row)]
    assert len(found) == 1, found
    return found[0]


# KNOWN ANSWERS

def test_known_rows(folders):
    lines = table(*folders, not_run=[])
    slow = line_of(lines, "pulse", "ss_hot", "amplitude_mv")
    assert slow["row"] == "pulse_slow" and slow["limit"] == "at least 60 mV"
    assert (slow["wire_scale_1"], slow["wire_scale_2"]) == ("92.75", "88.0")
    assert slow["change_pct"] == "-5.1"
    assert (slow["margin_1"], slow["margin_2"]) == ("32.75", "28")
    assert slow["run_1"] == "CI run: pulse/ss_hot"
    assert slow["run_2"] == "sim: pulse/ss_hot_wire_scale_2.0"

    typical = line_of(lines, "pulse", "tt", "amplitude_mv")
    assert (typical["row"], typical["limit"], typical["margin_1"]) == ("no row", "n/a", "n/a")
    assert typical["change_pct"] == "-1.7"
    assert line_of(lines, "pulse", "tt", "rebound_mv")["change_pct"] == "36.9"

    trimmed = line_of(lines, "offset", "tt", "trimmed_mv")
    assert (trimmed["change_pct"], trimmed["margin_1"], trimmed["margin_2"]) == ("25.0", "9.2", "8.5")
    assert line_of(lines, "offset", "ss_hot", "trimmed_mv")["change_pct"] == "0.0"


def test_margin_takes_the_nearer_limit_either_side(folders):
    lines = table(*folders, not_run=[])
    # 6.18 mV sits 0.58 above 5.6 and 10.08 mV sits 0.32 below 10.4
    assert line_of(lines, "offset", "tt", "hysteresis_mv")["margin_1"] == "0.58"
    assert line_of(lines, "offset", "ss_hot", "hysteresis_mv")["margin_1"] == "0.32"
    assert line_of(lines, "offset", "tt", "hysteresis_mv")["margin_2"] == "0.4"
    assert line_of(lines, "offset", "ss_hot", "hysteresis_mv")["margin_2"] == "0.4"


def test_logic_says_it_has_no_corner(folders):
    lines = table(*folders, not_run=[])
    logic = line_of(lines, "logic", "tt", "failures")
    assert logic["wire_scale_1"] == "0"
    assert logic["wire_scale_2"] == "not run: no analog corner: it runs in Icarus"
    assert (logic["change_pct"], logic["margin_2"], logic["run_2"]) == ("not run", "not run", "not run")
    assert not [line for line in lines if line["bench"] == "logic" and line["corner"] != "tt"]


def test_declared_not_run(tmp_path):
    base = write_results(tmp_path / "ci", BASE, 1.0)
    partial = {key: value for key, value in DOUBLED.items() if key[0] != "offset"}
    doubled = write_results(tmp_path / "sim", partial, 2.0, named=True)
    lines = table(base, doubled, not_run=["2:offset=costs ten CPU minutes a corner"])
    trimmed = line_of(lines, "offset", "ss_hot", "trimmed_mv")
    assert trimmed["wire_scale_1"] == "3.02"
    assert trimmed["wire_scale_2"] == "not run: costs ten CPU minutes a corner"
    assert trimmed["margin_1"] == "8.98" and trimmed["margin_2"] == "not run"


def test_written_file_says_it_is_generated(folders, tmp_path):
    path = tmp_path / "wire_loads.csv"
    wire_loads.write_table(table(*folders, not_run=[]), path, "a and b")
    text = path.read_text().splitlines()
    assert text[0] == "# generated by tools/wire_loads.py, a and b; do not edit by hand"
    rows = list(csv.DictReader(text[1:]))
    assert list(rows[0]) == wire_loads.COLUMNS
    assert all(value.strip() for row in rows for value in row.values())


def test_meas_line_and_comment_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.0 and TNOM = 27.0\nrise = 1.5e-11 targ= 2e-9 trig= 1e-9\n"
                   "seed 1101: codes 26/23\nddj_ps = 9.83\n")
    assert wire_loads.read_figures([log], "pulse") == {"rise": (1.5e-11, "1.5e-11"), "ddj_ps": (9.83, "9.83")}


def test_configuration_of_the_project():
    config = wire_loads.configuration()
    assert list(config["benches"]) == ["lane", "model", "pulse", "offset", "duty", "deskew", "serial", "demux", "logic"]
    assert config["corners"] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert [row["name"] for row in wire_loads.rows_for(config, "pulse", "ss_hot", "amplitude_mv")] == \
        ["pulse_slow", "pulse_designed"]
    assert wire_loads.rows_for(config, "pulse", "tt", "amplitude_mv") == []


# MISSING AND GARBLED INPUT

def test_missing_bench(tmp_path):
    base = write_results(tmp_path / "ci", BASE, 1.0)
    doubled = write_results(tmp_path / "sim", {k: v for k, v in DOUBLED.items() if k[0] != "pulse"}, 2.0, named=True)
    with pytest.raises(WireLoadsError, match="no run of pulse at tt with wire_scale 2"):
        table(base, doubled, not_run=[])


def test_missing_corner(tmp_path):
    base = write_results(tmp_path / "ci", {k: v for k, v in BASE.items() if k[1] != "ss_hot"}, 1.0)
    doubled = write_results(tmp_path / "sim", DOUBLED, 2.0, named=True)
    with pytest.raises(WireLoadsError, match="no run of pulse at ss_hot with wire_scale 1"):
        table(base, doubled, not_run=[])


@pytest.mark.parametrize("side", ["base", "doubled"])
def test_missing_figure(tmp_path, side):
    runs = {"base": dict(BASE), "doubled": dict(DOUBLED)}
    runs[side][("offset", "tt")] = {"hysteresis_mv": "6.10"}
    base = write_results(tmp_path / "ci", runs["base"], 1.0)
    doubled = write_results(tmp_path / "sim", runs["doubled"], 2.0, named=True)
    scale = "1" if side == "base" else "2"
    with pytest.raises(WireLoadsError, match=f"offset at tt, wire_scale {scale} printed no trimmed_mv"):
        table(base, doubled, not_run=[])


def test_missing_row_figure_on_both_sides(tmp_path):
    runs = {key: dict(value) for key, value in BASE.items()}
    runs[("pulse", "ss_hot")] = {"rebound_mv": "2.89"}
    doubled_runs = {key: dict(value) for key, value in DOUBLED.items()}
    doubled_runs[("pulse", "ss_hot")] = {"rebound_mv": "2.89"}
    base = write_results(tmp_path / "ci", runs, 1.0)
    doubled = write_results(tmp_path / "sim", doubled_runs, 2.0, named=True)
    with pytest.raises(WireLoadsError, match="pulse at ss_hot, wire_scale 1 printed no amplitude_mv"):
        table(base, doubled, not_run=[])


@pytest.mark.parametrize("word", ["9x.1", "nan", "inf", ""])
def test_garbled_value(tmp_path, word):
    runs = {key: dict(value) for key, value in DOUBLED.items()}
    runs[("pulse", "tt")]["rebound_mv"] = word
    doubled = tmp_path / "sim"
    base = write_results(tmp_path / "ci", BASE, 1.0)
    write_results(doubled, runs, 2.0, named=True)
    with pytest.raises(WireLoadsError, match="rebound_mv"):
        table(base, doubled, not_run=[])


def test_figure_printed_twice_unequal(folders):
    base, doubled = folders
    log = base / "offset" / "tt" / "command.log"
    log.write_text(log.read_text() + "hysteresis_mv = 6.50\n")
    with pytest.raises(WireLoadsError, match="hysteresis_mv is printed as both 6.18 and 6.50"):
        table(base, doubled, not_run=[])


def test_table_disagrees_with_log(folders):
    base, doubled = folders
    values = base / "values.csv"
    values.write_text(values.read_text().replace("offset_trimmed,tt,2.8,", "offset_trimmed,tt,2.9,"))
    with pytest.raises(WireLoadsError, match="offset_trimmed = 2.9"):
        table(base, doubled, not_run=[])


def test_garbled_table_value(folders):
    base, doubled = folders
    values = base / "values.csv"
    values.write_text(values.read_text().replace("offset_trimmed,tt,2.8,", "offset_trimmed,tt,two,"))
    with pytest.raises(WireLoadsError, match="'two'"):
        table(base, doubled, not_run=[])


def test_run_at_the_wrong_scale(folders):
    base, doubled = folders
    header = doubled / "offset" / "tt_wire_scale_2.0" / "header.spice"
    header.write_text(header.read_text().replace("wire_scale=2.0", "wire_scale=1.0"))
    with pytest.raises(WireLoadsError, match="named for wire_scale 2 and ran at 1"):
        table(base, doubled, not_run=[])


def test_run_without_wire_scale(folders):
    base, doubled = folders
    (base / "pulse" / "tt" / "run.sp").write_text("* deck\n.end\n")
    with pytest.raises(WireLoadsError, match="sets no wire_scale"):
        table(base, doubled, not_run=[])


def test_empty_folder(tmp_path, folders):
    with pytest.raises(WireLoadsError, match="no signoff results"):
        table(tmp_path / "nothing", folders[1], not_run=[])


def test_not_run_declared_but_present(folders):
    with pytest.raises(WireLoadsError, match="declared not run but is in"):
        table(*folders, not_run=["2:pulse:tt=too slow"])


def test_declared_failed(tmp_path):
    runs = {key: dict(value) for key, value in DOUBLED.items()}
    runs[("offset", "tt")] = {"hysteresis_mv": "6.00"}
    base = write_results(tmp_path / "ci", BASE, 1.0)
    doubled = write_results(tmp_path / "sim", runs, 2.0, named=True)
    lines = table(base, doubled, failed=["2:offset:tt=seed 1101 found no switching code"])
    trimmed = line_of(lines, "offset", "tt", "trimmed_mv")
    assert trimmed["wire_scale_2"] == "failed: seed 1101 found no switching code"
    assert (trimmed["change_pct"], trimmed["margin_2"]) == ("failed", "failed")
    assert trimmed["run_2"] == "sim: offset/tt_wire_scale_2.0"
    assert line_of(lines, "offset", "tt", "hysteresis_mv")["wire_scale_2"] == "6.00"


def test_failed_without_a_run(tmp_path):
    base = write_results(tmp_path / "ci", BASE, 1.0)
    doubled = write_results(tmp_path / "sim", {k: v for k, v in DOUBLED.items() if k != ("offset", "tt")}, 2.0,
                            named=True)
    with pytest.raises(WireLoadsError, match="offset at tt, wire_scale 2 is declared failed but has no run"):
        table(base, doubled, failed=["2:offset:tt=no run"])


def test_declared_gap_that_matches_nothing(folders):
    with pytest.raises(WireLoadsError, match="nothing of it was missing: 2:offset:tt:energy_mv"):
        table(*folders, failed=["2:offset:tt:energy_mv=not printed"])


@pytest.mark.parametrize("entry", ["offset=no scale", "2:offset", "2:offset=", "two:offset=reason",
                                   "2:offset:tt:trimmed_mv=a figure is never left out on purpose", "2::tt=x"])
def test_garbled_not_run(folders, entry):
    with pytest.raises(WireLoadsError, match="is not SCALE:BENCH"):
        table(*folders, not_run=[entry])


@pytest.mark.parametrize("entry", ["2:offset=a bench without its corner", "2:offset:tt"])
def test_garbled_failed(folders, entry):
    with pytest.raises(WireLoadsError, match="is not SCALE:BENCH:CORNER"):
        table(*folders, failed=[entry])


def test_unknown_bench_or_corner(folders):
    with pytest.raises(WireLoadsError, match="no bench flow"):
        table(*folders, benches=["flow"], not_run=[])
    with pytest.raises(WireLoadsError, match="no corner ff_cold"):
        table(*folders, corners=["ff_cold"], not_run=[])


# MARGIN TABLE

def written(folders, tmp_path):
    path = tmp_path / "wire_loads.csv"
    wire_loads.write_table(table(*folders, not_run=[]), path, "a and b")
    return path


def test_margin_table_follows_the_configuration(folders, tmp_path):
    text = wire_loads.margin_rst(written(folders, tmp_path), CONFIG)
    names = [line.split("``")[1] for line in text.splitlines() if line.startswith("   * - ``")]
    assert names == ["pulse_slow", "offset_trimmed", "offset_trimmed", "hysteresis", "hysteresis", "logic_bench"]
    assert "(a and b)" in text
    body = text.split("   * - ``offset_trimmed``\n")[1].splitlines()[:6]
    assert body == ["     - at most 12 mV", "     - tt", "     - 2.80", "     - 3.50", "     - 9.2", "     - 8.5"]


def test_margin_table_refuses_a_garbled_or_foreign_table(folders, tmp_path):
    path = written(folders, tmp_path)
    lines = path.read_text().splitlines()
    with pytest.raises(WireLoadsError):
        wire_loads.margin_rst(tmp_path / "missing.csv", CONFIG)
    (tmp_path / "plain.csv").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(WireLoadsError):
        wire_loads.margin_rst(tmp_path / "plain.csv", CONFIG)
    (tmp_path / "short.csv").write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 3)[0]]) + "\n")
    with pytest.raises(WireLoadsError):
        wire_loads.margin_rst(tmp_path / "short.csv", CONFIG)
    other = dict(CONFIG, rows=[row for row in CONFIG["rows"] if row["name"] != "hysteresis"])
    with pytest.raises(WireLoadsError):
        wire_loads.margin_rst(path, other)


# WIRE_SCALE 2 FROM RUNS ON TWO SETS OF BLOCKS

def test_doubled_runs_from_two_folders(tmp_path):
    pulse = {key: value for key, value in DOUBLED.items() if key[0] == "pulse"}
    offset = {key: value for key, value in DOUBLED.items() if key[0] == "offset"}
    first = write_results(tmp_path / "new", pulse, 2.0, named=True)
    second = write_results(tmp_path / "old", offset, 2.0, named=True)
    runs = wire_loads.collect_all([(first, "new blocks"), (second, "old blocks")], CONFIG, 2.0)
    assert runs[("pulse", "ss_hot", 2.0)]["run"] == "new blocks: pulse/ss_hot_wire_scale_2.0"
    assert runs[("offset", "tt", 2.0)]["run"] == "old blocks: offset/tt_wire_scale_2.0"
    assert runs[("offset", "tt", 2.0)]["figures"]["trimmed_mv"][0] == 3.5
    assert {key[0] for key in runs} == {"pulse", "offset"}


def test_doubled_run_given_twice_fails(tmp_path):
    first = write_results(tmp_path / "new", DOUBLED, 2.0, named=True)
    second = write_results(tmp_path / "old", DOUBLED, 2.0, named=True)
    with pytest.raises(WireLoadsError):
        wire_loads.collect_all([(first, "new"), (second, "old")], CONFIG, 2.0)
