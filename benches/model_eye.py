#!/usr/bin/env python3
"""Eye width of the sixteen model lanes at one corner's parameters, with ideal training codes."""

import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="a parameter file written by benches/characterise.py")
    parser.add_argument("--bits", type=int, default=1_000_000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    link = model.Link(model.load_params(args.params), seed=args.seed)
    codes = model.train(link)
    began = time.process_time()
    result = model.eye_width_ui(link, bits=args.bits)
    cpu = time.process_time() - began

    print(f"corner = {link.params.corner}")
    print(f"bits = {result['bits']}")
    for lane, (os_code, dsk_code, dcc_code) in zip(result["lanes"], codes):
        print(f"lane {lane['lane']:2d}: codes {os_code:2d} {dsk_code:2d} {dcc_code:2d}  even {lane['even_ps']:6.2f} ps"
              f"  odd {lane['odd_ps']:6.2f} ps  width {lane['width_ui']:.3f} UI  errors {lane['errors']}"
              f" of {lane['compared']}")
    print(f"eye_width_ui = {result['width_ui']:.4f}")
    print(f"worst_lane = {result['worst_lane']}")
    print(f"model_cpu_s = {cpu:.1f}")
    if any(lane["errors"] for lane in result["lanes"]):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (model.ParamError, model.EyeError, ValueError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
