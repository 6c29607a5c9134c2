import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise as ch  # noqa: E402
import hesvar_bench as hb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "characterise"


# ac runs and their files

def test_rc_pole_from_appended_blocks(tmp_path):
    ch.run_ngspice(tmp_path, "rc", (CASES / "rc_ac.sp").read_text())
    blocks = ch.read_blocks(tmp_path / "rc.dat", ["h"])
    assert len(blocks) == 2
    for block, ohms in zip(blocks, (1e3, 2e3)):
        pole = 1 / (2 * np.pi * ohms * 1e-12)
        h = np.interp(pole, block["scale"], block["h"].real) + 1j * np.interp(pole, block["scale"], block["h"].imag)
        assert abs(h) == pytest.approx(2 ** -0.5, rel=0.01)
        assert np.degrees(np.angle(h)) == pytest.approx(-45, abs=1)
        assert block["h"][0] == pytest.approx(1)


def test_blocks_missing_column_fails(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" frequency h h\n 0 1 0\n 1 0.5 -0.5\n")
    with pytest.raises(ch.CharacteriseError, match="no column zin"):
        ch.read_blocks(path, ["zin"])


def test_blocks_garbled_line_fails(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" frequency h h\n 0 1 0\n 1 0.5\n 2 0.2 -0.1\n")
    with pytest.raises(ch.CharacteriseError, match="line 3"):
        ch.read_blocks(path, ["h"])


def test_blocks_missing_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.read_blocks(tmp_path / "absent.dat", ["h"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.run_ngspice(tmp_path, "bad", "bad deck\nR1 a 0 {undefined_parameter}\n.control\nop\n.endc\n.end\n")


# tap steps

def test_tap_step_known_slope():
    codes = [-31, -10, 0, 10, 31]
    outputs = [-1.8e-3 * code + 2e-6 for code in codes]
    assert ch.tap_step(codes, outputs) == pytest.approx(1.8e-3)


def test_tap_step_that_adds_fails():
    codes = [-31, 0, 31]
    with pytest.raises(ch.CharacteriseError, match="adds"):
        ch.tap_step(codes, [1.8e-3 * code for code in codes])


def test_tap_step_needs_three_codes():
    with pytest.raises(ch.CharacteriseError):
        ch.tap_step([0, 31], [0, -0.05])
    with pytest.raises(ch.CharacteriseError):
        ch.tap_step([0, 10, 31], [0, -0.02])


# compression

def tanh_path(amplitude, gain, offset=0.0, points=161, span=0.4):
    x = np.linspace(-span, span, points)
    return x, amplitude * np.tanh(gain * x / amplitude) + offset


def tanh_1db(amplitude):
    u = np.linspace(1e-4, 3, 300001)
    ratio = np.tanh(u) / u
    at = u[np.argmin(np.abs(ratio - 10 ** (-1 / 20)))]
    return amplitude * np.tanh(at)


def test_compression_known_tanh():
    x, y = tanh_path(0.1, 2.0)
    assert ch.compression_point(x, y) == pytest.approx(tanh_1db(0.1), rel=0.01)
    x, y = tanh_path(0.2, 2.0, span=0.8)
    assert ch.compression_point(x, y) == pytest.approx(tanh_1db(0.2), rel=0.01)


def test_compression_ignores_offset_and_sign():
    x, y = tanh_path(0.1, 2.0, offset=0.02)
    assert ch.compression_point(x, -y) == pytest.approx(tanh_1db(0.1), rel=0.01)
    assert ch.compression_point(x[::-1], y[::-1]) == pytest.approx(tanh_1db(0.1), rel=0.01)


def test_compression_not_reached_is_none():
    x = np.linspace(-0.4, 0.4, 81)
    assert ch.compression_point(x, 0.5 * x) is None


def test_compression_bad_sweeps_fail():
    x = np.linspace(0.0, 0.4, 41)
    with pytest.raises(ch.CharacteriseError, match="through zero"):
        ch.compression_point(x, x)
    with pytest.raises(ch.CharacteriseError):
        ch.compression_point([-0.1, 0, 0.1], [-0.1, 0, 0.1])
    x, y = tanh_path(0.1, 2.0)
    y[20] = np.nan
    with pytest.raises(ch.CharacteriseError, match="finite"):
        ch.compression_point(x, y)


def test_lowest_compression_in_both_orders():
    assert ch.lowest_compression({15: 0.09, 23: 0.08, 7: None}) == (0.08, 23)
    assert ch.lowest_compression({23: 0.09, 15: 0.08, 7: None}) == (0.08, 15)
    with pytest.raises(ch.CharacteriseError, match="never compresses"):
        ch.lowest_compression({7: None, 15: None})


# slicer searches

def test_timeline_windows_move_by_their_steps():
    line = ch.Timeline()
    steps = ch.halving(0.04, 5)
    points = line.windows("even", line.offset[:5], steps)
    t, v = np.array(points).T
    area = np.trapezoid(v, t) / 1e-12
    assert area == pytest.approx(sum(steps))
    assert t[1] == pytest.approx(line.edge(line.offset[0], "even") + ch.WINDOW_START)
    odd = np.array(line.windows("odd", line.offset[:1], steps[:1]))[:, 0]
    assert odd[1] - t[1] == pytest.approx(ch.UI)


def test_saw_reads_time_after_the_edge():
    line = ch.Timeline()
    t, v = np.array(line.saw("odd")).T
    edge = line.edge(line.instant[0], "odd")
    assert np.interp(edge + 10e-12, t, v) == pytest.approx(0.010, abs=1e-6)
    assert np.interp(edge - 10e-12, t, v) == pytest.approx(-0.010, abs=1e-6)


def test_ideal_slicers_known_answers(tmp_path):
    offsets, steps, instants = ch.measure_slicers(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", 0.7, 0.5)
    for slicer in ch.SLICERS:
        assert offsets[slicer] == pytest.approx(3e-3, abs=0.1e-3)
        assert steps[slicer] == pytest.approx(2e-3, abs=0.02e-3)
    for slicer, delay in (("data_even", 30e-12), ("error_even", 30e-12), ("data_odd", 25e-12), ("error_odd", 25e-12)):
        assert instants[slicer] == pytest.approx(delay, abs=0.3e-12)


def slicer_logs(monkeypatch, found, held):
    """measure_slicers on given logs of its two runs in place of ngspice."""
    logs = {"slicer": found, "slicer_ref": held}
    monkeypatch.setattr(ch, "run_ngspice", lambda run_dir, name, deck: logs[name])


def test_slicer_steps_from_two_runs(tmp_path, monkeypatch):
    found = "".join(f"result {s} 0.003 {0.03 + 0.002 * k}\n" for k, s in enumerate(ch.SLICERS))
    held = "".join(f"result {s} {0.003 + ch.REF_TEST_CODE[s] * (1 + k) * 1e-3}\n" for k, s in enumerate(ch.SLICERS))
    slicer_logs(monkeypatch, found, held)
    offsets, steps, instants = ch.measure_slicers(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", 0.7, 0.5)
    for k, slicer in enumerate(ch.SLICERS):
        assert offsets[slicer] == pytest.approx(3e-3)
        assert steps[slicer] == pytest.approx((1 + k) * 1e-3)
        assert instants[slicer] == pytest.approx((30 + 2 * k) * 1e-12)


@pytest.mark.parametrize("case", ["missing", "garbled", "lowered"])
def test_slicer_runs_missing_garbled_or_reversed_fail(tmp_path, monkeypatch, case):
    found = "".join(f"result {s} 0.003 0.03\n" for s in ch.SLICERS)
    held = "".join(f"result {s} {0.003 + ch.REF_TEST_CODE[s] * 2e-3}\n" for s in ch.SLICERS[:-1])
    last = ch.SLICERS[-1]
    held += {"missing": "", "garbled": f"result {last} nan\n",
             "lowered": f"result {last} {0.005 if ch.REF_TEST_CODE[last] < 0 else 0.001}\n"}[case]
    slicer_logs(monkeypatch, found, held)
    match = {"missing": "slicer_ref.log", "garbled": "garbled", "lowered": "lowers"}[case]
    with pytest.raises(ch.CharacteriseError, match=match):
        ch.measure_slicers(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", 0.7, 0.5)


# channel pulse

def test_pulse_through_matched_delay():
    f = np.arange(0, 30e9 + 1, 20e6)
    delay = 1e-9
    transfer = 0.5 * np.exp(-2j * np.pi * f * delay)
    pulse = ch.pulse_response(f, transfer, 0.8)
    t = np.arange(pulse.size) * ch.PULSE_DT
    flat = (t > delay + ch.DRIVER_EDGE + 5e-12) & (t < delay + ch.UI - 5e-12)
    assert np.median(pulse[flat]) == pytest.approx(0.4, rel=0.04)
    assert abs(np.interp(delay - 20e-12, t, pulse)) < 0.02
    assert np.trapezoid(pulse, t) == pytest.approx(0.4 * ch.UI, rel=0.01)
    centre = np.trapezoid(pulse * t, t) / np.trapezoid(pulse, t)
    assert centre == pytest.approx(delay + (ch.UI + ch.DRIVER_EDGE) / 2, abs=0.5e-12)


def test_pad_transfer_matched_at_dc():
    f = np.array([0.0, 1e9])
    thru = np.zeros((2, 2, 2), dtype=complex)
    thru[:, 0, 1] = thru[:, 1, 0] = 1
    h = ch.pad_transfer(f, thru, np.array([100.0, 100.0]))
    assert h[0] == pytest.approx(0.5)
    h = ch.pad_transfer(f, thru, np.array([50.0, 50.0]))
    assert h[0] == pytest.approx(1 / 3)


def test_pulse_needs_dc_grid():
    f = np.arange(20e6, 30e9, 20e6)
    with pytest.raises(ch.CharacteriseError, match="dc"):
        ch.pulse_response(f, np.ones(f.size, dtype=complex), 0.8)


# characterisation file

def records(count=3):
    freq = [count] + list(np.linspace(0, 40e9, count))
    response = np.ones(2 * count)
    out = [("corner", "tt"), ("ui", repr(ch.UI)), ("freq", freq)]
    out += [(f"ctle {code}", response) for code in range(8)]
    out += [(f"vga {code}", response) for code in range(64)]
    out += [("tap_step h1", 1.8e-3), ("tap_step h2", 1.8e-3), ("ref_step", 1.7e-3)]
    out += [(f"slicer_offset {slicer}", -1e-4) for slicer in ch.SLICERS]
    out += [("clock_delay even", 33e-12), ("clock_delay odd", 34e-12), ("compression_1db", 0.09), ("noise_rms", 2e-3)]
    out += [("latency_bits", 47)]
    return out


def test_characterisation_round_trip(tmp_path):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records()))
    read = ch.read_characterisation(path)
    assert read["clock_delay even"][0] == pytest.approx(33e-12)
    assert read["clock_delay odd"][0] == pytest.approx(34e-12)
    assert read["vga 63"].size == 6


@pytest.mark.parametrize("drop", ["noise_rms", "clock_delay odd", "vga 17", "slicer_offset error_odd", "latency_bits"])
def test_characterisation_missing_record_fails(tmp_path, drop):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation([r for r in records() if r[0] != drop]))
    with pytest.raises(ch.CharacteriseError, match=f"record {drop} is missing"):
        ch.read_characterisation(path)


def test_characterisation_garbled_and_swapped_fail(tmp_path):
    path = tmp_path / "characterisation"
    text = ch.format_characterisation(records())
    path.write_text(text.replace("ref_step 0.0017", "ref_step 0.00x7"))
    with pytest.raises(ch.CharacteriseError, match="ref_step is garbled"):
        ch.read_characterisation(path)
    path.write_text(text + "tap_step h1 0.002\n")
    with pytest.raises(ch.CharacteriseError, match="appears twice"):
        ch.read_characterisation(path)
    short = [r if r[0] != "ctle 3" else ("ctle 3", np.ones(4)) for r in records()]
    path.write_text(ch.format_characterisation(short))
    with pytest.raises(ch.CharacteriseError, match="ctle 3 holds 4"):
        ch.read_characterisation(path)
    path.write_text(text.replace("tap_step h2 0.0018", "tap_step h2 -0.0018"))
    with pytest.raises(ch.CharacteriseError, match="positive"):
        ch.read_characterisation(path)


@pytest.mark.parametrize("value", ["46.5", "2", "-47", "x"])
def test_characterisation_latency_not_whole_bits_fails(tmp_path, value):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records()).replace("latency_bits 47", f"latency_bits {value}"))
    with pytest.raises(ch.CharacteriseError, match="latency_bits"):
        ch.read_characterisation(path)


def tap_rows(level=lambda code: 2e-3 * code, tap="h1", base=0.01):
    return [[tap, str(code), repr(base - level(code)), repr(base - 1.02 * level(code))] for code in range(32)]


def test_tap_levels_known_answer():
    levels = ch.tap_levels(tap_rows(lambda code: 2e-3 * code - 3e-5 * code ** 2))
    assert len(levels) == 31
    assert levels[0] == pytest.approx(1.01 * 1.97e-3)
    assert levels[15] == pytest.approx(1.01 * (32e-3 - 3e-5 * 256))
    assert levels[30] == pytest.approx(1.01 * (62e-3 - 3e-5 * 961))


def test_tap_levels_bad_rows_fail():
    with pytest.raises(ch.CharacteriseError, match="code 0"):
        ch.tap_levels(tap_rows()[1:])
    with pytest.raises(ch.CharacteriseError, match="code 17"):
        ch.tap_levels([row for row in tap_rows() if row[1] != "17"])
    with pytest.raises(ch.CharacteriseError, match="rise"):
        ch.tap_levels(tap_rows(lambda code: -2e-3 * code))
    garbled = tap_rows()
    garbled[4][2] = "nan"
    with pytest.raises(ch.CharacteriseError, match="garbled"):
        ch.tap_levels(garbled)


def sweep_blocks(gains=3, points=9):
    scale = np.linspace(-0.4, 0.4, points)
    return [{"scale": scale.copy(), "out_even": 0.3 * np.tanh((gain + 1) * scale)} for gain in range(gains)]


def test_dc_transfer_keeps_each_curve():
    sweep, transfer = ch.dc_transfer(sweep_blocks())
    assert sweep[0] == pytest.approx(-0.4) and sweep[-1] == pytest.approx(0.4)
    assert transfer[2][-1] == pytest.approx(0.3 * np.tanh(1.2))
    assert transfer[0][0] == pytest.approx(-0.3 * np.tanh(0.4))


def test_dc_transfer_bad_sweeps_fail():
    blocks = sweep_blocks()
    blocks[1]["scale"] = blocks[1]["scale"] * 0.5
    with pytest.raises(ch.CharacteriseError, match="different pad levels"):
        ch.dc_transfer(blocks)
    one_sided = sweep_blocks()
    for block in one_sided:
        block["scale"] = np.linspace(0.0, 0.4, 9)
    with pytest.raises(ch.CharacteriseError, match="through 0"):
        ch.dc_transfer(one_sided)
    with pytest.raises(ch.CharacteriseError, match="no sweeps"):
        ch.dc_transfer([])


def transfer_records(points=5):
    sweep = np.linspace(-0.4, 0.4, points)
    out = [("tap_level h1", 2e-3 * np.arange(1, 32)), ("tap_level h2", 1.9e-3 * np.arange(1, 32))]
    out.append(("dc_sweep", [points] + list(sweep)))
    out += [(f"dc_transfer {gain}", 0.3 * np.tanh(sweep)) for gain in range(64)]
    return out


def test_characterisation_with_transfer_round_trip(tmp_path):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records() + transfer_records()))
    read = ch.read_characterisation(path)
    assert read["tap_level h2"][30] == pytest.approx(31 * 1.9e-3)
    assert read["dc_transfer 63"].size == 5
    assert read["dc_sweep"][1] == pytest.approx(-0.4)


@pytest.mark.parametrize("change, message", [
    (lambda r: [x for x in r if x[0] != "dc_transfer 40"], "dc_transfer 40 is missing"),
    (lambda r: [x for x in r if x[0] != "dc_sweep"], "dc_sweep is missing"),
    (lambda r: [x if x[0] != "dc_transfer 7" else (x[0], np.ones(4)) for x in r], "dc_transfer 7 holds 4"),
    (lambda r: [x if x[0] != "tap_level h1" else (x[0], 2e-3 * np.arange(1, 31)) for x in r], "tap_level h1"),
    (lambda r: [x if x[0] != "tap_level h2" else (x[0], -2e-3 * np.arange(1, 32)) for x in r], "tap_level h2"),
    (lambda r: [x if x[0] != "dc_sweep" else (x[0], [5, 0.0, 0.1, 0.2, 0.3, 0.4]) for x in r], "dc_sweep is garbled"),
])
def test_characterisation_bad_transfer_fails(tmp_path, change, message):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records() + change(transfer_records())))
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_characterisation(path)


def compressing_records(linear_gain=None):
    """Transfer curves a * tanh(2 x / a) with a level a of its own at each gain code."""
    sweep = np.linspace(-0.4, 0.4, 81)
    out = [("dc_sweep", [sweep.size] + list(sweep))]
    for gain in range(64):
        level = 0.05 + 0.002 * gain
        curve = 2 * sweep if gain == linear_gain else level * np.tanh(2 * sweep / level)
        out.append((f"dc_transfer {gain}", curve))
    return out


def test_compression_at_gain_reads_its_own_curve(tmp_path):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records() + compressing_records(linear_gain=9)))
    assert ch.compression_at_gain(path, 22) == pytest.approx(tanh_1db(0.094), rel=0.01)
    assert ch.compression_at_gain(path, 40) == pytest.approx(tanh_1db(0.13), rel=0.01)
    assert ch.compression_at_gain(path, 9) is None


def test_compression_at_gain_without_transfer_fails(tmp_path):
    path = tmp_path / "characterisation"
    path.write_text(ch.format_characterisation(records()))
    with pytest.raises(ch.CharacteriseError, match="dc_transfer 22"):
        ch.compression_at_gain(path, 22)
    path.write_text(ch.format_characterisation(records() + [x for x in compressing_records() if x[0] != "dc_transfer 5"]))
    with pytest.raises(ch.CharacteriseError, match="dc_transfer 5 is missing"):
        ch.compression_at_gain(path, 22)


def test_pulse_file_garbled_fails(tmp_path):
    path = tmp_path / "pulse"
    path.write_text("dt 1e-12\nv 0.1\nv 0.2\n")
    dt, values = ch.read_pulse(path)
    assert dt == 1e-12 and values.size == 2
    path.write_text("dt 1e-12\nv 0.1\nv abc\n")
    with pytest.raises(ch.CharacteriseError, match="line 3"):
        ch.read_pulse(path)
    path.write_text("v 0.1\nv 0.2\n")
    with pytest.raises(ch.CharacteriseError, match="dt"):
        ch.read_pulse(path)


# bench figures

def test_first_compared_bit():
    assert hb.first_compared_bit(37, 352) == 37
    assert hb.first_compared_bit(-5, 320) == 27
    assert hb.first_compared_bit(-32, 320) == 0
    with pytest.raises(hb.BenchError, match="whole words"):
        hb.first_compared_bit(3, 350)


def test_model_error_in_both_orders():
    assert hb.model_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert hb.model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert hb.model_error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(hb.BenchError):
        hb.model_error_pct(50.0, 0.0)


def square_clock(delay, ui=ch.UI, first=0.1e-9, stop=3e-9, step=0.5e-12, invert=False):
    t = np.arange(0, stop, step)
    phase = ((t - first - delay) % (2 * ui)) < ui
    high = phase if not invert else ~phase
    edge = 8e-12
    wave = np.convolve(high.astype(float), np.ones(int(edge / step)) / int(edge / step), mode="same")
    return t, 0.7 * wave


def test_clock_edge_delay_known():
    t, v = square_clock(30e-12)
    assert hb.clock_edge_delay(t, v, 0.7, 0.1e-9, 2 * ch.UI, 0.5e-9) == pytest.approx(30e-12, abs=0.5e-12)
    t, v = square_clock(25e-12, invert=True)
    assert hb.clock_edge_delay(t, v, 0.7, 0.1e-9, 2 * ch.UI, 0.5e-9) == pytest.approx(25e-12 + ch.UI, abs=0.5e-12)
    with pytest.raises(hb.BenchError, match="fewer than four"):
        hb.clock_edge_delay(t, v, 0.7, 0.1e-9, 2 * ch.UI, 2.9e-9)


def test_compression_margin():
    assert hb.compression_margin_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-3)
    assert hb.compression_margin_db(0.05, 0.1) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(hb.BenchError):
        hb.compression_margin_db(0.1, 0.0)


def test_parse_figures_skips_text():
    text = "lms_words = 114928\ncorner = tt\nnoise\nclock_delay_ps = 131.0\n"
    assert hb.parse_figures(text) == {"lms_words": 114928.0, "clock_delay_ps": 131.0}


# deserialiser latency

VDD = 0.7
EDGE = 8e-12
FIRST = 50e-12
LAUNCH_INDEX = 10


def ramps(time, changes, levels, edge=EDGE):
    """levels[0] until the first change, then levels[k + 1] after change k, each through a linear ramp."""
    knots, values = [0.0], [levels[0]]
    for at, before, after in zip(changes, levels[:-1], levels[1:]):
        knots += [at - edge / 2, at + edge / 2]
        values += [before, after]
    return np.interp(time, knots, values)


def latency_record(latency_ui=46.7, launch_index=LAUNCH_INDEX, release_after_edge=ch.UI, word_shift=0,
                   flip_word_bit=None, swap_words=False, flip_driven_bit=None, read=True):
    """Waves of the latency run: slicer clocks, driven and decided bits, reset and one word read on wclk."""
    ui = ch.UI
    launch = FIRST + launch_index * ui
    read_at = launch + latency_ui * ui
    time = np.arange(0.0, read_at + 3 * ui, 0.5e-12)
    count = int(time[-1] / ui) + 2
    edges = FIRST + ui * np.arange(count)
    data, error = (np.array(bits) for bits in ch.stream_bits(count))
    driven_data, driven_error = data.copy(), error.copy()
    if flip_driven_bit is not None:
        driven_data[launch_index + flip_driven_bit] ^= 1

    block = {"scale": time}
    toggles = [VDD if k % 2 == 0 else 0.0 for k in range(count)]
    block["v(ck0)"] = ramps(time, edges, [0.0] + toggles)
    block["v(ck180)"] = ramps(time, edges, [VDD] + [VDD - v for v in toggles])
    block["v(xdes.clock0)"] = ramps(time, edges + 15e-12, [0.0] + toggles)
    release = FIRST + 2 * ui * (launch_index // 2 + 3) + 15e-12 + release_after_edge
    block["v(rstn)"] = ramps(time, [release], [0.0, VDD])
    for half, h in ((0, "e"), (1, "o")):
        bits = np.arange(half, count, 2)
        for name, driven, decided in (("d", driven_data, data), ("e", driven_error, error)):
            levels = [0.05 if bit else -0.05 for bit in driven[bits]]
            block[f"v(d{name}{h})"] = ramps(time, edges[bits] - 0.5 * ui, [levels[0]] + levels)
            net = {"d": "q", "e": "e"}[name] + h
            block[f"v({net})"] = ramps(time, edges[bits] + 40e-12, [0.0] + [VDD * bit for bit in decided[bits]])

    fall = read_at - 16 * ui
    block["v(wclk)"] = ramps(time, [fall, read_at] if read else [fall], [VDD, 0.0, VDD] if read else [VDD, 0.0])
    first = launch_index + word_shift
    words = {"data": data[first:first + 32].copy(), "err": error[first:first + 32].copy()}
    if flip_word_bit is not None:
        words["data"][flip_word_bit] ^= 1
    if swap_words:
        words = {"data": words["err"], "err": words["data"]}
    for kind in ("data", "err"):
        for i, bit in enumerate(words[kind]):
            block[f"v({kind}{i})"] = ramps(time, [fall + 100e-12], [0.0, VDD * bit])
    return block


@pytest.mark.parametrize("latency_ui, launch_index", [(46.7, 10), (78.7, 10), (46.2, 12), (47.4, 8)])
def test_latency_known_answer(latency_ui, launch_index):
    found = ch.read_latency(latency_record(latency_ui, launch_index), VDD)
    assert found["latency_ui"] == pytest.approx(latency_ui, abs=0.02)
    assert found["launch"] == pytest.approx(FIRST + launch_index * ch.UI, abs=0.5e-12)
    assert list(found["data"][:8]) == list(ch.stream_bits(64)[0][launch_index:launch_index + 8])


def test_latency_word_one_clock_late_reads_two_ui_less():
    found = ch.read_latency(latency_record(46.7, word_shift=2), VDD)
    assert found["latency_ui"] == pytest.approx(44.7, abs=0.02)


@pytest.mark.parametrize("change, message", [
    ({"flip_word_bit": 5}, "holds no 32 bits"),
    ({"swap_words": True}, "holds no 32 bits"),
    ({"word_shift": 1}, "ck180"),
    ({"flip_driven_bit": 7}, "bit 7 of the word against its input"),
    ({"read": False}, "no rising edge of wclk"),
    ({"release_after_edge": 10e-12}, "within"),
])
def test_latency_wrong_or_missing_word_fails(change, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_latency(latency_record(**change), VDD)


@pytest.mark.parametrize("column", ["v(wclk)", "v(data17)", "v(err0)", "v(ddo)", "v(xdes.clock0)"])
def test_latency_missing_column_fails(column):
    block = latency_record()
    del block[column]
    with pytest.raises(ch.CharacteriseError, match=f"no column {re.escape(column)}"):
        ch.read_latency(block, VDD)


def test_latency_value_not_finite_fails():
    block = latency_record()
    block["v(qe)"][100] = np.nan
    with pytest.raises(ch.CharacteriseError, match="not finite"):
        ch.read_latency(block, VDD)


def write_record(path, block, every=4):
    names = ["scale"] + ch.latency_columns()
    rows = np.column_stack([block[name] for name in names])[::every]
    lines = [" time " + " ".join(names[1:])] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def latency_run(monkeypatch, block, garble=None):
    """measure_latency on a written record in place of the ngspice runs."""
    def fake(run_dir, name, deck):
        if name == "latency_levels":
            return "level nodes 0.337 0.338 0.35 0.337 0.337 0.337 0.337\n"
        write_record(run_dir / "latency.dat", block)
        if garble:
            lines = (run_dir / "latency.dat").read_text().splitlines()
            line, change = garble
            lines[line] = change(lines[line])
            (run_dir / "latency.dat").write_text("\n".join(lines) + "\n")
        return ""
    monkeypatch.setattr(ch, "run_ngspice", fake)


@pytest.mark.parametrize("latency_ui, bits", [(46.52, 47), (46.97, 47), (47.16, 48), (78.6, 79)])
def test_latency_bits_round_up(tmp_path, monkeypatch, latency_ui, bits):
    latency_run(monkeypatch, latency_record(latency_ui))
    found_ui, found_bits = ch.measure_latency(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", VDD, 0.5)
    assert found_ui == pytest.approx(latency_ui, abs=0.02)
    assert found_bits == bits


@pytest.mark.parametrize("garble, message", [
    ((5, lambda line: line.replace("e", "x", 1)), r"no column v\(ck0\)"),
    ((800, lambda line: line.rsplit(" ", 1)[0]), "line 801 is garbled"),
    ((0, lambda line: line.replace("v(wclk)", "v(wclx)")), r"no column v\(wclk\)"),
])
def test_latency_garbled_record_fails(tmp_path, monkeypatch, garble, message):
    latency_run(monkeypatch, latency_record(), garble=garble)
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.measure_latency(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", VDD, 0.5)


def test_latency_levels_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "run_ngspice", lambda run_dir, name, deck: "")
    with pytest.raises(ch.CharacteriseError, match="no clock buffer levels"):
        ch.measure_latency(tmp_path, CASES / "header.sp", CASES / "ideal_blocks.sp", VDD, 0.5)



def test_error_slicers_called_as_in_the_lane():
    calls = {}
    for line in (Path(__file__).resolve().parent.parent / "circuits" / "dfe_half.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("xdata", "xerr"):
            calls[words[0].lower()] = words[words.index("slicer") + 1:]
    assert calls["xdata"] == []
    assert calls["xerr"] == [f"{key}={value}" for key, value in ch.ERROR_SLICER_PARAMS.items()]
    assert ch.slicer_call("error_odd") == "slicer " + " ".join(calls["xerr"])
    assert ch.slicer_call("data_even") == "slicer"
