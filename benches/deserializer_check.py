#!/usr/bin/env python3
import re
import sys

import numpy as np

WORD_BITS = 32
SKIPPED_WORDS = 1
LATENCY_TOLERANCE_UI = 0.5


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


def supply_current(waves, source):
    for key in (f'i({source})', f'{source}#branch'):
        if key in waves:
            return waves[key]
    raise KeyError(f'missing column i({source})')


def instances(waves):
    found = sorted({match[1] for name in waves if (match := re.fullmatch(r'(?:v\()?wclk_(\w+?)\)?', name))})
    if not found:
        raise KeyError('missing column wclk_<instance>')
    return found


def rising_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def crossings(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants, threshold):
    return (np.interp(instants, time, signal) > threshold).astype(int)


def release(time, rstn, threshold):
    edges = rising_edges(time, rstn, threshold)
    if len(edges) == 0:
        raise ValueError('reset is never released')
    return edges[-1]


def sent_bits(time, even_clock, odd_clock, even, odd, threshold):
    # each bit is read three quarters of a clock period after its own clock edge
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


def check_instance(waves, name):
    time = column(waves, 'time')
    supply = column(waves, f'vdd_{name}')
    threshold = float(np.median(supply)) / 2

    start = release(time, column(waves, f'rstn_{name}'), threshold)
    reads = rising_edges(time, column(waves, f'wclk_{name}'), threshold)
    reads = reads[reads > start][SKIPPED_WORDS:]
    if len(reads) < 2:
        raise ValueError(f'{name}: fewer than two words after the reset and the skipped words')
    data = np.array([sample(time, column(waves, f'data{i}_{name}'), reads, threshold) for i in range(WORD_BITS)]).T
    err = np.array([sample(time, column(waves, f'err{i}_{name}'), reads, threshold) for i in range(WORD_BITS)]).T

    pins = {pin: column(waves, f'x{name}.{pin}') for pin in ('ck0', 'ck180', 'de', 'do', 'ee', 'eo')}
    launches, data_stream, ui = sent_bits(time, pins['ck0'], pins['ck180'], pins['de'], pins['do'], threshold)
    _, err_stream, _ = sent_bits(time, pins['ck0'], pins['ck180'], pins['ee'], pins['eo'], threshold)

    words = np.concatenate([data, err], axis=1)
    offset, errors = align(words, (data_stream, err_stream), launches, reads)

    window = (time >= reads[0]) & (time <= reads[-1])
    current = supply_current(waves, f'vdd_{name}')[window]
    energy = -np.trapezoid(supply[window] * current, time[window])
    return {
        'words_checked': len(reads),
        'word_errors': errors,
        'latency_ui': (reads[0] - launches[offset]) / ui,
        'power_uw': energy / (reads[-1] - reads[0]) * 1e6,
    }


def check(waves):
    results = {}
    each = {name: check_instance(waves, name) for name in instances(waves)}
    for name, figures in each.items():
        results.update({f'{key}_{name}': value for key, value in figures.items()})
    latencies = [figures['latency_ui'] for figures in each.values()]
    results['word_errors'] = sum(figures['word_errors'] for figures in each.values())
    results['latency_spread_ui'] = max(latencies) - min(latencies)
    results['power_uw'] = max(figures['power_uw'] for figures in each.values())
    return results


def passed(results):
    return results['word_errors'] == 0 and results['latency_spread_ui'] <= LATENCY_TOLERANCE_UI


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
    return 0 if passed(results) else 1


if __name__ == '__main__':
    sys.exit(main())
