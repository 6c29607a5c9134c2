#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import deck_measure
from deck_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / 'circuits' / 'vga.sp'
DECK = ROOT / 'benches' / 'vga_split.sp'
TOP_CODE = 63
SPAN_DB = 12
CASES = ('plan', 'rggm1', 'rggm4')
CASE_RGGM = (0, 1, 4)
RGGM_TOLERANCE = 0.02
EQUAL_GAIN_TOLERANCE_DB = 0.01
PAIR_TOLERANCE_MV = 1.0
HELD_SPLIT = 0.999
PEAK_V = 0.05
PEAK_TOLERANCE_V = 0.5e-3
ROW_KEYS = ('code', 'step_v', 'cm_v', 'step_re_v', 'iterations', 'gain_db', 'gain_same_step_db', 'gain_re_db',
            'split', 'split_re', 'tail_vds_mv', 'pair_vds_mv', 'pair_vds_re_mv', 'quad_vds_mv', 'quad_vds_re_mv',
            're_drop_mv', 'gm3_ms', 'gm4_ms', 'cgs3_ff', 'cgs4_ff')
BALANCE_COUNTS = {'vdd': 1, 'vcm': 2, 'gm': 2, 'ids': 2, 'cgs': 2, 'quad_junction': 1, 'pair_drain': 1, 'rg': 1,
                  're': 1, 'shift': 1} | {f'rg{case}': 2 for case in range(len(CASES))}
WAVES = ('v(outp)', 'v(outn)', 'v(inp)', 'v(inn)', 'v(outp_re)', 'v(outn_re)', 'v(inp_re)', 'v(inn_re)')


def devices(path, name, renames=None):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f'{path}: {error.strerror}') from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ['.subckt', name]:
            inside = True
        elif inside and words[:1] == ['.ends']:
            return sorted(lines)
        elif inside and words and (words[0][0] in 'Nn' or words[0].lower().startswith(('rg', 'rl'))):
            lines.append(' '.join((renames or {}).get(word, word) for word in words))
    raise MeasureError(f'no subcircuit {name} in {path}')


def check_study_copy(cell, deck):
    # the re arm is a copy of the cell, so a change to the cell must reach the copy before the sweep means anything
    renames = {'sa1': 'a', 'sa2': 'a', 'sb1': 'b', 'sb2': 'b'}
    if devices(cell, 'vga') != devices(deck, 'vga_re', renames):
        raise MeasureError(f'vga_re in {deck} no longer matches the vga in {cell} apart from re')


def read_rows(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f'{path}: {error.strerror}') from None
    if not lines or tuple(lines[0]) != ROW_KEYS:
        raise MeasureError(f'{path}: the header is not {" ".join(ROW_KEYS)}')
    rows = {}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(ROW_KEYS):
            raise MeasureError(f'{path}: line {number} has {len(words)} values, not {len(ROW_KEYS)}')
        try:
            row = dict(zip(ROW_KEYS, map(float, words)))
        except ValueError:
            raise MeasureError(f'{path}: line {number} holds a value that is not a number') from None
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasureError(f'{path}: line {number} holds a value that is not finite')
        code = int(row['code'])
        if code != row['code'] or not 1 <= code <= TOP_CODE or code in rows:
            raise MeasureError(f'{path}: line {number} holds code {words[0]} out of range or twice')
        rows[code] = row
    if missing := [code for code in range(1, TOP_CODE + 1) if code not in rows]:
        raise MeasureError(f'{path}: no row for codes {", ".join(map(str, missing))}')
    # the re arm must never be compared with less pair headroom than the plain arm
    for code, row in rows.items():
        if row['pair_vds_re_mv'] < row['pair_vds_mv'] - PAIR_TOLERANCE_MV:
            raise MeasureError(f'{path}: at code {code} the re pair\'s drain sits '
                               f'{row["pair_vds_mv"] - row["pair_vds_re_mv"]:.2f} mV below the plain pair\'s')
    return rows


def arm_responses(path):
    freq, waves = deck_measure.read_waves(path, WAVES)
    columns = [waves[name] for name in WAVES]
    gain, f3db = deck_measure.code_response(freq, *columns[:4])
    gain_re, f3db_re = deck_measure.code_response(freq, *columns[4:])
    if f3db is None or f3db_re is None:
        raise MeasureError(f'{path}: no -3 dB point within the sweep')
    if abs(gain_re - gain) > EQUAL_GAIN_TOLERANCE_DB:
        raise MeasureError(f'{path}: the arms differ by {gain_re - gain:.4f} dB, not equal gain')
    return gain, f3db, gain_re, f3db_re


def span_codes(gains):
    top = gains[TOP_CODE]
    low = TOP_CODE
    while low > 1 and gains[low] > top - SPAN_DB:
        low -= 1
    if top - gains[low] < SPAN_DB:
        raise MeasureError(f'the gain spans only {top - gains[low]:.2f} dB over every code')
    return range(low, TOP_CODE + 1)


def least_and_spread(bandwidths, codes):
    values = [bandwidths[code] for code in codes]
    return min(values), max(values) - min(values)


def fit_line(xs, ys):
    count = len(xs)
    if count < 2 or count != len(ys):
        raise MeasureError('a line needs at least two points')
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError('a line needs two different abscissae')
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    return slope, intercept, max(abs(y - slope * x - intercept) for x, y in zip(xs, ys))


def quad_time_constants(gm, gm_end, tau, fixed, junction, node, rg, re):
    # first-order time constant of the split at balance and with one device off, from the branch model in the
    # datasheet: gate capacitance tau*gm + fixed, a junction on each quad source, node on the pair drain
    u = 1 + gm * re
    balance = (tau * (1 + gm * (rg + 2 * re)) + u * u * node / (2 * gm) + fixed * (1 / gm + re - re * (rg + re) * gm)
               + junction * (1 / gm + re - re * re * gm)) / u
    end = tau + (node + 2 * junction + 2 * fixed) / gm_end + re * (node + junction + fixed)
    return balance, end


def dip_threshold(gm, gm_end, tau, fixed, junction, node):
    return (2 * gm / gm_end - 1) * (node + 2 * junction + 2 * fixed) / (2 * tau * gm)


def degeneration_threshold(gm, tau, fixed, node):
    return (tau * gm + node / 2) / (tau * gm + fixed)


def held_top(folder):
    levels = deck_measure.read_levels(folder / 'vga_split_held.txt', {'split': 1, 'pair_gap_mv': 1, 'step': 2,
                                                                       'gain': 2})
    if abs(levels['pair_gap_mv'][0]) > PAIR_TOLERANCE_MV:
        raise MeasureError(f'the held re pair\'s drain sits {levels["pair_gap_mv"][0]:.2f} mV from the plain pair\'s')
    if levels['split'][0] < HELD_SPLIT:
        raise MeasureError(f'the held re arm split only {levels["split"][0]:.4f} of its current')
    plain, held = (20 * math.log10(gain) for gain in levels['gain'])
    return {'gain_top_re_held_db': held, 'held_gain_loss_db': plain - held,
            'held_step_v': levels['step'][0] - levels['step'][1]}


def peak_gains(folder):
    levels = deck_measure.read_levels(folder / 'vga_split_peak_op.txt', {'input': 2, 'step': 4})
    for reached in levels['input']:
        if abs(reached - PEAK_V) > PEAK_TOLERANCE_V:
            raise MeasureError(f'a vga input reached {1000 * reached:.4g} mV at the peak, not {1000 * PEAK_V:.4g} mV')
    freq, waves = deck_measure.read_waves(folder / 'vga_split_peak.txt', WAVES)
    columns = [waves[name] for name in WAVES]
    return deck_measure.code_response(freq, *columns[:4])[0], deck_measure.code_response(freq, *columns[4:])[0]


def measure(folder):
    folder = Path(folder)
    check_study_copy(folder / 'cells.spice', folder / 'run.sp')
    balance = deck_measure.read_levels(folder / 'vga_split_balance.txt', BALANCE_COUNTS)
    rows = read_rows(folder / 'vga_split_rows.txt')
    gm = sum(balance['gm']) / 2
    rg_values = []
    for case, target in enumerate(CASE_RGGM):
        rg, written = balance[f'rg{case}']
        if written != target or (target and abs(rg * gm - target) > RGGM_TOLERANCE * target):
            raise MeasureError(f'case {case} ran at rg {rg:g} ohm for rg*gm {written:g}, not {target}')
        rg_values.append(rg)

    sweeps = {}
    for case in range(len(CASES)):
        sweep = {'gain': {}, 'bw': {}, 'gain_re': {}, 'bw_re': {}}
        for code in range(1, TOP_CODE + 1):
            path = folder / f'vga_split_{code}_{case}.txt'
            gain, f3db, gain_re, f3db_re = arm_responses(path)
            sweep['gain'][code], sweep['bw'][code] = gain, f3db / 1e9
            sweep['gain_re'][code], sweep['bw_re'][code] = gain_re, f3db_re / 1e9
        sweeps[CASES[case]] = sweep

    plan = sweeps['plan']
    span = span_codes(plan['gain'])
    top, first = rows[TOP_CODE], rows[1]
    figures = {
        'gm_balance_ms': 1e3 * gm, 'rg_plan_ohm': balance['rg'][0], 're_ohm': balance['re'][0],
        're_shift_mv': 1e3 * balance['shift'][0],
        'gain_top_db': plan['gain'][TOP_CODE], 'gain_span_db': plan['gain'][TOP_CODE] - plan['gain'][span[0]],
        'span_low_code': span[0], 'gain_code1_db': plan['gain'][1],
        'gain_top_re_same_step_db': top['gain_same_step_db'], 'gain_code1_re_same_step_db': first['gain_same_step_db'],
        'top_step_v': top['step_v'], 'top_step_re_v': top['step_re_v'],
        'code1_step_ratio': first['step_re_v'] / first['step_v'],
        'equal_gain_error_max_db': max(abs(sweep['gain_re'][code] - sweep['gain'][code])
                                       for sweep in sweeps.values() for code in sweep['gain']),
        'pair_vds_gain_max_mv': max(row['pair_vds_re_mv'] - row['pair_vds_mv'] for row in rows.values()),
        'quad_vds_min_mv': min(row['quad_vds_mv'] for row in rows.values()),
        'quad_vds_re_min_mv': min(row['quad_vds_re_mv'] for row in rows.values()),
    }

    # gate capacitance against gm over both quad devices at every code
    points = [(row[f'gm{side}_ms'] * 1e-3, row[f'cgs{side}_ff'] * 1e-15) for row in rows.values() for side in (3, 4)]
    tau, fixed, residual = fit_line([point[0] for point in points], [point[1] for point in points])
    junction, node = balance['quad_junction'][0], balance['pair_drain'][0]
    gm_end = top['gm3_ms'] * 1e-3
    figures |= {'cgs_scaling_ps': 1e12 * tau, 'cgs_fixed_ff': 1e15 * fixed, 'cgs_fit_residual_ff': 1e15 * residual,
                'cgs_fixed_share': fixed / (tau * gm + fixed), 'quad_junction_ff': 1e15 * junction,
                'pair_drain_ff': 1e15 * node, 'gm_end_ratio': gm_end / gm,
                'rggm_dip_threshold': dip_threshold(gm, gm_end, tau, fixed, junction, node),
                'rggm_re_threshold': degeneration_threshold(gm, tau, fixed, node)}

    for name, rg in zip(CASES, rg_values):
        sweep = sweeps[name]
        least, spread = least_and_spread(sweep['bw'], span)
        least_re, spread_re = least_and_spread(sweep['bw_re'], span)
        figures |= {f'rg_ohm_{name}': rg, f'bw_min_ghz_{name}': least, f'bw_min_re_ghz_{name}': least_re,
                    f'bw_spread_ghz_{name}': spread, f'bw_spread_re_ghz_{name}': spread_re,
                    f'bw_code1_ghz_{name}': sweep['bw'][1], f'bw_code1_re_ghz_{name}': sweep['bw_re'][1],
                    f'bw_top_ghz_{name}': sweep['bw'][TOP_CODE], f'bw_top_re_ghz_{name}': sweep['bw_re'][TOP_CODE]}
        for suffix, re in (('', 0.0), ('_re', balance['re'][0])):
            balance_time, end_time = quad_time_constants(gm, gm_end, tau, fixed, junction, node, rg, re)
            measured = (1 / sweep[f'bw{suffix}'][1] - 1 / sweep[f'bw{suffix}'][TOP_CODE]) / (2 * math.pi * 1e9)
            figures[f'quad_dt_model{suffix}_ps_{name}'] = 1e12 * (balance_time - end_time)
            figures[f'chain_dt{suffix}_ps_{name}'] = 1e12 * measured
            if name == 'plan':
                figures[f'alpha_balance{suffix}'] = balance_time / tau - 1
                figures[f'alpha_end{suffix}'] = end_time / tau - 1

    figures |= held_top(folder)
    peak, peak_re = peak_gains(folder)
    figures['top_compression_db'] = plan['gain'][TOP_CODE] - peak
    figures['top_compression_re_db'] = plan['gain_re'][TOP_CODE] - peak_re
    return figures, rows, sweeps


def table(rows, sweeps):
    lines = ['code  step_v  step_re_v  gain_db  same_step_re_db  split  split_re  pair_mv  pair_re_mv  quad_mv  '
             'quad_re_mv  ' + '  '.join(f'bw_{name}  bw_re_{name}' for name in CASES)]
    for code, row in sorted(rows.items()):
        bandwidths = '  '.join(f'{sweeps[name]["bw"][code]:6.2f}  {sweeps[name]["bw_re"][code]:6.2f}' for name in CASES)
        lines.append(f'{code:4d}  {row["step_v"]:.4f}  {row["step_re_v"]:.4f}  {row["gain_db"]:7.2f}  '
                     f'{row["gain_same_step_db"]:7.2f}  {row["split"]:.4f}  {row["split_re"]:.4f}  '
                     f'{row["pair_vds_mv"]:5.1f}  {row["pair_vds_re_mv"]:5.1f}  {row["quad_vds_mv"]:5.1f}  '
                     f'{row["quad_vds_re_mv"]:5.1f}  {bandwidths}')
    return lines


def plot(results, path):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt

    colours = plt.rcParams['axes.prop_cycle'].by_key()['color']
    figure, axes = plt.subplots(2, len(results), figsize=(5.5 * len(results), 7.5), squeeze=False)
    for column, (label, (figures, rows, sweeps)) in enumerate(results.items()):
        top = axes[0][column]
        for index, name in enumerate(CASES):
            sweep = sweeps[name]
            codes = sorted(sweep['gain'])
            rggm = figures[f'rg_ohm_{name}'] * figures['gm_balance_ms'] * 1e-3
            text = f'rg {figures[f"rg_ohm_{name}"]:.0f} ohm (rg gm {rggm:.2f})'
            top.plot([sweep['gain'][code] for code in codes], [sweep['bw'][code] for code in codes], '-',
                     color=colours[index], label=f'{text}, no re')
            top.plot([sweep['gain_re'][code] for code in codes], [sweep['bw_re'][code] for code in codes], '--',
                     color=colours[index], label=f'{text}, re {figures["re_ohm"]:.0f} ohm')
        top.axvline(figures['gain_top_db'] - figures['gain_span_db'], color='grey', linewidth=0.8, linestyle=':')
        top.set_title(f'{label}: bandwidth at equal gain')
        top.set_xlabel('gain at 100 MHz (dB)')
        top.set_ylabel('-3 dB bandwidth (GHz)')
        top.legend(fontsize=6)

        bottom = axes[1][column]
        codes = sorted(rows)
        bottom.plot(codes, [rows[code]['gain_db'] for code in codes], '-', color='black', label='no re')
        bottom.plot(codes, [rows[code]['gain_same_step_db'] for code in codes], '--', color='black',
                    label='re, same control step')
        steps = bottom.twinx()
        steps.plot(codes, [1e3 * rows[code]['step_v'] for code in codes], '-', color=colours[3], linewidth=0.8)
        steps.plot(codes, [1e3 * rows[code]['step_re_v'] for code in codes], '--', color=colours[3], linewidth=0.8)
        steps.set_ylabel('control step, plain and re at equal gain (mV)', color=colours[3])
        bottom.set_title(f'{label}: gain law')
        bottom.set_xlabel('gain code')
        bottom.set_ylabel('gain at 100 MHz (dB)')
        bottom.legend(fontsize=7, loc='lower right')
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description='vga with and without re at equal gain, from vga_split runs')
    parser.add_argument('--dir', type=Path, action='append', required=True, help='a run folder; repeat for more')
    parser.add_argument('--png', type=Path, help='combined plot of every folder given')
    args = parser.parse_args(argv)

    results = {}
    try:
        for folder in args.dir:
            figures, rows, sweeps = measure(folder)
            label = folder.resolve().name
            results[label] = figures, rows, sweeps
            if len(args.dir) > 1:
                print(f'run {label}')
            print('\n'.join(table(rows, sweeps)))
            print('\n'.join(f'{name} = {value:.6g}' for name, value in figures.items()))
            plot({label: results[label]}, folder / 'vga_split.png')
    except MeasureError as error:
        sys.exit(f'vga_split: {error}')
    if args.png:
        plot(results, args.png)


if __name__ == '__main__':
    main()
