import json
import math
import pathlib
from dataclasses import dataclass, fields

UI_PS = 62.5
GRID = 16  # points a UI in the response tables
CODES_OS = 64
CODES_DSK = 61
CODES_DCC = 16


class ParamError(Exception):
    pass


# (name, kind, low, high): kind "str", "float", "int" or ("list", length or None)
SCHEMA = [
    ("generated_by", "str", None, None),
    ("corner", "str", None, None),
    ("vdd", "float", 0.5, 0.9),
    ("wire_scale", "float", 0.5, 4.0),
    ("dt_ps", "float", UI_PS / GRID, UI_PS / GRID),
    ("step_rise_mv", ("list", None), -400.0, 400.0),
    ("step_fall_mv", ("list", None), -400.0, 400.0),
    ("xtalk_rise_mv", ("list", None), -100.0, 100.0),
    ("xtalk_fall_mv", ("list", None), -100.0, 100.0),
    ("tau_ps", "float", 50.0, 1e7),
    ("rest_high_mv", "float", 1.0, 300.0),
    ("rest_low_mv", "float", 1.0, 300.0),
    ("hysteresis_mv", "float", 0.0, 50.0),
    ("offset_mv", "float", -100.0, 100.0),
    ("dac_mv", ("list", CODES_OS), -300.0, 300.0),
    ("overdrive_mv", ("list", None), 0.01, 1000.0),
    ("delay_rise_ps", ("list", None), 0.0, 500.0),
    ("delay_fall_ps", ("list", None), 0.0, 500.0),
    ("sampler_setup_ps", "float", -50.0, 50.0),
    ("sampler_window_ps", "float", 0.0, 40.0),
    ("clock_even_ps", ("list", CODES_DSK), 0.0, 2000.0),
    ("clock_odd_ps", ("list", CODES_DSK), 0.0, 2000.0),
    ("dcc_reference", "int", 0, CODES_DCC - 1),
    ("dcc_ps", ("list", CODES_DCC), -40.0, 40.0),
    ("noise_mv", "float", 0.0, 20.0),
    ("pwd_ps", "float", -20.0, 20.0),
    ("offset_sigma_mv", "float", 0.0, 50.0),
    ("duty_sigma_ps", "float", 0.0, 20.0),
]

NAMES = [row[0] for row in SCHEMA]


@dataclass(frozen=True)
class Params:
    generated_by: str
    corner: str
    vdd: float
    wire_scale: float
    dt_ps: float
    step_rise_mv: tuple
    step_fall_mv: tuple
    xtalk_rise_mv: tuple
    xtalk_fall_mv: tuple
    tau_ps: float
    rest_high_mv: float
    rest_low_mv: float
    hysteresis_mv: float
    offset_mv: float
    dac_mv: tuple
    overdrive_mv: tuple
    delay_rise_ps: tuple
    delay_fall_ps: tuple
    sampler_setup_ps: float
    sampler_window_ps: float
    clock_even_ps: tuple
    clock_odd_ps: tuple
    dcc_reference: int
    dcc_ps: tuple
    noise_mv: float
    pwd_ps: float
    offset_sigma_mv: float
    duty_sigma_ps: float

    def __post_init__(self):
        check(self.as_dict())

    def as_dict(self):
        return {field.name: (list(value) if isinstance(value, tuple) else value)
                for field in fields(self) for value in [getattr(self, field.name)]}

    def replace(self, **changes):
        values = self.as_dict()
        values.update(changes)
        return from_dict(values)


def _number(name, value, kind, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{name}: {value!r} is not a number")
    if kind == "int" and not isinstance(value, int):
        raise ParamError(f"{name}: {value!r} is not an integer")
    if not math.isfinite(value):
        raise ParamError(f"{name}: {value!r} is not finite")
    if low is not None and not low <= value <= high:
        raise ParamError(f"{name}: {value!r} is outside {low} to {high}")


def check(values):
    if not isinstance(values, dict):
        raise ParamError("parameters must be a mapping")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ParamError(f"unknown parameters: {', '.join(unknown)}")
    for name, kind, low, high in SCHEMA:
        value = values[name]
        if kind == "str":
            if not isinstance(value, str) or not value:
                raise ParamError(f"{name}: {value!r} is not a name")
        elif isinstance(kind, tuple):
            if not isinstance(value, (list, tuple)) or len(value) < 2:
                raise ParamError(f"{name}: not a list of numbers")
            if kind[1] is not None and len(value) != kind[1]:
                raise ParamError(f"{name}: {len(value)} entries, not {kind[1]}")
            for item in value:
                _number(name, item, "float", low, high)
        else:
            _number(name, value, kind, low, high)

    # Shapes that the model relies on
    for name in ("step_rise_mv", "step_fall_mv", "xtalk_rise_mv", "xtalk_fall_mv"):
        if len(values[name]) != len(values["step_rise_mv"]) or len(values[name]) % GRID:
            raise ParamError(f"{name}: response tables must share a length of whole UIs")
    table = values["overdrive_mv"]
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise ParamError("overdrive_mv must rise")
    for name in ("delay_rise_ps", "delay_fall_ps"):
        if len(values[name]) != len(table):
            raise ParamError(f"{name}: one delay for each overdrive")
    if values["corner"] not in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"):
        raise ParamError(f"corner: {values['corner']!r} is not one of the five corners")


def from_dict(values):
    check(values)
    converted = {key: (tuple(float(item) for item in value) if isinstance(value, list) else value)
                 for key, value in values.items()}
    return Params(**converted)


def load_params(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from error
    try:
        values = json.loads(text)
    except ValueError as error:
        raise ParamError(f"{path} is not JSON: {error}") from error
    return from_dict(values)


def write_params(params, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params.as_dict(), indent=1) + "\n")
