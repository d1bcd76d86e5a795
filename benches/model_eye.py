#!/usr/bin/env python3
"""Eye width of the sixteen model lanes at one corner's parameters, with ideal training codes or the logic's."""

import argparse
import json
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane as lane_bench  # noqa: E402
import model  # noqa: E402


def ideal(args):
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
    return 1 if any(lane["errors"] for lane in result["lanes"]) else 0


def trained(args):
    """The model bench's figures on a parameter file, trained by the logic in cocotb."""
    params = model.load_params(args.params)
    work = pathlib.Path(args.work or ROOT / "build" / "model_eye" / params.corner).resolve()
    work.mkdir(parents=True, exist_ok=True)
    link, codes, record = lane_bench.train_on_model(params, args.params, work / "train", finished=False)
    (work / "training.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"corner = {params.corner}")
    print(f"state = {record.get('state')}")
    print(f"lanes_up = {bin(record['lane_ok']).count('1')}")
    print(f"os_code = {codes[0][0]}\ndsk_code = {codes[0][1]}\ndcc_code = {codes[0][2]}")
    lane_bench.run_model(link, work, args.params)
    return 0


def offset_sweep(args):
    """Errors of one model lane at each offset code, its deskew and duty codes held, as the hand runs of the transistor lane take them."""
    params = model.load_params(args.params)
    dsk_code, dcc_code = args.clock
    print(f"corner = {params.corner}")
    for os_code in args.offset_codes:
        row = []
        for bits in (320, 20_000):
            link = model.Link(params, seed=args.seed)
            lane = link.lanes[args.lane]
            lane.set_codes(os_code, dsk_code, dcc_code, False)
            result = model.lane_errors(lane, bits)
            row.append(f"{result['errors']} in {result['compared']}")
        residual = link.lanes[args.lane].offset_mv - params.dac_mv[os_code]
        print(f"os_code {os_code:2d}: residual {residual:+6.2f} mV, errors {row[0]} (320 bits), {row[1]} (20000 bits)")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="a parameter file written by benches/characterise.py")
    parser.add_argument("--bits", type=int, default=1_000_000, help="PRBS7 bits a lane with ideal codes")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--logic", action="store_true",
                        help="train with the logic in cocotb and print every figure of the model bench")
    parser.add_argument("--work", help="run folder with --logic (default build/model_eye/CORNER)")
    parser.add_argument("--offset-codes", type=codes, help="errors of one lane at each of these offset codes")
    parser.add_argument("--clock", type=codes, default=(30, 8), help="dsk,dcc held with --offset-codes")
    parser.add_argument("--lane", type=int, default=0)
    args = parser.parse_args()
    if args.offset_codes:
        if len(args.clock) != 2:
            parser.error("--clock takes dsk,dcc")
        return offset_sweep(args)
    return trained(args) if args.logic else ideal(args)


def codes(text):
    try:
        return tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes") from None


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ParamError, model.EyeError, lane_bench.logic.BenchError, ValueError, RuntimeError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
