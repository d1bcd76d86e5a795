#!/usr/bin/env python3
"""Bathtub of one model lane from a model bench run folder (model_params.json and training.json)."""

import argparse
import json
import pathlib
import sys
from statistics import NormalDist

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model.eye import TAIL_TOP, _batch, _run  # noqa: E402


def tail_line(values, upper):
    """Slope and intercept of the edge position against Q over the fitted tail."""
    values = np.sort(np.asarray(values, dtype=float))
    if not upper:
        values = -values[::-1]
    survival = (values.size - np.arange(values.size) - 0.5) / values.size
    chosen = survival <= TAIL_TOP
    normal = NormalDist()
    q = np.array([normal.inv_cdf(1 - p) for p in survival[chosen]])
    slope, intercept = np.polyfit(q, values[chosen], 1)
    return slope, intercept


def bathtub(left, right, phases):
    """Error probability at each sampling phase from the two fitted tails."""
    normal = NormalDist()
    left_slope, left_intercept = tail_line(left, True)
    right_slope, right_intercept = tail_line(right, False)
    rate = []
    for phase in phases:
        late = 1 - normal.cdf((phase - left_intercept) / left_slope)
        early = 1 - normal.cdf((-phase - right_intercept) / right_slope)
        rate.append(max(late + early, 1e-18))
    return np.array(rate)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder")
    parser.add_argument("--lane", type=int, required=True, help="the lane to plot (the bench prints worst_lane)")
    parser.add_argument("--bits", type=int, default=1_000_000)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    params = model.load_params(run / "model_params.json")
    record = json.loads((run / "training.json").read_text())
    link = model.Link(params, seed=1)
    for lane, codes in zip(link.lanes, record["codes"]):
        lane.set_codes(*codes[:3], False)
    batch = _batch(link, [args.lane])
    _run(batch, args.bits)

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for parity, name in ((0, "even sampler"), (1, "odd sampler")):
        left = np.concatenate(batch.left[0][parity])
        right = np.concatenate(batch.right[0][parity])
        phases = np.linspace(left.min() - 5, right.max() + 5, 400)
        axis.semilogy(phases, bathtub(left, right, phases), label=name)
    axis.axhline(1e-12, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(1e-16, 1)
    axis.set_xlabel("sampling phase against the trained clock (ps)")
    axis.set_ylabel("bit error rate")
    axis.set_title(f"Model lane {args.lane} at {params.corner}, {args.bits} PRBS7 bits, tails fitted")
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
