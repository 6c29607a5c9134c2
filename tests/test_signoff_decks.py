import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'signoff_decks'
sys.path.insert(0, str(ROOT / 'benches'))

import deck_measure  # noqa: E402
from deck_measure import MeasureError  # noqa: E402


def control_block(path):
    return re.search(r'(?ms)^\.control$.*?^\.endc$', Path(path).read_text())[0]


def simulate(case, folder, changes=()):
    text = (CASES / case).read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (folder / case).write_text(text)
    done = subprocess.run(['ngspice', '-b', case], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {'SPICE_USERINIT_DIR': str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def simulate_with_devices(case, folder, changes=()):
    # the case's tails are BSIM-CMG devices, so the kit's OSDI model is loaded as sign-off loads it
    osdi = Path(os.environ['PDK_ROOT']) / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'
    assert osdi.is_file(), osdi
    (folder / '.spiceinit').write_text(f'set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n')
    return simulate(case, folder, changes)


def measure(bench, folder):
    lines = getattr(deck_measure, f'measure_{bench}')(folder)
    return {name: float(value) for name, value in (line.split(' = ') for line in lines if ' = ' in line)}


def write_waves(path, header, rows):
    path.write_text('\n'.join(' '.join(str(word) for word in row) for row in [header, *rows]) + '\n')


@pytest.mark.parametrize('bench, cases', [
    ('return_loss', ['return_loss_25ohm.sp', 'return_loss_pad.sp']),
    ('ctle_headroom', ['ctle_headroom_tails.sp']),
    ('vga_ac', ['vga_ac_poles.sp']),
    ('dfe_loop', ['dfe_loop_flops.sp']),
])
def test_cases_run_the_decks_own_control_code(bench, cases):
    for case in cases:
        assert control_block(CASES / case) == control_block(ROOT / 'benches' / f'{bench}.sp')


# return loss

def test_25_ohm_a_side_gives_9_54_db(tmp_path):
    figures = measure('return_loss', simulate('return_loss_25ohm.sp', tmp_path))
    assert figures['rl_min_db'] == pytest.approx(20 * math.log10(3), abs=0.005)
    assert figures['rl_7g_db'] == pytest.approx(20 * math.log10(3), abs=0.005)


def test_pad_capacitance_is_worst_at_7_ghz(tmp_path):
    x = 2 * math.pi * 7e9 * 50 * 200e-15
    expected = -20 * math.log10(x / math.sqrt(4 + x * x))
    figures = measure('return_loss', simulate('return_loss_pad.sp', tmp_path))
    assert figures['rl_min_db'] == pytest.approx(expected, abs=0.01)
    assert figures['rl_7g_db'] == pytest.approx(expected, abs=0.01)


def reflection(rl_db):
    gamma = 10 ** (-rl_db / 20)
    return (1 + gamma) / 2


@pytest.mark.parametrize('first, second', [(11.0, 12.0), (12.0, 11.0)])
def test_return_loss_takes_the_worst_inside_the_band(first, second):
    freq = [5e6, 10e6, 1e9, 3e9, 7e9]
    pad = [reflection(value) for value in (3.0, 20.0, first, second, 20.0)]
    figures = deck_measure.return_loss(freq, pad, [0] * 5, [1] * 5, [0] * 5)
    assert figures['rl_min_db'] == pytest.approx(11.0)
    assert figures['rl_7g_db'] == pytest.approx(20.0)


def test_return_loss_needs_the_whole_band():
    freq = [10e6, 1e9, 6e9]
    with pytest.raises(MeasureError, match='does not cover'):
        deck_measure.return_loss(freq, [0.25] * 3, [-0.25] * 3, [0.5] * 3, [-0.5] * 3)


def test_return_loss_without_a_source_column_fails(tmp_path):
    header = ['frequency', 'v(padp)', 'v(padp)', 'v(padn)', 'v(padn)', 'v(sp)', 'v(sp)']
    write_waves(tmp_path / 'return_loss.txt', header, [[f, 0.2, 0, -0.2, 0, 0.5, 0] for f in (1e7, 1e9, 7e9)])
    with pytest.raises(MeasureError, match=r'no column v\(sn\)'):
        deck_measure.measure_return_loss(tmp_path)


# ctle headroom

@pytest.mark.parametrize('srcn, srcp', [(0.12, 0.15), (0.15, 0.12)])
def test_headroom_is_the_lower_tail_inside_the_window(tmp_path, srcn, srcp):
    folder = simulate('ctle_headroom_tails.sp', tmp_path,
                      [('.param srcn_low=0.12 srcp_low=0.15', f'.param srcn_low={srcn} srcp_low={srcp}')])
    figures = measure('ctle_headroom', folder)
    assert figures['srcn_min'] == pytest.approx(srcn, abs=1e-6)
    assert figures['srcp_min'] == pytest.approx(srcp, abs=1e-6)
    assert figures['tail_vds_min_mv'] == pytest.approx(120, abs=1e-3)


def test_headroom_run_shorter_than_its_window_fails():
    with pytest.raises(MeasureError, match='before the window'):
        deck_measure.tail_headroom([0, 0.1e-9, 0.2e-9], {'v(xctle.srcn)': [0.3, 0.2, 0.1]})


def test_headroom_with_a_garbled_row_fails(tmp_path):
    header = ['time', 'v(xctle.srcn)', 'v(xctle.srcp)']
    write_waves(tmp_path / 'ctle_headroom.txt', header, [[0, 0.3, 0.3], [1e-9, 0.2], [1.2e-9, 0.3, 0.3]])
    with pytest.raises(MeasureError, match='length differs'):
        deck_measure.measure_ctle_headroom(tmp_path)


def test_headroom_without_a_tail_column_fails(tmp_path):
    write_waves(tmp_path / 'ctle_headroom.txt', ['time', 'v(xctle.srcn)'], [[0, 0.3], [1e-9, 0.2], [1.2e-9, 0.3]])
    with pytest.raises(MeasureError, match=r'no column v\(xctle.srcp\)'):
        deck_measure.measure_ctle_headroom(tmp_path)


# vga span and worst pick

def three_db_point(pole_hz):
    return pole_hz * math.sqrt(10 ** 0.3 * (1 + (1e8 / pole_hz) ** 2) - 1)


@pytest.mark.parametrize('first, second', [(30, 35), (35, 30)])
def test_vga_worst_is_the_lower_bandwidth_in_the_span(tmp_path, first, second):
    folder = simulate_with_devices('vga_ac_poles.sp', tmp_path,
                                   [('.param first_ghz=30 second_ghz=35', f'.param first_ghz={first} second_ghz={second}')])
    figures = measure('vga_ac', folder)
    assert figures['gain_top_db'] == pytest.approx(20 * math.log10(1.4), abs=1e-3)
    assert figures['gain_span_db'] == pytest.approx(20 * math.log10(63 / 15), abs=1e-3)
    assert figures['bw_min_ghz'] == pytest.approx(three_db_point(30e9) / 1e9, rel=2e-3)


def test_vga_code_without_a_3_db_point_fails(tmp_path):
    folder = simulate_with_devices('vga_ac_poles.sp', tmp_path, [('.param first_ghz=30', '.param first_ghz=3000')])
    with pytest.raises(MeasureError, match='codes 20$'):
        measure('vga_ac', folder)


def span_case(low_bandwidths):
    gains = {code: 20 * math.log10(code / 63) for code in range(1, 64)}
    bandwidths = {code: 40e9 for code in range(1, 64)} | low_bandwidths
    return gains, bandwidths


@pytest.mark.parametrize('first, second', [(20e9, 25e9), (25e9, 20e9)])
def test_span_picks_the_lower_of_two_codes_in_either_order(first, second):
    figures = deck_measure.gain_span(*span_case({16: first, 50: second, 14: 5e9}))
    assert figures['low_code'] == 15
    assert figures['gain_span_db'] == pytest.approx(20 * math.log10(63 / 15))
    assert figures['bw_min_ghz'] == pytest.approx(20)


def test_span_follows_the_top_code():
    gains, bandwidths = span_case({})
    gains = {code: gain + 6 for code, gain in gains.items()}
    figures = deck_measure.gain_span(gains, bandwidths)
    assert figures['gain_top_db'] == pytest.approx(6)
    assert figures['low_code'] == 15


def test_span_too_narrow_is_reported_as_it_is():
    gains = {code: -0.1 * (63 - code) for code in range(1, 64)}
    figures = deck_measure.gain_span(gains, {code: 40e9 for code in range(1, 64)})
    assert figures['low_code'] == 1
    assert figures['gain_span_db'] == pytest.approx(6.2)


def test_span_with_a_missing_code_fails():
    gains, bandwidths = span_case({})
    del gains[7]
    with pytest.raises(MeasureError, match='codes 7$'):
        deck_measure.gain_span(gains, bandwidths)


def test_bandwidth_missing_outside_the_span_is_not_needed():
    figures = deck_measure.gain_span(*span_case({3: None}))
    assert figures['bw_min_ghz'] == pytest.approx(40)


def test_falling_crossing_is_interpolated_on_the_falling_edge():
    freq = [1e9, 2e9, 3e9, 4e9, 5e9]
    gains = [0.0, 1.0, -1.0, -4.0, -2.0]
    assert deck_measure.falling_crossing(freq, gains, -3.0) == pytest.approx(3e9 + 2e9 / 3)
    assert deck_measure.falling_crossing(freq, gains, -5.0) is None


# vga top code at the input peak

@pytest.mark.parametrize('ctle, summer', [('ctle_p=0.12 ctle_n=0.15', 'summer_even=0.2 summer_odd=0.18'),
                                          ('ctle_p=0.15 ctle_n=0.12', 'summer_even=0.18 summer_odd=0.2')])
def test_top_peak_from_the_deck(tmp_path, ctle, summer):
    changes = [('ctle_p=0.12 ctle_n=0.15', ctle), ('summer_even=0.2 summer_odd=0.18', summer)]
    figures = measure('vga_ac', simulate_with_devices('vga_ac_poles.sp', tmp_path, changes))
    assert figures['top_compression_db'] == pytest.approx(40 * math.log10(math.cosh(0.5)), abs=0.01)
    assert figures['top_input_mv'] == pytest.approx(50, abs=0.01)
    # root of 0.6o + o^3 = 0.05, the case's front stage
    assert figures['top_ctle_offset_mv'] == pytest.approx(82.4008, abs=0.05)
    assert figures['ctle_tail_vds_mv'] == pytest.approx(120, abs=1e-3)
    assert figures['vga_tail_vds_mv'] == pytest.approx(90, abs=1e-3)
    assert figures['summer_tail_vds_mv'] == pytest.approx(180, abs=1e-3)
    # gates alike, so every tail's saturation voltage is within a millivolt of the others
    saturation = [figures[f'{block}_tail_vds_mv'] - figures[f'{block}_tail_sat_margin_mv']
                  for block in ('ctle', 'vga', 'summer')]
    assert 20 < saturation[0] < 100
    assert max(saturation) - min(saturation) < 1


def test_top_peak_out_of_reach_fails(tmp_path):
    changes = [('0.6*v(tp) + 4*v(tp)*v(tp)*v(tp)', '0.02*tanh(v(tp)/0.02)'),
               ('0.6*v(tn) + 4*v(tn)*v(tn)*v(tn)', '0.02*tanh(v(tn)/0.02)')]
    folder = simulate_with_devices('vga_ac_poles.sp', tmp_path, changes)
    with pytest.raises(MeasureError, match='reached 40 mV'):
        measure('vga_ac', folder)


# the least drain level and the least margin fall on different tails
TAIL_LEVELS = {'xctle.ntailp': [0.12, 0.05], 'xctle.ntailn': [0.15, 0.10], 'xvga.ntail': [0.09, 0.06],
               'xsume.ntail': [0.20, 0.07], 'xsumo.ntail': [0.18, 0.02]}
SWAPPED_TAIL_LEVELS = TAIL_LEVELS | {'xctle.ntailp': [0.15, 0.10], 'xctle.ntailn': [0.12, 0.05],
                                     'xsume.ntail': [0.18, 0.02], 'xsumo.ntail': [0.20, 0.07]}


@pytest.mark.parametrize('levels', [TAIL_LEVELS, SWAPPED_TAIL_LEVELS])
def test_tail_room_takes_each_blocks_least(levels):
    figures = deck_measure.tail_room(levels)
    assert figures['ctle_tail_vds_mv'] == pytest.approx(120)
    assert figures['ctle_tail_sat_margin_mv'] == pytest.approx(50)
    assert figures['vga_tail_vds_mv'] == pytest.approx(90)
    assert figures['vga_tail_sat_margin_mv'] == pytest.approx(30)
    assert figures['summer_tail_vds_mv'] == pytest.approx(180)
    assert figures['summer_tail_sat_margin_mv'] == pytest.approx(130)


@pytest.mark.parametrize('text, message', [
    ('offset 0.08\ninput 0.05\n', 'no line xctle.ntailp'),
    ('offset 0.08\ninput 0.05 0.01\n', 'input has 2 values, not 1'),
    ('offset 0.08\ninput 5.0e-2x\n', 'line 2 holds a value that is not a number'),
    ('offset 0.08\noffset 0.08\n', 'offset appears twice'),
    ('offset nan\ninput 0.05\n', 'offset holds a value that is not finite'),
])
def test_levels_garbled_or_short_fail(tmp_path, text, message):
    (tmp_path / 'levels.txt').write_text(text)
    with pytest.raises(MeasureError, match=message):
        deck_measure.read_levels(tmp_path / 'levels.txt', {'offset': 1, 'input': 1, 'xctle.ntailp': 2})


def test_top_peak_without_its_sweep_fails(tmp_path):
    lines = ['offset 0.08', 'input 0.05'] + [f'{name} 0.1 0.05' for name in TAIL_LEVELS]
    (tmp_path / 'vga_ac_peak_op.txt').write_text('\n'.join(lines) + '\n')
    with pytest.raises(MeasureError, match='vga_ac_peak.txt: No such file'):
        deck_measure.top_peak(tmp_path, 3.0)


# dfe loop: the first tap from one half's decision to the other half's summer

UI = 71.4286e-12
VDD = 0.7
LOOP_EVENTS = {'even rising': ('even', 4, 1), 'even falling': ('even', 8, -1),
               'odd rising': ('odd', 13, 1), 'odd falling': ('odd', 17, -1)}


def edge_at(bit):
    return 100e-12 + bit * UI


def loop_waves(ramps, delays=None, inputs=None, signs=None, bump=None, last_bit=21, events=LOOP_EVENTS):
    # each launching summer sits at its input on its edge, and the receiving summer ramps linearly over the
    # event's ramp from the decision, so it settles 0.9 of the ramp after the decision
    delays, inputs, signs = delays or [30e-12] * 4, inputs or [0.02] * 4, signs or [1] * 4
    time = np.arange(0, edge_at(last_bit) + 30e-12, 0.25e-12)
    clocks = {}
    for half, first in (('even', 0), ('odd', 1)):
        points = [(0, 0)]
        for bit in range(first, last_bit + 3, 2):
            points += [(edge_at(bit) - 5e-12, 0), (edge_at(bit) + 5e-12, VDD),
                       (edge_at(bit) + UI - 5e-12, VDD), (edge_at(bit) + UI + 5e-12, 0)]
        clocks[half] = np.interp(time, *zip(*points))
    decisions = {half: [(0, 0)] for half in ('even', 'odd')}
    summers = {half: np.zeros_like(time) for half in ('even', 'odd')}
    launches = [value for value in events.values()]
    for (half, bit, direction), ramp, delay, seen, sign in zip(launches, ramps, delays, inputs, signs):
        other = 'odd' if half == 'even' else 'even'
        decided = edge_at(bit) + delay
        level = VDD if direction > 0 else 0
        decisions[half] += [(decided - 2e-12, VDD - level), (decided + 2e-12, level)]
        summers[half] += direction * seen * ((time >= edge_at(bit) - UI / 2) & (time < edge_at(bit) + UI / 2))
        summers[other] -= sign * direction * 0.04 * np.clip((time - decided) / ramp, 0, 1)
        if bump and half == 'even' and direction > 0:
            start = decided + ramp + 5e-12
            summers[other] -= 0.008 * np.interp(time, [start, start + 2e-12, start + 4e-12], [0, 1, 0], left=0, right=0)
    for half, points in decisions.items():
        decisions[half] = np.interp(time, *zip(*(points + [(time[-1], points[-1][1])])))
    halves = {half: {'clock': list(clocks[half]), 'decision': list(decisions[half]), 'summer': list(summers[half])}
              for half in ('even', 'odd')}
    return list(time), halves


def loop_figures(*args, **options):
    time, halves = loop_waves(*args, **options)
    return deck_measure.h1_loop(time, VDD, halves)[1]


@pytest.mark.parametrize('ramps', [[40e-12, 40e-12, 30e-12, 30e-12], [30e-12, 30e-12, 40e-12, 40e-12]])
def test_h1_settle_against_the_other_halfs_next_edge(ramps):
    figures = loop_figures(ramps)
    assert figures['clk_to_q_ps'] == pytest.approx(30, abs=0.05)
    assert figures['h1_settle_ps'] == pytest.approx(36, abs=0.05)
    assert figures['h1_slack_ps'] == pytest.approx(71.4286 - 30 - 36, abs=0.05)
    assert figures['h1_margin_ps'] == pytest.approx(71.4286 - 30 - 36 - 10, abs=0.05)
    assert figures['h1_step_min_mv'] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize('delays', [[30e-12, 34e-12, 30e-12, 30e-12], [30e-12, 30e-12, 30e-12, 34e-12]])
def test_h1_takes_the_slowest_decision_in_either_half(delays):
    figures = loop_figures([20e-12] * 4, delays)
    assert figures['clk_to_q_ps'] == pytest.approx(34, abs=0.05)
    assert figures['h1_settle_ps'] == pytest.approx(18, abs=0.05)
    assert figures['h1_slack_ps'] == pytest.approx(71.4286 - 34 - 18, abs=0.05)


def test_h1_settled_after_the_edge_gives_negative_slack():
    figures = loop_figures([60e-12, 20e-12, 20e-12, 20e-12])
    assert figures['h1_settle_ps'] == pytest.approx(54, abs=0.05)
    assert figures['h1_slack_ps'] == pytest.approx(71.4286 - 30 - 54, abs=0.05)


def test_h1_settles_when_the_summer_last_enters_the_band():
    # a bump of 20 % of the step 5 ps after the ramp leaves the band for 2 ps
    figures = loop_figures([20e-12] * 4, bump=True)
    assert figures['h1_settle_ps'] == pytest.approx(20 + 5 + 3, abs=0.05)


@pytest.mark.parametrize('options, message', [
    ({'events': {name: event for name, event in LOOP_EVENTS.items() if name != 'odd falling'}}, 'no odd falling'),
    ({'inputs': [0.02, 0.02, 0.025, 0.02]}, 'saw 25 mV'),
    ({'inputs': [0.02, -0.02, 0.02, 0.02]}, 'saw 20 mV'),
    ({'signs': [1, 1, 1, -1]}, 'does not subtract'),
    ({'last_bit': 19}, 'run ends'),
])
def test_h1_loop_that_cannot_be_read_fails(options, message):
    with pytest.raises(MeasureError, match=message):
        loop_figures([20e-12] * 4, **options)


def write_loop(folder, drop=None, code='gain_code 40\novercome 1\n'):
    (folder / 'dfe_loop_code.txt').write_text(code)
    time, halves = loop_waves([40e-12, 40e-12, 30e-12, 30e-12])
    columns = {'v(vdd)': [VDD] * len(time), 'v(ck0)': halves['even']['clock'], 'v(ck180)': halves['odd']['clock'],
               'v(qe)': halves['even']['decision'], 'v(qo)': halves['odd']['decision'],
               'v(sumep)': [0.55 + value / 2 for value in halves['even']['summer']],
               'v(sumen)': [0.55 - value / 2 for value in halves['even']['summer']],
               'v(sumop)': [0.55 + value / 2 for value in halves['odd']['summer']],
               'v(sumon)': [0.55 - value / 2 for value in halves['odd']['summer']]}
    columns.pop(drop, None)
    rows = [[point, *values] for point, *values in zip(time, *columns.values())]
    write_waves(folder / 'dfe_loop.txt', ['time', *columns], rows)


def test_h1_figures_from_the_decks_file(tmp_path, capsys):
    write_loop(tmp_path)
    assert deck_measure.main(['dfe_loop', '--dir', str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert re.search(r'(?m)^h1_margin_ps = -4\.5\d*$', output)
    assert re.search(r'(?m)^clk_to_q_ps = 30(\.0*)?$', output)
    assert re.search(r'(?m)^gain_code = 40$', output)


@pytest.mark.parametrize('code', [7, 63])
def test_h1_gain_code_is_the_one_the_deck_chose(tmp_path, code):
    write_loop(tmp_path, code=f'overcome 1\ngain_code {code}\n')
    assert measure('dfe_loop', tmp_path)['gain_code'] == code


def test_h1_first_level_short_of_h1_fails(tmp_path, capsys):
    write_loop(tmp_path, code='gain_code 63\novercome 0\n')
    assert deck_measure.main(['dfe_loop', '--dir', str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert 'at gain code 63 the first level does not overcome full-scale h1' in captured.err
    assert ' = ' not in captured.out


@pytest.mark.parametrize('code, message', [
    (None, 'No such file'),
    ('', 'no line gain_code'),
    ('gain_code 40\n', 'no line overcome'),
    ('gain_code 40 41\novercome 1\n', 'gain_code has 2 values'),
    ('gain_code 40.5\novercome 1\n', 'gain code 40.5 is not a code'),
    ('gain_code 64\novercome 1\n', 'gain code 64 is not a code'),
    ('gain_code -1\novercome 1\n', 'gain code -1 is not a code'),
    ('gain_code 40\novercome 0.5\n', 'overcome is 0.5'),
    ('gain_code x\novercome 1\n', 'not a number'),
])
def test_h1_gain_code_missing_or_garbled_fails(tmp_path, code, message):
    write_loop(tmp_path)
    if code is None:
        (tmp_path / 'dfe_loop_code.txt').unlink()
    else:
        (tmp_path / 'dfe_loop_code.txt').write_text(code)
    with pytest.raises(MeasureError, match=message):
        deck_measure.measure_dfe_loop(tmp_path)


def test_h1_file_without_a_summer_fails(tmp_path):
    write_loop(tmp_path, drop='v(sumon)')
    with pytest.raises(MeasureError, match=r'no column v\(sumon\)'):
        deck_measure.measure_dfe_loop(tmp_path)


def test_h1_file_garbled_or_missing_fails(tmp_path, capsys):
    assert deck_measure.main(['dfe_loop', '--dir', str(tmp_path)]) == 1
    write_loop(tmp_path)
    text = (tmp_path / 'dfe_loop.txt').read_text().splitlines()
    text[500] = text[500].rsplit(' ', 1)[0] + ' 0.5.5'
    (tmp_path / 'dfe_loop.txt').write_text('\n'.join(text) + '\n')
    with pytest.raises(MeasureError, match='not a number'):
        deck_measure.measure_dfe_loop(tmp_path)


def test_h1_deck_takes_the_lowest_code_that_reaches_80_mv(tmp_path):
    # the first level's -0.8 V puts about 7.8 mV a code on the summers, so the search passes 4 and 8 and stops at 12
    simulate('dfe_loop_flops.sp', tmp_path)
    figures = measure('dfe_loop', tmp_path)
    assert figures['gain_code'] == 12
    assert figures['h1_step_min_mv'] == pytest.approx(100, abs=2)
    # the h1 term passes an 8 ps pole, so it settles within 10 % 8 ln 10 ps after the decision
    assert figures['h1_settle_ps'] == pytest.approx(8 * math.log(10), abs=1)
    # the flop's 30 ps, the bridge's 1 ps and half of the 5 ps output ramp
    assert figures['clk_to_q_ps'] == pytest.approx(33.5, abs=2.5)


def test_h1_deck_raises_the_code_until_the_first_level_overcomes_h1(tmp_path):
    # at code 12 the falling summers sit at -94 + 90 mV, short of -20 mV, and at code 16 at -35 mV
    simulate('dfe_loop_flops.sp', tmp_path, [('h1=0.05', 'h1=0.09')])
    assert measure('dfe_loop', tmp_path)['gain_code'] == 16
    assert (tmp_path / 'dfe_loop_code.txt').read_text().split() == ['gain_code', '16', 'overcome', '1']


def test_h1_deck_that_no_code_can_serve_fails(tmp_path, capsys):
    simulate('dfe_loop_flops.sp', tmp_path, [('h1=0.05', 'h1=0.6')])
    assert (tmp_path / 'dfe_loop_code.txt').read_text().split() == ['gain_code', '63', 'overcome', '0']
    assert deck_measure.main(['dfe_loop', '--dir', str(tmp_path)]) == 1
    assert 'at gain code 63 the first level does not overcome full-scale h1' in capsys.readouterr().err


# files and the command line

def test_waves_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match='No such file'):
        deck_measure.read_waves(tmp_path / 'absent.txt', ['v(a)'])


def test_waves_with_a_header_alone_fail(tmp_path):
    write_waves(tmp_path / 'w.txt', ['time', 'v(a)'], [])
    with pytest.raises(MeasureError, match='fewer than two rows'):
        deck_measure.read_waves(tmp_path / 'w.txt', ['v(a)'])


def test_waves_with_a_word_that_is_not_a_number_fail(tmp_path):
    write_waves(tmp_path / 'w.txt', ['time', 'v(a)'], [[0, 1], [1, 'nan'], [2, 1]])
    with pytest.raises(MeasureError, match='not finite'):
        deck_measure.read_waves(tmp_path / 'w.txt', ['v(a)'])
    write_waves(tmp_path / 'w.txt', ['time', 'v(a)'], [[0, 1], [1, '1.0e-3x'], [2, 1]])
    with pytest.raises(MeasureError, match='not a number'):
        deck_measure.read_waves(tmp_path / 'w.txt', ['v(a)'])


def test_complex_columns_are_read_in_pairs(tmp_path):
    write_waves(tmp_path / 'w.txt', ['frequency', 'v(a)', 'v(a)', 'v(b)'], [[1, 1, 2, 5], [2, 3, -4, 6]])
    scale, waves = deck_measure.read_waves(tmp_path / 'w.txt', ['v(b)', 'v(a)'])
    assert scale == [1, 2]
    assert waves['v(a)'] == [1 + 2j, 3 - 4j]
    assert waves['v(b)'] == [5, 6]


def test_command_fails_without_figures(tmp_path, capsys):
    assert deck_measure.main(['vga_ac', '--dir', str(tmp_path)]) == 1
    assert ' = ' not in capsys.readouterr().out


def test_command_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv('SIGNOFF_DIR', raising=False)
    assert deck_measure.main(['return_loss']) == 2


def test_command_reads_the_signoff_folder(tmp_path, monkeypatch, capsys):
    simulate('return_loss_25ohm.sp', tmp_path)
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    assert deck_measure.main(['return_loss']) == 0
    assert re.search(r'(?m)^rl_min_db = 9\.54\d*$', capsys.readouterr().out)
