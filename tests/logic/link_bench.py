import json
import math
import os
import random
from collections import deque

import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import model

LANES = 16
UI_PS = 62.5
CORE_PS = 1000
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

STATES = ("IDLE", "CLOCK", "OFFSET", "DESKEW", "ALIGN", "CHECK", "ACTIVE", "FAIL")
CALIBRATING = ("IDLE", "CLOCK", "OFFSET")
MARKER = 0xFF00

# REGISTER MAP
A_CONTROL = 0x00
A_STATUS = 0x01
A_LANE_OK = 0x02
A_CAL_FAIL = 0x03
A_DSK_FAIL = 0x04
A_LINK_FAIL = 0x05
A_WAKEUP = 0x07
P_OFFSET = 0x10
P_DESKEW = 0x20
P_ERRORS = 0x30


def params_path(corner):
    root = os.environ.get("LOGIC_ROOT", os.getcwd())
    return os.path.join(root, "tests", "cases", f"model_params_{corner}.json")


def load_params(corner):
    return model.load_params(params_path(corner))


def as_int(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def from_gray(value):
    binary = 0
    while value:
        binary ^= value
        value >>= 1
    return binary


def record(case, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **figures}) + "\n")


def residual_from_environment():
    """Residual offset in mV that LOGIC_RESIDUAL_MV asks to place on every lane after OFFSET, or None."""
    text = os.environ.get("LOGIC_RESIDUAL_MV")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"LOGIC_RESIDUAL_MV={text!r} is not a number of mV") from None
    if not math.isfinite(value):
        raise ValueError(f"LOGIC_RESIDUAL_MV={text!r} is not a number of mV")
    return value


def prbs7_bits(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


class Bench:
    """Drives coupler_link against the link model, one lane per model lane."""

    def __init__(self, dut, link, seed, rx_delay_ps=None, phases=None, extra_bytes=None):
        self.dut = dut
        self.link = link
        self.random = random.Random(seed)
        self.rx_delay_ps = self.random.randrange(0, 500) if rx_delay_ps is None else rx_delay_ps
        self.phases = [self.random.randrange(4) for _ in range(LANES)] if phases is None else list(phases)
        self.extra_bytes = [0] * LANES if extra_bytes is None else list(extra_bytes)
        base = min(lane.clock_delay_ps(0) for lane in link.lanes)
        self.delay_base = base - 40.0
        self.codes = [None] * LANES
        self.seen = [None] * LANES
        self.delays = [0] * LANES
        # The divider's start phase slips the byte boundary by two bits an 8 GHz cycle.
        self.pending_bits = [0] * LANES
        self.pending_count = [2 * phase for phase in self.phases]
        self.last_buses = None
        self.capturing = False
        self.received = [[] for _ in range(LANES)]
        self.late = [deque([0] * extra) for extra in self.extra_bytes]
        self.flip_lane = None
        self.flip_cycles = 0
        self.running = True
        self.cycle = 0
        self.reset_time = None
        self.link_up_time = None
        self.cal_en_fall_time = None
        self.first_rise_time = [None] * LANES
        self.last_cal_bits = [None] * LANES
        self.quiet_bits = [[] for _ in range(LANES)]
        self.step_errors = []
        self.os_history = [[] for _ in range(LANES)]
        self.trace = []
        self.tracing = False
        self.last_cal = 0
        self.residual_mv = residual_from_environment()
        self.residual_time = None

    # SET-UP

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.tx_data.value = 0
        dut.model_bytes.value = 0
        dut.rx_delay_ps.value = self.rx_delay_ps
        dut.clock_alive.value = int(self.link.clock_alive)
        self.update_delays(force=True)
        dut.ring_restart.value = 1
        await Timer(20, unit="ns")
        dut.ring_restart.value = 0
        await FallingEdge(dut.tx_clk2)
        dut.rst_n.value = 1
        self.reset_time = now_ps(dut)

    def update_delays(self, force=False):
        changed = force
        for lane in range(LANES):
            code = 0 if self.codes[lane] is None else self.codes[lane][1]
            delay = self.link.lanes[lane].clock_delay_ps(code) - self.delay_base + 125 * self.phases[lane]
            delay = int(round(delay))
            if delay != self.delays[lane]:
                self.delays[lane] = delay
                changed = True
        if changed:
            bus = 0
            for lane in range(LANES):
                bus |= (self.delays[lane] & 0xFFF) << (12 * lane)
            self.dut.lane_delay_ps.value = bus

    # DRIVER

    async def run(self):
        dut = self.dut
        while self.running:
            await FallingEdge(dut.tx_clk2)
            self.cycle += 1
            tx = as_int(dut.tx_byte)
            os_bus = as_int(dut.os_code)
            dsk_bus = as_int(dut.dsk_code)
            dcc_bus = as_int(dut.dcc_code)
            cal_bus = as_int(dut.cal_en)
            time_ps = now_ps(dut)

            if self.cal_en_fall_time is None and self.last_cal and not cal_bus:
                self.cal_en_fall_time = time_ps
            self.last_cal = cal_bus

            if self.residual_mv is not None and self.residual_time is None:
                self.place_residual(STATES[as_int(dut.dut.state)], time_ps)

            delays_moved = False
            buses = (os_bus, dsk_bus, dcc_bus, cal_bus)
            if buses != self.last_buses:
                self.last_buses = buses
                for lane in range(LANES):
                    gray = (dsk_bus >> (6 * lane)) & 0x3F
                    codes = ((os_bus >> (6 * lane)) & 0x3F, from_gray(gray), (dcc_bus >> (4 * lane)) & 0xF,
                             bool((cal_bus >> lane) & 1))
                    seen = self.seen[lane]
                    if codes != seen:
                        self.check_step(lane, seen, codes, gray)
                        if seen is None or codes[0] != seen[0]:
                            self.os_history[lane].append((time_ps, codes[0], codes[3]))
                        self.seen[lane] = codes
                        self.link.lanes[lane].set_codes(*codes)
                        if seen is None or codes[1] != seen[1]:
                            delays_moved = True
                        self.codes[lane] = codes

            bytes_sent = np.frombuffer(tx.to_bytes(LANES, "little"), dtype=np.uint8)
            rows = np.unpackbits(bytes_sent, bitorder="little").reshape(LANES, 8)
            waiting = self.cal_en_fall_time is not None and None in self.first_rise_time
            if waiting:
                for lane in np.nonzero(bytes_sent)[0].tolist():
                    if self.first_rise_time[lane] is None:
                        self.first_rise_time[lane] = time_ps

            # Every lane moves one byte a cycle, so the model adds no latency of its own.
            if self.link.clock_alive:
                received = self.link.transfer(rows)
                packed = np.packbits(received, axis=1, bitorder="little")[:, 0].tolist()
                for lane in range(LANES):
                    self.pending_bits[lane] |= packed[lane] << self.pending_count[lane]
                    self.pending_count[lane] += 8
                if cal_bus or waiting or self.capturing:
                    self.keep_bits(received)

            out = 0
            for lane in range(LANES):
                value = 0
                if self.pending_count[lane] >= 8:
                    value = self.pending_bits[lane] & 0xFF
                    self.pending_bits[lane] >>= 8
                    self.pending_count[lane] -= 8
                if lane == self.flip_lane and self.flip_cycles > 0:
                    value ^= 0x10
                if self.extra_bytes[lane]:
                    late = self.late[lane]
                    late.append(value)
                    value = late.popleft()
                out |= value << (8 * lane)
            if self.flip_cycles > 0:
                self.flip_cycles -= 1
            dut.model_bytes.value = out
            if delays_moved:
                self.update_delays()

            if self.tracing and self.cycle % 2 == 0 and self.seen[0] is not None:
                os_code, dsk_code, dcc_code, cal_en = self.seen[0]
                state = STATES[as_int(dut.dut.state)]
                self.trace.append((time_ps / 1000.0, state, os_code, dsk_code, dcc_code, int(cal_en)))
            if self.link_up_time is None and as_int(dut.link_up) == 1:
                self.link_up_time = time_ps

    def place_residual(self, state, time_ps):
        """Adds the residual offset to every model lane once the sequencer has left OFFSET, so the trim keeps it."""
        if state in CALIBRATING:
            return False
        for lane in self.link.lanes:
            lane.residual_mv = self.residual_mv
        self.residual_time = time_ps
        record("residual", residual_mv=self.residual_mv, state=state, time_ns=time_ps / 1000.0,
               os_codes=[None if codes is None else codes[0] for codes in self.seen])
        return True

    def keep_bits(self, received):
        """Bits of the calibration handover and the first training edges, for the checks."""
        self.capturing = False
        for lane in range(LANES):
            bits = received[lane].tolist()
            if self.codes[lane][3]:
                self.last_cal_bits[lane] = bits
            elif self.cal_en_fall_time is not None and self.first_rise_time[lane] is None:
                self.quiet_bits[lane].extend(bits)
            if self.first_rise_time[lane] is not None and len(self.received[lane]) < 64:
                self.received[lane].extend(bits)
                self.capturing = True

    def check_step(self, lane, previous, codes, gray):
        if previous is None:
            return
        old_binary = previous[1]
        if codes[1] != old_binary:
            old_gray = old_binary ^ (old_binary >> 1)
            if abs(codes[1] - old_binary) != 1 or bin(gray ^ old_gray).count("1") != 1:
                self.step_errors.append((lane, old_binary, codes[1]))

    # REGISTERS

    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.core_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await RisingEdge(dut.core_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.core_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.core_clk)
        await RisingEdge(dut.core_clk)
        return as_int(dut.reg_rdata)

    # WAITS

    async def wait_link(self, limit_ns=2500):
        dut = self.dut
        for _ in range(limit_ns):
            await RisingEdge(dut.core_clk)
            state = await self.peek_state()
            if state in ("ACTIVE", "FAIL"):
                return state
        return await self.peek_state()

    async def peek_state(self):
        return STATES[as_int(self.dut.dut.state)]

    def wakeup_ns(self):
        if self.link_up_time is None:
            return None
        return (self.link_up_time - self.reset_time) / 1000.0

    def handover_errors(self, lanes=range(LANES)):
        """Latch state, code order and first edge of the calibration handover."""
        errors = []
        if self.cal_en_fall_time is None:
            return ["cal_en never fell"]
        for lane in lanes:
            before = [entry for entry in self.os_history[lane] if entry[0] <= self.cal_en_fall_time]
            after = [entry for entry in self.os_history[lane] if entry[0] > self.cal_en_fall_time]
            if len(before) < 2:
                errors.append(f"lane {lane}: no offset codes before cal_en fell")
                continue
            zero = before[-1][1]
            if zero != 0:
                errors.append(f"lane {lane}: code {zero} when cal_en fell, not 0")
            if after and zero & ~after[0][1]:
                errors.append(f"lane {lane}: code {zero} to {after[0][1]} lowers a bit")
            bits = self.last_cal_bits[lane]
            if bits is None or any(int(bit) for bit in bits):
                errors.append(f"lane {lane}: latch not at the idle line's 0 when cal_en fell")
            if any(self.quiet_bits[lane]):
                errors.append(f"lane {lane}: latch left 0 before the first training edge")
            rise = self.first_rise_time[lane]
            if rise is None or rise - self.cal_en_fall_time < 5000:
                errors.append(f"lane {lane}: first training edge {rise} ps, cal_en fell at "
                              f"{self.cal_en_fall_time} ps")
        return errors


def now_ps(dut):
    return get_sim_time(unit="ps")


def reference_centre(params, seed, lane_index, os_code, adjust=None, bits=254):
    """Centre of the passing sampling phases of both samplers, in ps of clock delay.

    Each code is run on a fresh model lane with PRBS7 at the trained offset
    code, and a phase passes when the sampler makes no error at the best
    integer alignment. The passing phases are folded over one UI.
    """
    sent = prbs7_bits(bits + 64)
    passing = {0: [], 1: []}
    for code in range(61):
        link = model.Link(params, seed=seed)
        lane = link.lanes[lane_index]
        if adjust:
            adjust(link)
        lane.set_codes(os_code, code, params.dcc_reference, False)
        received = np.asarray(lane.transfer(sent), dtype=int)
        delay = lane.clock_delay_ps(code)
        for parity in (0, 1):
            best = None
            for shift in range(0, 40):
                index = np.arange(64, bits + 64)
                index = index[(index % 2) == parity]
                errors = int(np.sum(received[index] != np.asarray(sent)[index - shift]))
                best = errors if best is None else min(best, errors)
            if best == 0:
                passing[parity].append(delay)
    centres = {}
    for parity, delays in passing.items():
        centres[parity] = arc_centre(delays)
    return centres


def arc_centre(delays):
    """Middle of the passing arc of sampling phases folded over one UI.

    The widest gap between passing phases on the circle is the failing
    arc, and the centre lies opposite its middle.
    """
    if len(delays) < 2:
        return None
    phases = np.sort(np.asarray(delays) % UI_PS)
    gaps = np.diff(np.concatenate([phases, [phases[0] + UI_PS]]))
    widest = int(np.argmax(gaps))
    arc_start = phases[(widest + 1) % len(phases)]
    arc_end = phases[widest]
    width = (arc_end - arc_start) % UI_PS
    return (arc_start + width / 2) % UI_PS


def phase_error(delay, centre):
    error = (delay - centre) % UI_PS
    return error - UI_PS if error > UI_PS / 2 else error
