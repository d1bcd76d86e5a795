#!/usr/bin/env python3
"""Lane and model benches: characterise the corner, train the logic on the model, then run the model or the transistor lane."""

import argparse
import contextlib
import json
import os
import pathlib
import resource
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from lane_compare import compare_prbs, edge_spread, latch_eye  # noqa: E402
from lane_deck import (CODE_LOAD, DATA_START, UI, LaneError, block_meters, corner_environment,  # noqa: E402
                       simulate_lane, transmit_timing)

MODEL_BITS = 1_000_000
MODEL_SEED = 1
TRAIN_SEED = 1
RESIDUAL_MV = 12.0
OFFSET_BITS = 200_000
RUNS_BITS = 200_000
DUAL_DIRAC_BITS = 20_000
MARGIN_BITS = 20_000


def step(work, text):
    """Tell a waiting user which step the bench is in (tools/run_bench.sh shows progress.log)."""
    print(text, file=sys.stderr, flush=True)
    with open(work / "progress.log", "a") as handle:
        handle.write(text + "\n")


def trained_codes(record, lanes, finished=True):
    """Each lane's (os_code, dsk_code, dcc_code) from the logic's wake-up record.

    With finished False a record that did not reach ACTIVE is accepted, for the
    model's eye at the codes where the logic stopped.
    """
    if finished and record.get("state") != "ACTIVE":
        raise LaneError(f"the logic ended training in {record.get('state')}, not ACTIVE")
    codes = record.get("codes")
    if not isinstance(codes, list) or len(codes) != lanes:
        raise LaneError(f"the training record holds {len(codes) if isinstance(codes, list) else 'no'} lanes")
    result = []
    for lane, entry in enumerate(codes):
        if not isinstance(entry, list) or len(entry) != 4:
            raise LaneError(f"lane {lane}'s codes {entry!r} are not [os, dsk, dcc, cal_en]")
        os_code, dsk_code, dcc_code, cal_en = entry
        if cal_en:
            raise LaneError(f"lane {lane} still has cal_en set after training")
        ranges = ((os_code, 63), (dsk_code, 60), (dcc_code, 15))
        if any(isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top
               for value, top in ranges):
            raise LaneError(f"lane {lane}'s codes {entry!r} are out of range")
        result.append((os_code, dsk_code, dcc_code))
    lane_ok = record.get("lane_ok")
    if isinstance(lane_ok, bool) or not isinstance(lane_ok, int) or not 0 <= lane_ok < 1 << lanes:
        raise LaneError(f"lane_ok {lane_ok!r} is not a mask of {lanes} lanes")
    if finished and not lane_ok & 1:
        raise LaneError("the logic marked lane 0 down")
    return result


def trained_link(env, work, finished=True):
    """Characterise at the corner, train the logic on the model and load its codes into the model lanes.

    The model bench passes finished False, so that a training that does not
    reach ACTIVE still gives the model's eye at the codes where it stopped,
    with no wake-up time.
    """
    step(work, "characterising the blocks at the corner (about 7 to 9 CPU minutes, two ngspice runs at once)")
    params, _ = characterise.measure_corner(env, work / "characterise")
    params_path = work / "model_params.json"
    model.write_params(params, params_path)

    step(work, "training the logic on the link model in cocotb (about 0.2 CPU minutes)")
    link, codes, record = train_on_model(params, params_path, work / "train", finished)
    (work / "training.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"lanes_up = {bin(record['lane_ok']).count('1')}")
    if record.get("state") == "ACTIVE":
        wakeup = record.get("wakeup_ns")
        if isinstance(wakeup, bool) or not isinstance(wakeup, (int, float)):
            raise LaneError(f"the training record gives no wake-up time ({wakeup!r})")
        print(f"wakeup_ns = {wakeup:.1f}")
    else:
        step(work, f"the logic ended training in {record.get('state')}: no wake-up time")
    print(f"os_code = {codes[0][0]}\ndsk_code = {codes[0][1]}\ndcc_code = {codes[0][2]}")
    return link, codes[0], params_path


def train_on_model(params, params_path, folder, finished=True, residual_mv=None):
    """Trains the logic on the model in cocotb and returns a model link at its codes, the codes and the record.

    With residual_mv the bench adds that residual offset to every model lane
    once the sequencer leaves OFFSET, and the returned link carries it too.
    """
    with residual_environment(residual_mv):
        record = logic.train(params_path, folder, seed=TRAIN_SEED)
    link = model.Link(params, seed=MODEL_SEED)
    codes = trained_codes(record, len(link.lanes), finished)
    for lane, (os_code, dsk_code, dcc_code) in zip(link.lanes, codes):
        lane.set_codes(os_code, dsk_code, dcc_code, False)
        if residual_mv is not None:
            lane.residual_mv = residual_mv
    return link, codes, record


@contextlib.contextmanager
def residual_environment(residual_mv):
    """LOGIC_RESIDUAL_MV for the cocotb run, which takes its environment from this process."""
    saved = os.environ.pop("LOGIC_RESIDUAL_MV", None)
    if residual_mv is not None:
        os.environ["LOGIC_RESIDUAL_MV"] = repr(float(residual_mv))
    try:
        yield
    finally:
        os.environ.pop("LOGIC_RESIDUAL_MV", None)
        if saved is not None:
            os.environ["LOGIC_RESIDUAL_MV"] = saved


def run_model(link, work, params_path):
    step(work, f"sixteen model lanes, {MODEL_BITS} PRBS7 bits each")
    began = time.process_time()
    result = model.eye_width_ui(link, bits=MODEL_BITS)
    for lane in result["lanes"]:
        print(f"lane_{lane['lane']}_width_ui = {lane['width_ui']:.4f}")
    print(f"eye_width_ui = {result['width_ui']:.4f}")
    print(f"worst_lane = {result['worst_lane']}")
    print(f"bits = {result['bits']}")
    print(f"model_cpu_s = {time.process_time() - began:.1f}")
    began = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # DUAL-DIRAC ESTIMATES, NOISE AND JITTER OFF
    step(work, f"dual-Dirac widths: {DUAL_DIRAC_BITS} PRBS7 bits, {RUNS_BITS} PRBS31 bits with long runs")
    plain = model.eye_width_dual_dirac_ui(link, model.prbs7(DUAL_DIRAC_BITS))
    print(f"eye_width_dual_dirac_ui = {plain['width_ui']:.4f}")
    print(f"dual_dirac_worst_lane = {plain['worst_lane']}")
    print(f"dual_dirac_bits = {plain['bits']}")
    runs = model.eye_width_dual_dirac_ui(link, model.with_runs(model.prbs31(RUNS_BITS)))
    print(f"eye_width_runs_ui = {runs['width_ui']:.4f}")
    print(f"runs_worst_lane = {runs['worst_lane']}")
    print(f"runs_errors = {sum(lane['errors'] for lane in runs['lanes'])}")
    print(f"runs_bits = {runs['bits']}")

    # VOLTAGE MARGIN AT THE TRAINED CODES
    step(work, f"residual offset of the first error in {MARGIN_BITS} PRBS7 bits, each sign")
    for sign, name in ((1, "pos"), (-1, "neg")):
        margin = model.voltage_margin_mv(link, sign, bits=MARGIN_BITS)
        print(f"margin_{name}_mv = {margin['margin_mv']:.2f}")
        print(f"margin_{name}_lane = {margin['worst_lane']}")
    print(f"margin_bits = {MARGIN_BITS}")

    # RESIDUAL OFFSET THROUGH TRAINING
    widths = []
    for sign, name in ((1, "pos"), (-1, "neg")):
        residual = sign * RESIDUAL_MV
        step(work, f"training with {residual:+.0f} mV of residual offset on every lane, then {OFFSET_BITS} PRBS7 bits")
        shifted, _, record = train_on_model(link.params, params_path, work / f"train_offset_{name}", finished=False,
                                            residual_mv=residual)
        print(f"lanes_up_offset_{name} = {bin(record['lane_ok']).count('1')}")
        result = model.eye_width_ui(shifted, bits=OFFSET_BITS)
        print(f"eye_width_offset_{name}_ui = {result['width_ui']:.4f}")
        print(f"offset_{name}_worst_lane = {result['worst_lane']}")
        widths.append(result["width_ui"])
    print(f"eye_width_offset_ui = {min(widths):.4f}")
    print(f"offset_bits = {OFFSET_BITS}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"estimates_cpu_s = {time.process_time() - began:.1f}")
    print(f"offset_training_cpu_s = {after.ru_utime + after.ru_stime - children.ru_utime - children.ru_stime:.1f}")


def run_lane(env, work, codes, link, bits_count, data_start=DATA_START):
    trim, dsk, dcc = codes
    vdd = env["vdd"]
    step(work, "transmit clock timing")
    timing = transmit_timing(env, work / "txclock")

    bits = measure.prbs7(bits_count)
    step(work, f"transistor lane, {bits_count} PRBS7 bits (about 23 CPU minutes at tt)")
    sim_time, signals, sent, start, first_bit = simulate_lane(env, work / "final", bits, timing, trim, dsk, dcc,
                                                              data_start)

    # BYTE COMPARISON
    received = measure.sample_bytes(sim_time, signals["v(rxclk2)"], [signals[f"v(q{i})"] for i in range(8)],
                                    vdd, edge="fall")
    try:
        errors, compared = compare_prbs(received, sent, first_bit, len(bits))
    except (LaneError, measure.MeasureError):
        print("aligned = 0")
        raise
    print(f"first_data_ns = {start * 1e9:.3f}")
    print(f"handover_ns = {(start - CODE_LOAD) * 1e9:.3f}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")

    # EYE AT THE LATCH INPUT, TRANSISTORS AGAINST THE MODEL
    eye, phase = latch_eye(sim_time, signals, sent, timing, first_bit, len(bits))
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    if link is not None:
        modelled = model.eye_height_mv(link.lanes[0], phase * 1e12, bits=len(bits))
        print(f"model_eye_height_mv = {modelled:.2f}")
        print(f"height_error_pct = {height_error_pct(modelled, eye.height * 1e3):.2f}")

    # EDGE SPREAD AT THE LATCH OUTPUT
    slot0 = timing[0] + timing[1]
    spread = edge_spread(sim_time, signals["v(xslice.xrx.nrz)"], slot0, vdd,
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
    energy = measure.energy_per_bit(sim_time, currents, vdd, t0, t1, weights, UI)
    print(f"energy_pj = {energy:.4f}")
    for name in currents:
        share = measure.energy_per_bit(sim_time, {name: currents[name]}, vdd, t0, t1, {name: weights[name]}, UI)
        print(f"energy_{name[1:]}_pj = {share:.4f}")
    blocks = block_energies(sim_time, signals, vdd, t0, t1)
    for name, share in blocks.items():
        print(f"energy_block_{name}_pj = {share:.4f}")
    print(f"energy_unmetered_pj = {energy - sum(blocks.values()):.4f}")


# BLOCK GROUPS OF THE ENERGY TABLE
# Meter names are the instance names in spice/*_lane.sp; the clock lane's
# blocks count a sixteenth.

BLOCK_GROUPS = {
    "pulse_drv": ["xtx.vm_drv"],
    "ser_tree_hr_mux": ["xtx.vm_ser", "xtx.vm_mux"],
    "rx_latch_dac": ["xrx.vm_latch", "xrx.vm_dac"],
    "samplers": ["xrx.vm_even", "xrx.vm_odd", "xrx.vm_load_even", "xrx.vm_load_odd"],
    "demux_dividers": ["xrx.vm_div4", "xrx.vm_div2", "xrx.vm_dmx"],
    "dly_line_pi4": ["xrx.vm_dly", "xrx.vm_pi"],
    "clock_tx": ["xclktx.vm_in", "xclktx.vm_div4", "xclktx.vm_div2", "xclktx.vm_muxp", "xclktx.vm_muxn",
                 "xclktx.vm_drvp", "xclktx.vm_drvn"],
    "clock_rx": ["xclkrx.vm_rx"],
}
CLOCK_GROUPS = ("clock_tx", "clock_rx")


def block_energies(sim_time, signals, vdd, t0, t1):
    """Energy per bit of each block group from the meters in its supply pins, in pJ."""
    saved = {meter for meters in block_meters().values() for meter in meters}
    grouped = [f"i(v.xslice.{meter})" for meters in BLOCK_GROUPS.values() for meter in meters]
    if sorted(grouped) != sorted(saved):
        raise LaneError(f"the block groups and the lane's meters differ: {sorted(set(grouped) ^ saved)}")
    missing = sorted(name for name in grouped if name not in signals)
    if missing:
        raise LaneError(f"no saved current for {', '.join(missing)}")
    energies = {}
    for group, meters in BLOCK_GROUPS.items():
        currents = {meter: signals[f"i(v.xslice.{meter})"] for meter in meters}
        weight = 1 / 16 if group in CLOCK_GROUPS else 1.0
        energies[group] = measure.energy_per_bit(sim_time, currents, vdd, t0, t1,
                                                 {meter: weight for meter in meters}, UI)
    return energies


def height_error_pct(modelled, transistors):
    """Model eye height against the transistors', in percent of the transistors'."""
    if not transistors > 0:
        raise LaneError(f"the transistor eye is closed ({transistors:.2f} mV), so no agreement can be taken")
    return abs(modelled - transistors) / transistors * 100.0


def parse_codes(text):
    try:
        values = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not os,dsk,dcc") from None
    if len(values) != 3:
        raise argparse.ArgumentTypeError(f"{text!r} is not os,dsk,dcc")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="the model bench: stop after the model lanes")
    parser.add_argument("--bits", type=int, default=256)
    parser.add_argument("--handover-ns", type=float, default=(DATA_START - CODE_LOAD) * 1e9,
                        help="time from the trimmed code's load to the first data byte, for a hand run of the handover")
    parser.add_argument("--codes", type=parse_codes,
                        help="os,dsk,dcc for a hand run of the transistor lane; skips characterisation and training")
    args = parser.parse_args()

    env = corner_environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    if args.codes is not None:
        if args.model:
            parser.error("--codes is for the transistor lane only")
        run_lane(env, work, args.codes, None, args.bits, CODE_LOAD + args.handover_ns * 1e-9)
        return
    link, codes, params_path = trained_link(dict(os.environ), work, finished=not args.model)
    if args.model:
        run_model(link, work, params_path)
    else:
        run_lane(env, work, codes, link, args.bits)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, characterise.CharacteriseError, logic.BenchError, model.ParamError,
            model.EyeError, RuntimeError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
