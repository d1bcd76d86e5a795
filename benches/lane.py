#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor slice, pads and channel at one corner."""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import offset_search  # noqa: E402
from lane_compare import compare_prbs, edge_spread, latch_eye  # noqa: E402
from lane_deck import (PROBE_BITS, UI, LaneError, corner_environment, simulate_lane,  # noqa: E402
                       transmit_timing)
from lane_search import PROBE_CODE, choose_deskew_code, deskew_delays  # noqa: E402


def step(work, text):
    """Tell a waiting user which step the bench is in (tools/run_bench.sh shows progress.log)."""
    print(text, file=sys.stderr, flush=True)
    with open(work / "progress.log", "a") as handle:
        handle.write(text + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--dsk", type=int, help="deskew code, skips the search")
    parser.add_argument("--trim", type=int, help="offset code, skips the search")
    args = parser.parse_args()

    env = corner_environment()
    vdd = env["vdd"]
    work = pathlib.Path(env["SIGNOFF_DIR"])

    if args.trim is None:
        step(work, "offset search on transistors")
        codes = offset_search.find_codes(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work / "offset")
        trim = codes["trim_code"]
        print(f"up_code = {codes['up_code']}\ndown_code = {codes['down_code']}")
    else:
        trim = args.trim
    print(f"trim_code = {trim}")

    step(work, "transmit clock timing")
    timing = transmit_timing(env, work / "txclock")
    dcc = 4

    if args.dsk is None:
        step(work, "deskew delay table and probe run")
        table = deskew_delays(env, work / "deskew")
        probe_bits = measure.prbs7(PROBE_BITS)
        time, signals, _, _, _ = simulate_lane(env, work / "probe", probe_bits, timing, trim, PROBE_CODE, dcc)
        dsk = choose_deskew_code(table, (time, signals), vdd)
    else:
        dsk = args.dsk
    print(f"dsk_code = {dsk}")

    bits = measure.prbs7(args.bits)
    step(work, f"transistor lane, {args.bits} PRBS7 bits (about 30 CPU minutes)")
    time, signals, sent, start, first_bit = simulate_lane(env, work / "final", bits, timing, trim, dsk, dcc)

    # BYTE COMPARISON
    received = measure.sample_bytes(time, signals["v(rxclk2)"], [signals[f"v(q{i})"] for i in range(8)],
                                    vdd, edge="fall")
    errors, compared = compare_prbs(received, sent, first_bit, len(bits))
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    eye = latch_eye(time, signals, sent, timing, first_bit, len(bits))
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")

    # EDGE SPREAD AT THE LATCH OUTPUT
    slot0 = timing[0] + timing[1]
    spread = edge_spread(time, signals["v(xslice.xrx.nrz)"], slot0, vdd,
                         slot0 + first_bit * UI, slot0 + (first_bit + len(bits)) * UI)
    print(f"ddj_ps = {spread['all'] * 1e12:.2f}")
    print(f"ddj_rise_ps = {spread['rise'] * 1e12:.2f}")
    print(f"ddj_fall_ps = {spread['fall'] * 1e12:.2f}")
    print(f"rise_minus_fall_ps = {spread['rise_minus_fall'] * 1e12:.2f}")

    # ENERGY
    t0 = start + 1e-9
    t1 = start + len(bits) * UI
    currents = {name: signals[f"i({name})"] for name in ("vtxd", "vrxd", "vtxc", "vrxc")}
    weights = {"vtxd": 1.0, "vrxd": 1.0, "vtxc": 1 / 16, "vrxc": 1 / 16}
    energy = measure.energy_per_bit(time, currents, vdd, t0, t1, weights, UI)
    print(f"energy_pj = {energy:.4f}")
    for name in currents:
        share = measure.energy_per_bit(time, {name: currents[name]}, vdd, t0, t1, {name: weights[name]}, UI)
        print(f"energy_{name[1:]}_pj = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, offset_search.SearchError, RuntimeError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
