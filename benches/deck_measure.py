#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

BAND_HZ = (10e6, 7e9)
HEADROOM_FROM_S = 0.2e-9
GAIN_REFERENCE_HZ = 1e8
SPAN_DB = 12
TOP_CODE = 63
TOLERANCE = 1e-9


class MeasureError(Exception):
    pass


def read_waves(path, names):
    # wrdata with wr_singlescale and wr_vecnames: a complex vector takes two columns (real, imaginary) under one name
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f'{path}: {error.strerror}') from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f'{path}: fewer than two rows of data')
    header, rows = rows[0], rows[1:]
    try:
        table = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise MeasureError(f'{path}: a value that is not a number') from None
    if any(len(row) != len(header) for row in table):
        raise MeasureError(f'{path}: a row whose length differs from the header')
    if not all(math.isfinite(value) for row in table for value in row):
        raise MeasureError(f'{path}: a value that is not finite')
    scale = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f'{path}: {header[0]} does not rise from row to row')

    columns, index = {}, 1
    while index < len(header):
        width = 2 if index + 1 < len(header) and header[index + 1] == header[index] else 1
        columns.setdefault(header[index].lower(), (index, width))
        index += width
    waves = {}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f'{path}: no column {name}')
        index, width = columns[name.lower()]
        waves[name] = [row[index] if width == 1 else complex(row[index], row[index + 1]) for row in table]
    return scale, waves


def value_at(scale, values, point):
    if not scale[0] * (1 - TOLERANCE) <= point <= scale[-1] * (1 + TOLERANCE):
        raise MeasureError(f'{point:g} lies outside the run ({scale[0]:g} to {scale[-1]:g})')
    for index in range(1, len(scale)):
        if scale[index] >= point * (1 - TOLERANCE):
            break
    earlier, later = scale[index - 1], scale[index]
    if abs(later - point) <= TOLERANCE * abs(point):
        return values[index]
    fraction = (point - earlier) / (later - earlier)
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def falling_crossing(scale, values, level):
    for index in range(1, len(scale)):
        if values[index - 1] > level >= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return scale[index - 1] + fraction * (scale[index] - scale[index - 1])
    return None


def return_loss(freq, pad_p, pad_n, source_p, source_n):
    low, high = BAND_HZ
    if freq[0] > low * (1 + TOLERANCE) or freq[-1] < high * (1 - TOLERANCE):
        raise MeasureError(f'the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not cover {low:g} to {high:g} Hz')
    losses = []
    for point, vp, vn, sp, sn in zip(freq, pad_p, pad_n, source_p, source_n):
        source = complex(sp) - complex(sn)
        if abs(source) == 0:
            raise MeasureError(f'no differential source at {point:g} Hz')
        # source of 100 ohm differential, so the pad sees (1 + gamma)/2 of the open-circuit voltage
        gamma = 2 * (complex(vp) - complex(vn)) / source - 1
        losses.append(math.inf if gamma == 0 else -20 * math.log10(abs(gamma)))
    inside = [loss for point, loss in zip(freq, losses) if low * (1 - TOLERANCE) <= point <= high * (1 + TOLERANCE)]
    return {'rl_min_db': min(inside), 'rl_7g_db': value_at(freq, losses, high)}


def tail_headroom(time, tails):
    if time[-1] <= HEADROOM_FROM_S:
        raise MeasureError(f'the run ends at {time[-1]:g} s, before the window starts at {HEADROOM_FROM_S:g} s')
    start = HEADROOM_FROM_S * (1 - TOLERANCE)
    minima = {name: min(value for point, value in zip(time, values) if point >= start) for name, values in tails.items()}
    return minima, 1000 * min(minima.values())


def code_response(freq, out_p, out_n, in_p, in_n):
    gains = []
    for point, op, on, ip, inn in zip(freq, out_p, out_n, in_p, in_n):
        output, drive = abs(complex(op) - complex(on)), abs(complex(ip) - complex(inn))
        if output == 0 or drive == 0:
            raise MeasureError(f'no differential signal at {point:g} Hz')
        gains.append(20 * math.log10(output / drive))
    gain = value_at(freq, gains, GAIN_REFERENCE_HZ)
    return gain, falling_crossing(freq, gains, gain - 3)


def gain_span(gains, bandwidths):
    missing = [code for code in range(1, TOP_CODE + 1) if code not in gains]
    if missing:
        raise MeasureError(f'no response for codes {", ".join(map(str, missing))}')
    top = gains[TOP_CODE]
    low = TOP_CODE
    while low > 1 and gains[low] > top - SPAN_DB:
        low -= 1
    span = range(low, TOP_CODE + 1)
    if failed := [code for code in span if bandwidths.get(code) is None]:
        raise MeasureError(f'no -3 dB point within the sweep for codes {", ".join(map(str, failed))}')
    return {'low_code': low, 'gain_top_db': top, 'gain_span_db': top - gains[low],
            'bw_min_ghz': min(bandwidths[code] for code in span) / 1e9}


def measure_return_loss(folder):
    freq, waves = read_waves(folder / 'return_loss.txt', ['v(padp)', 'v(padn)', 'v(sp)', 'v(sn)'])
    figures = return_loss(freq, *waves.values())
    return [f'{name} = {value:.6g}' for name, value in figures.items()]


def measure_ctle_headroom(folder):
    time, waves = read_waves(folder / 'ctle_headroom.txt', ['v(xctle.srcn)', 'v(xctle.srcp)'])
    minima, lowest = tail_headroom(time, waves)
    return [f'srcn_min = {minima["v(xctle.srcn)"]:.6g}', f'srcp_min = {minima["v(xctle.srcp)"]:.6g}',
            f'tail_vds_min_mv = {lowest:.6g}']


def measure_vga_ac(folder):
    gains, bandwidths, lines = {}, {}, []
    for code in range(1, TOP_CODE + 1):
        path = folder / f'vga_ac_{code}.txt'
        if not path.exists():
            continue
        freq, waves = read_waves(path, ['v(outp)', 'v(outn)', 'v(inp)', 'v(inn)'])
        gains[code], bandwidths[code] = code_response(freq, *waves.values())
        shown = 'none' if bandwidths[code] is None else f'{bandwidths[code] / 1e9:.6g}'
        lines.append(f'code {code} gain_db {gains[code]:.6g} f3db_ghz {shown}')
    figures = gain_span(gains, bandwidths)
    lines.append(f'span_codes {figures.pop("low_code")} to {TOP_CODE}')
    return lines + [f'{name} = {value:.6g}' for name, value in figures.items()]


MEASURES = {'return_loss': measure_return_loss, 'ctle_headroom': measure_ctle_headroom, 'vga_ac': measure_vga_ac}


def main(argv=None):
    parser = argparse.ArgumentParser(description='Figures of a sign-off deck from the waves that it wrote.')
    parser.add_argument('bench', choices=sorted(MEASURES))
    parser.add_argument('--dir', type=Path, help='run folder (default: $SIGNOFF_DIR)')
    args = parser.parse_args(argv)
    folder = args.dir or (Path(os.environ['SIGNOFF_DIR']) if os.environ.get('SIGNOFF_DIR') else None)
    if folder is None:
        print('deck_measure: no run folder (give --dir or set SIGNOFF_DIR)', file=sys.stderr)
        return 2
    try:
        lines = MEASURES[args.bench](folder)
    except MeasureError as error:
        print(f'deck_measure: {args.bench}: {error}', file=sys.stderr)
        return 1
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
