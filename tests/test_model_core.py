import json
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
BUILD = ROOT / "build/model"
UI = 1 / 14e9
FLAT_CURSORS = {-1: 0.02, 0: 0.16, 1: 0.07, 2: 0.03, 3: -0.01}
# ckp edge such that the even half samples the flat pulse exactly on its main cursor (10 ui, 30 ps delay)
FLAT_PHASE_PS = (10 * UI - 30e-12) % (2 * UI) * 1e12


@pytest.fixture(scope="session")
def tools():
    built = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return BUILD


def codes_file(path, **changes):
    codes = {"boost": 0, "gain": 63, "h1": 0, "h2": 0, "ref_data_even": 0, "ref_data_odd": 0,
             "ref_error_even": 0, "ref_error_odd": 0, "clock_delay_ps": FLAT_PHASE_PS}
    codes.update(changes)
    path.write_text(json.dumps(codes))
    return path


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def eye_tool(tools, *args, char=CASES / "flat.char", pulse=CASES / "flat.pulse", check=True):
    result = subprocess.run([str(tools / "hesvar_eye"), "--char", str(char), "--pulse", str(pulse), *map(str, args)],
                            capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stderr
    return result


def summer_lines(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("summer "):
            _, bit, half, sent, value = line.split()
            rows.append((int(bit), half, int(sent), float(value)))
    return rows


def expected_summer(bits, h1=0.0, h2=0.0, path=lambda linear: linear):
    levels = [2 * b - 1 for b in bits]
    decisions = [-1, -1]
    out = []
    for n in range(len(bits)):
        linear = sum(c * levels[n - k] for k, c in FLAT_CURSORS.items() if 0 <= n - k < len(bits))
        summer = path(linear) - h1 * decisions[0] - h2 * decisions[1]
        decisions = [1 if summer > 0 else -1, decisions[0]]
        out.append(summer)
    return out


def test_summer_samples_follow_the_cursors(tools, tmp_path):
    bits = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1]
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    codes = codes_file(tmp_path / "codes.json")
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer").stdout)
    assert [r[0] for r in rows] == list(range(len(bits)))
    assert [r[1] for r in rows[:2]] == ["even", "odd"]
    for (_, _, sent, value), want, bit in zip(rows, expected_summer(bits), bits):
        assert sent == bit
        assert value == pytest.approx(want, abs=1e-9)


def test_taps_subtract_the_decisions(tools, tmp_path):
    bits = [1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    codes = codes_file(tmp_path / "codes.json", h1=5, h2=-3)
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer").stdout)
    for (_, _, _, value), want in zip(rows, expected_summer(bits, h1=0.010, h2=-0.006)):
        assert value == pytest.approx(want, abs=1e-9)


def with_records(tmp_path, *lines):
    path = tmp_path / "extra.char"
    path.write_text((CASES / "flat.char").read_text() + "\n".join(lines) + "\n")
    return path


def tap_level(tap, per_code):
    return f"tap_level {tap} " + " ".join(f"{per_code * code:.9g}" for code in range(1, 32))


# a path that compresses at gain 63 only: unit slope through 0, 0.19 V at 0.2 V, held at 0.25 V beyond 0.4 V
SWEEP = [-0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4]
COMPRESSED = [-0.25, -0.19, -0.1, 0.0, 0.1, 0.19, 0.25]


def transfer_lines(linear_gain=2.0):
    lines = [f"dc_sweep {len(SWEEP)} " + " ".join(map(str, SWEEP))]
    for gain in range(64):
        curve = COMPRESSED if gain == 63 else [linear_gain * v for v in SWEEP]
        lines.append(f"dc_transfer {gain} " + " ".join(map(str, curve)))
    return lines


def compressed(linear):
    return float(np.interp(linear, SWEEP, COMPRESSED))


def test_tap_levels_replace_the_step(tools, tmp_path):
    bits = [1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    char = with_records(tmp_path, tap_level("h1", 2.6e-3), tap_level("h2", 2.5e-3))
    codes = codes_file(tmp_path / "codes.json", h1=5, h2=-3)
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer", char=char).stdout)
    assert len(rows) == len(bits)
    for (_, _, _, value), want in zip(rows, expected_summer(bits, h1=0.013, h2=-0.0075)):
        assert value == pytest.approx(want, abs=1e-9)


def test_dc_transfer_compresses_the_linear_level(tools, tmp_path):
    bits = [1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 0]
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    char = with_records(tmp_path, *transfer_lines())
    codes = codes_file(tmp_path / "codes.json", h1=5)
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer", char=char).stdout)
    want = expected_summer(bits, h1=0.010, path=compressed)
    assert max(abs(v) for v in want) > 0.2
    for (_, _, _, value), expected in zip(rows, want):
        assert value == pytest.approx(expected, abs=1e-9)

    # another gain code reads its own, linear curve
    codes = codes_file(tmp_path / "other.json", gain=62, h1=5)
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer", char=char).stdout)
    for (_, _, _, value), expected in zip(rows, expected_summer(bits, h1=0.010)):
        assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lines, record", [
    ([tap_level("h1", 2e-3).rsplit(" ", 1)[0]], "tap_level h1"),
    ([tap_level("h2", -2e-3)], "tap_level h2"),
    ([line for line in transfer_lines() if not line.startswith("dc_transfer 17 ")], "dc_transfer 17"),
    (transfer_lines()[1:], "dc_sweep"),
    ([line if not line.startswith("dc_transfer 5 ") else line.rsplit(" ", 1)[0] for line in transfer_lines()],
     "dc_transfer 5"),
    ([line.replace("-0.4 -0.2 -0.1", "0.01 0.02 0.03", 1) for line in transfer_lines()], "dc_sweep"),
])
def test_bad_tap_level_or_transfer_fails(tools, tmp_path, lines, record):
    char = with_records(tmp_path, *lines)
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), char=char, check=False)
    assert result.returncode != 0
    assert f"'{record}'" in result.stderr


def test_flat_eye_on_prbs7(tools, tmp_path):
    # every 5-bit pattern occurs, so the eye is twice the main cursor less the other cursors
    plain = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "a.json")).stdout)
    assert plain["eye_height_mv"] == pytest.approx(60.0, abs=1e-6)
    assert plain["eye_height_even_mv"] == pytest.approx(60.0, abs=1e-6)
    assert plain["eye_height_odd_mv"] == pytest.approx(60.0, abs=1e-6)

    # h2 of 15 codes cancels the 30 mV second cursor; the wrong sign would close the eye
    tapped = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "b.json", h2=15)).stdout)
    assert tapped["eye_height_mv"] == pytest.approx(120.0, abs=1e-6)
    wrong = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json", h2=-15)).stdout)
    assert wrong["eye_height_mv"] == pytest.approx(0.0, abs=1e-6)


def test_phase_moves_the_sampling_instant_later(tools, tmp_path):
    # a quarter ui late the main cursor is 0.16 - 0.09/4 on the falling side of the pulse
    bits = [0] * 40
    bits[12] = bits[25] = 1
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    codes = codes_file(tmp_path / "codes.json")
    late = FLAT_PHASE_PS + UI / 4 * 1e12
    rows = summer_lines(eye_tool(tools, "--codes", codes, "--bits", tmp_path / "bits", "--summer",
                                 "--phase-ps", late).stdout)
    lone = dict((r[0], r[3]) for r in rows)
    # the zeros give less the sum of the cursors, and the lone one adds twice its own cursor
    all_zero = -(0.16 - 0.0225 + 0.055 + 0.06 + 0.02 - 0.0075 + 0.005)
    assert lone[12] == pytest.approx(all_zero + 2 * (0.16 - 0.0225), abs=1e-9)
    assert lone[13] == pytest.approx(all_zero + 2 * 0.06, abs=1e-9)
    assert lone[11] == pytest.approx(all_zero + 2 * 0.055, abs=1e-9)
    assert lone[25] == pytest.approx(all_zero + 2 * (0.16 - 0.0225), abs=1e-9)
    assert lone[30] == pytest.approx(all_zero, abs=1e-9)


@pytest.mark.parametrize("late, worse", [("odd", "odd"), ("even", "even")])
def test_worse_half_is_reported(tools, tmp_path, late, worse):
    text = (CASES / "flat.char").read_text()
    quarter = 30e-12 + UI / 4
    text = text.replace(f"clock_delay {late} 3e-11", f"clock_delay {late} {quarter!r}")
    char = tmp_path / "late.char"
    char.write_text(text)
    # the late half sees 0.1375 against 0.055 + 0.06 + 0.02 + 0.0075 + 0.005 of isi
    out = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--stat", "--jitter-ps", 0,
                           char=char).stdout)
    other = "even" if worse == "odd" else "odd"
    assert out[f"eye_height_{worse}_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert out[f"eye_height_{other}_mv"] == pytest.approx(60.0, abs=1e-6)
    assert out["eye_height_mv"] == pytest.approx(-20.0, abs=1e-6)
    # 0.8 mV of noise closes the worse half further, never the better one's figure
    assert -20.0 - 2 * 0.8 * 7.1 < out["stat_eye_estimate_mv"] < -20.0 - 2 * 0.8 * 5.5


def test_best_phase_is_the_pulse_peak(tools, tmp_path):
    out = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--best-phase").stdout)
    assert out["best_phase_ps"] == pytest.approx(FLAT_PHASE_PS, abs=1.0)


def test_statistical_eye(tools, tmp_path):
    codes = codes_file(tmp_path / "c.json")
    quiet = (CASES / "flat.char").read_text().replace("noise_rms 0.8e-3", "noise_rms 0")
    (tmp_path / "quiet.char").write_text(quiet)
    out = figures(eye_tool(tools, "--codes", codes, "--stat", "--jitter-ps", 0, char=tmp_path / "quiet.char").stdout)
    assert out["stat_eye_estimate_mv"] == pytest.approx(out["eye_height_mv"], abs=1e-3)

    # 5 mV rms closes each edge by about 7 sigma at 1e-12, less where the worst pattern is rare
    noisy = (CASES / "flat.char").read_text().replace("noise_rms 0.8e-3", "noise_rms 5e-3")
    (tmp_path / "noisy.char").write_text(noisy)
    out = figures(eye_tool(tools, "--codes", codes, "--stat", "--jitter-ps", 0, char=tmp_path / "noisy.char").stdout)
    closed = out["eye_height_mv"] - out["stat_eye_estimate_mv"]
    assert 2 * 5.0 * 5.5 < closed < 2 * 5.0 * 7.1


def words(text):
    out = []
    for line in text.splitlines():
        _, index, _, data, _, err, _, sent = line.split()
        out.append((int(data, 16), int(err, 16), int(sent, 16)))
    return out


@pytest.mark.parametrize("even, odd, data", [(0.3, 0.2, 0xAAAAAAAA), (0.2, 0.3, 0x55555555)])
def test_bench_offsets_per_slicer(tools, tmp_path, even, odd, data):
    # all ones settle to the sum of the cursors, 0.27 V; bit 0 of a word is the even half's
    (tmp_path / "ones").write_text("1")
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--bits", tmp_path / "ones", "--words", 3,
                      "--offset", f"data_even={even}", "--offset", f"data_odd={odd}",
                      "--offset", f"error_even={odd}", "--offset", f"error_odd={even}")
    last = words(result.stdout)[-1]
    assert last == (data, data ^ 0xFFFFFFFF, 0xFFFFFFFF)


@pytest.mark.parametrize("swap, pattern", [(False, 0xAAAAAAAA), (True, 0x55555555)])
def test_characterised_offsets_on_a_dead_path(tools, tmp_path, swap, pattern):
    text = (CASES / "synthetic.char").read_text()
    if swap:
        swapped = {"data_even 0.003": "data_even -0.005", "data_odd -0.005": "data_odd 0.003",
                   "error_even 0.007": "error_even -0.002", "error_odd -0.002": "error_odd 0.007"}
        lines = text.splitlines()
        for i, line in enumerate(lines):
            for old, new in swapped.items():
                if line == "slicer_offset " + old:
                    lines[i] = "slicer_offset " + new
        assert lines != text.splitlines()
        text = "\n".join(lines) + "\n"
    char = tmp_path / "s.char"
    char.write_text(text)
    codes = codes_file(tmp_path / "c.json", boost=5, gain=40)
    result = eye_tool(tools, "--codes", codes, "--words", 2, "--dead", char=char, pulse=CASES / "synthetic.pulse")
    for data, err, _ in words(result.stdout):
        assert (data, err) == (pattern, pattern)


def test_ref_step_scales_the_threshold(tools, tmp_path):
    # dead path: even threshold 10 codes (20 mV) less 30 mV is below zero, odd 20 mV less 10 mV above
    codes = codes_file(tmp_path / "c.json", ref_data_even=10, ref_data_odd=10)
    result = eye_tool(tools, "--codes", codes, "--words", 1, "--dead",
                      "--offset", "data_even=-0.03", "--offset", "data_odd=-0.01")
    assert words(result.stdout)[0][0] == 0x55555555


RECORDS = ["ui", "freq", "ctle 3", "vga 63", "tap_step h2", "ref_step", "slicer_offset error_odd",
           "clock_delay odd", "compression_1db", "noise_rms", "corner"]


@pytest.mark.parametrize("record", RECORDS)
def test_missing_record_fails(tools, tmp_path, record):
    lines = [line for line in (CASES / "flat.char").read_text().splitlines() if not line.startswith(record + " ")]
    (tmp_path / "bad.char").write_text("\n".join(lines) + "\n")
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), char=tmp_path / "bad.char", check=False)
    assert result.returncode != 0
    assert f"'{record}'" in result.stderr and "missing" in result.stderr


@pytest.mark.parametrize("old, new, record", [
    ("ui 7.142857142857143e-11", "ui 7.1e-11x", "ui"),
    ("tap_step h1 2e-3", "tap_step h1 two", "tap_step h1"),
    ("noise_rms 0.8e-3", "noise_rms nan", "noise_rms"),
    ("ctle 3 1 0 1 0", "ctle 3 1 0 1", "ctle 3"),
    ("freq 2 0 2e+11", "freq 3 0 2e+11", "freq"),
    ("slicer_offset data_odd 0", "slicer_offset data_odd", "slicer_offset"),
])
def test_garbled_record_fails(tools, tmp_path, old, new, record):
    text = (CASES / "flat.char").read_text()
    assert old in text
    (tmp_path / "bad.char").write_text(text.replace(old, new, 1))
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), char=tmp_path / "bad.char", check=False)
    assert result.returncode != 0
    assert f"'{record}" in result.stderr


@pytest.mark.parametrize("text, record", [("v 0.1\nv 0.2\n", "dt"), ("dt 1e-12\n", "v"),
                                          ("dt 1e-12\nv 0.1\nv zero\n", "v"), ("dt -1\nv 0\nv 1\n", "dt")])
def test_bad_pulse_fails(tools, tmp_path, text, record):
    (tmp_path / "bad.pulse").write_text(text)
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), pulse=tmp_path / "bad.pulse", check=False)
    assert result.returncode != 0
    assert f"'{record}'" in result.stderr


def test_missing_files_fail(tools, tmp_path):
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), char=tmp_path / "none.char", check=False)
    assert result.returncode != 0 and "cannot be read" in result.stderr
    codes = json.loads(codes_file(tmp_path / "d.json").read_text())
    del codes["h2"]
    (tmp_path / "d.json").write_text(json.dumps(codes))
    result = eye_tool(tools, "--codes", tmp_path / "d.json", check=False)
    assert result.returncode != 0 and "'h2' is missing" in result.stderr
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "e.json", gain=64), check=False)
    assert result.returncode != 0 and "gain" in result.stderr


def trace_file(path, rows):
    header = "word,boost,gain,h1,h2,ref_data_even,ref_data_odd,ref_error_even,ref_error_odd,state"
    path.write_text(header + "\n" + "\n".join(",".join(map(str, [w, *r, 7])) for w, r in enumerate(rows)) + "\n")
    return path


def lms_words(tools, path):
    result = subprocess.run([str(tools / "hesvar_train"), "--lms-words", str(path)], capture_output=True, text=True)
    return result


def test_lms_words_moving_average(tools, tmp_path):
    # h2 steps from 0 to 10 at word 5000: its 2048-word average first reaches 8 at word 6638
    rows = [[3, 20, 5, 0 if w < 5000 else 10, 0, 0, 40, -40] for w in range(10000)]
    result = lms_words(tools, trace_file(tmp_path / "t.csv", rows))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lms_words"] == 6638

    # a step down is judged the same way
    rows = [[3, 20, 5, 0, 0 if w < 5000 else -10, 0, 40, -40] for w in range(10000)]
    assert figures(lms_words(tools, trace_file(tmp_path / "u.csv", rows)).stdout)["lms_words"] == 6638


def test_lms_words_ctle_code_and_dither(tools, tmp_path):
    # a one-code dither stays inside the band; the ctle code must equal its final value exactly
    rows = [[2 if w < 7000 else 3, 20 + (w // 64) % 2, 5, 0, 0, 0, 40 if (w // 64) % 2 else -40, -40]
            for w in range(12000)]
    assert figures(lms_words(tools, trace_file(tmp_path / "t.csv", rows)).stdout)["lms_words"] == 7000
    rows = [[3, 20, 5, 0, 0, 0, 40, -40] for w in range(12000)]
    rows[9000][0] = 4
    assert figures(lms_words(tools, trace_file(tmp_path / "u.csv", rows)).stdout)["lms_words"] == 9001


def test_lms_words_bad_trace_fails(tools, tmp_path):
    rows = [[3, 20, 5, 0, 0, 0, 40, -40] for w in range(100)]
    path = trace_file(tmp_path / "t.csv", rows)
    text = path.read_text().splitlines()
    (tmp_path / "gap.csv").write_text("\n".join(text[:10] + text[11:]) + "\n")
    assert lms_words(tools, tmp_path / "gap.csv").returncode != 0
    (tmp_path / "garbled.csv").write_text("\n".join(text[:10] + ["9,3,20,x,0,0,0,40,-40,7"] + text[11:]) + "\n")
    assert lms_words(tools, tmp_path / "garbled.csv").returncode != 0
    assert lms_words(tools, tmp_path / "none.csv").returncode != 0


def test_failed_bring_up_never_converges(tools):
    # a dead path never reaches mission mode and ends failed with frozen codes, which the moving-average rule
    # alone would call settled
    words = 250000
    result = subprocess.run([str(tools / "hesvar_train"), "--char", str(CASES / "synthetic.char"),
                             "--pulse", str(CASES / "synthetic.pulse"), "--words", str(words), "--dead"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["final_state"] != 7
    assert printed["lms_words"] == words


# held bits in phase scans

FLAT_KNOTS = [(8, 0.0), *((10 + k, value) for k, value in sorted(FLAT_CURSORS.items())), (14, 0.0)]


def flat_pulse(tau):
    """The flat case's pulse at tau seconds after its bit's driver edge."""
    return float(np.interp(tau / UI, *zip(*FLAT_KNOTS)))


def flat_eye_mv(tau):
    # prbs7 holds every pattern of the few cursors, so the eye is twice the main cursor less every other one
    others = sum(abs(flat_pulse(tau + k * UI)) for k in range(-6, 7) if k)
    return 2 * (flat_pulse(tau) - others) * 1e3


def scan_rows(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("scan ")]
    return np.array(rows, dtype=float)


def test_scan_holds_the_bit_across_its_window_edge(tools, tmp_path):
    # the even half samples the main cursor at offset 0, and the bit used to change hands half a ui earlier
    # (-35.7 ps); the held bit's eye follows the straight-line pulse through that point and past +-1 ui
    out = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--scan-ps", 71, "--scan-step-ps", 0.5).stdout
    rows = scan_rows(out)
    assert rows[:, 0].tolist() == pytest.approx(np.arange(-71, 71.5, 0.5).tolist(), abs=1e-9)
    want = [flat_eye_mv(10 * UI + offset * 1e-12) for offset in rows[:, 0]]
    assert rows[:, 1] == pytest.approx(want, abs=1e-3)
    assert rows[:, 2] == pytest.approx(want, abs=1e-3) and rows[:, 3] == pytest.approx(want, abs=1e-3)
    assert np.abs(np.diff(rows[:, 1])).max() < 5.0
    assert figures(out)["eye_height_mv"] == pytest.approx(60.0, abs=1e-6)

    # 40 ps early, the phase on its own gives the next bit, sampled 31.4 ps after its own peak
    early = FLAT_PHASE_PS - 40
    alone = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--phase-ps", early).stdout)
    assert alone["eye_height_mv"] == pytest.approx(flat_eye_mv(11 * UI - 40e-12), abs=1e-3)
    held = figures(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--phase-ps", early,
                            "--hold-phase-ps", FLAT_PHASE_PS).stdout)
    assert held["eye_height_mv"] == pytest.approx(flat_eye_mv(10 * UI - 40e-12), abs=1e-3)
    assert abs(held["eye_height_mv"] - alone["eye_height_mv"]) > 50


def test_held_bit_keeps_its_summer_samples(tools, tmp_path):
    # three quarters of a ui early the held bit sees its pulse at 9.25 ui: 0.055 of its own, 0.1375 of the
    # bit before and 0.005 of the bit after
    bits = [0] * 40
    bits[12] = bits[25] = 1
    (tmp_path / "bits").write_text("".join(map(str, bits)))
    early = FLAT_PHASE_PS - 0.75 * UI * 1e12
    rows = summer_lines(eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), "--bits", tmp_path / "bits",
                                 "--summer", "--phase-ps", early, "--hold-phase-ps", FLAT_PHASE_PS).stdout)
    lone = dict((r[0], r[3]) for r in rows)
    assert [r[1] for r in rows[:2]] == ["even", "odd"]
    all_zero = -(0.005 + 0.055 + 0.1375 + 0.06 + 0.02 - 0.0075)
    assert lone[12] == pytest.approx(all_zero + 2 * 0.055, abs=1e-9)
    assert lone[13] == pytest.approx(all_zero + 2 * 0.1375, abs=1e-9)
    assert lone[11] == pytest.approx(all_zero + 2 * 0.005, abs=1e-9)
    assert lone[30] == pytest.approx(all_zero, abs=1e-9)


def test_synthetic_scan_is_continuous(tools, tmp_path):
    # a lossy pulse through a peaking front end with both taps: the held scan has no jump, while the phase on
    # its own hands the bit over where the eye is still open
    codes = codes_file(tmp_path / "c.json", boost=4, gain=30, h1=10, h2=2, clock_delay_ps=38.0)
    synthetic = {"char": CASES / "synthetic.char", "pulse": CASES / "synthetic.pulse"}
    rows = scan_rows(eye_tool(tools, "--codes", codes, "--scan-ps", 71, **synthetic).stdout)
    assert rows.shape == (143, 4)
    assert np.abs(np.diff(rows[:, 1])).max() < 60
    assert rows[71, 1] > 0 and rows[0, 1] < 0 and rows[-1, 1] < 0

    alone = [figures(eye_tool(tools, "--codes", codes, "--phase-ps", 38 + offset, **synthetic).stdout)["eye_height_mv"]
             for offset in (-14, -15, -16)]
    assert alone[0] == pytest.approx(rows[71 - 14, 1], abs=1e-3)
    assert abs(alone[2] - rows[71 - 16, 1]) > 200


@pytest.mark.parametrize("arguments, message", [
    (["--phase-ps", FLAT_PHASE_PS - 72, "--hold-phase-ps", FLAT_PHASE_PS], "more than one ui"),
    (["--scan-ps", 72], "--scan-ps"),
    (["--scan-ps", 10, "--scan-step-ps", 0], "--scan-ps"),
    (["--words", 1, "--hold-phase-ps", FLAT_PHASE_PS], "--words"),
])
def test_held_bit_out_of_reach_fails(tools, tmp_path, arguments, message):
    result = eye_tool(tools, "--codes", codes_file(tmp_path / "c.json"), *arguments, check=False)
    assert result.returncode != 0
    assert message in result.stderr
