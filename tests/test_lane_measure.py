import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane_measure as lm  # noqa: E402

UI = 1 / 14e9
VDD = 0.7


def jittered_grid(t_stop, step, seed=1):
    generator = np.random.default_rng(seed)
    count = int(t_stop / step)
    grid = np.arange(count + 1) * step
    grid[1:-1] += generator.uniform(-0.3, 0.3, count - 1) * step
    return grid


def write_wrdata(path, time, columns, newline_at_end=True):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + ("\n" if newline_at_end else ""))


# prbs7

def test_prbs7_period_and_balance():
    bits = lm.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert "1111111" in "".join(map(str, bits[:134]))
    assert "11111111" not in "".join(map(str, bits))


def test_prbs7_known_start_and_recurrence():
    bits = lm.prbs7(200)
    assert "".join(map(str, bits[:21])) == "000000100000110000101"
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 200))


def test_prbs7_zero_seed_fails():
    with pytest.raises(lm.MeasureError):
        lm.prbs7(10, seed=0)


# driver waveform

def test_pwl_levels_and_edges():
    bits = [1, 0, 0, 1, 1, 0]
    ui, start, edge = 100e-12, 1e-9, 20e-12
    points = lm.pwl_points(bits, ui, start, edge, 0.4, -0.4, 0.0)
    times, values = np.array(points).T
    assert np.all(np.diff(times) > 0)

    middles = start + (np.arange(len(bits)) + 0.5) * ui
    assert np.allclose(np.interp(middles, times, values), [0.4, -0.4, -0.4, 0.4, 0.4, -0.4])
    assert np.interp(start - 1e-12, times, values) == 0.0

    # 1 -> 0 edge of the second bit, from 100 % to 0 % in exactly `edge`
    boundary = start + ui
    assert np.interp(boundary, times, values) == pytest.approx(0.4)
    assert np.interp(boundary + edge, times, values) == pytest.approx(-0.4)
    assert np.interp(boundary + edge / 2, times, values) == pytest.approx(0.0, abs=1e-12)
    assert lm.crossings(times, values, 0.0, "falling")[0] == pytest.approx(boundary + edge / 2, abs=1e-18)


def test_pwl_source_round_trip():
    points = lm.pwl_points([0, 1, 1, 0], UI, 2e-10, 2e-11, 0.35, -0.35, 0.0)
    text = lm.pwl_source("Vdrvp", "inp", "0", points)
    assert text.startswith("Vdrvp inp 0 PWL(\n")
    numbers = " ".join(line[1:] for line in text.splitlines()[1:-1]).split()
    assert np.allclose(np.array(numbers, dtype=float).reshape(-1, 2), points, rtol=1e-9)


def test_pwl_edge_longer_than_ui_fails():
    with pytest.raises(lm.MeasureError):
        lm.pwl_points([1, 0], 50e-12, 0.0, 60e-12, 1.0, 0.0, 0.5)


# wrdata reader

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    write_wrdata(path, time, {"v(padp)": time * 2, "i(vvdd)": -time})
    waves = lm.read_wrdata(path, ["padp", "i(vvdd)"])
    assert np.allclose(waves["time"], time)
    assert np.allclose(waves["padp"], time * 2)
    assert np.allclose(waves["i(vvdd)"], -time)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(lm.MeasureError, match="cannot read"):
        lm.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    write_wrdata(path, np.array([0.0, 1e-12]), {"v(a)": np.zeros(2)})
    with pytest.raises(lm.MeasureError, match="missing column.*wclk"):
        lm.read_wrdata(path, ["a", "wclk"])


def test_read_wrdata_non_numeric_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 0\n1e-12 oops\n2e-12 0.1\n")
    with pytest.raises(lm.MeasureError, match="line 3.*oops"):
        lm.read_wrdata(path, ["a"])


def test_read_wrdata_truncated_last_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 0 0\n1e-12 0.1 0.2\n2e-12 0.1")
    with pytest.raises(lm.MeasureError, match="truncated"):
        lm.read_wrdata(path, ["a"])
    path.write_text("time v(a) v(b)\n0 0 0\n1e-12 0.1 0.2\n2e-12 0.1 0.2")
    with pytest.raises(lm.MeasureError, match="truncated"):
        lm.read_wrdata(path, ["a"])
    path.write_text("time v(a) v(b)\n0 0 0\n1e-12 0.1 0.2\n2e-12 0.1\n")
    with pytest.raises(lm.MeasureError, match="line 4.*truncated"):
        lm.read_wrdata(path, ["a"])


def test_read_wrdata_without_header(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0\n1e-12 0.1\n")
    with pytest.raises(lm.MeasureError, match="header"):
        lm.read_wrdata(path)


# crossings and sampling

def test_crossings_distinguish_edges_on_uneven_grid():
    # period 100 ps, rising edge 10 to 30 ps, falling edge 60 to 100 ps
    corners = []
    for period in range(5):
        base = period * 100e-12
        corners += [(base, 0.0), (base + 10e-12, 0.0), (base + 30e-12, VDD), (base + 60e-12, VDD)]
    corner_time, corner_value = np.array(corners).T
    time = np.union1d(jittered_grid(500e-12, 3e-12), corner_time)
    values = np.interp(time, corner_time, corner_value)

    rising = lm.crossings(time, values, VDD / 2, "rising")
    falling = lm.crossings(time, values, VDD / 2, "falling")
    assert np.allclose(rising, np.arange(5) * 100e-12 + 20e-12, rtol=0, atol=1e-18)
    assert np.allclose(falling, np.arange(4) * 100e-12 + 80e-12, rtol=0, atol=1e-18)


def test_sample_interpolates_and_rejects_outside():
    time = jittered_grid(100e-12, 7e-12)
    values = 3.0 * time / 1e-12 - 5.0
    assert np.allclose(lm.sample(time, values, [12.5e-12, 50e-12]), [32.5, 145.0])
    with pytest.raises(lm.MeasureError):
        lm.sample(time, values, [120e-12])


# word decode

def test_decode_words_reads_rising_edges_after_valid_time():
    period = 32 * UI
    words = [0x00000001, 0x80000000, 0x12345678, 0xFFFF0000]
    time = jittered_grid(5 * period, 2e-12)
    phase = np.mod(time, period)
    wclk = np.where(phase < period / 2, 0.0, VDD)
    waves = {"time": time, "wclk": wclk}

    # word k is on the bus from the falling edge at k*period to the next one
    index = np.clip(np.floor(time / period).astype(int), 0, len(words) - 1)
    for position in range(32):
        waves[f"data{position}"] = np.array([(words[k] >> position) & 1 for k in index]) * VDD

    edges, bits = lm.decode_words(waves, "wclk", "data", VDD, t_valid=0.0)
    assert np.allclose(edges[:4], (np.arange(4) + 0.5) * period, atol=2e-12)
    assert lm.word_values(bits[:4]) == words
    assert bits[1, 31] == 1 and bits[1, 0] == 0

    edges, bits = lm.decode_words(waves, "wclk", "data", VDD, t_valid=period)
    assert lm.word_values(bits[:3]) == words[1:]


# alignment

def test_align_finds_delay_and_counts_one_error():
    sent = np.array(lm.prbs7(450))
    received = sent[40:40 + 12 * 32].copy()
    received[77] ^= 1
    result = lm.align(received, sent, range(20, 60))
    assert result.offset == 40
    assert result.bit_errors == 1
    assert result.error_index.tolist() == [117]
    assert result.bits_compared == 12 * 32
    assert result.sent_index[0] == 40


def test_align_compares_whole_words_only():
    sent = np.array(lm.prbs7(300))
    received = np.concatenate([sent[50:300], np.zeros(6, dtype=int)])
    result = lm.align(received[:256], sent, range(45, 56))
    assert result.words_compared == 7
    assert result.bits_compared == 224
    assert result.bit_errors == 0
    assert result.sent_index[-1] == 50 + 223


@pytest.mark.parametrize("level", [0, 1])
def test_align_constant_stream_never_passes(level):
    sent = np.array(lm.prbs7(450))
    received = np.full(10 * 32, level)
    result = lm.align(received, sent, range(30, 31))
    assert result.bit_errors > 0.4 * result.bits_compared
    try:
        result = lm.align(received, sent, range(10, 60))
    except lm.AlignmentError:
        return
    assert result.bit_errors > 0.4 * result.bits_compared


def test_align_tie_is_an_error():
    sent = np.array(lm.prbs7(800))
    received = sent[140:140 + 8 * 32]
    with pytest.raises(lm.AlignmentError, match="ambiguous"):
        lm.align(received, sent, range(0, 150))


def test_offset_window_from_delay():
    # first word captured 100 UI after the start, its last bit 31 UI into the word
    window = lm.offset_window(1e-9 + 100 * UI - 31 * UI, 1e-9, UI, 40, 50)
    assert (window.start, window.stop) == (19, 30)


# eye

def test_eye_height_known_and_swapped():
    inputs = [0.050, -0.040, 0.060, -0.045, 0.055]
    bits = [1, 0, 1, 0, 1]
    assert lm.eye_height(inputs, bits) == pytest.approx(0.090)
    assert lm.eye_height(inputs, [1 - bit for bit in bits]) == pytest.approx(-0.105)


def test_missing_slicer_edge_fails():
    instants = np.array([0, 1, 2, 4, 5]) * UI
    with pytest.raises(lm.MeasureError, match="missing or doubled"):
        lm.check_spacing(instants, UI)
    lm.check_spacing(instants[:3], UI)


def test_eye_height_needs_ones_and_zeros():
    with pytest.raises(lm.MeasureError):
        lm.eye_height([0.05, 0.06], [1, 1])


def test_worse_half_in_both_orders():
    assert lm.worse_half(0.030, 0.050) == 0.030
    assert lm.worse_half(0.050, 0.030) == 0.030


def trapezoid_eye(time, bits, first_centre, amplitude, offset=0.0, flat=10e-12, zero=20e-12):
    """Per bit +-amplitude within `flat` of its centre, zero at `zero`, wrong sign beyond."""
    position = (time - first_centre) / UI
    index = np.clip(np.round(position).astype(int), 0, len(bits) - 1)
    distance = np.abs(time - (first_centre + index * UI))
    shape = np.clip((zero - distance) / (zero - flat), -1.0, 1.0)
    return (2 * np.asarray(bits)[index] - 1) * (amplitude * shape - offset)


@pytest.mark.parametrize("shift", [5.5e-12, -7.5e-12])
def test_eye_centre_sign_and_value(shift):
    bits = lm.prbs7(60)
    first_centre = 200e-12
    time = jittered_grid(first_centre + 62 * UI, 1e-12)
    difference = trapezoid_eye(time, bits, first_centre, 0.05)
    instants = first_centre + np.arange(2, 58) * UI - shift
    centre, is_open, deltas, heights = lm.eye_centre(time, difference, instants, bits[2:58], UI)
    assert is_open
    assert centre == pytest.approx(shift, abs=1e-15)
    assert heights[np.argmin(np.abs(deltas))] == pytest.approx(0.10)


def test_eye_centre_closed_reports_largest():
    bits = lm.prbs7(60)
    first_centre = 200e-12
    centres = first_centre + np.arange(60) * UI
    time = np.union1d(jittered_grid(first_centre + 62 * UI, 1e-12), centres)
    difference = trapezoid_eye(time, bits, first_centre, 0.05, offset=0.075, flat=0.0)
    instants = first_centre + np.arange(2, 58) * UI - 6e-12
    centre, is_open, deltas, heights = lm.eye_centre(time, difference, instants, bits[2:58], UI)
    assert not is_open
    assert centre == pytest.approx(6e-12, abs=1e-15)
    assert heights.max() == pytest.approx(-0.05)


def skewed_eye(time, bits, first_centre, amplitude, knots):
    """Per bit +-amplitude times a piecewise-linear shape of the offset from its centre."""
    position = (time - first_centre) / UI
    index = np.clip(np.round(position).astype(int), 0, len(bits) - 1)
    offset = time - (first_centre + index * UI)
    shape = np.interp(offset, *np.array(knots).T)
    return (2 * np.asarray(bits)[index] - 1) * amplitude * shape


# half height at -15 and +20 ps, so the centre is +2.5 ps; the flat top is centred at -2.5 ps
# and the open range (-20 to +35 ps) at +7.5 ps
LATE_TAIL = [(-UI / 2, -1.0), (-20e-12, 0.0), (-10e-12, 1.0), (5e-12, 1.0), (35e-12, 0.0), (UI / 2, -0.2)]
EARLY_TAIL = [(-offset, level) for offset, level in reversed(LATE_TAIL)]


@pytest.mark.parametrize("knots, eye_middle", [(LATE_TAIL, 2.5e-12), (EARLY_TAIL, -2.5e-12)])
@pytest.mark.parametrize("shift", [6.5e-12, -8.5e-12])
def test_eye_centre_at_half_height(knots, eye_middle, shift):
    bits = lm.prbs7(60)
    first_centre = 200e-12
    time = jittered_grid(first_centre + 62 * UI, 1e-12)
    difference = skewed_eye(time, bits, first_centre, 0.04, knots)
    instants = first_centre + np.arange(2, 58) * UI - shift
    centre, is_open, deltas, heights = lm.eye_centre(time, difference, instants, bits[2:58], UI)
    assert is_open
    assert heights.max() == pytest.approx(0.08)
    assert centre == pytest.approx(eye_middle + shift, abs=1e-14)


@pytest.mark.parametrize("lead, side", [(0.5, "after"), (1.5, "before")])
def test_eye_open_to_the_end_of_the_sweep_fails(lead, side):
    # one half's instants are 2 UI apart, and each bit is held for 2 UI starting `lead` UI early
    bits = np.array(lm.prbs7(40))
    t_first = 300e-12
    time = jittered_grid(t_first + 84 * UI, 1e-12)
    index = np.clip(np.floor((time - t_first + lead * UI) / (2 * UI)).astype(int), 0, len(bits) - 1)
    difference = (2 * bits[index] - 1) * 0.05
    instants = t_first + 2 * UI * np.arange(2, 38)
    with pytest.raises(lm.MeasureError, match=f"one UI {side}"):
        lm.eye_centre(time, difference, instants, bits[2:38], UI)


# sampling-margin scan

def test_eye_width_interpolates_both_sides():
    offsets = lm.SCAN_OFFSETS
    heights = 0.010 - np.abs(offsets - 3e-12) * 1e9
    width, at_end = lm.eye_width(offsets, heights)
    assert width == pytest.approx(20e-12, abs=1e-16)
    assert not at_end


def test_scan_of_a_known_eye():
    bits = lm.prbs7(60)
    first_centre = 200e-12
    time = jittered_grid(first_centre + 62 * UI, 1e-12)
    difference = trapezoid_eye(time, bits, first_centre, 0.05, zero=12e-12, flat=4e-12)
    instants = first_centre + np.arange(2, 58) * UI + 2e-12
    heights = lm.sampling_scan(time, difference, instants, bits[2:58])
    assert heights[36] == pytest.approx(0.10)
    width, at_end = lm.eye_width(lm.SCAN_OFFSETS, heights)
    assert width == pytest.approx(24e-12, abs=1e-15)
    assert not at_end
    assert lm.SCAN_OFFSETS[heights > 0][[0, -1]] == pytest.approx([-13e-12, 9e-12])


def test_scan_that_never_opens_has_no_width():
    bits = lm.prbs7(60)
    first_centre = 200e-12
    time = jittered_grid(first_centre + 62 * UI, 1e-12)
    difference = trapezoid_eye(time, bits, first_centre, 0.05, offset=0.075, flat=0.0)
    instants = first_centre + np.arange(2, 58) * UI
    heights = lm.sampling_scan(time, difference, instants, bits[2:58])
    assert heights.max() <= 0
    assert lm.eye_width(lm.SCAN_OFFSETS, heights) == (0.0, False)


def test_eye_closed_at_zero_has_no_width_even_if_open_elsewhere():
    heights = np.where(lm.SCAN_OFFSETS > 5e-12, 0.02, -0.01)
    assert lm.eye_width(lm.SCAN_OFFSETS, heights) == (0.0, False)


# closed 11 ps early or 21 ps late, open to the other end of the scan
@pytest.mark.parametrize("open_side, expected", [(1, 46.5e-12), (-1, 56.5e-12)])
def test_eye_open_at_the_scan_end_is_cut_there(open_side, expected):
    offsets = lm.SCAN_OFFSETS
    closed = -open_side * offsets > (10e-12 if open_side == 1 else 20e-12)
    width, at_end = lm.eye_width(offsets, np.where(closed, -0.01, 0.01))
    assert at_end
    assert width == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("offsets, heights, message", [
    (lm.SCAN_OFFSETS, np.where(lm.SCAN_OFFSETS == 0, np.nan, 0.01), "not finite"),
    (lm.SCAN_OFFSETS + 0.5e-12, np.full(73, 0.01), "no offset 0"),
    (lm.SCAN_OFFSETS, np.full(72, 0.01), "scan of"),
    (lm.SCAN_OFFSETS[::-1], np.full(73, 0.01), "do not rise"),
])
def test_garbled_scan_fails(offsets, heights, message):
    with pytest.raises(lm.MeasureError, match=message):
        lm.eye_width(offsets, heights)


# deserializer windows

def capture_case(crossings, rises, t_stop=2e-9):
    """A decision net crossing vdd / 2 at the given times and a clock rising at the given ones, 10 ps ramps."""
    time = jittered_grid(t_stop, 2e-12, seed=3)
    corner_time = np.concatenate([[0.0], np.repeat(crossings, 2) + np.tile([-5e-12, 5e-12], len(crossings))])
    corner_value = np.concatenate([[0.0], np.repeat(np.arange(1, len(crossings) + 1) % 2, 2)])
    corner_value[1::2] = np.r_[0, corner_value[2::2][:-1]]
    net = np.interp(time, corner_time, corner_value * VDD)
    clock_time = np.concatenate([rises - 5e-12, rises + 5e-12, rises + 20e-12, rises + 30e-12])
    clock_value = np.concatenate([np.zeros_like(rises), np.full_like(rises, VDD),
                                  np.full_like(rises, VDD), np.zeros_like(rises)])
    order = np.argsort(clock_time)
    clock = np.interp(time, clock_time[order], clock_value[order])
    return time, net, clock


@pytest.mark.parametrize("worst_first", [True, False])
def test_capture_windows_least_of_the_bits(worst_first):
    # three bits 2 UI apart, one with a late decision and one with an early next decision
    instants = 300e-12 + np.arange(3) * 2 * UI
    rises = instants + UI + 15e-12
    late = [50e-12, 35e-12, 35e-12] if worst_first else [35e-12, 35e-12, 50e-12]
    crossings = instants + np.array(late)
    following = instants[-1] + 2 * UI + 35e-12 - (0 if worst_first else 20e-12)
    time, net, clock = capture_case(np.r_[crossings, following], rises)
    (setup, hold), captures = lm.capture_windows(time, net, clock, instants, VDD, UI)
    assert setup == pytest.approx(UI + 15e-12 - 50e-12, abs=1e-16)
    assert hold == pytest.approx(UI + 35e-12 - 15e-12 - (0 if worst_first else 20e-12), abs=1e-16)
    assert captures == pytest.approx(rises, abs=1e-16)


def test_capture_windows_skip_the_edge_before_the_delay():
    # the clock rises 10 ps after each slicer edge; the retiming takes the edge a cycle later
    instants = 300e-12 + np.arange(4) * 2 * UI
    rises = np.r_[instants, instants[-1] + 2 * UI] + 10e-12
    time, net, clock = capture_case(instants + 40e-12, rises)
    (setup, hold), captures = lm.capture_windows(time, net, clock, instants[:3], VDD, UI, after=UI)
    assert captures == pytest.approx(instants[:3] + 2 * UI + 10e-12, abs=1e-16)
    assert setup == pytest.approx(2 * UI - 30e-12, abs=1e-16)
    assert hold == pytest.approx(30e-12, abs=1e-16)
    (setup, hold), captures = lm.capture_windows(time, net, clock, instants[:3], VDD, UI)
    assert captures == pytest.approx(instants[:3] + 10e-12, abs=1e-16)


def test_capture_windows_use_the_last_change_before_the_edge():
    # a decision that repeats keeps its older crossing, so only the toggles set the least window
    instants = 300e-12 + np.arange(4) * 2 * UI
    rises = instants + UI + 15e-12
    crossings = np.r_[instants[0] + 35e-12, instants[3] + 35e-12]
    time, net, clock = capture_case(crossings, rises)
    (setup, hold), _ = lm.capture_windows(time, net, clock, instants[:3], VDD, UI)
    assert setup == pytest.approx(UI - 20e-12, abs=1e-16)
    assert hold == pytest.approx(UI + 20e-12, abs=1e-16)


def test_capture_windows_fail_without_crossings_or_edges():
    instants = 300e-12 + np.arange(3) * 2 * UI
    time, net, clock = capture_case(np.array([]), instants + UI + 15e-12)
    assert lm.capture_windows(time, net, clock, instants, VDD, UI)[0] is None
    time, net, clock = capture_case(np.array([instants[0] - 60e-12]), instants + UI + 15e-12)
    assert lm.capture_windows(time, net, clock, instants, VDD, UI)[0] is None
    time, net, clock = capture_case(instants + 35e-12, instants[[0, 2]] + UI + 15e-12)
    with pytest.raises(lm.MeasureError, match="edge is missing"):
        lm.capture_windows(time, net, clock, instants, VDD, UI)


def test_least_windows_in_both_orders():
    windows = {"qe": (40e-12, 90e-12), "eo": (55e-12, 70e-12)}
    assert lm.least_windows(windows) == (40e-12, 70e-12)
    assert lm.least_windows(dict(reversed(list(windows.items())))) == (40e-12, 70e-12)
    with pytest.raises(lm.MeasureError):
        lm.least_windows({})
    with pytest.raises(lm.MeasureError):
        lm.least_windows({"qe": None, "ee": None})
    assert lm.least_windows({"ee": None, **windows}) == (40e-12, 70e-12)


# energy and pad

def test_energy_of_constant_current():
    time = jittered_grid(2e-9, 5e-12)
    current = np.full_like(time, 2e-3)
    energy = lm.energy_per_bit(time, current, VDD, 14e9, 0.3e-9, 1.7e-9)
    assert energy * 1e12 == pytest.approx(0.1, rel=1e-9)


def test_energy_ignores_current_outside_window():
    time = jittered_grid(2e-9, 5e-12)
    current = np.full_like(time, 2e-3)
    current[time < 0.45e-9] = 50e-3
    current[time > 1.55e-9] = 50e-3
    energy = lm.energy_per_bit(time, current, VDD, 14e9, 0.5e-9, 1.5e-9)
    assert energy * 1e12 == pytest.approx(0.1, rel=1e-9)
    assert lm.energy_per_bit(time, current, VDD, 14e9, 0.1e-9, 1.5e-9) > 3 * energy


def test_pad_mean_window_and_sign():
    t_end = 200 * UI
    time = np.union1d(jittered_grid(250 * UI, 3e-12), [t_end - 127 * UI, t_end])
    padp = np.where((time >= t_end - 127 * UI) & (time <= t_end), 0.302, 0.330)
    padn = np.full_like(time, 0.300)
    assert lm.pad_mean(time, padp, padn, UI, t_end) == pytest.approx(0.002, rel=1e-9)
    assert lm.pad_mean(time, padn, padp, UI, t_end) == pytest.approx(-0.002, rel=1e-9)


# command line

def flat_thresholds(time):
    return {"data_even": np.full_like(time, 0.004), "error_even": np.full_like(time, -0.095),
            "data_odd": np.full_like(time, -0.002), "error_odd": np.full_like(time, -0.090)}


def build_lane_file(path, sent, word_offset, flipped_bit, capture_delay=(20e-12, 12e-12), retime_skew=(8e-12, 5e-12),
                    err_late=0, err_flip=None, thresholds=flat_thresholds):
    """Synthetic lane record with known slicer and word delays.

    Each half's decisions are retimed on a clock rising retime_skew after its slicer clock, and the streams
    shift on a clock rising a UI and capture_delay after it. The err words hold the error decisions of the
    bits that the data words hold, err_late stream positions (2 bits each) late, with err_flip flipped.
    """
    t_prbs = 200e-12
    slicer_delay = 35
    word_delay = 70
    amplitude = {"even": 0.060, "odd": 0.040}
    centre_shift = {"even": 5.5e-12, "odd": -3.5e-12}
    flat = {"even": 10e-12, "odd": 8e-12}
    open_distance = {"even": 20e-12, "odd": 18e-12}

    first_edge = t_prbs + (word_offset + 31 + word_delay) * UI
    t_stop = first_edge + 9 * 32 * UI
    time = jittered_grid(t_stop, 2.5e-12, seed=7)
    columns = {}

    # slicer clocks: bit n is decided at t_prbs + (n + slicer_delay) UI
    def clock(first):
        corners = []
        edge = first
        while edge - 2 * UI > 0:
            edge -= 2 * UI
        while edge < t_stop + 2 * UI:
            corners += [(edge - 5e-12, 0.0), (edge + 5e-12, VDD),
                        (edge + UI - 5e-12, VDD), (edge + UI + 5e-12, 0.0)]
            edge += 2 * UI
        corner_time, corner_value = np.array(corners).T
        return np.interp(time, corner_time, corner_value), np.array(corners[::4])[:, 0] + 5e-12

    decision_instant = t_prbs + slicer_delay * UI
    columns["v(ck0)"], even_edges = clock(decision_instant)
    columns["v(ck180)"], odd_edges = clock(decision_instant + UI)

    # summer outputs, the even eye centred late and the odd one early
    full = np.concatenate([np.zeros(slicer_delay + 5, dtype=int), sent, np.zeros(40, dtype=int)])
    for label, node in (("even", "sume"), ("odd", "sumo")):
        first_centre = decision_instant + centre_shift[label] - (slicer_delay + 5) * UI
        difference = trapezoid_eye(time, full, first_centre, amplitude[label], flat=flat[label],
                                   zero=open_distance[label])
        columns[f"v({node}p)"] = 0.55 + difference / 2
        columns[f"v({node}n)"] = 0.55 - difference / 2

    # decisions ramp over 10 ps, so the crossings survive the jittered grid exactly
    # data decisions cross 36.5 ps after their own edge, error decisions 30 ps (even) and 40 ps (odd)
    def decision(edges, levels, crossing):
        corner_time = np.concatenate([[0.0], np.repeat(edges + crossing, 2) + np.tile([-5e-12, 5e-12], len(edges))])
        corner_value = np.concatenate([[0.0], np.column_stack([np.r_[0, levels[:-1]], levels]).ravel()])
        order = np.argsort(corner_time, kind="stable")
        return np.interp(time, corner_time[order], corner_value[order] * VDD)

    # the retiming stage passes each decision on 15 ps after its edge, a slicer cycle and retime_skew on
    for label, edges, error, crossing, skew in (("ck0", even_edges, "ee", 30e-12, retime_skew[0]),
                                                ("ck180", odd_edges, "eo", 40e-12, retime_skew[1])):
        index = np.round((edges - t_prbs) / UI).astype(int) - slicer_delay
        levels = np.where((index >= 0) & (index < len(sent)), sent[np.clip(index, 0, len(sent) - 1)], 0)
        errors = levels ^ (index % 3 == 0)
        columns[f"v(q_{label})"] = decision(edges, levels, 36.5e-12)
        columns[f"v({error})"] = decision(edges, errors, crossing)
        columns[f"v(retimed_d{error[1]})"] = decision(edges, levels, 2 * UI + skew + 15e-12)
        columns[f"v(retimed_e{error[1]})"] = decision(edges, errors, 2 * UI + skew + 15e-12)
        rises = edges + skew
        corner_time = np.concatenate([rises - 5e-12, rises + 5e-12, rises + UI - 5e-12, rises + UI + 5e-12])
        corner_value = np.concatenate([np.zeros_like(rises), np.full_like(rises, VDD),
                                       np.full_like(rises, VDD), np.zeros_like(rises)])
        order = np.argsort(corner_time)
        columns[f"v(retime_{label})"] = np.interp(time, corner_time[order], corner_value[order])

    # deserializer clocks rise a UI and capture_delay after the slicer clock and fall 30 ps later
    for label, edges, delay in (("even", even_edges, capture_delay[0]), ("odd", odd_edges, capture_delay[1])):
        rises = edges + UI + delay
        corner_time = np.concatenate([rises - 5e-12, rises + 5e-12, rises + 25e-12, rises + 35e-12])
        corner_value = np.concatenate([np.zeros_like(rises), np.full_like(rises, VDD),
                                       np.full_like(rises, VDD), np.zeros_like(rises)])
        order = np.argsort(corner_time)
        columns[f"v(dck_{label})"] = np.interp(time, corner_time[order], corner_value[order])

    # deserializer words, one garbage word before t_words_valid
    period = 32 * UI
    word_edges = first_edge + np.arange(-1, 9) * period
    wclk = np.where(np.mod(time - first_edge, period) < period / 2, VDD, 0.0)
    columns["v(wclk)"] = wclk
    stream = np.concatenate([np.ones(32, dtype=int), sent[word_offset:], np.zeros(400, dtype=int)])
    stream[32 + flipped_bit] ^= 1
    word_of_time = np.floor((time - first_edge + period / 2) / period).astype(int) + 1
    word_of_time = np.clip(word_of_time, 0, len(word_edges) - 1)
    for position in range(32):
        columns[f"v(data{position})"] = stream[word_of_time * 32 + position] * VDD

    # err words: error decision of sent bit n, as decided above
    first = word_offset - 2 * err_late
    bits = np.arange(first, first + len(sent) + 400)
    valid = (bits >= 0) & (bits < len(sent))
    errors = np.where(valid, sent[np.clip(bits, 0, len(sent) - 1)] ^ (bits % 3 == 0), 0)
    err_stream = np.concatenate([np.ones(32, dtype=int), errors])
    if err_flip is not None:
        err_stream[32 + err_flip] ^= 1
    for position in range(32):
        columns[f"v(err{position})"] = err_stream[word_of_time * 32 + position] * VDD

    # thresholds, split evenly about 0.5 V
    for label, threshold in thresholds(time).items():
        columns[f"v(ref_{label}_p)"] = 0.5 + threshold / 2
        columns[f"v(ref_{label}_n)"] = 0.5 - threshold / 2

    # supply, reference and pads
    columns["i(vmeas)"] = np.full_like(time, 10e-3)
    columns["i(vref)"] = np.full_like(time, 20e-6)
    columns["v(padp)"] = np.full_like(time, 0.552)
    columns["v(padn)"] = np.full_like(time, 0.550)
    write_wrdata(path, time, columns)
    return t_prbs, first_edge - 0.5 * period


# unequal steps, so that a threshold judged in another's steps shows
REF_STEP = {"data_even": 2.0e-3, "error_even": 2.5e-3, "data_odd": 2.2e-3, "error_odd": 1.8e-3}
RIPPLE_FREQUENCY = 100e6

# the bench clock edges of build_lane_file's clocks come 25 ps before their crossings
BENCH_PHASE = UI - 25e-12
BENCH_TO_CROSSING = 25e-12


def lane_facts(sent, t_prbs, t_valid, lead=(0.0, 0.0)):
    """Facts of build_lane_file, with each half's characterised instant `lead` after its clock crossing."""
    return {
        "ui": UI, "vdd": VDD, "bit_rate": 14e9, "t_prbs_start": t_prbs,
        "sent": "".join(map(str, sent)), "t_words_valid": t_valid,
        "clock_phase": BENCH_PHASE,
        "sampling_delay": {"even": BENCH_TO_CROSSING + lead[0], "odd": BENCH_TO_CROSSING + lead[1]},
        "min_delay_bits": 25, "max_delay_bits": 50,
        "min_word_delay_bits": 40, "max_word_delay_bits": 120,
        "t_pad_end": t_prbs + 300 * UI,
        "ref_step": dict(REF_STEP), "ripple_frequency": RIPPLE_FREQUENCY,
        "columns": {
            "padp": "padp", "padn": "padn",
            "sum_even_p": "sumep", "sum_even_n": "sumen",
            "sum_odd_p": "v(sumop)", "sum_odd_n": "v(sumon)",
            "ck_even": "ck0", "ck_odd": "ck180", "q_even": "q_ck0", "q_odd": "q_ck180",
            "e_even": "ee", "e_odd": "v(eo)", "des_ck_even": "dck_even", "des_ck_odd": "v(dck_odd)",
            "retime_ck_even": "v(retime_ck0)", "retime_ck_odd": "retime_ck180",
            "retimed_de": "v(retimed_de)", "retimed_ee": "retimed_ee",
            "retimed_do": "v(retimed_do)", "retimed_eo": "v(retimed_eo)",
            **{f"ref_{name}_{side}": f"v(ref_{name}_{side})" for name in REF_STEP for side in "pn"},
            "wclk": "wclk", "data_prefix": "v(data", "err_prefix": "v(err", "i_vdd": "i(vmeas)", "i_ref": "i(vref)",
        },
    }


def run_cli(arguments, capsys):
    code = lm.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures, captured.err


def test_cli_end_to_end(tmp_path, capsys):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    png = tmp_path / "eye.png"

    scan = tmp_path / "scan.csv"
    code, figures, error = run_cli([wrdata, facts, "--eye-png", png, "--scan-csv", scan], capsys)
    assert code == 0, error
    assert figures["bit_errors"] == 1
    assert figures["bits_compared"] == 256
    assert figures["words_compared"] == 8
    assert figures["alignment_offset_bits"] == 13
    assert figures["slicer_bit_errors"] == 0
    assert figures["eye_height_even_mv"] == pytest.approx(120.0, abs=1e-3)
    assert figures["eye_height_odd_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["eye_height_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["eye_centre_even_ps"] == pytest.approx(5.5, abs=0.01)
    assert figures["eye_centre_odd_ps"] == pytest.approx(-3.5, abs=0.01)
    assert figures["eye_height_instant_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["eye_centre_even_instant_ps"] == pytest.approx(5.5, abs=0.01)
    assert figures["eye_centre_odd_instant_ps"] == pytest.approx(-3.5, abs=0.01)
    assert figures["instant_after_clock_edge_even_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(10.02e-3 * VDD / 14e9 * 1e12, rel=1e-6)
    assert figures["pad_mean_mv"] == pytest.approx(2.0, abs=1e-6)
    assert png.stat().st_size > 0

    # even open from -14.5 to +25.5 ps, odd from -21.5 to +14.5 ps
    assert figures["eye_width_even_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["eye_width_odd_ps"] == pytest.approx(36.0, abs=0.01)
    assert figures["eye_width_ps"] == pytest.approx(29.0, abs=0.01)
    assert figures["eye_width_at_scan_end"] == 0
    lines = scan.read_text().splitlines()
    assert lines[0] == "offset_ps,eye_even_mv,eye_odd_mv"
    table = np.array([line.split(",") for line in lines[1:]], dtype=float)
    assert table[:, 0].tolist() == list(range(-36, 37))
    assert table[36, 1:] == pytest.approx([120.0, 80.0], abs=1e-2)
    assert table[36 + 24, 1:] == pytest.approx([2 * 60 * (20 - 18.5) / 10, 2 * 40 * (18 - 27.5) / 10], abs=1e-2)


# the even eye is centred 5.5 ps after its crossing, flat for 10 ps each side and shut at 20 ps; the odd one
# 3.5 ps before, flat for 8 ps and shut at 18 ps. Each instant lies on a straight flank, clear of the knees by
# more than the record's step, so its distance from the centre sets its height exactly.
@pytest.mark.parametrize("lead, heights, centres", [
    ((-8.5e-12, 9.5e-12), (2 * 60 * 0.6, 2 * 40 * 0.5), (14.0, -13.0)),
    ((-11.5e-12, 8.5e-12), (2 * 60 * 0.3, 2 * 40 * 0.6), (17.0, -12.0)),
])
def test_cli_eye_at_the_characterised_instants(tmp_path, capsys, lead, heights, centres):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid, lead)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code == 0, error
    assert figures["eye_height_instant_even_mv"] == pytest.approx(heights[0], abs=1e-3)
    assert figures["eye_height_instant_odd_mv"] == pytest.approx(heights[1], abs=1e-3)
    assert figures["eye_height_instant_mv"] == pytest.approx(min(heights), abs=1e-3)
    assert figures["eye_centre_even_instant_ps"] == pytest.approx(centres[0], abs=0.01)
    assert figures["eye_centre_odd_instant_ps"] == pytest.approx(centres[1], abs=0.01)
    assert figures["instant_after_clock_edge_even_ps"] == pytest.approx(lead[0] * 1e12, abs=1e-6)
    assert figures["instant_after_clock_edge_odd_ps"] == pytest.approx(lead[1] * 1e12, abs=1e-6)

    # the readings at the crossings keep their meaning
    assert figures["eye_height_mv"] == pytest.approx(80.0, abs=1e-3)
    assert figures["eye_centre_even_ps"] == pytest.approx(5.5, abs=0.01)
    assert figures["eye_centre_odd_ps"] == pytest.approx(-3.5, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda facts: facts.pop("sampling_delay"), "sampling_delay"),
    (lambda facts: facts.pop("clock_phase"), "clock_phase"),
    (lambda facts: facts["sampling_delay"].pop("odd"), "sampling_delay"),
    (lambda facts: facts["sampling_delay"].update(even="late"), "sampling_delay"),
    (lambda facts: facts["sampling_delay"].update(odd=BENCH_TO_CROSSING + 40e-12), "half a UI"),
])
def test_cli_without_usable_instants_fails(tmp_path, capsys, change, message):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = lane_facts(sent, t_prbs, t_valid)
    change(facts)
    (tmp_path / "facts.json").write_text(json.dumps(facts))
    code, figures, error = run_cli([wrdata, tmp_path / "facts.json"], capsys)
    assert code != 0
    assert figures == {}
    assert message in error


def test_characterised_instants_take_the_nearest_bench_edge():
    # bench edges every 2 UI from 10 ps, delay 30 ps: crossings 20 ps or 50 ps after their edges
    crossings = 10e-12 + np.array([0, 2, 4]) * UI + np.array([20e-12, 50e-12, 30e-12])
    instants = lm.characterised_instants(crossings, 10e-12 + 6 * UI, 30e-12, 2 * UI)
    assert instants == pytest.approx(10e-12 + np.array([0, 2, 4]) * UI + 30e-12, abs=1e-18)
    with pytest.raises(lm.MeasureError, match="half a UI"):
        lm.characterised_instants(crossings, 10e-12, 30e-12 + UI / 2, 2 * UI)


# data crossings 36.5 ps after the slicer edge, error crossings 30 ps (even) and 40 ps (odd); the retiming stage
# takes each decision 2 UI and its skew after the slicer edge, and its output moves 15 ps later
@pytest.mark.parametrize("capture_delay, retime_skew, setups, holds, stream", [
    ((20e-12, 12e-12), (8e-12, 5e-12),
     {"qe": 2 * UI - 28.5e-12, "ee": 2 * UI - 22e-12, "qo": 2 * UI - 31.5e-12, "eo": 2 * UI - 35e-12},
     {"qe": 28.5e-12, "ee": 22e-12, "qo": 31.5e-12, "eo": 35e-12},
     {"even": (UI - 3e-12, UI + 3e-12), "odd": (UI - 8e-12, UI + 8e-12)}),
    ((12e-12, 20e-12), (2e-12, 20e-12),
     {"qe": 2 * UI - 34.5e-12, "ee": 2 * UI - 28e-12, "qo": 2 * UI - 16.5e-12, "eo": 2 * UI - 20e-12},
     {"qe": 34.5e-12, "ee": 28e-12, "qo": 16.5e-12, "eo": 20e-12},
     {"even": (UI - 5e-12, UI + 5e-12), "odd": (UI - 15e-12, UI + 15e-12)}),
])
def test_cli_retiming_windows(tmp_path, capsys, capture_delay, retime_skew, setups, holds, stream):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100, capture_delay=capture_delay,
                                      retime_skew=retime_skew)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code == 0, error
    assert lm.RETIME_SETUP == 30.5e-12
    assert figures["retime_setup_ps"] == pytest.approx(30.5)
    for net in setups:
        assert figures[f"des_setup_window_{net}_ps"] == pytest.approx((setups[net] - lm.RETIME_SETUP) * 1e12, abs=0.01)
        assert figures[f"des_hold_window_{net}_ps"] == pytest.approx(holds[net] * 1e12, abs=0.01)
        half = "even" if net.endswith("e") else "odd"
        assert figures[f"des_stream_setup_window_{net}_ps"] == pytest.approx(stream[half][0] * 1e12, abs=0.01)
        assert figures[f"des_stream_hold_window_{net}_ps"] == pytest.approx(stream[half][1] * 1e12, abs=0.01)
    assert figures["des_setup_window_ps"] == pytest.approx((min(setups.values()) - lm.RETIME_SETUP) * 1e12, abs=0.01)
    assert figures["des_hold_window_ps"] == pytest.approx(min(holds.values()) * 1e12, abs=0.01)
    assert figures["des_stream_setup_window_ps"] == pytest.approx(min(w[0] for w in stream.values()) * 1e12, abs=0.01)
    assert figures["des_stream_hold_window_ps"] == pytest.approx(min(w[1] for w in stream.values()) * 1e12, abs=0.01)


@pytest.mark.parametrize("key", ["retimed_de", "retime_ck_odd"])
def test_cli_without_retiming_fails(tmp_path, capsys, key):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = lane_facts(sent, t_prbs, t_valid)
    del facts["columns"][key]
    (tmp_path / "facts.json").write_text(json.dumps(facts))
    code, figures, error = run_cli([wrdata, tmp_path / "facts.json"], capsys)
    assert code != 0
    assert figures == {}
    assert key in error and "retiming stage" in error


# err words

def error_decision(sent, bit):
    return sent[bit] ^ (bit % 3 == 0) if 0 <= bit < len(sent) else 0


@pytest.mark.parametrize("err_late, err_flip, expected", [
    (0, None, 0),
    (0, 77, 1),
    (0, 270, 0),
    (1, None, "late"),
])
def test_cli_err_against_the_error_slicers(tmp_path, capsys, err_late, err_flip, expected):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100, err_late=err_late,
                                      err_flip=err_flip)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code == 0, error
    # bit 270 lies in the ninth word, which is decoded but not compared
    assert figures["err_bits_compared"] == 256
    if expected == "late":
        bits = range(13, 13 + 256)
        expected = sum(error_decision(sent, bit) != error_decision(sent, bit - 2) for bit in bits)
        assert expected > 50
    assert figures["err_mismatches"] == expected
    # the data words keep their own flipped bit whatever err holds
    assert figures["bit_errors"] == 1


def test_err_mismatches_pair_by_the_data_alignment():
    sent = np.array(lm.prbs7(200))
    decisions = sent[10:150] ^ 1
    words = lm.align(sent[40:40 + 64], sent, range(35, 45))
    err = decisions[30:30 + 64]
    assert lm.err_mismatches(err, words, decisions, 10) == (0, 64)
    assert lm.err_mismatches(decisions[28:28 + 64], words, decisions, 10)[0] > 0
    with pytest.raises(lm.MeasureError, match="not every compared bit"):
        lm.err_mismatches(err, words, decisions[:60], 10)
    with pytest.raises(lm.MeasureError, match="shorter"):
        lm.err_mismatches(err[:40], words, decisions, 10)


@pytest.mark.parametrize("column", ["v(err0)", "v(err31)"])
def test_cli_missing_err_column_fails(tmp_path, capsys, column):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    drop_column(wrdata, column)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code != 0
    assert figures == {}
    assert "missing column" in error and column.strip("v()") in error


# thresholds

def test_drift_of_a_ramp_and_of_a_flat_threshold():
    assert lm.drift_lsb(np.linspace(-0.100, -0.097, 50), 2e-3) == pytest.approx(1.5)
    assert lm.drift_lsb(np.linspace(-0.097, -0.100, 50), 2e-3) == pytest.approx(1.5)
    assert lm.drift_lsb(np.full(50, -0.1), 2e-3) == 0.0
    with pytest.raises(lm.MeasureError):
        lm.drift_lsb(np.r_[np.full(5, -0.1), np.nan], 2e-3)
    with pytest.raises(lm.MeasureError):
        lm.drift_lsb(np.full(5, -0.1), 0.0)


def test_worst_in_both_orders():
    assert lm.worst({"data_even": 0.1, "error_odd": 0.4}) == ("error_odd", 0.4)
    assert lm.worst({"error_odd": 0.4, "data_even": 0.1}) == ("error_odd", 0.4)
    with pytest.raises(lm.MeasureError):
        lm.worst({})


def test_ripple_split_of_a_ramp_under_a_sine():
    instants = 7e-9 + np.arange(130) * 2 * UI
    ramp = 1e-3 * (instants - instants[0]) / (instants[-1] - instants[0])
    sine = 2e-3 * np.sin(2 * np.pi * 100e6 * instants + 0.3)
    ripple, rest = lm.ripple_split(instants, ramp + sine, 100e6)
    assert ripple == pytest.approx(4e-3, rel=2e-3)
    assert rest == pytest.approx(1e-3, rel=1e-6)
    ripple, rest = lm.ripple_split(instants, ramp, 100e6)
    assert ripple == pytest.approx(0.0, abs=1e-12)

    # an uneven answer to the ripple, with a second harmonic, is ripple too
    uneven = sine + 0.6e-3 * np.cos(4 * np.pi * 100e6 * instants)
    ripple, rest = lm.ripple_split(instants, ramp + uneven, 100e6)
    assert ripple == pytest.approx(np.ptp(uneven), rel=1e-6)
    assert rest == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(lm.MeasureError):
        lm.ripple_split(instants[:6], ramp[:6], 100e6)


def drifting(slopes, sine=0.0):
    """Thresholds ramping at the given rates (V/s), one of them also under the ripple."""
    def thresholds(time):
        levels = flat_thresholds(time)
        for label, slope in slopes.items():
            levels[label] = levels[label] + slope * time
        levels["error_odd"] = levels["error_odd"] + sine * np.sin(2 * np.pi * RIPPLE_FREQUENCY * time)
        return levels
    return thresholds


# the compared bits are sent bits 13 to 268, each half's 128 edges 254 UI apart
SPAN = 254 * UI


@pytest.mark.parametrize("slopes, worst", [
    ({"error_even": 0.5 * 2.5e-3 / SPAN, "data_odd": 0.3 * 2.2e-3 / SPAN}, 0.5),
    ({"error_even": 0.3 * 2.5e-3 / SPAN, "data_odd": 0.5 * 2.2e-3 / SPAN}, 0.5),
])
def test_cli_threshold_drift(tmp_path, capsys, slopes, worst):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100, thresholds=drifting(slopes))
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code == 0, error
    assert figures["ref_drift_lsb"] == pytest.approx(worst, abs=1e-4)
    assert figures["ref_drift_data_even_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ref_drift_error_odd_lsb"] == pytest.approx(0.0, abs=1e-6)
    for label in slopes:
        assert figures[f"ref_drift_{label}_lsb"] == pytest.approx(slopes[label] * SPAN / REF_STEP[label], abs=1e-4)
    assert figures["ref_drift_ripple_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["ref_drift_without_ripple_lsb"] == pytest.approx(worst, abs=1e-4)


def test_cli_threshold_under_ripple(tmp_path, capsys):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100,
                                      thresholds=drifting({"error_even": 0.1 * 2.5e-3 / SPAN}, sine=0.9e-3))
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code == 0, error
    # 1.8 mV peak to peak in 1.8 mV steps; the compared edges span 1.8 ripple periods
    assert figures["ref_drift_error_odd_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["ref_drift_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["ref_drift_error_odd_ripple_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["ref_drift_without_ripple_lsb"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("column", ["v(ref_error_even_n)", "v(ref_data_odd_p)"])
def test_cli_missing_threshold_column_fails(tmp_path, capsys, column):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    drop_column(wrdata, column)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code != 0
    assert figures == {}
    assert "missing column" in error and column.strip("v()") in error


def test_cli_without_ref_steps_fails(tmp_path, capsys):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = lane_facts(sent, t_prbs, t_valid)
    del facts["ref_step"]["error_odd"]
    (tmp_path / "facts.json").write_text(json.dumps(facts))
    code, figures, error = run_cli([wrdata, tmp_path / "facts.json"], capsys)
    assert code != 0
    assert "ref_step error_odd" in error


def test_cli_window_of_a_prbs_period_fails(tmp_path, capsys):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    facts = lane_facts(sent, t_prbs, t_valid)
    facts["max_word_delay_bits"] = 200
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(facts))
    code, figures, error = run_cli([wrdata, path], capsys)
    assert code != 0
    assert figures == {}
    assert "cannot be unique" in error


def test_cli_missing_column_fails(tmp_path, capsys):
    wrdata = tmp_path / "lane.txt"
    write_wrdata(wrdata, np.array([0.0, 1e-12]), {"v(padp)": np.zeros(2)})
    facts = tmp_path / "facts.json"
    sent = lm.prbs7(100)
    facts.write_text(json.dumps(lane_facts(sent, 0.0, 0.0)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code != 0
    assert figures == {}
    assert "missing column" in error


def drop_column(path, name):
    lines = path.read_text().splitlines()
    position = lines[0].split().index(name)
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != position) for line in lines]
    path.write_text("\n".join(kept) + "\n")


@pytest.mark.parametrize("column", ["v(sumon)", "v(ck0)", "v(eo)", "v(dck_even)", "v(retimed_do)"])
def test_cli_missing_eye_column_fails(tmp_path, capsys, column):
    sent = np.array(lm.prbs7(300))
    wrdata = tmp_path / "lane.txt"
    t_prbs, t_valid = build_lane_file(wrdata, sent, word_offset=13, flipped_bit=100)
    drop_column(wrdata, column)
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(sent, t_prbs, t_valid)))
    code, figures, error = run_cli([wrdata, facts], capsys)
    assert code != 0
    assert figures == {}
    assert "missing column" in error and column.strip("v()") in error


def test_cli_unreadable_file_fails(tmp_path, capsys):
    facts = tmp_path / "facts.json"
    facts.write_text(json.dumps(lane_facts(lm.prbs7(100), 0.0, 0.0)))
    code, figures, error = run_cli([tmp_path / "absent.txt", facts], capsys)
    assert code != 0
    assert figures == {}
    assert "cannot read" in error
