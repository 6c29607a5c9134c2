#!/usr/bin/env python3
import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

PRBS7_PERIOD = 127
WORD_BITS = 32


class MeasureError(Exception):
    pass


class AlignmentError(MeasureError):
    pass


# pattern and driver

def prbs7(count, seed=0x7F):
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("prbs7 seed must be non-zero")
    # x^7 + x^6 + 1, the output is the feedback bit
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_points(bits, ui, t_start, edge, v_one, v_zero, v_idle):
    """Each edge starts at its bit boundary and takes `edge` seconds from 0 to 100 %."""
    if not 0 < edge < ui:
        raise MeasureError(f"edge {edge:g} s must lie between 0 and one UI ({ui:g} s)")
    if t_start < 0:
        raise MeasureError("t_start must not be negative")

    points = [(0.0, v_idle)]
    level = v_idle
    for index, bit in enumerate(bits):
        target = v_one if bit else v_zero
        if target == level:
            continue
        boundary = t_start + index * ui
        if boundary > points[-1][0]:
            points.append((boundary, level))
        points.append((boundary + edge, target))
        level = target
    return points


def pwl_source(name, positive, negative, points, pairs_per_line=4):
    lines = [f"{name} {positive} {negative} PWL("]
    for first in range(0, len(points), pairs_per_line):
        chunk = points[first:first + pairs_per_line]
        lines.append("+ " + " ".join(f"{t:.12g} {v:.9g}" for t, v in chunk))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# wrdata reader

def _find_column(header, name):
    if name in header:
        return header.index(name)
    lowered = [entry.lower() for entry in header]
    for candidate in (name.lower(), f"v({name.lower()})"):
        if candidate in lowered:
            return lowered.index(candidate)
    return None


def read_wrdata(path, names=None):
    """Return a dict with 'time' and one array per requested column."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read wrdata file {path}: {error.strerror}") from None

    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line {len(lines)} is truncated (no line end)")

    if names is None:
        names = header[1:]
    indices = {}
    missing = []
    for name in names:
        index = _find_column(header, name)
        if index is None or index == 0:
            missing.append(name)
        else:
            indices[name] = index
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; "
                           f"the file holds {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, "
                               f"the header names {len(header)} (truncated or garbled line)")
        try:
            row = np.array(fields, dtype=float)
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}: line {number} holds non-numeric value '{bad}'") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {number} holds a non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data lines")

    table = np.vstack(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time decreases after data line {step + 1}")
    waves = {"time": time}
    for name, index in indices.items():
        waves[name] = table[:, index]
    return waves


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# waveform primitives

def crossings(time, values, threshold, edge="rising"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= threshold
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sampling instant outside the simulated time "
                           f"{time[0]:.6g} s to {time[-1]:.6g} s")
    return np.interp(instants, time, values)


def window_mean(time, values, t_start, t_stop):
    """Trapezoid mean over [t_start, t_stop] on a non-uniform grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not t_stop > t_start:
        raise MeasureError(f"empty averaging window {t_start:.6g} s to {t_stop:.6g} s")
    ends = sample(time, values, [t_start, t_stop])
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t_stop - t_start))


# deserializer words

def decode_words(waves, wclk, data, vdd, t_valid, width=WORD_BITS):
    """Bits of every word captured on a wclk rising edge after t_valid, data0 first.

    data is a column prefix ('data' for data0..data31) or the list of names.
    """
    names = [f"{data}{position}" for position in range(width)] if isinstance(data, str) else data
    time = waves["time"]
    edges = crossings(time, waves[wclk], vdd / 2, "rising")
    edges = edges[edges > t_valid]
    bits = np.zeros((len(edges), len(names)), dtype=np.int8)
    for position, name in enumerate(names):
        bits[:, position] = sample(time, waves[name], edges) > vdd / 2
    return edges, bits


def word_values(bits):
    weights = [1 << position for position in range(bits.shape[1])]
    return [sum(int(bit) * weight for bit, weight in zip(row, weights)) for row in bits]


# alignment

def offset_window(t_first, t_prbs_start, ui, min_delay, max_delay):
    """Offsets for delays from min_delay to max_delay bits.

    The delay of a decision is counted in UI from the start of its bit at the
    driver to the instant the decision is available, and t_first is that
    instant for received bit 0 (its slicer clock edge, or for a word stream
    the capturing wclk edge less 31 UI).
    """
    if max_delay < min_delay:
        raise MeasureError(f"delay window {min_delay} to {max_delay} bits is empty")
    reference = (t_first - t_prbs_start) / ui
    low = math.ceil(reference - max_delay - 1e-6)
    high = math.floor(reference - min_delay + 1e-6)
    if high < low:
        raise MeasureError(f"delay window {min_delay} to {max_delay} bits holds no whole offset")
    return range(low, high + 1)


@dataclass
class Alignment:
    offset: int
    bit_errors: int
    bits_compared: int
    words_compared: int
    sent_index: np.ndarray
    received_index: np.ndarray
    error_index: np.ndarray


def align(received, sent, offsets, word=WORD_BITS):
    """Received bit j is sent bit offset + j.

    The offset is chosen on the words that are complete under every offset of
    the window, so that each candidate is judged on the same bits. The result
    then counts every word complete under the chosen offset.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    offsets = list(offsets)
    if not offsets:
        raise MeasureError("no alignment offset to try")
    if len(received) % word:
        raise MeasureError(f"received stream of {len(received)} bits is not whole words of {word}")

    starts = np.arange(len(received) // word) * word

    def complete(offset):
        return (offset + starts >= 0) & (offset + starts + word <= len(sent))

    common = np.logical_and.reduce([complete(offset) for offset in offsets])
    if not common.any():
        raise MeasureError(f"no received word lies inside the sent bits for every offset "
                           f"from {offsets[0]} to {offsets[-1]}")
    common_bits = (starts[common][:, None] + np.arange(word)).ravel()

    scores = [int(np.count_nonzero(received[common_bits] != sent[common_bits + offset]))
              for offset in offsets]
    best = min(scores)
    tied = [offset for offset, score in zip(offsets, scores) if score == best]
    if len(tied) > 1:
        raise AlignmentError(f"ambiguous alignment: offsets {', '.join(map(str, tied))} each give "
                             f"{best} errors on {len(common_bits)} bits")
    offset = tied[0]

    words = complete(offset)
    received_index = (starts[words][:, None] + np.arange(word)).ravel()
    sent_index = received_index + offset
    wrong = received[received_index] != sent[sent_index]
    return Alignment(offset=offset,
                     bit_errors=int(np.count_nonzero(wrong)),
                     bits_compared=len(received_index),
                     words_compared=int(np.count_nonzero(words)),
                     sent_index=sent_index,
                     received_index=received_index,
                     error_index=sent_index[wrong])


# slicer samples and eye

@dataclass
class SlicerSamples:
    instants: np.ndarray
    inputs: np.ndarray
    decisions: np.ndarray
    half: np.ndarray


def slicer_samples(time, clock, input_p, input_n, q, vdd, half=0, hold=10e-12):
    """One sample per rising clock edge.

    q is read just before the following rising edge, where it still holds the
    decision of this edge, so the last edge of the record gives no sample.
    """
    edges = crossings(time, clock, vdd / 2, "rising")
    if len(edges) < 2:
        raise MeasureError(f"slicer clock of half {half} has fewer than two rising edges")
    instants = edges[:-1]
    inputs = sample(time, np.asarray(input_p) - np.asarray(input_n), instants)
    decisions = (sample(time, q, edges[1:] - hold) > vdd / 2).astype(np.int8)
    return SlicerSamples(instants, inputs, decisions, np.full(len(instants), half, dtype=np.int8))


def merge_halves(*halves):
    instants = np.concatenate([half.instants for half in halves])
    order = np.argsort(instants, kind="stable")
    return SlicerSamples(instants[order],
                         np.concatenate([half.inputs for half in halves])[order],
                         np.concatenate([half.decisions for half in halves])[order],
                         np.concatenate([half.half for half in halves])[order])


def check_spacing(instants, ui):
    steps = np.diff(instants)
    if steps.size and (steps.min() < 0.5 * ui or steps.max() > 1.5 * ui):
        raise MeasureError(f"merged slicer instants are {steps.min() * 1e12:.1f} to "
                           f"{steps.max() * 1e12:.1f} ps apart, not one UI; "
                           f"a clock edge is missing or doubled")


def eye_height(inputs, sent_bits):
    inputs = np.asarray(inputs, dtype=float)
    sent_bits = np.asarray(sent_bits)
    ones = inputs[sent_bits == 1]
    zeros = inputs[sent_bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"eye has {ones.size} ones and {zeros.size} zeros; it needs both")
    return float(ones.min() - zeros.max())


def worse_half(even, odd):
    return min(even, odd)


def half_height_offset(deltas, heights, best, direction):
    """Offset where the eye height first falls to half its best, going out from the best one way."""
    half = heights[best] / 2
    index = best
    while 0 <= index + direction < len(heights):
        following = index + direction
        if heights[following] <= half:
            fraction = (heights[index] - half) / (heights[index] - heights[following])
            return float(deltas[index] + fraction * (deltas[following] - deltas[index]))
        index = following
    return None


def eye_centre(time, difference, instants, sent_bits, ui, step=1e-12):
    """Middle of the offsets, one each side of the best eye, where the eye height falls to half its best.

    Returns (centre, is_open, deltas, heights). The sweep runs one UI each
    side of the sampling instants, and a positive centre means the eye
    centre lies later than them. A closed eye gives the offset of its
    largest height instead.
    """
    count = int(math.floor(ui / step + 1e-9))
    deltas = np.arange(-count, count + 1) * step
    heights = np.array([eye_height(sample(time, difference, instants + delta), sent_bits)
                        for delta in deltas])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(deltas[best]), False, deltas, heights

    early = half_height_offset(deltas, heights, best, -1)
    late = half_height_offset(deltas, heights, best, 1)
    if early is None or late is None:
        side = "before" if early is None else "after"
        raise MeasureError(f"eye height stays above half its best ({heights[best] * 1e3:.1f} mV) "
                           f"up to one UI {side} the sampling instants, so its centre cannot be found")
    return (early + late) / 2, True, deltas, heights


def characterised_instants(crossings_at, first_edge, delay, period):
    """Each clock crossing's sampling instant as characterised: the nearest bench clock edge plus the delay.

    first_edge is any bench clock edge of the half, delay the characterised time from such an edge to the
    slicer's decision. The instant must lie within half a UI (a quarter period) of its crossing.
    """
    crossings_at = np.asarray(crossings_at, dtype=float)
    if not (math.isfinite(first_edge) and math.isfinite(delay) and period > 0):
        raise MeasureError(f"bench clock edge {first_edge:.6g} s, delay {delay:.6g} s or period {period:.6g} s "
                           f"is not usable")
    edges = first_edge + np.round((crossings_at - delay - first_edge) / period) * period
    instants = edges + delay
    apart = np.abs(instants - crossings_at)
    if apart.size and apart.max() > period / 4:
        raise MeasureError(f"a characterised sampling instant lies {apart.max() * 1e12:.1f} ps from its slicer "
                           f"clock crossing, more than half a UI")
    return instants


# sampling-margin scan

SCAN_OFFSETS = np.arange(-36, 37) * 1e-12


def sampling_scan(time, difference, instants, sent_bits, offsets=SCAN_OFFSETS):
    """Eye height at each offset from the sampling instants."""
    return np.array([eye_height(sample(time, difference, np.asarray(instants) + offset), sent_bits)
                     for offset in offsets])


def open_edge(offsets, heights, start, direction):
    index = start
    while 0 <= index + direction < len(heights):
        following = index + direction
        if heights[following] <= 0:
            fraction = heights[index] / (heights[index] - heights[following])
            return float(offsets[index] + fraction * (offsets[following] - offsets[index])), False
        index = following
    return float(offsets[index]), True


def eye_width(offsets, heights):
    """Width of the span around offset 0 where the height stays above 0, and whether it reaches a scan end.

    Each side ends where the height falls to 0, interpolated between steps. A side still open at the
    end of the scan is cut there, so the width is then a lower bound.
    """
    offsets = np.asarray(offsets, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if offsets.ndim != 1 or offsets.shape != heights.shape or offsets.size < 2:
        raise MeasureError(f"scan of {offsets.size} offsets and {heights.size} heights")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(heights))):
        raise MeasureError("scan holds a value that is not finite")
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        raise MeasureError("scan offsets do not rise")
    zero = np.flatnonzero(np.abs(offsets) < 1e-3 * steps.min())
    if zero.size != 1:
        raise MeasureError("scan has no offset 0")
    start = int(zero[0])
    if heights[start] <= 0:
        return 0.0, False
    early, early_cut = open_edge(offsets, heights, start, -1)
    late, late_cut = open_edge(offsets, heights, start, 1)
    return late - early, early_cut or late_cut


def write_scan(path, offsets, even, odd):
    lines = ["offset_ps,eye_even_mv,eye_odd_mv"]
    lines += [f"{offset * 1e12:.0f},{a * 1e3:.3f},{b * 1e3:.3f}" for offset, a, b in zip(offsets, even, odd)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# deserializer timing windows

def capture_windows(time, net, clock, instants, vdd, ui, after=0.0):
    """Least setup and hold windows of a decision net over the given instants.

    A bit is captured on the first rising crossing of the clock later than `after` past its instant.
    The setup window runs from the net's last crossing of vdd / 2 to that edge, the hold window from
    the edge to the net's next crossing. A net that holds one level through every capture, as an error
    slicer can whose threshold lies outside the data, has no window and gives None.
    Returns the windows and the capture edges.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no slicer instant to time the deserializer against")
    edges = crossings(time, clock, vdd / 2, "rising")
    position = np.searchsorted(edges, instants + after, side="right")
    if np.any(position >= len(edges)):
        raise MeasureError(f"no clock edge {after * 1e12:.1f} ps or more after the instant at "
                           f"{instants[np.argmax(position >= len(edges))]:.6g} s")
    captures = edges[position]
    late = captures - instants - after
    if late.max() > 2 * ui or np.unique(position).size != position.size:
        raise MeasureError(f"clock edges follow the instants by {(late.min() + after) * 1e12:.1f} to "
                           f"{(late.max() + after) * 1e12:.1f} ps; an edge is missing")

    changes = np.sort(np.concatenate([crossings(time, net, vdd / 2, "rising"),
                                      crossings(time, net, vdd / 2, "falling")]))
    if changes.size == 0:
        return None, captures
    before = np.searchsorted(changes, captures, side="right") - 1
    following = before + 1
    setup = np.where(before >= 0, captures - changes[np.maximum(before, 0)], np.inf)
    hold = np.where(following < changes.size, changes[np.minimum(following, changes.size - 1)] - captures, np.inf)
    if np.all(np.isinf(setup)) or np.all(np.isinf(hold)):
        return None, captures
    return (float(np.min(setup)), float(np.min(hold))), captures


def least_windows(windows):
    """Least setup and least hold window over the nets that toggle, each from its own net."""
    timed = [window for window in windows.values() if window is not None]
    if not timed:
        raise MeasureError("no decision net toggles at the deserializer")
    return min(setup for setup, _ in timed), min(hold for _, hold in timed)


# err words

def err_mismatches(err_stream, words, error_decisions, slicer_offset):
    """err bits that differ from the error slicer's own decision for the bit that data holds at their position.

    err_stream is the received err bits in the order of the data stream, words the data stream's alignment,
    error_decisions the merged error decisions whose sample k decided sent bit k + slicer_offset. The pairing
    follows the data words only, so an err stream one position late shows as mismatches.
    """
    err_stream = np.asarray(err_stream)
    positions = words.sent_index - slicer_offset
    if positions.size == 0:
        raise MeasureError("no compared bit to check err against")
    if positions.min() < 0 or positions.max() >= len(error_decisions):
        raise MeasureError(f"error slicer decisions cover sent bits {slicer_offset} to "
                           f"{slicer_offset + len(error_decisions) - 1}, not every compared bit")
    if words.received_index.max() >= err_stream.size:
        raise MeasureError(f"err stream of {err_stream.size} bits is shorter than the data stream")
    wrong = err_stream[words.received_index] != np.asarray(error_decisions)[positions]
    return int(np.count_nonzero(wrong)), int(positions.size)


# thresholds

def drift_lsb(values, step):
    """Span of a threshold's samples in steps of its ref_dac."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"threshold has {values.size} samples or a value that is not finite")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"ref_dac step {step!r} V is not a positive number")
    return float(values.max() - values.min()) / step


def ripple_split(instants, values, frequency):
    """Span of the part of the samples that follows a sine at the ripple frequency, and of the rest.

    The samples are fitted with an offset, a straight line, and sines and cosines at the ripple frequency and
    twice it, because a threshold answers the two halves of the ripple unevenly. The first span is that of the
    fitted ripple alone, the second that of the samples with it taken out.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.size < 7 or instants.shape != values.shape:
        raise MeasureError(f"{instants.size} instants and {values.size} samples cannot be fitted")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"ripple frequency {frequency!r} Hz is not a positive number")
    phase = 2 * np.pi * frequency * instants
    span = np.ptp(instants)
    if not span > 0:
        raise MeasureError("the instants to fit span no time")
    line = (instants - instants.mean()) / span
    basis = np.column_stack([np.ones_like(instants), line, np.sin(phase), np.cos(phase),
                             np.sin(2 * phase), np.cos(2 * phase)])
    fit, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    ripple = basis[:, 2:] @ fit[2:]
    rest = values - ripple
    return float(ripple.max() - ripple.min()), float(rest.max() - rest.min())


def worst(figures):
    """Name and value of the largest figure."""
    if not figures:
        raise MeasureError("no threshold to judge")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# power and pad

def energy_per_bit(time, current, vdd, bit_rate, t_start, t_stop):
    return window_mean(time, current, t_start, t_stop) * vdd / bit_rate


def pad_mean(time, padp, padn, ui, t_end, periods=1):
    difference = np.asarray(padp) - np.asarray(padn)
    return window_mean(time, difference, t_end - periods * PRBS7_PERIOD * ui, t_end)


# lane

COLUMN_KEYS = ("padp", "padn", "sum_even_p", "sum_even_n", "sum_odd_p", "sum_odd_n",
               "ck_even", "ck_odd", "q_even", "q_odd", "e_even", "e_odd", "des_ck_even", "des_ck_odd",
               "wclk", "i_vdd", "i_ref")
RETIMING_KEYS = ("retime_ck_even", "retime_ck_odd", "retimed_de", "retimed_ee", "retimed_do", "retimed_eo")
THRESHOLD_NAMES = ("data_even", "error_even", "data_odd", "error_odd")
THRESHOLD_KEYS = tuple(f"ref_{name}_{side}" for name in THRESHOLD_NAMES for side in "pn")

# decision nets by the half that decides them, with their retimed net in the deserializer
CAPTURED = {"qe": (0, "q_even", "retimed_de"), "ee": (0, "e_even", "retimed_ee"),
            "qo": (1, "q_odd", "retimed_do"), "eo": (1, "e_odd", "retimed_eo")}

# the retiming latch's own setup time, taken from every window at the retiming stage: the largest that
# deserializer_tb gives (14.1, 22.8 and 10.8 ps at tt, ss and ff, 30.5 ps at ss with doubled wires)
RETIME_SETUP = 30.5e-12


def _fact(facts, key):
    if key not in facts:
        raise MeasureError(f"facts file has no '{key}'")
    return facts[key]


def delay_window(facts, stream):
    """Window of the word or slicer stream, falling back to the common one.

    A window of one PRBS7 period or more always ties, because the offsets a
    period apart compare the same bits.
    """
    low = float(facts.get(f"min_{stream}_delay_bits", _fact(facts, "min_delay_bits")))
    high = float(facts.get(f"max_{stream}_delay_bits", _fact(facts, "max_delay_bits")))
    if high - low >= PRBS7_PERIOD:
        raise MeasureError(f"{stream} delay window {low:g} to {high:g} bits spans a PRBS7 period "
                           f"or more, so its alignment cannot be unique")
    return low, high


def data_columns(columns, key="data_prefix"):
    """Names of data0..data31 (or err0..err31); a prefix such as 'v(data' is closed after the index."""
    prefix = _fact(columns, key)
    close = ")" if prefix.count("(") > prefix.count(")") else ""
    return [f"{prefix}{position}{close}" for position in range(WORD_BITS)]


def lane_columns(columns):
    """Every column that the lane's figures read, failing on the first that the facts do not name."""
    missing = [key for key in RETIMING_KEYS if key not in columns]
    if missing:
        raise MeasureError(f"facts name no {', '.join(missing)}: the capture windows are read at the "
                           f"deserializer's retiming stage, which this record does not hold")
    keys = COLUMN_KEYS + RETIMING_KEYS + THRESHOLD_KEYS
    return [_fact(columns, key) for key in keys] + data_columns(columns) + data_columns(columns, "err_prefix")


def measure_lane(waves, facts):
    ui = float(_fact(facts, "ui"))
    vdd = float(_fact(facts, "vdd"))
    bit_rate = float(_fact(facts, "bit_rate"))
    t_prbs = float(_fact(facts, "t_prbs_start"))
    t_valid = float(_fact(facts, "t_words_valid"))
    sent_text = str(facts["sent"] if "sent" in facts else _fact(facts, "sent_bits")).strip()
    if not sent_text or set(sent_text) - {"0", "1"}:
        raise MeasureError("sent bits must be a string of 0 and 1")
    sent = np.array([int(char) for char in sent_text], dtype=np.int8)
    word_window = delay_window(facts, "word")
    slicer_window = delay_window(facts, "slicer")
    columns = _fact(facts, "columns")
    lane_columns(columns)
    name = {key: _fact(columns, key) for key in COLUMN_KEYS + RETIMING_KEYS + THRESHOLD_KEYS}
    time = waves["time"]

    # words against sent bits
    word_edges, word_bits = decode_words(waves, name["wclk"], data_columns(columns), vdd, t_valid)
    if len(word_edges) == 0:
        raise MeasureError(f"no wclk rising edge after t_words_valid = {t_valid:.6g} s")
    word_offsets = offset_window(word_edges[0] - (WORD_BITS - 1) * ui, t_prbs, ui, *word_window)
    words = align(word_bits.ravel(), sent, word_offsets)
    if words.bits_compared == 0:
        raise MeasureError("no whole word could be compared with the sent bits")
    compared = words.sent_index

    # slicer decisions against sent bits
    even = slicer_samples(time, waves[name["ck_even"]], waves[name["sum_even_p"]],
                          waves[name["sum_even_n"]], waves[name["q_even"]], vdd, half=0)
    odd = slicer_samples(time, waves[name["ck_odd"]], waves[name["sum_odd_p"]],
                         waves[name["sum_odd_n"]], waves[name["q_odd"]], vdd, half=1)
    merged = merge_halves(even, odd)
    slicer_offsets = offset_window(merged.instants[0], t_prbs, ui, *slicer_window)
    slicers = align(merged.decisions, sent, slicer_offsets, word=1)
    sample_sent_index = np.arange(len(merged.instants)) + slicers.offset
    chosen = np.isin(sample_sent_index, compared)
    if np.count_nonzero(chosen) != len(compared):
        raise MeasureError(f"slicer samples cover {np.count_nonzero(chosen)} of "
                           f"{len(compared)} compared bits")
    check_spacing(merged.instants[chosen], ui)
    chosen_sent = sent[sample_sent_index[chosen]]
    slicer_errors = int(np.count_nonzero(merged.decisions[chosen] != chosen_sent))

    # err words against the error slicers, each read at its next own clock edge, the last instant before
    # it can change for the following bit
    errors = merge_halves(
        slicer_samples(time, waves[name["ck_even"]], waves[name["sum_even_p"]], waves[name["sum_even_n"]],
                       waves[name["e_even"]], vdd, half=0, hold=0.0),
        slicer_samples(time, waves[name["ck_odd"]], waves[name["sum_odd_p"]], waves[name["sum_odd_n"]],
                       waves[name["e_odd"]], vdd, half=1, hold=0.0))
    _, err_bits = decode_words(waves, name["wclk"], data_columns(columns, "err_prefix"), vdd, t_valid)
    err_wrong, err_compared = err_mismatches(err_bits.ravel(), words, errors.decisions, slicers.offset)

    # the characterised instants: bench clock edge (ckp rising for even, falling for odd) plus each half's delay
    delays = _fact(facts, "sampling_delay")
    try:
        clock_phase = float(_fact(facts, "clock_phase"))
        delays = {label: float(delays[label]) for label in ("even", "odd")}
    except (KeyError, TypeError, ValueError):
        raise MeasureError("facts file needs a number for clock_phase and for sampling_delay even and odd") from None
    if not all(math.isfinite(value) for value in [clock_phase, *delays.values()]):
        raise MeasureError("facts file's clock_phase or sampling_delay is not finite")

    # eye per half, at each slicer clock's crossing and at its characterised instant
    heights, centres, opened, sweeps, scans = {}, {}, {}, {}, {}
    at_instant, centres_at_instant, instant_lead = {}, {}, {}
    for half, label, positive, negative in ((0, "even", "sum_even_p", "sum_even_n"),
                                            (1, "odd", "sum_odd_p", "sum_odd_n")):
        mine = chosen & (merged.half == half)
        bits = sent[sample_sent_index[mine]]
        heights[label] = eye_height(merged.inputs[mine], bits)
        difference = waves[name[positive]] - waves[name[negative]]
        centre, is_open, _, _ = eye_centre(time, difference, merged.instants[mine], bits, ui)
        centres[label], opened[label] = centre, is_open
        sweeps[label] = (difference, merged.instants[mine], bits, centre)
        scans[label] = sampling_scan(time, difference, merged.instants[mine], bits)

        instants = characterised_instants(merged.instants[mine], t_prbs + clock_phase + half * ui,
                                          delays[label], 2 * ui)
        at_instant[label] = eye_height(sample(time, difference, instants), bits)
        centres_at_instant[label], _, _, _ = eye_centre(time, difference, instants, bits, ui)
        instant_lead[label] = float(np.mean(instants - merged.instants[mine]))

    # eye width, both halves open at the same offset for the worse-half figure
    widths, cut = {}, False
    for label, curve in (("even", scans["even"]), ("odd", scans["odd"]),
                         ("both", np.minimum(scans["even"], scans["odd"]))):
        widths[label], at_end = eye_width(SCAN_OFFSETS, curve)
        cut = cut or at_end

    # windows at the retiming stage, which takes each decision on its own clock's edge one cycle after the
    # slicer's, then at the streams, which take the retimed nets on the next edge of their shift clock
    windows, stream_windows = {}, {}
    for net, (half, key, retimed) in CAPTURED.items():
        clock = "retime_ck_even" if half == 0 else "retime_ck_odd"
        shift = "des_ck_even" if half == 0 else "des_ck_odd"
        instants = merged.instants[chosen & (merged.half == half)]
        try:
            windows[net], retimes = capture_windows(time, waves[name[key]], waves[name[clock]], instants, vdd, ui,
                                                    after=ui)
            stream_windows[net], _ = capture_windows(time, waves[name[retimed]], waves[name[shift]], retimes, vdd, ui)
        except MeasureError as error:
            raise MeasureError(f"{net} at the deserializer: {error}") from None
        if windows[net] is not None:
            windows[net] = (windows[net][0] - RETIME_SETUP, windows[net][1])
    setup, hold = least_windows(windows)
    stream_setup, stream_hold = least_windows(stream_windows)

    # thresholds at their slicers' clock edges over the compared bits, in steps of their own ref_dac
    steps = _fact(facts, "ref_step")
    ripple_frequency = float(_fact(facts, "ripple_frequency"))
    drifts, ripples, rests = {}, {}, {}
    for label in THRESHOLD_NAMES:
        half = 0 if label.endswith("even") else 1
        instants = merged.instants[chosen & (merged.half == half)]
        threshold = sample(time, waves[name[f"ref_{label}_p"]] - waves[name[f"ref_{label}_n"]], instants)
        try:
            step = float(steps[label])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"facts file needs a number for ref_step {label}") from None
        drifts[label] = drift_lsb(threshold, step)
        ripple, rest = ripple_split(instants, threshold, ripple_frequency)
        ripples[label], rests[label] = ripple / step, rest / step
    _, drift = worst(drifts)

    # energy and pad
    window = merged.instants[chosen]
    current = float(facts.get("current_sign", 1)) * (waves[name["i_vdd"]] + waves[name["i_ref"]])
    energy = energy_per_bit(time, current, vdd, bit_rate, window[0], window[-1])
    if energy <= 0:
        raise MeasureError(f"supply current averages {energy * bit_rate / vdd:.4g} A, not positive; "
                           f"check the sign of {name['i_vdd']} and {name['i_ref']} (current_sign)")
    if "t_pad_end" in facts:
        t_pad_end = float(facts["t_pad_end"])
    elif "channel_delay" in facts:
        t_pad_end = t_prbs + (compared[-1] + 1) * ui + float(facts["channel_delay"])
    else:
        raise MeasureError("facts file needs t_pad_end or channel_delay for the pad mean")
    pad = pad_mean(time, waves[name["padp"]], waves[name["padn"]], ui, t_pad_end)

    figures = {
        "bit_errors": words.bit_errors,
        "bits_compared": words.bits_compared,
        "words_compared": words.words_compared,
        "eye_height_mv": worse_half(heights["even"], heights["odd"]) * 1e3,
        "eye_height_even_mv": heights["even"] * 1e3,
        "eye_height_odd_mv": heights["odd"] * 1e3,
        "eye_centre_even_ps": centres["even"] * 1e12,
        "eye_centre_odd_ps": centres["odd"] * 1e12,
        "energy_pj_per_bit": energy * 1e12,
        "pad_mean_mv": pad * 1e3,
        "slicer_bit_errors": slicer_errors,
        "alignment_offset_bits": words.offset,
        "slicer_alignment_offset_bits": slicers.offset,
        "eye_centre_even_open": int(opened["even"]),
        "eye_centre_odd_open": int(opened["odd"]),
        "eye_height_instant_mv": worse_half(at_instant["even"], at_instant["odd"]) * 1e3,
        "eye_height_instant_even_mv": at_instant["even"] * 1e3,
        "eye_height_instant_odd_mv": at_instant["odd"] * 1e3,
        "eye_centre_even_instant_ps": centres_at_instant["even"] * 1e12,
        "eye_centre_odd_instant_ps": centres_at_instant["odd"] * 1e12,
        "instant_after_clock_edge_even_ps": instant_lead["even"] * 1e12,
        "instant_after_clock_edge_odd_ps": instant_lead["odd"] * 1e12,
        "eye_width_ps": widths["both"] * 1e12,
        "eye_width_even_ps": widths["even"] * 1e12,
        "eye_width_odd_ps": widths["odd"] * 1e12,
        "eye_width_at_scan_end": int(cut),
        "des_setup_window_ps": setup * 1e12,
        "des_hold_window_ps": hold * 1e12,
        "des_nets_without_toggle": sum(window is None for window in windows.values()),
        "des_stream_setup_window_ps": stream_setup * 1e12,
        "des_stream_hold_window_ps": stream_hold * 1e12,
        "retime_setup_ps": RETIME_SETUP * 1e12,
        "err_mismatches": err_wrong,
        "err_bits_compared": err_compared,
        "ref_drift_lsb": drift,
        "ref_drift_ripple_lsb": worst(ripples)[1],
        "ref_drift_without_ripple_lsb": worst(rests)[1],
    }
    for net, window in windows.items():
        if window is not None:
            figures[f"des_setup_window_{net}_ps"] = window[0] * 1e12
            figures[f"des_hold_window_{net}_ps"] = window[1] * 1e12
        if stream_windows[net] is not None:
            figures[f"des_stream_setup_window_{net}_ps"] = stream_windows[net][0] * 1e12
            figures[f"des_stream_hold_window_{net}_ps"] = stream_windows[net][1] * 1e12
    for label in THRESHOLD_NAMES:
        figures[f"ref_drift_{label}_lsb"] = drifts[label]
        figures[f"ref_drift_{label}_ripple_lsb"] = ripples[label]
        figures[f"ref_step_{label}_mv"] = float(steps[label]) * 1e3
    return figures, {"time": time, "ui": ui, "sweeps": sweeps,
                     "scan": (SCAN_OFFSETS, scans["even"], scans["odd"])}


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.4f}"


def write_eye_png(path, details):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, ui = details["time"], details["ui"]
    phases = np.linspace(-ui / 2, ui / 2, 73)
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    for axis, label in zip(axes, ("even", "odd")):
        difference, instants, bits, centre = details["sweeps"][label]
        for instant, bit in zip(instants, bits):
            trace = sample(time, difference, instant + phases) * 1e3
            axis.plot(phases * 1e12, trace, color="tab:red" if bit else "tab:blue",
                      linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="black", linewidth=0.6)
        axis.axvline(centre * 1e12, color="black", linewidth=0.6, linestyle="--")
        axis.set_title(f"{label} half")
        axis.set_xlabel("offset from sampling instant (ps)")
    axes[0].set_ylabel("slicer input (mV)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


FACTS_HELP = """facts file keys:
  ui, vdd, bit_rate, t_prbs_start, t_words_valid   numbers (s, V, bit/s)
  sent (or sent_bits)        bits from the driver's start, as a string of 0 and 1
  min_delay_bits, max_delay_bits
                             delay window in UI from a bit's start at the driver
                             to its decision (slicer clock edge, or the wclk edge
                             that captures the word's last bit), narrower than
                             one PRBS7 period
  min_word_delay_bits, max_word_delay_bits, min_slicer_delay_bits,
  max_slicer_delay_bits      optional windows of one stream
  t_pad_end or channel_delay end of the pad window, or the flight time to the pad
  clock_phase                time of a bench ckp rising edge after t_prbs_start (s)
  sampling_delay             {"even": s, "odd": s}, characterised time from the bench clock edge (ckp
                             rising for even, falling for odd) to each half's slicer decision
  current_sign               optional, -1 for source branch currents
  ref_step                   {"data_even": V, "error_even": V, "data_odd": V, "error_odd": V}, each
                             ref_dac's differential output step per code at the lane's codes
  ripple_frequency           supply ripple (Hz)
  columns                    padp padn sum_even_p sum_even_n sum_odd_p sum_odd_n
                             ck_even ck_odd q_even q_odd e_even e_odd
                             retime_ck_even retime_ck_odd (the retiming stage's clocks)
                             retimed_de retimed_ee retimed_do retimed_eo
                             des_ck_even des_ck_odd (the streams' shift clocks)
                             ref_<threshold>_p ref_<threshold>_n for data_even error_even data_odd error_odd
                             wclk data_prefix err_prefix i_vdd i_ref
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane figures from an ngspice wrdata file.",
                                     epilog=FACTS_HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("wrdata")
    parser.add_argument("facts")
    parser.add_argument("--eye-png", metavar="PATH")
    parser.add_argument("--scan-csv", metavar="PATH", help="eye height of each half against the sampling offset")
    arguments = parser.parse_args(argv)

    try:
        try:
            with open(arguments.facts) as handle:
                facts = json.load(handle)
        except OSError as error:
            raise MeasureError(f"cannot read facts file {arguments.facts}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise MeasureError(f"facts file {arguments.facts} is not valid JSON: {error}") from None
        waves = read_wrdata(arguments.wrdata, lane_columns(_fact(facts, "columns")))
        figures, details = measure_lane(waves, facts)
        if arguments.eye_png:
            write_eye_png(arguments.eye_png, details)
        if arguments.scan_csv:
            try:
                write_scan(arguments.scan_csv, *details["scan"])
            except OSError as error:
                raise MeasureError(f"cannot write {arguments.scan_csv}: {error.strerror}") from None
    except MeasureError as error:
        print(f"lane_measure: error: {error}", file=sys.stderr)
        return 2

    for key, value in figures.items():
        print(f"{key} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
