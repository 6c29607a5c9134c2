#!/usr/bin/env python3
import sys

import numpy as np

from deserializer_check import (WORD_BITS, column, crossings, falling_edges, instances, load, release)

OUTPUTS = [f'data{i}' for i in range(WORD_BITS)] + [f'err{i}' for i in range(WORD_BITS)]


def output_delays(waves, name):
    """Delays from the last wclk fall to every crossing of each output, after the reset of one instance."""
    time = column(waves, 'time')
    threshold = float(np.median(column(waves, f'vdd_{name}'))) / 2
    start = release(time, column(waves, f'rstn_{name}'), threshold)
    falls = falling_edges(time, column(waves, f'wclk_{name}'), threshold)
    falls = falls[falls > start]
    if len(falls) == 0:
        raise ValueError(f'{name}: no wclk fall after the reset')
    delays = {}
    for output in OUTPUTS:
        changes = crossings(time, column(waves, f'{output}_{name}'), threshold)
        changes = changes[changes > falls[0]]
        delays[output] = changes - falls[np.searchsorted(falls, changes) - 1]
    return delays


def measure(waves):
    pooled = {output: [] for output in OUTPUTS}
    for name in instances(waves):
        for output, delays in output_delays(waves, name).items():
            pooled[output].extend(delays)
    if silent := [output for output, delays in pooled.items() if not delays]:
        raise ValueError(f'no transition after a wclk fall on {", ".join(silent)}')
    results = {}
    for group in ('data', 'err'):
        delays = np.concatenate([pooled[output] for output in OUTPUTS if output.startswith(group)])
        results[f'{group}_delay_min_ps'] = delays.min() * 1e12
        results[f'{group}_delay_max_ps'] = delays.max() * 1e12
    results['delay_min_ps'] = min(results['data_delay_min_ps'], results['err_delay_min_ps'])
    results['delay_max_ps'] = max(results['data_delay_max_ps'], results['err_delay_max_ps'])
    results['earliest'] = min(pooled, key=lambda output: min(pooled[output]))
    results['latest'] = max(pooled, key=lambda output: max(pooled[output]))
    return results


def main():
    if len(sys.argv) != 2:
        print('usage: deserializer_delay.py WAVES', file=sys.stderr)
        return 2
    try:
        results = measure(load(sys.argv[1]))
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f'{name} = {value:.4g}' if isinstance(value, float) else f'{name} = {value}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
