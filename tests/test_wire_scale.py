import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import clock_path  # noqa: E402
import demux  # noqa: E402
import deskew  # noqa: E402
import duty  # noqa: E402
import lane_deck  # noqa: E402
import measure  # noqa: E402
import offset  # noqa: E402

SCALES = (1.0, 2.0)
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LEAF_BLOCKS = ["clk_in", "clk_div2", "ser_tree", "hr_mux", "pulse_drv", "pad", "rx_latch", "offset_dac",
               "sampler", "demux", "clk_rx", "dly_line", "pi4"]
INCLUDE = re.compile(r"""(?im)^\.include\s+["']?([^"'\s]+)["']?\s*$""")
WIRE_PARAM = re.compile(r"(?i)\bwire_scale\s*=\s*([-+0-9.eE]+)")


class DeckWritten(Exception):
    """Raised by a stand-in for ngspice once the bench has written its deck."""


# CORNER AS SIGNOFF GIVES IT

def write_corner(folder, scale):
    """The header and cell netlist that signoff hands a command bench at tt, and the variables."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* tt", f".include {PDK}/asap7/models/ngspice/7nm_TT.pm", ".option seed=1 num_threads=1", ".temp 25",
        ".param vdd=0.7", ".param cc_scale=1.0", ".param cp_scale=1.0", ".param r_scale=1.0",
        f".param wire_scale={scale}"]) + "\n")
    netlist = folder / "cells.spice"
    text = "\n".join((ROOT / "spice" / f"{block}.sp").read_text() for block in LEAF_BLOCKS)
    netlist.write_text(re.sub(r"(?m)^[Mm]", "NM", text))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
            "SIGNOFF_CC_SCALE": "1.0", "SIGNOFF_CP_SCALE": "1.0", "SIGNOFF_R_SCALE": "1.0",
            "SIGNOFF_WIRE_SCALE": str(scale)}


# THE DECK AS NGSPICE READS IT

def parameter_lines(text, depth=0):
    """.param lines of a deck in the order ngspice meets them, with its includes opened."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            path = pathlib.Path(found[1])
            if depth < 4 and path.is_file() and not str(path).startswith(PDK):
                lines += parameter_lines(path.read_text(errors="replace"), depth + 1)
        elif line.lstrip().lower().startswith(".param"):
            lines.append(line.strip())
    return lines


def simulated_wire_scale(text):
    """The wire_scale that the deck's last .param gives, its included files counted."""
    values = [float(found) for line in parameter_lines(text) for found in WIRE_PARAM.findall(line)]
    if not values:
        raise AssertionError("the deck and its includes set no wire_scale")
    return values[-1]


def as_simulated(text):
    return "\n".join(parameter_lines(text)) + "\n" + text


def unscaled_wires(text):
    """Wire capacitors of the deck's own text that do not scale with wire_scale."""
    return [line for line in text.splitlines() if re.match(r"(?i)^\s*cw", line) and "wire_scale" not in line]


def check_decks(written):
    """written maps a scale to {deck name: (text, text as simulated, its wire scale)}."""
    one, two = written[1.0], written[2.0]
    assert one and set(one) == set(two)
    for name in one:
        assert one[name][2] == 1.0, f"{name} runs at wire_scale {one[name][2]} with SIGNOFF_WIRE_SCALE = 1"
        assert two[name][2] == 2.0, f"{name} runs at wire_scale {two[name][2]} with SIGNOFF_WIRE_SCALE = 2"
        assert one[name][1] != two[name][1], f"{name} is the same deck at both wire scales"
        assert not unscaled_wires(two[name][0]), f"{name}: {unscaled_wires(two[name][0])}"


@pytest.fixture
def decks_at(tmp_path, monkeypatch):
    """Runs writer(folder, decks) at wire_scale 1 and 2 in the same folder and returns what it captured."""
    def run(writer):
        written = {}
        for scale in SCALES:
            folder = tmp_path / "corner"
            for key, value in write_corner(folder, scale).items():
                monkeypatch.setenv(key, value)
            captured = {}

            def keep(name, text):
                captured[name] = (text, as_simulated(text), simulated_wire_scale(text))

            writer(folder, keep)
            written[scale] = captured
        return written
    return run


# COMMAND BENCHES

def test_lane_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, deck_name):
            keep(deck_name, (pathlib.Path(run_folder) / deck_name).read_text())
            raise DeckWritten

        monkeypatch.setattr(lane_deck, "run_ngspice", ngspice)
        env = lane_deck.corner_environment()
        with pytest.raises(DeckWritten):
            lane_deck.transmit_timing(env, folder / "txclock")
        with pytest.raises(DeckWritten):
            lane_deck.simulate_lane(env, folder / "final", measure.prbs7(32), (0.83e-9, 160e-12), 31, 22, 8)

    written = decks_at(writer)
    assert set(written[2.0]) == {"txclock.sp", "lane.sp"}
    check_decks(written)


def test_offset_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, name, text):
            keep(name, text)
            raise DeckWritten

        monkeypatch.setattr(offset, "run_ngspice", ngspice)
        with pytest.raises(DeckWritten):
            offset.main([1101])
        env = offset.environment()
        netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
        with pytest.raises(DeckWritten):
            offset.measure_seed(env, folder / "seed_1101", netlist, 1101)

    written = decks_at(writer)
    assert set(written[2.0]) == {"transfer", "codes"}
    check_decks(written)


def test_duty_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, name, text, names):
            keep(name, text)
            raise DeckWritten

        monkeypatch.setattr(clock_path, "run_deck", ngspice)
        with pytest.raises(DeckWritten):
            duty.main()
        settings = clock_path.corner_settings(os.environ)
        settings["loads"] = clock_path.load_blocks(folder, duty.BENCH_BLOCKS)
        keep("nominal", duty.deck_text(settings, settings["netlist"], list(range(16)), "nominal", "nominal.txt"))
        state = duty.start_guess(settings["vdd"])
        keep("session", duty.session_deck(settings, settings["netlist"], "seed 101", state))

    written = decks_at(writer)
    assert set(written[2.0]) == {"front", "nominal", "session"}
    check_decks(written)


def test_deskew_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, name, text, names):
            keep(pathlib.Path(run_folder).name, text)
            raise DeckWritten

        monkeypatch.setattr(clock_path, "run_deck", ngspice)
        with pytest.raises(DeckWritten):
            deskew.main()

    written = decks_at(writer)
    assert set(written[2.0]) == {"up", "down"}
    check_decks(written)


def test_demux_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, name, text, names):
            keep(name, text)
            raise DeckWritten

        monkeypatch.setattr(demux, "run_deck", ngspice)
        with pytest.raises(DeckWritten):
            demux.main()
        settings = clock_path.corner_settings(os.environ)
        plan = demux.sweep_plan(demux.sweep_offsets({1: (0.0, 4.0), 0: (2.0, 8.0)}))
        for run in demux.RUNS:
            keep(run, demux.main_deck(settings, run, plan))

    written = decks_at(writer)
    assert {"latch", "probe", "nominal", "short"} <= set(written[2.0])
    check_decks(written)


def test_characterise_decks_follow_wire_scale(decks_at, monkeypatch):
    def writer(folder, keep):
        def ngspice(run_folder, name, text):
            keep(name, text)
            raise DeckWritten

        monkeypatch.setattr(characterise, "run_deck", ngspice)
        monkeypatch.setattr(characterise, "PARALLEL", 1)
        with pytest.raises(DeckWritten):
            characterise.measure_corner(dict(os.environ), folder / "characterise")
        corner = characterise.corner_from_env(dict(os.environ))
        keep("line", characterise.line_deck(corner))
        keep("sampler", characterise.sampler_deck(corner)[0])
        keep("serial", characterise.serial_deck(corner)[0])
        keep("receiver", characterise.receiver_deck(corner))
        keep("noise", characterise.noise_deck(corner))
        schedule, _, stop = characterise.sweep_schedule(characterise.sweep_steps())
        keep("deskew", characterise.deskew_deck(corner, "deskew", schedule, stop))

    written = decks_at(writer)
    assert {"reference", "line", "sampler", "serial", "receiver", "noise", "deskew"} <= set(written[2.0])
    check_decks(written)


# DECK BENCHES
# signoff puts the corner's .param lines after the deck, so the deck must use wire_scale
# in its own loads and must not set it.

@pytest.mark.parametrize("name", ["pulse.sp", "serial.sp"])
def test_deck_bench_uses_wire_scale(name):
    text = (ROOT / "benches" / name).read_text()
    own = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    assert not [line for line in own if line.lstrip().lower().startswith(".param") and "wire_scale" in line]
    loads = [line for line in own if re.match(r"(?i)^\s*c", line) and "wire_scale" in line]
    assert loads, f"{name} has no bench wire load that scales with wire_scale"
    assert not unscaled_wires(text)


# THE CHECK ITSELF

def test_pinned_wire_scale_is_caught(decks_at, monkeypatch):
    """A bench that writes a fixed wire_scale after the header runs one circuit at both scales."""
    def writer(folder, keep):
        env = offset.environment()
        text = offset.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], 1.0, "", 1e-9, "codes")
        keep("codes", text)

    with pytest.raises(AssertionError, match="wire_scale 1.0 with SIGNOFF_WIRE_SCALE = 2"):
        check_decks(decks_at(writer))


def test_own_header_is_caught(decks_at, tmp_path):
    """A bench that writes its own corner header at wire_scale 1 ignores the variable."""
    def writer(folder, keep):
        own = characterise.write_corner_files("tt", tmp_path / "own")
        corner = characterise.corner_from_env(own)
        keep("line", characterise.line_deck(corner))

    with pytest.raises(AssertionError, match="SIGNOFF_WIRE_SCALE = 2"):
        check_decks(decks_at(writer))


def test_unscaled_wire_is_caught():
    assert unscaled_wires("Cw_a a 0 {0.15f*cp_scale}\nCw_b b 0 {0.15f*cp_scale*wire_scale}\n") == \
        ["Cw_a a 0 {0.15f*cp_scale}"]


def test_deck_without_wire_scale_fails():
    with pytest.raises(AssertionError, match="set no wire_scale"):
        simulated_wire_scale("* bench\nC1 a 0 1f\n")
