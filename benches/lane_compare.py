import math

import numpy as np

import measure
from lane_deck import UI, LaneError


# BIT COMPARISON

PRBS_PERIOD = 127
ALIGN_BITS = 48


def circular_mean(times, period):
    angles = 2 * np.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def compare_prbs(received, sent, first_bit, nbits):
    """Errors over the whole received bytes that carry the PRBS bits sent, and the PRBS bits among them.

    The alignment search can land a whole PRBS period away from the true one,
    because the pattern repeats, so the shifts a period either side are tried
    too and the one that matches most bits is kept. Every whole received byte
    from the one that holds the first PRBS bit is compared, idle bits either
    side included, so an early error cannot hide in front of the alignment
    point. Only the PRBS bits among them are counted as compared, so a stream
    that stops short of the last PRBS bit shows as fewer bits.
    """
    sent = list(sent)
    # The idle zeros in front would line up with the receiver's own idle zeros,
    # so only the PRBS part is searched.
    alignment = measure.find_alignment(received, sent[first_bit:first_bit + nbits], min_bits=ALIGN_BITS)
    best = None
    for periods in range(-3, 4):
        shift = alignment.shift - first_bit + periods * PRBS_PERIOD
        first = (first_bit + shift) // 8 * 8
        if first < 0 or first - shift < 0 or first >= len(received):
            continue
        try:
            errors, compared = measure.compare_aligned(received, sent, shift, first)
        except measure.MeasureError:
            continue
        prbs = max(0, min(first + compared - shift, first_bit + nbits) - max(first - shift, first_bit))
        if best is None or prbs - errors > best[1] - best[0]:
            best = (errors, prbs)
    if best is None:
        raise LaneError("no whole received byte lines up with the PRBS bits sent")
    return best


# EYE AT THE LATCH INPUT

def latch_eye(time, signals, sent, timing, first_bit, nbits):
    """Eye height of the line against the latch reference at the middle of each bit, and that phase.

    The line's crossings give its delay modulo one UI from the transmit bit
    slots; the whole UIs are the ones whose samples agree best with the bits sent.
    The phase returned is the sampling instant's time after its bit's slot starts
    at the driver input.
    """
    first_capture, latency = timing
    line = signals["v(rxpad)"] - signals["v(xslice.xrx.xlatch.vrc)"]
    slot0 = first_capture + latency
    window = (time > slot0 + first_bit * UI) & (time < slot0 + (first_bit + nbits) * UI)
    crossings = measure.crossings(time[window], line[window], 0.0, "both")
    phase = circular_mean(crossings - slot0, UI)
    indices = np.arange(first_bit, first_bit + nbits)
    labels = np.array([sent[n] for n in indices])
    best = None
    for whole in range(4):
        centres = slot0 + indices * UI + phase + whole * UI + UI / 2
        inside = centres < time[-1]
        samples = measure.sample_at(time, line, centres[inside])
        agreement = np.mean((samples > 0) == (labels[inside] == 1))
        if best is None or agreement > best[0]:
            best = (agreement, centres[inside], labels[inside], phase + whole * UI + UI / 2)
    _, centres, labels, offset = best
    return measure.eye_height(time, line, centres, labels, 0.0), offset


# EDGE SPREAD AT THE LATCH OUTPUT

def edge_spread(time, nrz, slot0, vdd, start, stop):
    """Peak-to-peak spread of the latch output's edges against the transmit bit slots.

    Returns the spread of every edge, of rising edges alone and of falling
    edges alone, and the difference of their medians (rising minus falling),
    all in seconds.
    """
    window = (time > start) & (time < stop)
    phases = {}
    for direction in ("rise", "fall"):
        edges = measure.crossings(time[window], nrz[window], vdd / 2, direction, allow_none=True)
        if len(edges) < 4:
            raise LaneError(f"fewer than four {direction} edges at the latch output")
        phases[direction] = np.asarray(edges) - slot0
    centre = circular_mean(np.concatenate([phases["rise"], phases["fall"]]), UI)
    offsets = {name: (values - centre + UI / 2) % UI - UI / 2 for name, values in phases.items()}
    every = np.concatenate([offsets["rise"], offsets["fall"]])
    return {
        "all": float(np.ptp(every)),
        "rise": float(np.ptp(offsets["rise"])),
        "fall": float(np.ptp(offsets["fall"])),
        "rise_minus_fall": float(np.median(offsets["rise"]) - np.median(offsets["fall"])),
    }
