import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import deserializer_delay as delay

VDD = 0.7
WORD_PERIOD = 2.2857e-9
FIRST_FALL = 1.5e-9
RELEASE = 0.5e-9
WORDS = 4
NORMAL = 120e-12
EDGE = 10e-12


def ramp(time, edges, start_level):
    """A rail-to-rail signal that toggles at each edge with a linear 10 ps edge centred on it."""
    level = np.full_like(time, float(start_level))
    for number, edge in enumerate(edges):
        going_up = (start_level + number) % 2 == 0
        fraction = np.clip((time - edge) / EDGE + 0.5, 0, 1)
        level = np.where(time >= edge - EDGE / 2, fraction if going_up else 1 - fraction, level)
    return level * VDD


def synthetic_waves(special=None, instances=('a',)):
    """Every output toggles after every wclk fall, NORMAL after it unless special gives its own delay."""
    special = special or {}
    time = np.arange(0, FIRST_FALL + WORDS * WORD_PERIOD, 1e-12)
    falls = FIRST_FALL + WORD_PERIOD * np.arange(WORDS)
    wclk_edges = np.sort(np.concatenate([falls, falls + WORD_PERIOD / 2]))
    waves = {'time': time}
    for name in instances:
        waves[f'v(vdd_{name})'] = np.full_like(time, VDD)
        waves[f'v(rstn_{name})'] = (time >= RELEASE) * VDD
        waves[f'v(wclk_{name})'] = ramp(time, wclk_edges, 1)
        for output in delay.OUTPUTS:
            waves[f'v({output}_{name})'] = ramp(time, falls + special.get(output, NORMAL), 0)
    return waves


def write(path, waves, drop=None):
    names = [name for name in waves if name != drop]
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=' '.join(names), comments='')


def test_uniform_delay():
    results = delay.measure(synthetic_waves())
    assert results['delay_min_ps'] == pytest.approx(120, abs=0.5)
    assert results['delay_max_ps'] == pytest.approx(120, abs=0.5)


@pytest.mark.parametrize('early, late', [('data5', 'err30'), ('err30', 'data5')])
def test_early_and_late_bits(early, late):
    results = delay.measure(synthetic_waves({early: 40e-12, late: 300e-12}))
    assert results['delay_min_ps'] == pytest.approx(40, abs=0.5)
    assert results['delay_max_ps'] == pytest.approx(300, abs=0.5)
    assert results['earliest'] == early
    assert results['latest'] == late
    group = {'data5': 'data', 'err30': 'err'}
    assert results[f'{group[early]}_delay_min_ps'] == pytest.approx(40, abs=0.5)
    assert results[f'{group[late]}_delay_max_ps'] == pytest.approx(300, abs=0.5)
    other = group[late] if group[early] != group[late] else None
    if other:
        assert results[f'{other}_delay_min_ps'] == pytest.approx(120, abs=0.5)


def test_delay_is_from_the_last_fall_not_the_first():
    # a change half a word after its fall is measured from that fall, never from the next one
    results = delay.measure(synthetic_waves({'data0': WORD_PERIOD / 2 - 50e-12}))
    assert results['delay_max_ps'] == pytest.approx(WORD_PERIOD / 2 * 1e12 - 50, abs=0.5)


def test_pooled_over_instances():
    waves = synthetic_waves(instances=('a',))
    other = synthetic_waves({'err7': 200e-12}, instances=('b',))
    waves.update({name: values for name, values in other.items() if name != 'time'})
    results = delay.measure(waves)
    assert results['delay_max_ps'] == pytest.approx(200, abs=0.5)
    assert results['delay_min_ps'] == pytest.approx(120, abs=0.5)


def test_silent_output_fails():
    waves = synthetic_waves()
    waves['v(err12_a)'] = np.zeros_like(waves['time'])
    with pytest.raises(ValueError, match='err12'):
        delay.measure(waves)


def test_no_fall_after_reset_fails():
    waves = synthetic_waves()
    waves['v(rstn_a)'] = (waves['time'] >= 20e-9) * VDD
    with pytest.raises(ValueError):
        delay.measure(waves)


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves({'data3': 60e-12}))
    sys.argv = ['deserializer_delay.py', str(path)]
    assert delay.main() == 0
    output = capsys.readouterr().out
    assert 'delay_min_ps = 60' in output
    assert 'delay_max_ps = 120' in output


@pytest.mark.parametrize('dropped', ['v(data31_a)', 'v(wclk_a)', 'v(rstn_a)', 'v(vdd_a)'])
def test_missing_column_fails(tmp_path, dropped):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(), drop=dropped)
    sys.argv = ['deserializer_delay.py', str(path)]
    assert delay.main() == 1


def test_missing_file_fails(tmp_path):
    sys.argv = ['deserializer_delay.py', str(tmp_path / 'absent.txt')]
    assert delay.main() == 1


@pytest.mark.parametrize('value', [np.nan, np.inf, -np.inf])
def test_non_finite_sample_fails(tmp_path, capsys, value):
    # a garbled sample inside a late edge must stop the run, never shorten the delay
    waves = synthetic_waves({'err9': 300e-12})
    index = int(np.searchsorted(waves['time'], FIRST_FALL + 300e-12))
    waves['v(err9_a)'][index] = value
    path = tmp_path / 'waves.txt'
    write(path, waves)
    sys.argv = ['deserializer_delay.py', str(path)]
    assert delay.main() == 1
    assert 'non-finite' in capsys.readouterr().err


def test_known_delay_from_file(tmp_path, capsys):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves({'err9': 300e-12, 'data0': 75e-12}))
    sys.argv = ['deserializer_delay.py', str(path)]
    assert delay.main() == 0
    output = capsys.readouterr().out
    assert 'delay_min_ps = 75' in output
    assert 'delay_max_ps = 300' in output
