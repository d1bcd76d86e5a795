import json
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from link_bench import (A_CAL_FAIL, as_int, A_CONTROL, A_LANE_OK, A_STATUS, LANES,
                                    P_DESKEW, P_ERRORS, P_OFFSET, STATES, UI_PS, Bench, load_params, model,
                                    phase_error, record, reference_centre)

OUTPUTS = ("tx_byte", "os_code", "dsk_code", "dcc_code", "cal_en", "core_clk", "rx_data", "reg_rdata",
           "link_up", "lane_ok")
WAKEUP_LIMIT_NS = 2000
CENTRE_TOLERANCE_PS = 4.0
DUTY_TOLERANCE_PS = 3.0
CONTROL_START = 0x1
CONTROL_PRBS = 0x2
CONTROL_OVERRIDE = 0x4


# HELPERS

def set_skew(link, lane, skew_ps):
    link.lanes[lane].skew_ps = skew_ps


def set_offset(link, lane, offset_mv):
    link.lanes[lane].offset_mv = offset_mv


async def wake(dut, corner, seed, params=None, adjust=None, **bench_options):
    params = load_params(corner) if params is None else params
    link = model.Link(params, seed=seed)
    if adjust:
        adjust(link)
    bench = Bench(dut, link, seed, **bench_options)
    await bench.reset()
    cocotb.start_soon(bench.run())
    state = await bench.wait_link(WAKEUP_LIMIT_NS + 200)
    return bench, link, params, state


async def stop(bench):
    bench.running = False
    await FallingEdge(bench.dut.tx_clk2)
    await FallingEdge(bench.dut.tx_clk2)


async def common_checks(bench, state, usable, case):
    """Link up in time, clean PRBS on the usable lanes, one-code steps and the handover."""
    problems = []
    if state != "ACTIVE":
        problems.append(f"ended in {state}")
        return problems
    wakeup = bench.wakeup_ns()
    if wakeup is None or wakeup > WAKEUP_LIMIT_NS:
        problems.append(f"wake-up {wakeup} ns")
    lane_ok = as_int(bench.dut.lane_ok)
    expected = sum(1 << lane for lane in usable)
    if lane_ok != expected:
        problems.append(f"lane_ok {lane_ok:04x}, expected {expected:04x}")
    # the counts hold every error since CHECK armed its checker
    counts = [await bench.read(P_ERRORS + lane) for lane in range(LANES)]
    for lane in usable:
        if counts[lane]:
            problems.append(f"lane {lane}: {counts[lane]} PRBS7 error words since CHECK")
    problems.extend(f"lane {lane}: deskew step {old} to {new}" for lane, old, new in bench.step_errors)
    problems.extend(bench.handover_errors(usable))
    problems.extend(offset_errors(bench, usable))
    record(case, wakeup_ns=wakeup, rx_delay_ps=bench.rx_delay_ps, phases=bench.phases,
           codes=[list(codes) for codes in bench.seen], duty_ps=duty_residuals(bench), problems=problems)
    return problems


def duty_residuals(bench):
    """Skew between the two sampler clocks that the trim leaves on each lane, in ps."""
    params = bench.link.params
    residuals = []
    for lane in range(LANES):
        _, dsk_code, dcc_code, _ = bench.seen[lane]
        residuals.append(round(params.clock_odd_ps[dsk_code] - params.clock_even_ps[dsk_code] - UI_PS
                               + params.dcc_ps[dcc_code] - params.dcc_ps[params.dcc_reference]
                               + bench.link.lanes[lane].duty_ps, 2))
    return residuals


def offset_errors(bench, usable):
    """Every usable lane trimmed to within one and a half DAC steps of its offset."""
    params = bench.link.params
    dac = list(params.dac_mv)
    step = (dac[-1] - dac[0]) / (len(dac) - 1)
    problems = []
    for lane in usable:
        code = bench.seen[lane][0]
        residual = bench.link.lanes[lane].offset_mv - dac[code]
        if abs(residual) > 1.5 * step:
            problems.append(f"lane {lane}: offset {residual:.1f} mV left at code {code}")
    return problems


def report(dut, case, problems):
    for problem in problems:
        dut._log.error("%s: %s", case, problem)
    assert not problems, f"{case}: {len(problems)} problems"


# RESET

@cocotb.test()
async def reset_unknown(dut):
    """Every output bit of coupler_link is 0 or 1 in reset and after it, clocks running."""
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    unknown_in_reset = count_unknown(dut)
    dut.rst_n.value = 1
    await Timer(20, unit="ns")
    unknown_after = count_unknown(dut)
    unknown = max(unknown_in_reset, unknown_after)
    record("reset_unknown", reset_unknown_bits=unknown)
    assert unknown == 0, f"{unknown_in_reset} unknown output bits in reset, {unknown_after} after"


def count_unknown(dut):
    total = 0
    for name in OUTPUTS:
        text = str(getattr(dut.dut, name).value)
        total += sum(text.count(mark) for mark in "xXzZuUwW-")
    return total


# CALIBRATION HANDOVER

@cocotb.test()
async def handover(dut):
    """At ss_cold the latch leaves calibration at the idle line's 0 and follows the first frame edges."""
    link = model.Link(load_params("ss_cold"), seed=5)
    bench = Bench(dut, link, 5)
    await bench.reset()
    cocotb.start_soon(bench.run())
    problems = []
    while bench.first_rise_time[0] is None and bench.cycle < 2 * WAKEUP_LIMIT_NS:
        await RisingEdge(dut.core_clk)
    for _ in range(40):
        await RisingEdge(dut.core_clk)
    problems.extend(bench.handover_errors())
    for lane in range(LANES):
        toggles = sum(1 for old, new in zip(bench.received[lane], bench.received[lane][1:]) if old != new)
        if toggles < 16:
            problems.append(f"lane {lane}: latch output toggled {toggles} times on the first training bits")
    record("handover", cal_en_fall_ns=None if bench.cal_en_fall_time is None else bench.cal_en_fall_time / 1000,
           first_edge_ns=None if bench.first_rise_time[0] is None else bench.first_rise_time[0] / 1000)
    await stop(bench)
    report(dut, "handover", problems)


# WAKE-UP AT EACH CORNER

async def wakeup_case(dut, corner, seed):
    bench, link, params, state = await wake(dut, corner, seed)
    problems = await common_checks(bench, state, range(LANES), f"wakeup_{corner}")
    if state == "ACTIVE":
        lane = 0
        os_code, dsk_code, dcc_code, _ = bench.codes[lane]
        centres = reference_centre(params, seed, lane, os_code)
        delay = link.lanes[lane].clock_delay_ps(dsk_code)
        if centres[0] is None:
            problems.append("no passing phase in the reference sweep of lane 0")
        elif abs(phase_error(delay, centres[0])) > CENTRE_TOLERANCE_PS:
            problems.append(f"lane 0 trained at {delay:.1f} ps, reference eye centre {centres[0]:.1f} ps")
    dut._log.info("wakeup_%s: %s ns, rx phase %d ps", corner, bench.wakeup_ns(), bench.rx_delay_ps)
    record(f"wakeup_{corner}", corner=corner, wakeup_ns=bench.wakeup_ns(), state=state)
    await stop(bench)
    report(dut, f"wakeup_{corner}", problems)


@cocotb.test()
async def wakeup_tt(dut):
    await traced_wakeup(dut)


async def traced_wakeup(dut):
    params = load_params("tt")
    link = model.Link(params, seed=11)
    bench = Bench(dut, link, 11)
    bench.tracing = True
    await bench.reset()
    cocotb.start_soon(bench.run())
    state = await bench.wait_link(WAKEUP_LIMIT_NS + 200)
    states = bench.trace
    path = os.environ.get("LOGIC_TRACE")
    if path:
        with open(path, "w") as handle:
            handle.write("time_ns,state,os_code,dsk_code,dcc_code,cal_en\n")
            for row in states:
                handle.write(",".join(str(value) for value in row) + "\n")
    bench.tracing = False
    problems = await common_checks(bench, state, range(LANES), "wakeup_tt")
    if state == "ACTIVE":
        os_code, dsk_code, _, _ = bench.codes[0]
        centres = reference_centre(params, 11, 0, os_code)
        delay = link.lanes[0].clock_delay_ps(dsk_code)
        if centres[0] is None or abs(phase_error(delay, centres[0])) > CENTRE_TOLERANCE_PS:
            problems.append(f"lane 0 trained at {delay:.1f} ps, reference eye centre {centres[0]} ps")
    dut._log.info("wakeup_tt: %s ns, rx phase %d ps", bench.wakeup_ns(), bench.rx_delay_ps)
    record("wakeup_tt", corner="tt", wakeup_ns=bench.wakeup_ns(), state=state)
    await stop(bench)
    report(dut, "wakeup_tt", problems)


@cocotb.test()
async def wakeup_ss_hot(dut):
    await wakeup_case(dut, "ss_hot", 12)


@cocotb.test()
async def wakeup_ss_cold(dut):
    await wakeup_case(dut, "ss_cold", 13)


@cocotb.test()
async def wakeup_ff_hot(dut):
    await wakeup_case(dut, "ff_hot", 14)


@cocotb.test()
async def wakeup_ff_cold(dut):
    await wakeup_case(dut, "ff_cold", 15)


# TRAINING ON GIVEN PARAMETERS

@cocotb.test(skip=not os.environ.get("LOGIC_PARAMS"))
async def wakeup_given(dut):
    """Wake-up on the parameter file in LOGIC_PARAMS, for a bench that characterises its own corner."""
    params = model.load_params(os.environ["LOGIC_PARAMS"])
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    bench, link, params, state = await wake(dut, params.corner, seed, params=params)
    problems = await common_checks(bench, state, range(LANES), "wakeup_given")
    record("wakeup_given", corner=params.corner, state=state, wakeup_ns=bench.wakeup_ns(),
           codes=[list(codes) for codes in bench.seen], lane_ok=as_int(dut.lane_ok))
    await stop(bench)
    report(dut, "wakeup_given", problems)


# TRAINING SPREAD

@cocotb.test(skip=not os.environ.get("LOGIC_SPREAD"))
async def training_spread(dut):
    """Eye-centre and duty error of every lane after training, for each corner and seed in LOGIC_SPREAD."""
    problems = []
    for corner, seed in json.loads(os.environ["LOGIC_SPREAD"]):
        bench, link, params, state = await wake(dut, corner, seed)
        found = await common_checks(bench, state, range(LANES), f"training_spread_{corner}_{seed}")
        errors = []
        if state == "ACTIVE":
            for lane in range(LANES):
                os_code, dsk_code, _, _ = bench.codes[lane]
                centre = reference_centre(params, seed, lane, os_code)[0]
                delay = link.lanes[lane].clock_delay_ps(dsk_code)
                errors.append(None if centre is None else round(phase_error(delay, centre), 2))
        record("training_spread", corner=corner, seed=seed, state=state, wakeup_ns=bench.wakeup_ns(),
               centre_error_ps=errors, duty_ps=duty_residuals(bench) if state == "ACTIVE" else [])
        problems.extend(f"{corner} seed {seed}: {problem}" for problem in found)
        await stop(bench)
    report(dut, "training_spread", problems)


# FAILURES

@cocotb.test()
async def calibration_fail(dut):
    """An offset beyond the DAC range on lane 5 takes that lane down and no other."""
    top = max(abs(value) for value in load_params("ss_cold").dac_mv)

    def beyond_range(link):
        set_offset(link, 5, top + 40.0)

    bench, link, params, state = await wake(dut, "ss_cold", 21, adjust=beyond_range)
    usable = [lane for lane in range(LANES) if lane != 5]
    problems = await common_checks(bench, state, usable, "calibration_fail")
    cal_fail = await bench.read(A_CAL_FAIL)
    if cal_fail != 1 << 5:
        problems.append(f"calibration failures {cal_fail:04x}, expected 0020")
    await stop(bench)
    report(dut, "calibration_fail", problems)


@cocotb.test()
async def dead_clock(dut):
    """With no forwarded clock the sequencer leaves CLOCK on its 256-cycle time-out."""
    link = model.Link(load_params("tt"), seed=31)
    link.clock_alive = False
    bench = Bench(dut, link, 31)
    await bench.reset()
    cocotb.start_soon(bench.run())
    problems = []
    cycles = 0
    state = "IDLE"
    while state not in ("FAIL", "ACTIVE") and cycles < 600:
        await RisingEdge(dut.core_clk)
        cycles += 1
        state = await bench.peek_state()
    status = await bench.read(A_STATUS)
    if state != "FAIL" or not status & 0x10:
        problems.append(f"ended in {state} with status {status:04x}, expected FAIL on the clock time-out")
    if not 256 <= cycles <= 270:
        problems.append(f"failed after {cycles} core cycles, the time-out is 256")
    if as_int(dut.link_up):
        problems.append("link_up asserted")
    record("dead_clock", cycles=cycles, state=state)
    await stop(bench)
    link.clock_alive = True
    report(dut, "dead_clock", problems)


# DESKEW CASES

@cocotb.test()
async def cut_window(dut):
    """An 80 ps range cuts lane 2's window in two, and the fold over one UI centres it."""
    params = load_params("ff_cold")
    even = list(params.clock_even_ps)
    odd = list(params.clock_odd_ps)
    span = even[-1] - even[0]
    squeeze = 80.0 / span
    params = params.replace(clock_even_ps=[even[0] + (value - even[0]) * squeeze for value in even],
                            clock_odd_ps=[odd[0] + (value - odd[0]) * squeeze for value in odd])
    start = params.clock_even_ps[0]
    centre_zero = reference_centre(params, 41, 0, 32)[0]

    def place(link):
        # lane 2: eye centre 8.75 ps into the range, both sides cut; lane 3 sees two edges
        set_skew(link, 2, wrap(centre_zero - (start + 8.75)))
        set_skew(link, 3, wrap(centre_zero - (start + 36.25)))

    bench, link, params, state = await wake(dut, "ff_cold", 41, params=params, adjust=place)
    problems = await common_checks(bench, state, range(LANES), "cut_window")
    if state == "ACTIVE":
        os_code, dsk_code, _, _ = bench.codes[2]
        centres = reference_centre(params, 41, 2, os_code, adjust=place)
        delay = link.lanes[2].clock_delay_ps(dsk_code)
        error = None if centres[0] is None else phase_error(delay, centres[0])
        record("cut_window", lane=2, code=dsk_code, error_ps=error)
        if error is None or abs(error) > CENTRE_TOLERANCE_PS:
            problems.append(f"lane 2 trained at {delay:.1f} ps, reference eye centre {centres[0]} ps")
    await stop(bench)
    report(dut, "cut_window", problems)


def wrap(value):
    value = value % UI_PS
    return value - UI_PS if value > UI_PS / 2 else value


@cocotb.test()
async def duty_rise_fall(dut):
    """A 12 ps rise-to-fall skew in the data path stays out of the duty trim."""
    params = load_params("ss_hot")
    params = params.replace(pwd_ps=12.0)
    bench, link, params, state = await wake(dut, "ss_hot", 51, params=params)
    problems = await common_checks(bench, state, range(LANES), "duty_rise_fall")
    residuals = duty_residuals(bench) if state == "ACTIVE" else []
    for lane, residual in enumerate(residuals):
        if abs(residual) > DUTY_TOLERANCE_PS:
            problems.append(f"lane {lane}: duty error {residual:.2f} ps after trim code {bench.seen[lane][2]}")
    worst = max((abs(value) for value in residuals), default=None)
    record("duty_rise_fall", worst_duty_ps=worst, residual_ps=residuals)
    await stop(bench)
    report(dut, "duty_rise_fall", problems)


@cocotb.test()
async def span_skew(dut):
    """Lane skews over a whole UI, random divider phases, one-code steps only."""
    def spread(link):
        for lane in range(1, LANES):
            set_skew(link, lane, -UI_PS / 2 + UI_PS * lane / LANES)

    bench, link, params, state = await wake(dut, "ss_cold", 61, adjust=spread)
    problems = await common_checks(bench, state, range(LANES), "span_skew")
    await stop(bench)
    report(dut, "span_skew", problems)


# WORDS AND PHASES

@cocotb.test()
async def word_skew(dut):
    """Lanes a word apart with unequal divider phases deliver each cycle's user words together."""
    extra = [2 if lane % 3 == 1 else 0 for lane in range(LANES)]
    phases = [lane % 4 for lane in range(LANES)]
    bench, link, params, state = await wake(dut, "tt", 71, phases=phases, extra_bytes=extra)
    problems = await common_checks(bench, state, range(LANES), "word_skew")
    if state == "ACTIVE":
        sent, seen = [], []
        for count in range(120):
            await FallingEdge(dut.core_clk)
            words = [(count * 37 + lane * 4099 + 0x1234) & 0xFFFF for lane in range(LANES)]
            dut.tx_data.value = sum(word << (16 * lane) for lane, word in enumerate(words))
            sent.append(words)
            value = as_int(dut.rx_data)
            seen.append([(value >> (16 * lane)) & 0xFFFF for lane in range(LANES)])
        latency = None
        for shift in range(1, 60):
            if all(seen[index][0] == sent[index - shift][0] for index in range(shift + 10, 120)):
                latency = shift
                break
        if latency is None:
            problems.append("lane 0 user words never arrive")
        else:
            for lane in range(LANES):
                if not all(seen[index][lane] == sent[index - latency][lane] for index in range(latency + 10, 120)):
                    problems.append(f"lane {lane}: user words not in the cycle of lane 0")
        record("word_skew", latency_cycles=latency)
    await stop(bench)
    report(dut, "word_skew", problems)


@cocotb.test()
async def receive_phases(dut):
    """The receive clock at two more phases against the core clock."""
    problems = []
    for number, rx_delay in enumerate((40, 290)):
        bench, link, params, state = await wake(dut, "tt", 81 + number, rx_delay_ps=rx_delay)
        found = await common_checks(bench, state, range(LANES), "receive_phases")
        problems.extend(f"rx phase {rx_delay} ps: {problem}" for problem in found)
        await stop(bench)
    report(dut, "receive_phases", problems)


# REGISTERS

@cocotb.test()
async def registers(dut):
    """Register access, code override by single steps and the saturating error count."""
    bench, link, params, state = await wake(dut, "tt", 91)
    problems = []
    if state != "ACTIVE":
        problems.append(f"ended in {state}")
    else:
        if await bench.read(A_CONTROL) != CONTROL_START:
            problems.append("control register does not read back start")
        status = await bench.read(A_STATUS)
        if status & 0x7 != STATES.index("ACTIVE") or not status & 0x8:
            problems.append(f"status {status:04x}")
        if await bench.read(A_LANE_OK) != 0xFFFF:
            problems.append("lane_ok register is not all ones")

        # saturating count
        await bench.write(A_CONTROL, CONTROL_START | CONTROL_PRBS)
        for _ in range(64):
            await RisingEdge(dut.core_clk)
        for lane in range(LANES):
            await bench.write(P_ERRORS + lane, 0)
        bench.flip_lane = 7
        bench.flip_cycles = 2 * 400
        for _ in range(450):
            await RisingEdge(dut.core_clk)
        counts = [await bench.read(P_ERRORS + lane) for lane in range(LANES)]
        if counts[7] != 0xFF:
            problems.append(f"lane 7 error count {counts[7]} after 400 bad words, expected 255")
        if any(counts[lane] for lane in range(LANES) if lane != 7):
            problems.append(f"errors on clean lanes: {counts}")
        await bench.write(P_ERRORS + 7, 0)
        if await bench.read(P_ERRORS + 7) != 0:
            problems.append("lane 7 error count not cleared by a write")
        await bench.write(A_CONTROL, CONTROL_START)

        # code override
        wanted = None
        for lane in range(LANES):
            os_code = await bench.read(P_OFFSET + lane)
            deskew = await bench.read(P_DESKEW + lane)
            if lane == 3:
                code = deskew & 0x3F
                code = code + 8 if code < 40 else code - 8
                deskew = code | (5 << 8)
                wanted = deskew
            await bench.write(P_OFFSET + lane, os_code)
            await bench.write(P_DESKEW + lane, deskew)
        await bench.write(A_CONTROL, CONTROL_START | CONTROL_OVERRIDE)
        for _ in range(20):
            await RisingEdge(dut.core_clk)
        got = await bench.read(P_DESKEW + 3)
        if got != wanted:
            problems.append(f"lane 3 reads {got:04x} under override, {wanted:04x} written")
        problems.extend(f"lane {lane}: deskew step {old} to {new}" for lane, old, new in bench.step_errors)
        await bench.write(A_CONTROL, CONTROL_START)
    record("registers", problems=problems)
    await stop(bench)
    report(dut, "registers", problems)
