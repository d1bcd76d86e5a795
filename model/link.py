import bisect
import math

import numpy as np

from .params import CODES_DCC, CODES_DSK, CODES_OS, GRID, UI_PS

LOOK = 8          # grid points looked ahead for the overdrive
OVERDRIVE_AT = 5  # grid points after the crossing where the overdrive is read
BLOCK = 4096      # bits a random block
PIECE = 8192      # bits a piece of a long run
RJ_PS = 0.8
CDJ_PS = 3.0      # sinusoidal clock-to-data jitter amplitude, 6 ps peak to peak
CDJ_PERIOD_UI = 101.3
SKEW_PS = 20.0
AGGRESSOR_SHIFT = 63
PRBS_PERIOD = 127
RUN_LENGTH = 160
RUN_EVERY = 10_000
TAIL_FROM_UI = 2.0  # rise and fall tables mirror each other from here on
SHORT_SAMPLES = 32  # samples a lane below which list searches beat numpy
SMALL_CALL = 16 * 8 * 12  # lane-bit ages of one byte on every lane, below OpenBLAS's threading size


def _prbs7_period():
    state = 0x7F
    period = []
    for _ in range(PRBS_PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period.append(bit)
    return np.array(period, dtype=np.uint8)


_PRBS7 = _prbs7_period()


def prbs7(count, start=0):
    """PRBS7 (x^7 + x^6 + 1) from the all-ones seed, bits start to start + count."""
    return _PRBS7[(np.arange(count) + start) % PRBS_PERIOD]


def prbs31(count):
    """PRBS31 (x^31 + x^28 + 1) from the all-ones seed, bit n = bit n-28 xor bit n-31."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count {count!r} is not a count")
    bits = np.ones(count + 31, dtype=np.uint8)
    for first in range(31, count + 31, 28):
        last = min(first + 28, count + 31)
        bits[first:last] = bits[first - 28:last - 28] ^ bits[first - 31:last - 31]
    return bits[31:]


def with_runs(bits, every=RUN_EVERY, length=RUN_LENGTH):
    """bits with a run of each polarity every `every` bits, ones a quarter of the way in and zeros three quarters.

    Each run of `length` equal bits is followed by a lone opposite bit and then
    1010 on a run of ones (0101 on a run of zeros), written over the bits there.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or (bits.size and not (bits.dtype.kind in "biu" and 0 <= bits.min() and bits.max() <= 1)):
        raise ValueError("bits must be one row of 0 and 1")
    bits = bits.astype(np.uint8)
    if length < 1 or every < 2 * (length + 5):
        raise ValueError(f"runs of {length} bits do not fit twice in {every}")
    for start in range(0, bits.size, every):
        for value, at in ((1, start + every // 4), (0, start + 3 * every // 4)):
            burst = np.array([value] * length + [1 - value] + [value, 1 - value] * 2, dtype=np.uint8)
            take = max(0, min(burst.size, bits.size - at))
            bits[at:at + take] = burst[:take]
    return bits


_DRAWS = {}
_AGES = {}


def _age_index(count, memory):
    key = (count, memory)
    index = _AGES.get(key)
    if index is None:
        if len(_AGES) > 64:
            _AGES.clear()
        index = _AGES[key] = np.arange(count)[:, None] + memory - np.arange(memory)[None, :]
    return index


def _gaussian(seed, lane, stream, first, count):
    """Normal draws for absolute indices first..first+count, independent of how a run is cut up."""
    out = np.empty(count)
    index = first
    while index < first + count:
        block = index // BLOCK
        key = (seed, lane, stream, block)
        draws = _DRAWS.get(key)
        if draws is None:
            if len(_DRAWS) > 256:
                _DRAWS.clear()
            draws = _DRAWS[key] = np.random.default_rng([seed, lane, stream, block]).standard_normal(BLOCK)
        low = index - block * BLOCK
        take = min(BLOCK - low, first + count - index)
        out[index - first:index - first + take] = draws[low:low + take]
        index += take
    return out


def mirrored_tails(rise, fall):
    """Rise and fall responses whose tails are exact mirror images once the edge has settled.

    The coupling capacitor passes equal and opposite charge on a rising and a falling
    driver edge, so the measured difference of the tails (about 1% at tt) is left over
    from the bias subtraction. Kept, it adds up over a long 1010 run into a drift of
    tens of mV that starves the latch's rising overdrive, so only the edges keep it.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    ages = np.arange(rise.size) / GRID
    keep = np.clip((TAIL_FROM_UI + 1.0) - ages, 0.0, 1.0)
    odd = (rise - fall) / 2
    even = (rise + fall) / 2 * keep
    return odd + even, even - odd


def _gaussian_rows(seed, lanes, stream, first, count):
    """_gaussian for several lanes, one row each."""
    block = first // BLOCK
    if (first + count - 1) // BLOCK != block or count == 0:
        return np.array([_gaussian(seed, int(lane), stream, first, count) for lane in lanes]).reshape(len(lanes), count)
    key = (seed, tuple(lanes), stream, block)
    draws = _DRAWS.get(key)
    if draws is None:
        if len(_DRAWS) > 256:
            _DRAWS.clear()
        draws = _DRAWS[key] = np.array([_gaussian(seed, int(lane), stream, block * BLOCK, BLOCK) for lane in lanes])
    low = first - block * BLOCK
    return draws[:, low:low + count]


class Tables:
    """Corner tables shaped for the bit loop."""

    def __init__(self, params):
        self.params = params
        self.dt = UI_PS / GRID
        self.tau = params.tau_ps
        length = len(params.step_rise_mv)
        self.memory = length // GRID
        decay = np.exp(-np.arange(1, LOOK + 1) * self.dt / self.tau)
        shift = params.pwd_ps / 2

        def extended(values, delay):
            values = np.asarray(values, dtype=float)
            grid = np.arange(length) * self.dt
            # A later edge reads the table earlier in time; the part before zero is the level before the edge.
            moved = np.interp(grid - delay, grid, values, left=0.0)
            return np.concatenate([moved, moved[-1] * decay])

        # Pulse-width distortion moves rising edges earlier and falling edges later by half of it.
        step_rise, step_fall = mirrored_tails(params.step_rise_mv, params.step_fall_mv)
        xtalk_rise, xtalk_fall = mirrored_tails(params.xtalk_rise_mv, params.xtalk_fall_mv)
        self.rise = extended(step_rise, -shift)
        self.fall = extended(step_fall, shift)
        self.xrise = extended(xtalk_rise, 0.0)
        self.xfall = extended(xtalk_fall, 0.0)
        width = GRID + LOOK
        rows = []
        for table in (self.rise, self.fall, self.xrise, self.xfall):
            for age in range(self.memory):
                rows.append(table[age * GRID:age * GRID + width])
        self.matrix = np.array(rows)
        self.aged_kinds = np.array([table[self.memory * GRID] for table in (self.rise, self.fall, self.xrise,
                                                                             self.xfall)])

        # Line pieces by age and transition code 3 * (victim step + 1) + (aggressor step + 1)
        ages = np.arange(self.memory)[:, None] * GRID + np.arange(width)[None, :]
        self.pieces = np.zeros((self.memory, 9, width))
        self.aged_by_code = np.zeros(9)
        oldest = self.memory * GRID
        for victim, victim_table in ((0, self.fall), (1, None), (2, self.rise)):
            for attacker, attacker_table in ((0, self.xfall), (1, None), (2, self.xrise)):
                for table in (victim_table, attacker_table):
                    if table is not None:
                        self.pieces[:, 3 * victim + attacker] += table[ages]
                        self.aged_by_code[3 * victim + attacker] += table[oldest]
        self.grid_ps = np.arange(width) * self.dt
        self.decay = np.exp(-self.grid_ps / self.tau)
        self.decay_ui = math.exp(-UI_PS / self.tau)
        self.log_overdrive = np.log(np.asarray(params.overdrive_mv))
        self.delay_rise = np.asarray(params.delay_rise_ps)
        self.delay_fall = np.asarray(params.delay_fall_ps)
        self.log_list = self.log_overdrive.tolist()
        self.rise_list = self.delay_rise.tolist()
        self.fall_list = self.delay_fall.tolist()
        self.dac = np.asarray(params.dac_mv)
        self.even = np.asarray(params.clock_even_ps)
        self.odd = np.asarray(params.clock_odd_ps)
        self.dcc = np.asarray(params.dcc_ps)
        reach = (max(self.even.max(), self.odd.max() - UI_PS + np.abs(self.dcc).max()) + SKEW_PS
                 + 3 * params.duty_sigma_ps + max(0.0, -params.sampler_setup_ps) + 40.0)
        # Sample k is taken LATENCY bits after bit k is sent, so every line value it needs is known.
        self.latency = int(math.ceil(reach / UI_PS)) + 1


ROW_ARRAYS = ("indices", "offset", "residual", "skew", "duty", "phase", "os_code", "dsk_code", "dcc_code", "cal_en",
              "row_latency", "history", "aggressor", "state", "target", "slow", "pending_time",
              "pending_target", "last_value", "first_output", "last_sample")
ROW_LISTS = ("edge_time", "left", "right")


class Lanes:
    """Bit loop for any number of lanes at once, streaming."""

    def __init__(self, tables, seed, indices, offsets, skews, duties, phases, residuals=None):
        self.t = tables
        self.seed = seed
        self.indices = np.asarray(indices)
        count = len(self.indices)
        self.count = count
        self.offset = np.asarray(offsets, dtype=float)
        # Offset left after the trim, placed once calibration has finished
        self.residual = np.zeros(count) if residuals is None else np.asarray(residuals, dtype=float)
        self.skew = np.asarray(skews, dtype=float)
        self.duty = np.asarray(duties, dtype=float)
        self.phase = np.asarray(phases, dtype=float)
        self.os_code = np.full(count, 32)
        self.dsk_code = np.full(count, 30)
        self.dcc_code = np.full(count, tables.params.dcc_reference)
        self.cal_en = np.zeros(count, dtype=bool)
        drawn = np.max(np.abs(self.skew) + np.abs(self.duty)) if count else 0.0
        self.latency = max(tables.latency, tables.latency + int(math.ceil((drawn - SKEW_PS) / UI_PS)))
        self.row_latency = np.full(count, self.latency)

        # STATE
        # The bench starts the latch in the state of the idle line (0), with the bias settled.
        self.sent = 0
        self.history = np.zeros((count, tables.memory + 1), dtype=np.int8)
        self.aggressor = np.full((count, tables.memory + 1), prbs7(1, AGGRESSOR_SHIFT)[0], dtype=np.int8)
        self.aggressor_delay = 0
        self.state = np.zeros(count, dtype=bool)
        self.target = np.full(count, -tables.params.rest_low_mv)
        self.slow = self.target.copy()
        self.pending_time = np.full(count, np.inf)
        self.pending_target = self.target.copy()
        self.last_value = self.target.copy()
        self.edge_time = [np.zeros(0) for _ in range(count)]
        self.first_output = np.zeros(count, dtype=np.uint8)
        self.sampled = 0
        self.last_sample = np.full(count, -np.inf)
        self.record = False
        self.keep_line = False
        self.noise_on = True
        self.jitter_on = True
        self.line_trace = []
        self.left = [[[], []] for _ in range(count)]
        self.right = [[[], []] for _ in range(count)]

    # STACKING

    @classmethod
    def stack(cls, cores):
        """One core holding the rows of several cores at the same bit, or None if they are not in step."""
        first = cores[0]
        for core in cores:
            if (core.t is not first.t or core.seed != first.seed or core.sent != first.sent
                    or core.sampled != first.sampled or core.noise_on != first.noise_on
                    or core.jitter_on != first.jitter_on or core.aggressor_delay != first.aggressor_delay
                    or core.record or core.keep_line):
                return None
        joined = cls.__new__(cls)
        joined.t = first.t
        joined.seed = first.seed
        joined.count = sum(core.count for core in cores)
        for name in ROW_ARRAYS:
            setattr(joined, name, np.concatenate([getattr(core, name) for core in cores]))
        for name in ROW_LISTS:
            setattr(joined, name, [item for core in cores for item in getattr(core, name)])
        joined.latency = max(core.latency for core in cores)
        joined.sent = first.sent
        joined.sampled = first.sampled
        joined.record = False
        joined.keep_line = False
        joined.noise_on = first.noise_on
        joined.jitter_on = first.jitter_on
        joined.aggressor_delay = first.aggressor_delay
        joined.line_trace = []
        return joined

    def unstack(self, cores):
        start = 0
        for core in cores:
            rows = slice(start, start + core.count)
            for name in ROW_ARRAYS:
                setattr(core, name, getattr(self, name)[rows].copy())
            for name in ROW_LISTS:
                setattr(core, name, getattr(self, name)[rows])
            core.sent = self.sent
            core.sampled = self.sampled
            start += core.count

    def delay_aggressor(self, bits):
        """Holds the neighbour at 0 for the first bits, as the idle bytes ahead of the lane bench's PRBS do."""
        if self.sent:
            raise ValueError("the aggressor is delayed before the first transfer")
        if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 0:
            raise ValueError(f"aggressor delay {bits!r} is not a bit count")
        self.aggressor_delay = int(bits)
        self.aggressor[:] = 0 if bits else prbs7(1, AGGRESSOR_SHIFT)[0]

    # CODES

    def thresholds(self):
        centre = self.offset + self.residual - self.t.dac[self.os_code]
        half = self.t.params.hysteresis_mv / 2
        return centre, half

    def rest_target(self, output):
        params = self.t.params
        target = np.where(output, params.rest_high_mv, -params.rest_low_mv)
        return np.where(self.cal_en, 0.0, target)

    def sample_times(self, first, count):
        """Sampling instants of samples first..first+count for every lane, in ps."""
        k = np.arange(first, first + count)
        odd = (k % 2).astype(bool)
        even_clock = self.t.even[self.dsk_code][:, None]
        odd_clock = (self.t.odd[self.dsk_code] - UI_PS + self.t.dcc[self.dcc_code]
                     - self.t.dcc[self.t.params.dcc_reference] + self.duty)[:, None]
        clock = np.where(odd[None, :], odd_clock, even_clock)
        base = (k[None, :] - self.row_latency[:, None]) * UI_PS - self.t.params.sampler_setup_ps
        if not self.jitter_on:
            return base + clock + self.skew[:, None]
        jitter = RJ_PS * _gaussian_rows(self.seed, self.indices.tolist(), 1, first, count)
        jitter = jitter + CDJ_PS * np.sin(2 * np.pi * k[None, :] / CDJ_PERIOD_UI + self.phase[:, None])
        return base + clock + self.skew[:, None] + jitter

    def clock_delay_ps(self, row, code):
        return float(self.t.even[code] + self.skew[row])

    # LINE

    def open_line(self, bits):
        """Line without the state bias for the new bits: responses of the last memory bits of
        victim and aggressor transitions, looked ahead LOOK points without the next bit's edge."""
        t = self.t
        count = bits.shape[1]
        memory = t.memory
        victim = np.concatenate([self.history, bits], axis=1).astype(np.int8)
        start = self.sent - self.aggressor_delay
        attacker_bits = prbs7(count, start + AGGRESSOR_SHIFT)
        if start < 0:
            attacker_bits = np.where(np.arange(start, start + count) < 0, 0, attacker_bits)
        running = np.broadcast_to(attacker_bits, (self.count, count)).copy()
        # The neighbour trains with this lane, so it holds its level while cal_en is set. In
        # DESKEW it really sends the same 1010, whose aligned edges only add to each step.
        running[self.cal_en] = self.aggressor[self.cal_en, -1:]
        attacker = np.concatenate([self.aggressor, running], axis=1)
        step = np.diff(victim, axis=1)
        cross = np.diff(attacker, axis=1)
        # Column age a of bit i is the transition a bits before bit i.
        ages = _age_index(count, memory)
        victim_steps = step[:, ages]
        attacker_steps = cross[:, ages]
        if victim_steps.size <= SMALL_CALL:
            design = np.concatenate([victim_steps == 1, victim_steps == -1, attacker_steps == 1,
                                     attacker_steps == -1], axis=2).astype(float)
            lines = design @ t.matrix
            aged = design[:, :, memory - 1::memory] @ t.aged_kinds
        else:
            # Long runs look the pieces up by transition code. A product this large goes
            # to BLAS threads, which spin on after each call and took more CPU time than
            # the whole bit loop on a shared machine.
            codes = (3 * (victim_steps + 1) + attacker_steps + 1).astype(np.intp)
            lines = t.pieces[0][codes[:, :, 0]]
            for age in range(1, memory):
                lines += t.pieces[age][codes[:, :, age]]
            aged = t.aged_by_code[codes[:, :, memory - 1]]
        self.history = victim[:, -(memory + 1):]
        self.aggressor = attacker[:, -(memory + 1):]
        return lines, aged

    def noise(self, count):
        sigma = self.t.params.noise_mv
        values = sigma * _gaussian_rows(self.seed, self.indices.tolist(), 0, self.sent, count + 1)
        position = np.arange(GRID + LOOK) / GRID
        return values[:, :-1, None] + (values[:, 1:, None] - values[:, :-1, None]) * position

    # BIT LOOP

    def run(self, bits):
        bits = np.asarray(bits, dtype=np.int8)
        if bits.ndim == 1:
            bits = np.broadcast_to(bits, (self.count, bits.size))
        pieces = [self.run_piece(bits[:, first:first + PIECE]) for first in range(0, bits.shape[1], PIECE)]
        if not pieces:
            return np.zeros((self.count, 0), dtype=np.uint8)
        return np.concatenate(pieces, axis=1)

    def run_piece(self, bits):
        count = bits.shape[1]
        lines, aged = self.open_line(bits)
        if self.noise_on:
            lines += self.noise(count)
        trace = np.empty((self.count, count, GRID)) if self.keep_line else None
        edges = [[] for _ in range(self.count)]
        self.bit_loop(lines, aged, self.sent, edges, trace)
        for lane in range(self.count):
            if edges[lane]:
                self.edge_time[lane] = np.concatenate([self.edge_time[lane], edges[lane]])
        if trace is not None:
            self.line_trace.append(trace.reshape(self.count, -1))
        self.sent += count
        return self.take_samples(count)

    def bit_loop(self, lines, aged, first_bit, edges, trace):
        t = self.t
        params = t.params
        tau = t.tau
        dt = t.dt
        decay = t.decay.tolist()
        centre, half = self.thresholds()
        count = lines.shape[1]
        look_ahead = OVERDRIVE_AT
        exp = math.exp
        log = math.log
        bisect_right = bisect.bisect_right
        points = t.log_list
        first_point, last_point = points[0], points[-1]
        rise_delays, fall_delays = t.rise_list, t.fall_list
        decay_ui = t.decay_ui
        decay_last = decay[GRID - 1]
        rest_high, rest_low = params.rest_high_mv, params.rest_low_mv
        all_old = aged.tolist()
        all_ends = lines[:, :, GRID - 1].tolist()
        all_peaks = lines[:, :, :GRID].max(axis=2).tolist()
        all_troughs = lines[:, :, :GRID].min(axis=2).tolist()
        for row in range(self.count):
            block = lines[row]
            old = all_old[row]
            ends = all_ends[row]
            peaks = all_peaks[row]
            troughs = all_troughs[row]
            high_level = float(centre[row] + half)
            low_level = float(centre[row] - half)
            cal = bool(self.cal_en[row])
            state = bool(self.state[row])
            slow = float(self.slow[row])
            target = float(self.target[row])
            pending = float(self.pending_time[row])
            pending_target = float(self.pending_target[row])
            last = float(self.last_value[row])
            queue = edges[row]
            for i in range(count):
                # QUIET BIT
                if pending > 1e300 and trace is None:
                    if ((troughs[i] + (slow if slow < target else target) >= low_level) if state
                            else (peaks[i] + (slow if slow > target else target) <= high_level)):
                        last = ends[i] + target + (slow - target) * decay_last
                        slow = target + (slow - target) * decay_ui
                        slow += old[i]
                        continue

                start = (first_bit + i) * UI_PS
                switch = pending - start
                at_switch = (target + (slow - target) * (exp(-switch / tau) if switch > 0.0 else 1.0)
                             if switch < 1e300 else 0.0)

                # The scan starts where the line alone comes within the bias's reach of
                # the far threshold, and a bit that never does needs only its last point.
                if slow < target:
                    lowest, highest = slow, target
                else:
                    lowest, highest = target, slow
                if switch < UI_PS:
                    lowest = min(lowest, at_switch, pending_target)
                    highest = max(highest, at_switch, pending_target)
                if trace is not None:
                    begin = 0
                elif (troughs[i] + lowest >= low_level) if state else (peaks[i] + highest <= high_level):
                    begin = GRID
                else:
                    line = block[i].tolist()
                    begin = 0
                    if state:
                        edge = low_level - lowest
                        while line[begin] >= edge:
                            begin += 1
                    else:
                        edge = high_level - highest
                        while line[begin] <= edge:
                            begin += 1
                if begin >= GRID:
                    tm = (GRID - 1) * dt
                    if tm < switch:
                        last = ends[i] + target + (slow - target) * decay_last
                    else:
                        last = ends[i] + pending_target + (
                            at_switch - pending_target) * exp(-(tm - switch) / tau)
                    if switch <= UI_PS:
                        slow = pending_target + (at_switch - pending_target) * exp(-(UI_PS - switch) / tau)
                        target = pending_target
                        pending = math.inf
                    else:
                        slow = target + (slow - target) * decay_ui
                    slow += old[i]
                    continue
                if trace is not None:
                    line = block[i].tolist()
                # The bias after the switch is (at_switch - pending_target) * exp(-(t - switch) / tau),
                # taken here as a multiple of decay[m] so that the scan needs no exp.
                level = low_level if state else high_level
                before = slow - target
                after = (at_switch - pending_target) * exp(switch / tau) if switch < 1e300 else 0.0
                if begin == 0:
                    prior = last
                elif (begin - 1) * dt < switch:
                    prior = line[begin - 1] + target + before * decay[begin - 1]
                else:
                    prior = line[begin - 1] + pending_target + after * decay[begin - 1]

                for m in range(begin, GRID):
                    if m * dt < switch:
                        value = line[m] + target + before * decay[m]
                    else:
                        value = line[m] + pending_target + after * decay[m]
                    if trace is not None:
                        trace[row, i, m] = value
                    if (value < level) if state else (value > level):
                        fraction = (level - prior) / (value - prior) if value != prior else 0.0
                        if fraction < 0.0:
                            fraction = 0.0
                        elif fraction > 1.0:
                            fraction = 1.0
                        crossing = start + (m - 1 + fraction) * dt
                        ahead_at = m + look_ahead
                        if ahead_at * dt < switch:
                            ahead = line[ahead_at] + target + before * decay[ahead_at]
                        else:
                            ahead = line[ahead_at] + pending_target + after * decay[ahead_at]
                        state = not state
                        # Latch delay, linear in the log of the overdrive between table points
                        overdrive = abs(ahead - level)
                        x = log(overdrive if overdrive > 1e-3 else 1e-3)
                        delays = rise_delays if state else fall_delays
                        if x <= first_point:
                            delay = delays[0]
                        elif x >= last_point:
                            delay = delays[-1]
                        else:
                            k = bisect_right(points, x)
                            share = (x - points[k - 1]) / (points[k] - points[k - 1])
                            delay = delays[k - 1] + share * (delays[k] - delays[k - 1])
                        output = crossing + delay
                        if queue and output > queue[-1]:
                            queue.append(output)
                        else:
                            self.add_edge(row, queue, output)
                        goal = 0.0 if cal else (rest_high if state else -rest_low)
                        if switch < 1e300 and pending > crossing:
                            # Flipped back before the output moved: neither switch reaches the bias.
                            pending = math.inf
                            pending_target = target
                        else:
                            if switch < 1e300:
                                level_now = target + before * exp(-switch / tau)
                                slow = pending_target + (level_now - pending_target) * exp(switch / tau)
                                target = pending_target
                            pending = output
                            pending_target = goal
                        switch = pending - start
                        at_switch = (target + (slow - target) * (exp(-switch / tau) if switch > 0.0 else 1.0)
                                     if switch < 1e300 else 0.0)
                        level = low_level if state else high_level
                        before = slow - target
                        after = (at_switch - pending_target) * exp(switch / tau) if switch < 1e300 else 0.0

                        # The rest of the bit is skipped when the line cannot reach the new far threshold.
                        if trace is None and m + 1 < GRID:
                            rest = line[m + 1:GRID]
                            reach = (slow, target, at_switch, pending_target) if switch < 1e300 else (slow, target)
                            if (min(rest) + min(reach) >= low_level) if state else (max(rest) + max(reach) <= high_level):
                                if (GRID - 1) * dt < switch:
                                    value = line[GRID - 1] + target + before * decay[GRID - 1]
                                else:
                                    value = line[GRID - 1] + pending_target + after * decay[GRID - 1]
                                prior = value
                                break
                    prior = value
                last = prior

                # BIAS TO THE END OF THE BIT
                if switch <= UI_PS:
                    slow = pending_target + (at_switch - pending_target) * exp(-(UI_PS - switch) / tau)
                    target = pending_target
                    pending = math.inf
                else:
                    slow = target + (slow - target) * decay_ui
                slow += old[i]
            self.state[row] = state
            self.slow[row] = slow
            self.target[row] = target
            self.pending_time[row] = pending
            self.pending_target[row] = pending_target
            self.last_value[row] = last

    def add_edge(self, lane, queue, when):
        if queue:
            previous = queue[-1]
        elif self.edge_time[lane].size:
            previous = self.edge_time[lane][-1]
        else:
            previous = -np.inf
        if when > previous:
            queue.append(when)
        elif queue:
            queue.pop()
        else:
            self.edge_time[lane] = self.edge_time[lane][:-1]

    # SAMPLERS

    def take_samples(self, count):
        times = self.sample_times(self.sampled, count)
        if count <= SHORT_SAMPLES and not self.record:
            return self.take_few(times)
        out = np.empty((self.count, count), dtype=np.uint8)
        for lane in range(self.count):
            edges = self.edge_time[lane]
            if not edges.size and not self.record:
                out[lane] = self.first_output[lane]
                continue
            passed = np.searchsorted(edges, times[lane], side="right")
            out[lane] = self.first_output[lane] ^ (passed % 2).astype(np.uint8)
            if self.record:
                self.collect(lane, edges, times[lane])
            # Edges behind the last sample are no longer needed.
            done = int(passed[-1])
            self.first_output[lane] ^= bool(done % 2)
            self.edge_time[lane] = edges[done:]
        self.last_sample = times[:, -1].copy()
        self.sampled += count
        return out

    def take_few(self, times):
        """take_samples for a byte or so a lane, with list searches in place of numpy's per-call cost."""
        count = times.shape[1]
        rows = []
        for lane, instants in enumerate(times.tolist()):
            edges = self.edge_time[lane]
            first = int(self.first_output[lane])
            if not edges.size:
                rows.append([first] * count)
                continue
            edge_list = edges.tolist()
            passed = [bisect.bisect_right(edge_list, instant) for instant in instants]
            rows.append([first ^ (number & 1) for number in passed])
            done = passed[-1]
            self.first_output[lane] = first ^ (done & 1)
            self.edge_time[lane] = edges[done:]
        self.last_sample = times[:, -1].copy()
        self.sampled += count
        return np.array(rows, dtype=np.uint8)

    def collect(self, lane, edges, times):
        """Edge times against the sampling instants either side, by sampler."""
        times = np.concatenate([[self.last_sample[lane]], times])
        chosen = edges[(edges > times[0]) & (edges <= times[-1])]
        if chosen.size == 0:
            return
        after = np.searchsorted(times, chosen, side="left")
        k = self.sampled - 1 + after
        left = chosen - times[after]
        right = chosen - times[after - 1]
        for parity in (0, 1):
            self.left[lane][parity].append(left[k % 2 == parity])
            self.right[lane][parity].append(right[(k - 1) % 2 == parity])


# LINK

class Lane:
    def __init__(self, link, index, offset_mv, skew_ps, duty_ps, phase):
        self._link = link
        self.index = index
        self._offset = offset_mv
        self._skew = skew_ps
        self._duty = duty_ps
        self._phase = phase
        self._residual = 0.0
        self._own = Lanes(link.tables, link.seed, [index], [offset_mv], [skew_ps], [duty_ps], [phase])

    @property
    def _core(self):
        self._link._split()
        return self._own

    def _row(self):
        """The core that holds this lane now and the lane's row in it."""
        joined = self._link._joined
        return (joined, self._link.lanes.index(self)) if joined is not None else (self._own, 0)

    @property
    def offset_mv(self):
        return self._offset

    @property
    def skew_ps(self):
        return self._skew

    @property
    def duty_ps(self):
        return self._duty

    @property
    def residual_mv(self):
        return self._residual

    # The residual can be placed at any bit, so that it lands after the trim; the
    # lanes stay joined.
    @residual_mv.setter
    def residual_mv(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ValueError(f"residual offset {value!r} is not a number of mV")
        self._residual = float(value)
        core, row = self._row()
        core.residual[row] = self._residual

    # Test cases place an offset or a skew before the first transfer.
    @offset_mv.setter
    def offset_mv(self, value):
        self._offset = float(value)
        self._core.offset[0] = self._offset

    @skew_ps.setter
    def skew_ps(self, value):
        if self._core.sent:
            raise ValueError("the skew is placed before the first transfer")
        self._skew = float(value)
        self._own = Lanes(self._link.tables, self._link.seed, [self.index], [self._offset], [self._skew],
                          [self._duty], [self._phase], [self._residual])

    @property
    def codes(self):
        core, row = self._row()
        return int(core.os_code[row]), int(core.dsk_code[row]), int(core.dcc_code[row]), bool(core.cal_en[row])

    def set_codes(self, os_code, dsk_code, dcc_code, cal_en):
        for name, value, top in (("os_code", os_code, CODES_OS - 1), ("dsk_code", dsk_code, CODES_DSK - 1),
                                 ("dcc_code", dcc_code, CODES_DCC - 1)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"{name} {value!r} is outside 0 to {top}")
        core, row = self._row()
        core.os_code[row] = os_code
        core.dsk_code[row] = dsk_code
        core.dcc_code[row] = dcc_code
        if bool(cal_en) != bool(core.cal_en[row]):
            core.cal_en[row] = bool(cal_en)
            goal = core.rest_target(core.state)[row]
            if np.isfinite(core.pending_time[row]):
                core.pending_target[row] = goal
            else:
                core.target[row] = goal

    def transfer(self, tx_bits):
        bits = np.asarray(tx_bits)
        if bits.ndim != 1 or (bits.size and not (bits.dtype.kind in "biu" and 0 <= bits.min() and bits.max() <= 1)):
            raise ValueError("tx_bits must be a sequence of 0 and 1")
        received = self._core.run(bits.astype(np.int8))[0]
        if not self._link.clock_alive:
            return np.zeros(0, dtype=np.uint8)
        return received

    def clock_delay_ps(self, dsk_code):
        if isinstance(dsk_code, bool) or not isinstance(dsk_code, (int, np.integer)) or not 0 <= dsk_code < CODES_DSK:
            raise ValueError(f"dsk_code {dsk_code!r} is outside 0 to {CODES_DSK - 1}")
        core, row = self._row()
        return core.clock_delay_ps(row, int(dsk_code))


class Link:
    def __init__(self, params, seed=1, lanes=16):
        if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool):
            raise ValueError("seed must be an integer")
        if not isinstance(lanes, (int, np.integer)) or not 1 <= lanes <= 16:
            raise ValueError("lanes must be 1 to 16")
        self.params = params
        self.seed = int(seed)
        self.tables = Tables(params)
        self.clock_alive = True
        self._joined = None
        self.lanes = []
        for index in range(lanes):
            draw = np.random.default_rng([self.seed, index, 7])
            phase = draw.uniform(0, 2 * np.pi)
            if index == 0:
                # The transistor slice's twin: only the systematic offset measured on transistors.
                offset, skew, duty = params.offset_mv, 0.0, 0.0
            else:
                offset = params.offset_mv + draw.normal(0, params.offset_sigma_mv)
                skew = draw.uniform(-SKEW_PS, SKEW_PS)
                duty = draw.normal(0, params.duty_sigma_ps)
            self.lanes.append(Lane(self, index, float(offset), float(skew), float(duty), float(phase)))

    def transfer(self, tx_bits):
        """Every lane at once, one row of bits a lane: the same bits as lane by lane, in one pass."""
        rows = np.asarray(tx_bits)
        if rows.ndim != 2 or rows.shape[0] != len(self.lanes):
            raise ValueError(f"tx_bits must hold one row for each of the {len(self.lanes)} lanes")
        if rows.size and not (rows.dtype.kind in "biu" and 0 <= rows.min() and rows.max() <= 1):
            raise ValueError("tx_bits must be 0 and 1")
        if self._joined is None:
            self._joined = Lanes.stack([lane._own for lane in self.lanes])
        if self._joined is None:
            received = np.stack([lane.transfer(row) for lane, row in zip(self.lanes, rows)])
        else:
            received = self._joined.run(rows.astype(np.int8))
        if not self.clock_alive:
            return np.zeros((len(self.lanes), 0), dtype=np.uint8)
        return received

    def _split(self):
        # The lanes stay in one core between whole-link transfers and go back to their own on a lane call.
        if self._joined is not None:
            self._joined.unstack([lane._own for lane in self.lanes])
            self._joined = None
