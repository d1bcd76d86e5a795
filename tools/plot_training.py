#!/usr/bin/env python3
"""Training trace of lane 0 from the logic bench: state and codes against time."""

import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
STATES = ["IDLE", "CLOCK", "OFFSET", "DESKEW", "ALIGN", "CHECK", "ACTIVE", "FAIL"]


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no trace")
    columns = {name: [] for name in ("time_ns", "state", "os_code", "dsk_code", "dcc_code", "cal_en")}
    for row in rows:
        try:
            columns["time_ns"].append(float(row["time_ns"]))
            columns["state"].append(STATES.index(row["state"]))
            for name in ("os_code", "dsk_code", "dcc_code", "cal_en"):
                columns[name].append(int(row[name]))
        except (KeyError, ValueError) as error:
            raise SystemExit(f"{path}: unreadable row {row}: {error}")
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="training_trace.csv from the logic bench's run folder")
    parser.add_argument("--title", default="lane 0 training on the tt parameter set, logic on the model")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args()

    trace = read_trace(args.trace)
    time = trace["time_ns"]
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)

    axes[0].step(time, trace["state"], where="post")
    axes[0].set_yticks(range(len(STATES)), STATES)
    axes[0].set_ylabel("state")

    axes[1].step(time, trace["os_code"], where="post", label="os_code")
    axes[1].step(time, [63 * level for level in trace["cal_en"]], where="post", label="cal_en (63 = high)",
                 alpha=0.5)
    axes[1].set_ylabel("offset code")
    axes[1].legend(loc="upper right", fontsize=8)

    axes[2].step(time, trace["dsk_code"], where="post", label="dsk_code (binary)")
    axes[2].step(time, trace["dcc_code"], where="post", label="dcc_code")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("simulation time (ns)")
    axes[2].legend(loc="upper right", fontsize=8)

    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
