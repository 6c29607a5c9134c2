#!/usr/bin/env python3
import sys

import numpy as np

WORD_BITS = 32
SKIPPED_WORDS = 2


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.size == 0 or table.shape[1] != len(names):
        raise ValueError(f'{path}: {table.shape[1]} columns for {len(names)} names')
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    for key in (f'v({name})', name):
        if key in waves:
            return waves[key]
    raise KeyError(f'missing column {name}')


def rising_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants, threshold):
    return (np.interp(instants, time, signal) > threshold).astype(int)


def sent_bits(time, even_clock, odd_clock, even, odd, threshold):
    # each bit is read three quarters of a clock period after its own slicer edge
    even_edges = rising_edges(time, even_clock, threshold)
    odd_edges = rising_edges(time, odd_clock, threshold)
    period = np.median(np.diff(even_edges))
    even_edges = even_edges[even_edges + 0.75 * period < time[-1]]
    odd_edges = odd_edges[odd_edges + 0.75 * period < time[-1]]
    launches = np.concatenate([even_edges, odd_edges])
    bits = np.concatenate([sample(time, even, even_edges + 0.75 * period, threshold),
                           sample(time, odd, odd_edges + 0.75 * period, threshold)])
    order = np.argsort(launches)
    return launches[order], bits[order], period / 2


def align(words, streams, launches, reads):
    """Return (offset, errors) of the alignment with the fewest word errors.

    Row k of words holds one 32-bit word from each stream side by side, and
    is compared with bits offset + 32 k to offset + 32 k + 31 of every stream.
    Only alignments whose bits were all launched before their word was read
    are tried, and a tie goes to the most recent bits.
    """
    best = None
    for offset in range(len(launches) - WORD_BITS * len(words) + 1):
        last = offset + WORD_BITS * np.arange(len(words)) + WORD_BITS - 1
        if np.any(launches[last] >= reads):
            continue
        errors = 0
        for k, word in enumerate(words):
            bits = slice(offset + WORD_BITS * k, offset + WORD_BITS * (k + 1))
            expected = np.concatenate([stream[bits] for stream in streams])
            errors += int(np.any(word != expected))
        if best is None or errors <= best[1]:
            best = (offset, errors)
    if best is None:
        raise ValueError('too few bits sent for the words read')
    return best


def check(waves):
    time = column(waves, 'time')
    supply = column(waves, 'vdd')
    vdd = float(np.median(supply))
    threshold = vdd / 2

    reads = rising_edges(time, column(waves, 'wclk'), threshold)[SKIPPED_WORDS:]
    if len(reads) == 0:
        raise ValueError('no word clock edge after the skipped words')
    data = np.array([sample(time, column(waves, f'data{i}'), reads, threshold) for i in range(WORD_BITS)]).T
    err = np.array([sample(time, column(waves, f'err{i}'), reads, threshold) for i in range(WORD_BITS)]).T

    ck0, ck180 = column(waves, 'ck0'), column(waves, 'ck180')
    launches, data_stream, ui = sent_bits(time, ck0, ck180, column(waves, 'de'), column(waves, 'do'), threshold)
    _, err_stream, _ = sent_bits(time, ck0, ck180, column(waves, 'ee'), column(waves, 'eo'), threshold)

    words = np.concatenate([data, err], axis=1)
    offset, errors = align(words, (data_stream, err_stream), launches, reads)

    results = {
        'words_checked': len(reads),
        'word_errors': errors,
        'latency_ui': (reads[0] - launches[offset]) / ui,
    }

    if len(reads) < 2:
        raise ValueError('power needs two word clock edges after the skipped words')
    window = (time >= reads[0]) & (time <= reads[-1])
    current = column(waves, 'i(vvdd)')[window]
    energy = -np.trapezoid(supply[window] * current, time[window])
    results['power_uw'] = energy / (reads[-1] - reads[0]) * 1e6

    # first stage margins, from each input crossing to the sampling clock edge of its half
    margins = []
    for inputs, clock in ((('de', 'ee'), 'x1.clock180'), (('do', 'eo'), 'x1.clock0')):
        if f'v({clock})' not in waves:
            break
        edges = rising_edges(time, waves[f'v({clock})'], threshold)
        edges = edges[edges > reads[0] - 2 * WORD_BITS * ui]
        for name in inputs:
            changes = crossings(time, column(waves, name), threshold)
            for edge in edges:
                before, after = changes[changes < edge], changes[changes > edge]
                if len(before) and len(after):
                    margins.append((edge - before[-1], after[0] - edge))
    if margins:
        results['setup_margin_ps'] = min(m[0] for m in margins) * 1e12
        results['hold_margin_ps'] = min(m[1] for m in margins) * 1e12
    return results


def main():
    if len(sys.argv) != 2:
        print('usage: deserializer_check.py WAVES', file=sys.stderr)
        return 2
    try:
        results = check(load(sys.argv[1]))
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f'{name} = {value:.6g}' if isinstance(value, float) else f'{name} = {value}')
    return 0 if results['word_errors'] == 0 else 1


if __name__ == '__main__':
    sys.exit(main())
