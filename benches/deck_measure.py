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
PEAK_V = 0.05
PEAK_TOLERANCE_V = 0.5e-3
TAILS = {'ctle': ('xctle.ntailp', 'xctle.ntailn'), 'vga': ('xvga.ntail',), 'summer': ('xsume.ntail', 'xsumo.ntail')}
H1_INPUT_V = 0.02
H1_INPUT_TOLERANCE_V = 1e-3
H1_BAND = 0.1
# neither the receiving slicer's 5 ps before its edge nor the 5 ps of skew between the halves shows in a
# schematic deck, so the margin keeps both from the plan's h1 budget
H1_RESERVE_S = 10e-12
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


def read_levels(path, counts):
    # one line a name, then its values, as the deck's echo writes them
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f'{path}: {error.strerror}') from None
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not (words := line.split()):
            continue
        if words[0] in levels:
            raise MeasureError(f'{path}: {words[0]} appears twice')
        try:
            levels[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f'{path}: line {number} holds a value that is not a number') from None
    for name, count in counts.items():
        if name not in levels:
            raise MeasureError(f'{path}: no line {name}')
        if len(levels[name]) != count:
            raise MeasureError(f'{path}: {name} has {len(levels[name])} values, not {count}')
        if not all(math.isfinite(value) for value in levels[name]):
            raise MeasureError(f'{path}: {name} holds a value that is not finite')
    return levels


def tail_room(levels):
    figures = {}
    for block, devices in TAILS.items():
        figures[f'{block}_tail_vds_mv'] = 1000 * min(levels[device][0] for device in devices)
        figures[f'{block}_tail_sat_margin_mv'] = 1000 * min(levels[device][0] - levels[device][1] for device in devices)
    return figures


def top_peak(folder, gain_top):
    counts = {'offset': 1, 'input': 1} | {device: 2 for devices in TAILS.values() for device in devices}
    levels = read_levels(folder / 'vga_ac_peak_op.txt', counts)
    reached = levels['input'][0]
    if abs(reached - PEAK_V) > PEAK_TOLERANCE_V:
        raise MeasureError(f'the vga input reached {1000 * reached:.4g} mV at the peak, not {1000 * PEAK_V:.4g} mV')
    freq, waves = read_waves(folder / 'vga_ac_peak.txt', ['v(outp)', 'v(outn)', 'v(inp)', 'v(inn)'])
    gain, _ = code_response(freq, *waves.values())
    figures = {'top_compression_db': gain_top - gain, 'top_input_mv': 1000 * reached,
               'top_ctle_offset_mv': 1000 * levels['offset'][0]}
    return figures | tail_room(levels)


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
    figures |= top_peak(folder, figures['gain_top_db'])
    return lines + [f'{name} = {value:.6g}' for name, value in figures.items()]


def crossings(scale, values, level):
    found = []
    for index in range(1, len(scale)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            fraction = (level - before) / (after - before)
            found.append((scale[index - 1] + fraction * (scale[index] - scale[index - 1]), 1 if after > before else -1))
    return found


def band_entry(time, wave, index, final, band):
    before, after = wave[index - 1] - final, wave[index] - final
    bound = band if before > 0 else -band
    return time[index - 1] + (bound - before) / (after - before) * (time[index] - time[index - 1])


def settled(time, wave, final, band, decided, edge, end):
    outside = [abs(value - final) > band for value in wave]
    if abs(value_at(time, wave, edge) - final) <= band:
        late = [index for index, point in enumerate(time) if decided <= point <= edge and outside[index]]
        return band_entry(time, wave, late[-1] + 1, final, band) if late else decided
    for index, point in enumerate(time):
        if edge < point <= end and not outside[index]:
            return band_entry(time, wave, index, final, band)
    raise MeasureError(f'the summer never settles after the decision at {decided * 1e12:.1f} ps')


def h1_event(time, launch, receive, decided, direction):
    where = f'the decision at {decided * 1e12:.1f} ps'
    if not (launched := [edge for edge in launch['edges'] if edge < decided]):
        raise MeasureError(f'no launching clock edge before {where}')
    launched = launched[-1]
    following = [edge for edge in receive['edges'] if edge > launched]
    if len(following) < 2 or following[1] <= decided:
        raise MeasureError(f'the run ends before the receiving half settles after {where}')
    edge, end = following[:2]

    seen = value_at(time, launch['summer'], launched)
    if seen * direction <= 0 or abs(abs(seen) - H1_INPUT_V) > H1_INPUT_TOLERANCE_V:
        raise MeasureError(f'the launching slicer saw {seen * 1e3:.3g} mV before {where}, '
                           f'not {direction * H1_INPUT_V * 1e3:+.3g} mV')
    final = value_at(time, receive['summer'], end)
    step = final - value_at(time, receive['summer'], launched)
    if step * direction >= 0:
        raise MeasureError(f'the h1 step of {step * 1e3:.3g} mV after {where} does not subtract the decision')
    done = settled(time, receive['summer'], final, H1_BAND * abs(step), decided, edge, end)
    return {'clk_to_q': decided - launched, 'input': seen, 'step': step, 'settle': done - decided, 'slack': edge - done}


def h1_loop(time, supply, halves):
    middle = supply / 2
    for half in halves.values():
        half['edges'] = [point for point, direction in crossings(time, half['clock'], middle) if direction > 0]
    lines, events, missing = [], [], []
    for launch, receive in (('even', 'odd'), ('odd', 'even')):
        decisions = crossings(time, halves[launch]['decision'], middle)
        for direction, word in ((1, 'rising'), (-1, 'falling')):
            if direction not in [sense for _, sense in decisions]:
                missing.append(f'{launch} {word}')
        for decided, direction in decisions:
            event = h1_event(time, halves[launch], halves[receive], decided, direction)
            events.append(event)
            lines.append(f'{launch} to {receive}, {"rising" if direction > 0 else "falling"} at {decided * 1e12:.1f} ps: '
                         f'clk_to_q {event["clk_to_q"] * 1e12:.2f} ps, input {event["input"] * 1e3:.2f} mV, '
                         f'step {event["step"] * 1e3:.2f} mV, settle {event["settle"] * 1e12:.2f} ps, '
                         f'slack {event["slack"] * 1e12:.2f} ps')
    if missing:
        raise MeasureError(f'no {", ".join(missing)} decision')
    slack = min(event['slack'] for event in events)
    figures = {'clk_to_q_ps': 1e12 * max(event['clk_to_q'] for event in events),
               'h1_settle_ps': 1e12 * max(event['settle'] for event in events),
               'h1_slack_ps': 1e12 * slack, 'h1_margin_ps': 1e12 * (slack - H1_RESERVE_S),
               'h1_step_min_mv': 1e3 * min(abs(event['step']) for event in events)}
    return lines, figures


def loop_gain_code(folder):
    levels = read_levels(folder / 'dfe_loop_code.txt', {'gain_code': 1, 'overcome': 1})
    code, overcome = levels['gain_code'][0], levels['overcome'][0]
    if code != int(code) or not 0 <= code <= TOP_CODE:
        raise MeasureError(f'gain code {code:g} is not a code from 0 to {TOP_CODE}')
    if overcome not in (0, 1):
        raise MeasureError(f'overcome is {overcome:g}, not 0 or 1')
    if not overcome:
        raise MeasureError(f'at gain code {int(code)} the first level does not overcome full-scale h1')
    return int(code)


def measure_dfe_loop(folder):
    code = loop_gain_code(folder)
    names = ['v(vdd)', 'v(ck0)', 'v(ck180)', 'v(qe)', 'v(qo)', 'v(sumep)', 'v(sumen)', 'v(sumop)', 'v(sumon)']
    time, waves = read_waves(folder / 'dfe_loop.txt', names)
    halves = {}
    for half, clock, decision, summer in (('even', 'ck0', 'qe', 'sume'), ('odd', 'ck180', 'qo', 'sumo')):
        difference = [p - n for p, n in zip(waves[f'v({summer}p)'], waves[f'v({summer}n)'])]
        halves[half] = {'clock': waves[f'v({clock})'], 'decision': waves[f'v({decision})'], 'summer': difference}
    lines, figures = h1_loop(time, waves['v(vdd)'][0], halves)
    return lines + [f'gain_code = {code}'] + [f'{name} = {value:.6g}' for name, value in figures.items()]


MEASURES = {'return_loss': measure_return_loss, 'ctle_headroom': measure_ctle_headroom, 'vga_ac': measure_vga_ac,
            'dfe_loop': measure_dfe_loop}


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
