import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import deserializer_check as checker

VDD = 0.7
UI = 70e-12
FIRST_EDGE = 100e-12
RELEASE = 800e-12
FIRST_READ = 4230e-12
FIRST_OFFSET = 10
WORDS = 6
END = 17000e-12
RETIME_DELAY = 15e-12
PROBE_SETUP = 20e-12
PROBE_HOLD = -8e-12


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def levels(time, edges, values):
    index = np.searchsorted(edges, time, side='right') - 1
    return np.where(index >= 0, values[np.clip(index, 0, None)], 0) * VDD


def add_instance(waves, name, offset=FIRST_OFFSET, data_flip=None, power=70e-6, launch_delay=40e-12):
    """One deserializer whose words hold bits offset + 32 k on, read on wclk rising edges."""
    time = waves['time']
    period = 2 * UI
    count = int(time[-1] / UI) + 1
    data_bits, err_bits = prbs7(count), 1 - prbs7(count, seed=0x35)

    clock = ((time - FIRST_EDGE) % period < UI) & (time >= FIRST_EDGE)
    waves[f'v(x{name}.ck0)'] = clock * VDD
    waves[f'v(x{name}.ck180)'] = (~clock) * VDD
    late = np.interp(time - RETIME_DELAY, time, clock * VDD, left=0)
    waves[f'v(x{name}.xd.clock0)'] = late
    waves[f'v(x{name}.xd.clock180)'] = VDD - late
    launches = FIRST_EDGE + UI * np.arange(count) + launch_delay
    for pin, bits, parity in (('de', data_bits, 0), ('do', data_bits, 1), ('ee', err_bits, 0), ('eo', err_bits, 1)):
        waves[f'v(x{name}.{pin})'] = levels(time, launches[parity::2], bits[parity::2])

    waves[f'v(vdd_{name})'] = np.full_like(time, VDD)
    waves[f'i(vdd_{name})'] = np.full_like(time, -power / VDD)
    waves[f'v(rstn_{name})'] = (time >= RELEASE) * VDD

    # word k holds bits offset + 32 k on and is read on rising edge k; wclk is high through the reset
    shift = (offset - FIRST_OFFSET) * UI
    word_period = 32 * UI
    first_read = FIRST_READ + shift
    phase = (time - first_read) % word_period
    waves[f'v(wclk_{name})'] = ((phase < word_period / 2) | (time < first_read - word_period / 2)) * VDD
    reads = first_read + word_period * np.arange(WORDS)
    changes = reads - word_period / 2
    for j in range(32):
        for bus, bits in (('data', data_bits), ('err', err_bits)):
            values = bits[offset + 32 * np.arange(WORDS) + j].copy()
            if bus == 'data' and data_flip == j:
                values[3] ^= 1
            waves[f'v({bus}{j}_{name})'] = levels(time, changes, values)
    return waves


def add_probe(waves, setup=PROBE_SETUP, hold=PROBE_HOLD, first=-50e-12, step=1.5e-12):
    """Probe decisions one a cycle, each step later, through a latch with a known aperture."""
    time = waves['time']
    period = 2 * UI
    clock = ((time - FIRST_EDGE) % period < UI) & (time >= FIRST_EDGE)
    waves['v(xprobe.ck0)'] = clock * VDD
    waves['v(xprobe.clock0)'] = np.interp(time - RETIME_DELAY, time, clock * VDD, left=0)
    edges = FIRST_EDGE + RETIME_DELAY + period * np.arange(int(time[-1] / period))
    offsets = first + step * np.arange(len(edges))
    for name, start in (('rise', 0), ('fall', 1)):
        values = (start + np.arange(len(edges)) + 1) % 2
        waves[f'v(xprobe.d_{name})'] = levels(time, edges + offsets, values)
        old = np.concatenate([[start], values[:-1]])
        taken = np.where(offsets < -setup, values, np.where(offsets > hold, old, 0.5))
        waves[f'v(xprobe.shift_{name})'] = levels(time, edges + period / 2, 1 - taken)
    return waves


def synthetic_waves(*instances, probe=None):
    time = np.arange(0, END, 1e-12)
    waves = {'time': time}
    for name, options in instances:
        add_instance(waves, name, **options)
    add_probe(waves, **(probe or {}))
    return waves


def write(path, waves, drop=None):
    names = [name for name in waves if name != drop]
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=' '.join(names), comments='')


def test_correct_stream_aligns():
    results = checker.check(synthetic_waves(('a', {})))
    assert results['words_checked_a'] == WORDS - checker.SKIPPED_WORDS
    assert results['word_errors'] == 0
    offset = FIRST_OFFSET + 32 * checker.SKIPPED_WORDS
    read = FIRST_READ + 32 * UI * checker.SKIPPED_WORDS
    assert results['latency_ui_a'] == pytest.approx((read - FIRST_EDGE - offset * UI) / UI, abs=0.05)
    assert results['latency_spread_ui'] == 0
    assert results['power_uw'] == pytest.approx(70.0, rel=1e-3)
    assert results['retime_setup_ps'] == pytest.approx(PROBE_SETUP * 1e12, abs=2.5)
    assert results['retime_hold_ps'] == pytest.approx(PROBE_HOLD * 1e12, abs=2.5)
    # streams change 40 ps after their launch and are taken 2 UI plus 15 ps after it
    assert results['setup_window_ps'] == pytest.approx(2 * UI * 1e12 + 15 - 40 - PROBE_SETUP * 1e12, abs=2.5)
    assert results['hold_window_ps'] == pytest.approx(40 - 15 - PROBE_HOLD * 1e12, abs=2.5)
    assert results['skew_ps_a'] == pytest.approx(15, abs=0.5)
    assert checker.passed(results)


def test_one_flipped_bit_is_one_word_error():
    results = checker.check(synthetic_waves(('a', {}), ('b', {'data_flip': 17})))
    assert results['word_errors_a'] == 0
    assert results['word_errors_b'] == 1
    assert results['word_errors'] == 1
    assert not checker.passed(results)


def test_word_boundary_moved_by_reset_keeps_latency():
    results = checker.check(synthetic_waves(('a', {}), ('b', {'offset': FIRST_OFFSET + 2})))
    assert results['word_errors'] == 0
    assert results['latency_ui_b'] == pytest.approx(results['latency_ui_a'], abs=0.05)
    assert checker.passed(results)


@pytest.mark.parametrize('late', ['a', 'b'])
def test_latency_moved_by_reset_fails(late):
    waves = synthetic_waves(('a', {}), ('b', {}))
    # words read one bit pair later than they were loaded: 2 UI more latency
    time = waves['time']
    later = {name: np.interp(time - 2 * UI, time, waves[name]) for name in waves if name.endswith(f'_{late})')
             and (name.startswith('v(data') or name.startswith('v(err') or name.startswith('v(wclk'))}
    waves.update(later)
    results = checker.check(waves)
    assert results['word_errors'] == 0
    assert results[f'latency_ui_{late}'] == pytest.approx(results['latency_ui_a' if late == 'b' else 'latency_ui_b'] + 2,
                                                          abs=0.05)
    assert results['latency_spread_ui'] == pytest.approx(2, abs=0.05)
    assert not checker.passed(results)


def test_power_is_the_larger_instance():
    assert checker.check(synthetic_waves(('a', {'power': 90e-6}), ('b', {})))['power_uw'] == pytest.approx(90, rel=1e-3)
    assert checker.check(synthetic_waves(('a', {}), ('b', {'power': 90e-6})))['power_uw'] == pytest.approx(90, rel=1e-3)


def test_align_finds_known_offset():
    stream = prbs7(300)
    launches = np.arange(300) * UI
    offset = 41
    reads = launches[offset + 31 + 32 * np.arange(4)] + 5 * UI
    words = np.array([stream[offset + 32 * k: offset + 32 * (k + 1)] for k in range(4)])
    assert checker.align(words, (stream,), launches, reads) == (offset, 0)

    words[2, 0] ^= 1
    assert checker.align(words, (stream,), launches, reads) == (offset, 1)


def test_align_needs_enough_bits():
    stream = prbs7(40)
    with pytest.raises(ValueError):
        checker.align(np.zeros((2, 32), dtype=int), (stream,), np.arange(40) * UI, np.array([1.0, 2.0]))


def test_reset_never_released_fails():
    waves = synthetic_waves(('a', {}))
    waves['v(rstn_a)'] = np.zeros_like(waves['time'])
    with pytest.raises(ValueError):
        checker.check(waves)


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(('a', {}), ('b', {})))
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 0
    output = capsys.readouterr().out
    assert 'word_errors = 0' in output
    assert 'latency_spread_ui = 0' in output


def test_flipped_bit_fails_from_file(tmp_path):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(('a', {'data_flip': 3})))
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1


@pytest.mark.parametrize('dropped', ['v(err5_a)', 'v(xa.eo)', 'i(vdd_a)', 'v(rstn_a)'])
def test_missing_column_fails(tmp_path, dropped):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(('a', {})), drop=dropped)
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1
    with pytest.raises(KeyError):
        checker.check(checker.load(path))


def test_no_instance_fails():
    with pytest.raises(KeyError):
        checker.check({'time': np.arange(10.0)})


def test_missing_file_fails(tmp_path):
    sys.argv = ['deserializer_check.py', str(tmp_path / 'absent.txt')]
    assert checker.main() == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / 'waves.txt'
    path.write_text('time v(wclk_a)\n0 0.1 0.2\n1 0.3 0.4\n')
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1


@pytest.mark.parametrize('late', ['a', 'b'])
def test_windows_are_the_worse_instance(late):
    other = 'b' if late == 'a' else 'a'
    results = checker.check(synthetic_waves((late, {'launch_delay': 60e-12}), (other, {})))
    assert results[f'hold_window_ps_{late}'] == pytest.approx(60 - 15 + 8, abs=2.5)
    assert results['hold_window_ps'] == pytest.approx(40 - 15 + 8, abs=2.5)
    assert results['setup_window_ps'] == pytest.approx(140 + 15 - 60 - 20, abs=2.5)


def test_change_before_the_retiming_edge_is_a_negative_hold():
    # a change 5 ps before the edge that takes the previous bit, inside a hold of -8 ps
    results = checker.check(synthetic_waves(('a', {'launch_delay': 10e-12})))
    assert results['hold_window_ps'] == pytest.approx(10 - 15 + 8, abs=2.5)
    assert checker.passed(results)
    results = checker.check(synthetic_waves(('a', {'launch_delay': 10e-12}), probe={'hold': -2e-12}))
    assert results['hold_window_ps'] == pytest.approx(10 - 15 + 2, abs=2.5)
    assert not checker.passed(results)


def test_wider_aperture_is_read():
    results = checker.check(synthetic_waves(('a', {}), probe={'setup': 35e-12, 'hold': 3e-12}))
    assert results['retime_setup_ps'] == pytest.approx(35, abs=2.5)
    assert results['retime_hold_ps'] == pytest.approx(3, abs=2.5)


@pytest.mark.parametrize('probe', [{'first': -10e-12, 'step': 0.2e-12}, {'first': -50e-12, 'step': 0.1e-12}])
def test_probe_short_of_the_aperture_fails(probe):
    with pytest.raises(ValueError, match='aperture'):
        checker.check(synthetic_waves(('a', {}), probe=probe))


@pytest.mark.parametrize('moved', [-2, 2])
def test_latency_outside_its_range_fails(moved):
    # a missing or an extra retiming cycle moves every word and wclk by 2 UI
    waves = synthetic_waves(('a', {}))
    time = waves['time']
    waves.update({name: np.interp(time - moved * UI, time, values) for name, values in waves.items()
                  if name.startswith(('v(data', 'v(err', 'v(wclk'))})
    results = checker.check(waves)
    assert results['word_errors'] == 0
    assert results['latency_ui'] == pytest.approx(48.986 + moved, abs=0.05)
    assert not checker.passed(results)


@pytest.mark.parametrize('value', [np.nan, np.inf])
def test_non_finite_sample_fails(tmp_path, value):
    waves = synthetic_waves(('a', {}))
    waves['v(data7_a)'][300] = value
    path = tmp_path / 'waves.txt'
    write(path, waves)
    with pytest.raises(ValueError, match='non-finite'):
        checker.load(path)
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1


@pytest.mark.parametrize('dropped', ['v(xa.xd.clock0)', 'v(xprobe.shift_fall)'])
def test_missing_timing_column_fails(tmp_path, dropped):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(('a', {})), drop=dropped)
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1
