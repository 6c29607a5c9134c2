import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'benches'))
import vga_split
from deck_measure import MeasureError

GM = 8e-3
TAU = 0.25e-12
FIXED = 3e-15
FREQS = np.logspace(8, 11, 121)


def law(code):
    return -20 + 26 * code / 63


def write_waves(path, gain_db, pole_hz, gain_re_db, pole_re_hz, freqs=FREQS):
    columns = []
    for gain, pole in ((gain_db, pole_hz), (gain_re_db, pole_re_hz)):
        response = 10 ** (gain / 20) / (1 + 1j * freqs / pole)
        columns += [response / 2, -response / 2, np.full(len(freqs), 0.5 + 0j), np.full(len(freqs), -0.5 + 0j)]
    names = [name for name in vga_split.WAVES for _ in range(2)]
    lines = [' '.join(['frequency'] + names)]
    for index, point in enumerate(freqs):
        values = [f'{point:.10e}']
        for column in columns:
            values += [f'{column[index].real:.10e}', f'{column[index].imag:.10e}']
        lines.append(' '.join(values))
    path.write_text('\n'.join(lines) + '\n')


def build(folder, bandwidths=None, bandwidths_re=None, gain_error=None, peak_mv=50.0, held_split=1.0,
          held_gap_mv=0.1):
    bandwidths = bandwidths or {}
    bandwidths_re = bandwidths_re or {}
    shutil.copy(vga_split.CELL, folder / 'cells.spice')
    shutil.copy(vga_split.DECK, folder / 'run.sp')
    balance = ['vdd 0.7', 'vcm 0.54 0.54', f'gm {GM} {GM}', 'ids 4e-4 4e-4', 'cgs 4.6e-15 2.2e-15',
               'quad_junction 9.7e-15', 'pair_drain 13e-15', 'rg 11', 're 56', 'shift 0.0224',
               'rg0 11 0', f'rg1 {1 / GM} 1', f'rg2 {4 / GM} 4']
    (folder / 'vga_split_balance.txt').write_text('\n'.join(balance) + '\n')

    rows = [' '.join(vga_split.ROW_KEYS)]
    for code in range(1, 64):
        gm3, gm4 = GM * (1 + code / 63), GM * (1 - code / 63) + 1e-5
        cgs3, cgs4 = TAU * gm3 + FIXED, TAU * gm4 + FIXED
        rows.append(f'{code} {0.004 * code} 0.54 {0.008 * code} 5 {law(code)} {law(code) - 7} {law(code)} 0.6 0.6 '
                    f'155 95 95.5 300 274 26 {1e3 * gm3} {1e3 * gm4} {1e15 * cgs3} {1e15 * cgs4}')
    (folder / 'vga_split_rows.txt').write_text('\n'.join(rows) + '\n')

    for code in range(1, 64):
        for case in range(3):
            error = gain_error if gain_error and gain_error[0] == code else (code, 0.0)
            write_waves(folder / f'vga_split_{code}_{case}.txt', law(code), bandwidths.get(code, 20e9),
                        law(code) + error[1], bandwidths_re.get(code, 18e9))
    write_waves(folder / 'vga_split_peak.txt', law(63) - 0.5, 20e9, law(63) - 0.8, 18e9, FREQS[:13])
    (folder / 'vga_split_peak_op.txt').write_text(f'input {peak_mv / 1e3} 0.05\nstep 0.56 0.34 0.6 0.3\n')
    (folder / 'vga_split_held.txt').write_text(f'split {held_split}\npair_gap_mv {held_gap_mv}\nstep 0.8 0.2\n'
                                               f'gain 2 {2 * 10 ** (-0.3 / 20)}\n')
    return folder


def test_known_sweep(tmp_path):
    figures, rows, sweeps = vga_split.measure(build(tmp_path, {40: 15e9}, {50: 14e9}))
    assert figures['span_low_code'] == 33
    assert figures['gain_span_db'] == pytest.approx(26 * 30 / 63, abs=1e-4)
    assert figures['gain_top_db'] == pytest.approx(6, abs=1e-3)
    assert figures['gain_top_re_same_step_db'] == pytest.approx(-1, abs=1e-6)
    assert figures['code1_step_ratio'] == pytest.approx(2)
    assert figures['bw_min_ghz_plan'] == pytest.approx(15, rel=0.01)
    assert figures['bw_min_re_ghz_rggm4'] == pytest.approx(14, rel=0.01)
    assert figures['bw_spread_ghz_rggm1'] == pytest.approx(5, rel=0.02)
    assert figures['bw_code1_re_ghz_plan'] == pytest.approx(18, rel=0.01)
    assert figures['rg_ohm_rggm4'] == pytest.approx(500)
    assert figures['pair_vds_gain_max_mv'] == pytest.approx(0.5)
    assert figures['gain_top_re_held_db'] == pytest.approx(20 * math.log10(2) - 0.3)
    assert figures['held_gain_loss_db'] == pytest.approx(0.3)
    assert figures['held_step_v'] == pytest.approx(0.6)
    assert figures['quad_vds_re_min_mv'] == pytest.approx(274)
    assert figures['cgs_scaling_ps'] == pytest.approx(0.25)
    assert figures['cgs_fixed_ff'] == pytest.approx(3)
    assert figures['cgs_fixed_share'] == pytest.approx(3 / 5)
    assert figures['top_compression_db'] == pytest.approx(0.5, abs=0.01)
    assert figures['top_compression_re_db'] == pytest.approx(0.8, abs=0.01)
    assert figures['chain_dt_ps_plan'] == pytest.approx(0, abs=0.05)
    balance, end = vga_split.quad_time_constants(GM, 2 * GM, TAU, FIXED, 9.7e-15, 13e-15, 11, 56)
    assert figures['alpha_balance_re'] == pytest.approx(balance / TAU - 1)
    assert figures['alpha_end_re'] == pytest.approx(end / TAU - 1)
    assert figures['alpha_end'] == pytest.approx((13e-15 + 2 * 9.7e-15 + 2 * FIXED) / (2 * GM * TAU))
    assert figures['chain_dt_re_ps_plan'] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize('low, high', [(33, 63), (63, 33)])
def test_least_bandwidth_in_either_order(tmp_path, low, high):
    figures, _, _ = vga_split.measure(build(tmp_path, {low: 12e9, high: 16e9}, {low: 17e9, high: 13e9}))
    assert figures['bw_min_ghz_plan'] == pytest.approx(12, rel=0.01)
    assert figures['bw_min_re_ghz_plan'] == pytest.approx(13, rel=0.01)
    assert figures['bw_spread_ghz_plan'] == pytest.approx(8, rel=0.02)


def test_codes_below_the_span_are_left_out(tmp_path):
    figures, _, _ = vga_split.measure(build(tmp_path, {32: 5e9}))
    assert figures['bw_min_ghz_plan'] == pytest.approx(20, rel=0.01)


def test_unequal_gain_fails(tmp_path):
    with pytest.raises(MeasureError, match='not equal gain'):
        vga_split.measure(build(tmp_path, gain_error=(12, 0.02)))


def test_peak_off_its_level_fails(tmp_path):
    with pytest.raises(MeasureError, match='at the peak'):
        vga_split.measure(build(tmp_path, peak_mv=40))


@pytest.mark.parametrize('name', ['vga_split_17_2.txt', 'vga_split_rows.txt', 'vga_split_balance.txt',
                                  'vga_split_peak.txt', 'vga_split_peak_op.txt', 'vga_split_held.txt'])
def test_missing_file_fails(tmp_path, name):
    (build(tmp_path) / name).unlink()
    with pytest.raises(MeasureError):
        vga_split.measure(tmp_path)


@pytest.mark.parametrize('old, new', [
    ('\n17 ', '\n18 '),
    (' 0.54 ', ' x '),
    (' 0.54 ', ' nan '),
    ('code step_v', 'step_v code'),
])
def test_garbled_rows_fail(tmp_path, old, new):
    path = build(tmp_path) / 'vga_split_rows.txt'
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasureError):
        vga_split.measure(tmp_path)


def test_re_pair_below_the_plain_pair_fails(tmp_path):
    path = build(tmp_path) / 'vga_split_rows.txt'
    path.write_text(path.read_text().replace(' 95 95.5 ', ' 95 93.5 ', 1))
    with pytest.raises(MeasureError, match='below the plain'):
        vga_split.measure(tmp_path)


def test_re_pair_above_the_plain_pair_is_read(tmp_path):
    path = build(tmp_path) / 'vga_split_rows.txt'
    path.write_text(path.read_text().replace(' 95 95.5 ', ' 95 115 ', 1))
    assert vga_split.measure(tmp_path)[0]['pair_vds_gain_max_mv'] == pytest.approx(20)


@pytest.mark.parametrize('split, gap', [(0.99, 0.1), (1.0, 2.0), (1.0, -2.0)])
def test_held_point_off_its_conditions_fails(tmp_path, split, gap):
    with pytest.raises(MeasureError, match='held'):
        vga_split.measure(build(tmp_path, held_split=split, held_gap_mv=gap))


def test_short_row_fails(tmp_path):
    path = build(tmp_path) / 'vga_split_rows.txt'
    lines = path.read_text().splitlines()
    lines[17] = lines[17].rsplit(' ', 1)[0]
    path.write_text('\n'.join(lines) + '\n')
    with pytest.raises(MeasureError, match='values, not'):
        vga_split.measure(tmp_path)


@pytest.mark.parametrize('old, new', [(f'rg1 {1 / GM} 1', f'rg1 {2 / GM} 1'), ('rg2', 'rg1'), ('re 56', 're')])
def test_garbled_balance_fails(tmp_path, old, new):
    path = build(tmp_path) / 'vga_split_balance.txt'
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasureError):
        vga_split.measure(tmp_path)


def test_main_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        vga_split.main(['--dir', str(tmp_path)])
    assert stop.value.code != 0


def test_line_fit():
    slope, intercept, residual = vga_split.fit_line([1, 2, 4], [5, 7, 11])
    assert (slope, intercept, residual) == pytest.approx((2, 3, 0))
    with pytest.raises(MeasureError):
        vga_split.fit_line([1], [2])
    with pytest.raises(MeasureError):
        vga_split.fit_line([1, 1], [2, 3])


def split_time_constant(gm3, gm4, tau, fixed, junction, node, rg, re):
    # nodal solve of the quad's current split, the phase slope near zero frequency giving the time constant
    def gain(omega):
        s = 1j * omega
        matrix = np.zeros((5, 5), complex)

        def branch(i, j, admittance):
            for k in (i, j):
                if k is not None:
                    matrix[k, k] += admittance
            if i is not None and j is not None:
                matrix[i, j] -= admittance
                matrix[j, i] -= admittance
        branch(0, None, s * node)
        for source, gate, gm in ((1, 2, gm3), (3, 4, gm4)):
            branch(0, source, 1 / re if re else 1e6)
            branch(source, None, s * junction)
            branch(gate, None, 1 / rg)
            branch(gate, source, s * (tau * gm + fixed))
            matrix[source, gate] -= gm
            matrix[source, source] += gm
        drive = np.zeros(5, complex)
        drive[0] = -1
        volts = np.linalg.solve(matrix, drive)
        return gm3 * (volts[2] - volts[1]) - gm4 * (volts[4] - volts[3])
    return -np.angle(gain(1e6) / gain(1e3)) / (1e6 - 1e3)


@pytest.mark.parametrize('rg, re', [(11, 0), (11, 56), (500, 0), (500, 56)])
def test_time_constants_against_a_nodal_solve(rg, re):
    parts = dict(tau=0.3e-12, fixed=2.2e-15, junction=9.7e-15, node=13e-15, rg=rg, re=re)
    balance, end = vga_split.quad_time_constants(GM, 13e-3, **parts)
    assert balance == pytest.approx(split_time_constant(GM * 1.0001, GM * 0.9999, **parts), rel=1e-4)
    assert end == pytest.approx(split_time_constant(13e-3, 1e-12, **parts), rel=1e-4)


def test_bipolar_limit_gives_the_reference_alpha():
    rg, re = 100, 30
    alpha = 2 * (rg + re) * GM * GM / (2 * GM + 2 * re * GM * GM)
    balance, end = vga_split.quad_time_constants(GM, 2 * GM, TAU, 0, 0, 0, rg, re)
    assert balance == pytest.approx(TAU * (1 + alpha))
    assert end == pytest.approx(TAU)
    assert vga_split.degeneration_threshold(GM, TAU, 0, 0) == pytest.approx(1)
    assert vga_split.dip_threshold(GM, 2 * GM, TAU, FIXED, 1e-15, 1e-15) == pytest.approx(0)
    assert vga_split.dip_threshold(GM, math.sqrt(2) * GM, TAU, FIXED, 0, 0) == pytest.approx(
        (math.sqrt(2) - 1) * FIXED / (TAU * GM))


def test_study_copy_matches_the_cell():
    vga_split.check_study_copy(vga_split.CELL, vga_split.DECK)


def test_resized_cell_is_caught(tmp_path):
    cell = tmp_path / 'vga.sp'
    cell.write_text(vga_split.CELL.read_text().replace('nfin=192', 'nfin=96'))
    with pytest.raises(MeasureError):
        vga_split.check_study_copy(cell, vga_split.DECK)
