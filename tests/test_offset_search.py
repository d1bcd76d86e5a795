import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_search  # noqa: E402
from offset_search import SearchError, parse_trial, search  # noqa: E402


def latch_model(up_code, down_code):
    """Trial stand-in: a latch that rises at up_code and falls at down_code."""
    calls = []

    def trial(preset, code):
        calls.append((preset, code))
        state = preset == 63
        if not state and code >= up_code:
            state = True
        elif state and code <= down_code:
            state = False
        return state

    trial.calls = calls
    return trial


# SEARCH

@pytest.mark.parametrize("up_code, down_code, trim_code", [
    (37, 30, 34),
    (12, 5, 9),
    (60, 52, 56),
    (1, 0, 1),
    (63, 62, 63),
])
def test_known_codes(up_code, down_code, trim_code):
    assert search(latch_model(up_code, down_code)) == {
        "up_code": up_code, "down_code": down_code, "trim_code": trim_code}


def test_codes_swapped_between_searches():
    low = search(latch_model(21, 19))
    high = search(latch_model(44, 40))
    assert (low["up_code"], low["down_code"]) == (21, 19)
    assert (high["up_code"], high["down_code"]) == (44, 40)


def test_presets_and_trial_count():
    trial = latch_model(40, 33)
    search(trial)
    presets = {preset for preset, _ in trial.calls}
    assert presets == {0, 63}
    assert len(trial.calls) <= 14


def test_upward_saturation_raises():
    with pytest.raises(SearchError, match="upward"):
        search(latch_model(64, 30))


def test_downward_saturation_raises():
    with pytest.raises(SearchError, match="downward"):
        search(latch_model(20, -1))


# TRIAL OUTPUT

GOOD = """before              =  1.2e-03
after               =  6.98e-01
supply              =  7.0e-01
TRIAL_DONE
"""


def test_parse_good_trial():
    before, after, supply = parse_trial(GOOD)
    assert before == pytest.approx(1.2e-3)
    assert after == pytest.approx(0.698)
    assert supply == pytest.approx(0.7)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("TRIAL_DONE", ""),
    GOOD.replace("after               =  6.98e-01\n", ""),
    GOOD.replace("6.98e-01", "nan(x)"),
    GOOD + " meas tran after find v(out) at=2.5e-09 failed!\n",
    GOOD.replace("6.98e-01", "3.4e-01"),
    GOOD.replace("7.0e-01", "7.0e+01"),
])
def test_garbled_trial_raises(text):
    with pytest.raises(SearchError):
        parse_trial(text)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset_search.main() != 0
