#!/usr/bin/env python3
"""Eye of the line at the latch input from a lane run folder."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane_deck as lane  # noqa: E402
import measure  # noqa: E402

UI = lane.UI


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lane's final run folder (holds lane.txt)")
    parser.add_argument("--start", type=float, required=True, help="time of the first PRBS bit at the line, ns")
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--title", default="line at the latch input, tt, transistors")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "eye_latch_tt.png"))
    args = parser.parse_args()

    time, signals = measure.read_wrdata(pathlib.Path(args.run) / "lane.txt", lane.SAVED)
    line = (signals["v(rxpad)"] - signals["v(xslice.xrx.xlatch.vrc)"]) * 1e3
    start = args.start * 1e-9
    stop = start + args.bits * UI

    figure, axes = plt.subplots(figsize=(6, 4))
    grid = np.arange(0, 2 * UI, UI / 200)
    for begin in np.arange(start, stop - 2 * UI, UI):
        axes.plot(grid * 1e12, np.interp(begin + grid, time, line), color="tab:blue", alpha=0.12, linewidth=0.6)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("line minus latch reference (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
