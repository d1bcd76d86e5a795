import os

# One BLAS thread: the model runs beside ngspice on shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .params import ParamError, Params, load_params, write_params  # noqa: E402
from .link import Lane, Link, prbs7, prbs31, with_runs  # noqa: E402
from .eye import (EyeError, bathtub_width_ps, dual_dirac_width_ps, eye_height_mv, eye_width_dual_dirac_ui,  # noqa: E402
                  eye_width_ui, lane_errors, train, voltage_margin_mv)

__all__ = ["ParamError", "Params", "load_params", "write_params", "Lane", "Link", "prbs7", "prbs31", "with_runs",
           "EyeError", "bathtub_width_ps", "dual_dirac_width_ps", "eye_height_mv", "eye_width_dual_dirac_ui",
           "eye_width_ui", "lane_errors", "train", "voltage_margin_mv"]
