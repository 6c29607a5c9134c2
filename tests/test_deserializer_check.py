import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
import deserializer_check as checker

VDD = 0.7
UI = 70e-12
FIRST_EDGE = 100e-12
FIRST_READ = 3500e-12
FIRST_OFFSET = 10
WORDS = 6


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


def synthetic_waves(data_flip=None):
    time = np.arange(0, 15000e-12, 1e-12)
    period = 2 * UI
    count = int(time[-1] / UI) + 1
    data_bits, err_bits = prbs7(count), 1 - prbs7(count, seed=0x35)

    clock = ((time - FIRST_EDGE) % period < UI) & (time >= FIRST_EDGE)
    waves = {'time': time, 'v(vdd)': np.full_like(time, VDD), 'i(vvdd)': np.full_like(time, -100e-6)}
    waves['v(ck0)'] = clock * VDD
    waves['v(ck180)'] = (~clock) * VDD

    launches = FIRST_EDGE + UI * np.arange(count) + 40e-12
    for name, bits, parity in (('de', data_bits, 0), ('do', data_bits, 1),
                               ('ee', err_bits, 0), ('eo', err_bits, 1)):
        waves[f'v({name})'] = levels(time, launches[parity::2], bits[parity::2])

    word_period = 32 * UI
    reads = FIRST_READ + word_period * np.arange(WORDS)
    phase = (time - FIRST_READ) % word_period
    waves['v(wclk)'] = ((phase < word_period / 2) & (time >= FIRST_READ - word_period / 2)) * VDD
    changes = reads - word_period / 2
    for j in range(32):
        for bus, bits in (('data', data_bits), ('err', err_bits)):
            values = bits[FIRST_OFFSET + 32 * np.arange(WORDS) + j].copy()
            if bus == 'data' and data_flip == j:
                values[3] ^= 1
            waves[f'v({bus}{j})'] = levels(time, changes, values)
    return waves


def write(path, waves, drop=None):
    names = [name for name in waves if name != drop]
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=' '.join(names), comments='')


def test_correct_stream_aligns():
    results = checker.check(synthetic_waves())
    assert results['words_checked'] == WORDS - 2
    assert results['word_errors'] == 0
    offset = FIRST_OFFSET + 64
    read = FIRST_READ + 2 * 32 * UI
    assert results['latency_ui'] == pytest.approx((read - FIRST_EDGE - offset * UI) / UI, abs=0.05)
    assert results['power_uw'] == pytest.approx(70.0, rel=1e-3)


def test_one_flipped_bit_is_one_word_error():
    results = checker.check(synthetic_waves(data_flip=17))
    assert results['word_errors'] == 1
    assert results['latency_ui'] == pytest.approx(checker.check(synthetic_waves())['latency_ui'])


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


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves())
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 0
    assert 'word_errors = 0' in capsys.readouterr().out


def test_flipped_bit_fails_from_file(tmp_path):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(data_flip=3))
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / 'waves.txt'
    write(path, synthetic_waves(), drop='v(err5)')
    sys.argv = ['deserializer_check.py', str(path)]
    assert checker.main() == 1
    with pytest.raises(KeyError):
        checker.check(checker.load(path))


def test_missing_file_fails(tmp_path):
    sys.argv = ['deserializer_check.py', str(tmp_path / 'absent.txt')]
    assert checker.main() == 1
