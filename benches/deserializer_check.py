#!/usr/bin/env python3
import re
import sys

import numpy as np

WORD_BITS = 32
SKIPPED_WORDS = 1
LATENCY_TOLERANCE_UI = 0.5
# one 7 GHz cycle of retiming on top of the shift registers' 46.5 to 47 UI
LATENCY_RANGE_UI = (48.0, 50.0)
# the first shift stage is read this far into the cycle after the retiming edge, once its slave has settled
PROBE_READ = 0.85
# a captured level must lie within this fraction of the supply from its rail
PROBE_LEVEL = 0.1
PROBE_MIN_TRIALS = 40
SETTLE = 1e-9


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.size == 0 or table.shape[1] != len(names):
        raise ValueError(f'{path}: {table.shape[1]} columns for {len(names)} names')
    bad = ~np.isfinite(table)
    if bad.any():
        row, index = np.argwhere(bad)[0]
        raise ValueError(f'{path}: {int(bad.sum())} non-finite values, the first in {names[index]} at row {row + 1}')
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


def launch_phase(time, clock_edges, signal, threshold, period):
    """Median time from a clock edge to the stream's next change, so that each change is tied to its launch."""
    changes = crossings(time, signal, threshold)
    changes = changes[changes > clock_edges[0]]
    if len(changes) == 0:
        raise ValueError('a stream never changes after the first clock edge')
    before = clock_edges[np.searchsorted(clock_edges, changes) - 1]
    return float(np.median(changes - before))


def sent_bits(time, even_clock, odd_clock, even, odd, threshold):
    # each bit is read half a clock period after its stream's own change, clear of both its edges
    even_edges = rising_edges(time, even_clock, threshold)
    odd_edges = rising_edges(time, odd_clock, threshold)
    period = np.median(np.diff(even_edges))
    launches, bits = [], []
    for edges, stream in ((even_edges, even), (odd_edges, odd)):
        read = launch_phase(time, edges, stream, threshold, period) + period / 2
        edges = edges[edges + read < time[-1]]
        launches.append(edges)
        bits.append(sample(time, stream, edges + read, threshold))
    launches, bits = np.concatenate(launches), np.concatenate(bits)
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


def retime_aperture(waves):
    """Setup and hold time of the retiming latch, from the probe, against its clock's rising edge.

    Each probe decision changes once a cycle, a little later each cycle, and the first shift stage's output is
    read PROBE_READ of a cycle after the edge. A decision ahead of the edge must reach the shift stage at full
    level, and one after it must leave the old level there. Setup is the least lead for which every earlier
    decision was taken, and hold the least lag for which every later one was left out; hold is negative when
    a decision may change before the edge. An aperture that the decisions do not reach on both sides fails.
    """
    time = column(waves, 'time')
    vdd = float(np.max(column(waves, 'xprobe.ck0')))
    threshold = vdd / 2
    edges = rising_edges(time, column(waves, 'xprobe.clock0'), threshold)
    if len(edges) < 3:
        raise ValueError('probe: fewer than three retiming clock edges')
    period = float(np.median(np.diff(edges)))
    trials = []
    for name in ('rise', 'fall'):
        decision = column(waves, f'xprobe.d_{name}')
        shifted = column(waves, f'xprobe.shift_{name}')
        for change in crossings(time, decision, threshold):
            edge = edges[np.argmin(np.abs(edges - change))]
            if change < SETTLE or edge + PROBE_READ * period > time[-1]:
                continue
            new = np.interp(change + period / 4, time, decision) > threshold
            level = np.interp(edge + PROBE_READ * period, time, shifted) / vdd
            # the retiming latch inverts
            taken = level <= PROBE_LEVEL if new else level >= 1 - PROBE_LEVEL
            kept = level >= 1 - PROBE_LEVEL if new else level <= PROBE_LEVEL
            trials.append((change - edge, taken, kept))
    if len(trials) < PROBE_MIN_TRIALS:
        raise ValueError(f'probe: {len(trials)} decisions, fewer than {PROBE_MIN_TRIALS}')
    trials.sort()
    offsets = np.array([trial[0] for trial in trials])
    taken = np.array([trial[1] for trial in trials])
    kept = np.array([trial[2] for trial in trials])
    if not taken[0] or taken.all():
        raise ValueError('probe: the decisions do not reach the setup edge of the aperture')
    if not kept[-1] or kept.all():
        raise ValueError('probe: the decisions do not reach the hold edge of the aperture')
    first_missed = int(np.argmin(taken))
    last_disturbed = len(kept) - 1 - int(np.argmin(kept[::-1]))
    clock0 = column(waves, 'xprobe.clock0')
    return {'setup': -offsets[first_missed - 1], 'hold': offsets[last_disturbed + 1],
            'skew': clock_skew(time, column(waves, 'xprobe.ck0'), clock0, threshold)}


def clock_skew(time, pin, inner, threshold):
    """Median delay from the deserializer's clock pin to its buffered clock, rising edges."""
    pins = rising_edges(time, pin, threshold)
    inners = rising_edges(time, inner, threshold)
    pins = pins[pins < inners[-1]]
    return float(np.median(inners[np.searchsorted(inners, pins)] - pins))


def capture_windows(time, signal, launch_clock, retime_clock, threshold):
    """Least setup and hold time that a stream leaves its retiming edges.

    Each change belongs to the launch edge about one launch phase before it, and the bit launched there is
    taken on the first retiming edge more than half a cycle after that launch. Setup runs from a change to the
    edge that takes its bit, hold from the edge that takes the previous bit to the change, and is negative when
    the change comes first.
    """
    launches = rising_edges(time, launch_clock, threshold)
    period = float(np.median(np.diff(launches)))
    phase = launch_phase(time, launches, signal, threshold, period)
    retimes = rising_edges(time, retime_clock, threshold)
    changes = crossings(time, signal, threshold)
    changes = changes[changes > SETTLE]
    if len(changes) < 2:
        raise ValueError('a stream does not toggle at the deserializer')
    launch = np.searchsorted(launches, changes - phase + period / 2) - 1
    taken = np.searchsorted(retimes, launches + period / 2)
    usable = (launch >= 1) & (taken[np.maximum(launch, 0)] < len(retimes))
    changes, launch = changes[usable], launch[usable]
    if len(changes) == 0:
        raise ValueError('no retiming edge after the stream changes')
    setup = retimes[taken[launch]] - changes
    hold = changes - retimes[taken[launch - 1]]
    return float(np.min(setup)), float(np.min(hold))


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
    clocks = {clock: column(waves, f'x{name}.xd.{clock}') for clock in ('clock0', 'clock180')}
    launches, data_stream, ui = sent_bits(time, pins['ck0'], pins['ck180'], pins['de'], pins['do'], threshold)
    _, err_stream, _ = sent_bits(time, pins['ck0'], pins['ck180'], pins['ee'], pins['eo'], threshold)

    words = np.concatenate([data, err], axis=1)
    offset, errors = align(words, (data_stream, err_stream), launches, reads)

    setups, holds = [], []
    for pin, clock in (('de', 'clock0'), ('ee', 'clock0'), ('do', 'clock180'), ('eo', 'clock180')):
        launch = pins['ck0' if clock == 'clock0' else 'ck180']
        setup, hold = capture_windows(time, pins[pin], launch, clocks[clock], threshold)
        setups.append(setup)
        holds.append(hold)

    window = (time >= reads[0]) & (time <= reads[-1])
    current = supply_current(waves, f'vdd_{name}')[window]
    energy = -np.trapezoid(supply[window] * current, time[window])
    return {
        'words_checked': len(reads),
        'word_errors': errors,
        'latency_ui': (reads[0] - launches[offset]) / ui,
        'power_uw': energy / (reads[-1] - reads[0]) * 1e6,
        'setup': min(setups),
        'hold': min(holds),
        'skew_ps': clock_skew(time, pins['ck0'], clocks['clock0'], threshold) * 1e12,
    }


def check(waves):
    results = {}
    aperture = retime_aperture(waves)
    each = {name: check_instance(waves, name) for name in instances(waves)}
    for name, figures in each.items():
        setup, hold = figures.pop('setup'), figures.pop('hold')
        figures['setup_window_ps'] = (setup - aperture['setup']) * 1e12
        figures['hold_window_ps'] = (hold - aperture['hold']) * 1e12
        results.update({f'{key}_{name}': value for key, value in figures.items()})
    latencies = [figures['latency_ui'] for figures in each.values()]
    results['word_errors'] = sum(figures['word_errors'] for figures in each.values())
    results['latency_ui'] = max(latencies)
    results['latency_spread_ui'] = max(latencies) - min(latencies)
    results['power_uw'] = max(figures['power_uw'] for figures in each.values())
    results['retime_setup_ps'] = aperture['setup'] * 1e12
    results['retime_hold_ps'] = aperture['hold'] * 1e12
    results['probe_skew_ps'] = aperture['skew'] * 1e12
    results['setup_window_ps'] = min(figures['setup_window_ps'] for figures in each.values())
    results['hold_window_ps'] = min(figures['hold_window_ps'] for figures in each.values())
    return results


def passed(results):
    low, high = LATENCY_RANGE_UI
    return (results['word_errors'] == 0 and results['latency_spread_ui'] <= LATENCY_TOLERANCE_UI
            and low <= results['latency_ui'] <= high
            and results['setup_window_ps'] >= 0 and results['hold_window_ps'] >= 0)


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
