import math
import os
import re
import subprocess
import sys
from pathlib import Path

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


def measure(bench, folder):
    lines = getattr(deck_measure, f'measure_{bench}')(folder)
    return {name: float(value) for name, value in (line.split(' = ') for line in lines if ' = ' in line)}


def write_waves(path, header, rows):
    path.write_text('\n'.join(' '.join(str(word) for word in row) for row in [header, *rows]) + '\n')


@pytest.mark.parametrize('bench, cases', [
    ('return_loss', ['return_loss_25ohm.sp', 'return_loss_pad.sp']),
    ('ctle_headroom', ['ctle_headroom_tails.sp']),
    ('vga_ac', ['vga_ac_poles.sp']),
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
    folder = simulate('vga_ac_poles.sp', tmp_path,
                      [('.param first_ghz=30 second_ghz=35', f'.param first_ghz={first} second_ghz={second}')])
    figures = measure('vga_ac', folder)
    assert figures['gain_top_db'] == pytest.approx(20 * math.log10(1.4), abs=1e-3)
    assert figures['gain_span_db'] == pytest.approx(20 * math.log10(63 / 15), abs=1e-3)
    assert figures['bw_min_ghz'] == pytest.approx(three_db_point(30e9) / 1e9, rel=2e-3)


def test_vga_code_without_a_3_db_point_fails(tmp_path):
    folder = simulate('vga_ac_poles.sp', tmp_path, [('.param first_ghz=30', '.param first_ghz=3000')])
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
