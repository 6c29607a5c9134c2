import json
import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import margin_scan as ms  # noqa: E402

UI = 1 / 14e9
VDD = 0.7
OFFSETS = np.arange(-36, 37, 1.0)
SHORT = np.arange(-20, 21, 1.0)

# stands in for hesvar_eye: a noise-free eye peaking at PEAK ps of phase, 8 mV per ps each side, with its
# phase window starting at WRAP ps
FAKE_EYE = """import sys
phase = float(sys.argv[sys.argv.index("--phase-ps") + 1])
if "--summer" in sys.argv:
    print(f"summer 0 {'even' if phase >= WRAP else 'odd'} 0 -0.08")
eye = 100 - 8 * abs(phase - PEAK)
print(f"eye_height_mv = {eye:.3f}")
print(f"stat_eye_estimate_mv = {eye - 30:.3f}")
print("stat_noise_rms_mv = 0.800")
print("stat_jitter_rms_ps = 0.30")
"""


def write_scan(path, rows, header="offset_ps,eye_even_mv,eye_odd_mv"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header] + [",".join(str(v) for v in row) for row in rows]) + "\n")


def triangle(offsets, centre, peak, slope):
    return peak - slope * np.abs(np.asarray(offsets) - centre)


def write_run(run_dir, scan_rows):
    characterise_dir = run_dir / "characterise"
    characterise_dir.mkdir(parents=True)
    lines = ["corner tt", f"ui {UI!r}", "freq 2 1e9 2e9"]
    lines += [f"ctle {code} 1 0 1 0" for code in range(8)]
    lines += [f"vga {code} 1 0 1 0" for code in range(64)]
    lines += ["tap_step h1 0.001", "tap_step h2 0.001", "ref_step 0.002"]
    lines += [f"slicer_offset {s} 0" for s in ("data_even", "error_even", "data_odd", "error_odd")]
    lines += ["clock_delay even 2.5e-11", "clock_delay odd 2.7e-11", "compression_1db 0.2", "noise_rms 0.0008"]
    (characterise_dir / "characterisation").write_text("\n".join(lines) + "\n")
    (characterise_dir / "pulse").write_text("dt 1e-12\nv 0\nv 1\n")
    (run_dir / "codes.json").write_text(json.dumps({"clock_delay_ps": 120.0}))
    write_scan(run_dir / "lane/scan.csv", scan_rows)


@pytest.fixture
def fake_eye(tmp_path, monkeypatch):
    def place(peak_ps, wrap_ps=-1e3):
        text = FAKE_EYE.replace("PEAK", repr(peak_ps)).replace("WRAP", repr(wrap_ps))
        script.write_text(f"#!{sys.executable} -S\n" + text)
    script = tmp_path / "fake_eye"
    place(130.0)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(ms, "EYE", script)
    return place


# width

def test_width_of_a_triangle():
    assert ms.open_width(OFFSETS, triangle(OFFSETS, 5, 10, 1)) == (pytest.approx(20, abs=1e-9), False)


def test_width_interpolates_between_coarse_points():
    offsets = np.arange(-36, 37, 4.0)
    assert ms.open_width(offsets, triangle(offsets, 0, 30, 2)) == (pytest.approx(30, abs=1e-9), False)


def test_width_takes_the_span_around_offset_zero():
    heights = np.maximum(triangle(OFFSETS, 0, 5, 1), triangle(OFFSETS, 20, 12, 1))
    assert ms.open_width(OFFSETS, heights) == (pytest.approx(10, abs=1e-9), False)


def test_eye_closed_at_offset_zero_has_no_width():
    assert ms.open_width(OFFSETS, triangle(OFFSETS, 20, 12, 1)) == (0, False)


@pytest.mark.parametrize("centre", [-25, 25])
def test_width_cut_by_a_scan_end_is_flagged(centre):
    assert ms.open_width(OFFSETS, triangle(OFFSETS, centre, 30, 1)) == (pytest.approx(41, abs=1e-9), True)


def test_width_without_offset_zero_fails():
    with pytest.raises(ms.MarginError, match="no 0"):
        ms.open_width(OFFSETS + 0.5, triangle(OFFSETS, 0, 10, 1))


@pytest.mark.parametrize("narrow", ["even", "odd"])
def test_lane_width_follows_the_worse_half(narrow):
    curves = {"even": triangle(OFFSETS, 0, 20, 1), "odd": triangle(OFFSETS, 0, 20, 1)}
    curves[narrow] = triangle(OFFSETS, 0, 20, 2)
    worse = ms.worse_half({"offset": OFFSETS, **curves})
    assert ms.open_width(OFFSETS, worse) == (pytest.approx(20, abs=1e-9), False)


# scan reader

def test_scan_reads_back(tmp_path):
    write_scan(tmp_path / "scan.csv", [(o, 10 - abs(o), 9 - abs(o)) for o in OFFSETS])
    scan = ms.read_scan(tmp_path / "scan.csv")
    assert scan["offset"][0] == -36 and scan["odd"][36] == 9 and scan["even"].size == 73


def test_missing_scan_fails(tmp_path):
    with pytest.raises(ms.MarginError, match="cannot read"):
        ms.read_scan(tmp_path / "scan.csv")


@pytest.mark.parametrize("rows, header", [
    ([(-1, 1, 1), (0, "x", 1), (1, 1, 1)], "offset_ps,eye_even_mv,eye_odd_mv"),
    ([(-1, 1, 1), (0, 1), (1, 1, 1)], "offset_ps,eye_even_mv,eye_odd_mv"),
    ([(-1, 1, 1), (0, "nan", 1), (1, 1, 1)], "offset_ps,eye_even_mv,eye_odd_mv"),
    ([(-1, 1, 1), (1, 1, 1), (0, 1, 1)], "offset_ps,eye_even_mv,eye_odd_mv"),
    ([(-1, 1, 1), (1, 1, 1)], "offset_ps,eye_even_mv,eye_odd_mv"),
    ([(-1, 1, 1), (0, 1, 1), (1, 1, 1)], "offset_ps,eye_odd_mv,eye_even_mv"),
])
def test_garbled_scan_fails(tmp_path, rows, header):
    write_scan(tmp_path / "scan.csv", rows, header)
    with pytest.raises(ms.MarginError):
        ms.read_scan(tmp_path / "scan.csv")


# alignment

def test_late_lane_edge_moves_the_model_later():
    shift = ms.sampling_shift({"even": 30e-12, "odd": 33e-12}, {"even": 25e-12, "odd": 27e-12})
    assert shift == pytest.approx(5.5e-12)
    assert ms.model_phase(120e-12, shift, -2e-12) == pytest.approx(123.5e-12)


def write_lane_record(lane_dir, phase, phase_offset_ps=0):
    """Slicer clocks whose rising edges come 30 ps (even) and 33 ps (odd) after the start of their bits."""
    start = 0.1e-9
    time = np.arange(0, 2e-9, 0.5e-12)
    edges = {"v(xlane.ck0)": start + phase + 30e-12, "v(xlane.ck180)": start + phase + UI + 33e-12}
    columns = {name: VDD / 2 * (1 + np.sin(2 * math.pi * (time - edge) / (2 * UI))) for name, edge in edges.items()}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{v:.9e}" for v in row) for row in np.column_stack([time, *columns.values()])]
    lane_dir.mkdir(parents=True, exist_ok=True)
    (lane_dir / "lane.dat").write_text("\n".join(lines) + "\n")
    facts = {"ui": UI, "vdd": VDD, "t_prbs_start": start, "t_words_valid": 1e-9, "phase_offset_ps": phase_offset_ps,
             "columns": {"ck_even": "v(xlane.ck0)", "ck_odd": "v(xlane.ck180)"}}
    (lane_dir / "facts.json").write_text(json.dumps(facts))


def test_shift_from_the_lane_clocks(tmp_path):
    write_lane_record(tmp_path, 120e-12)
    delays = ms.lane_clock_delays(tmp_path, ms.read_facts(tmp_path), 120e-12)
    assert delays["even"] == pytest.approx(30e-12, abs=0.05e-12)
    assert delays["odd"] == pytest.approx(33e-12, abs=0.05e-12)


def test_lane_without_its_record_fails(tmp_path):
    with pytest.raises(ms.MarginError):
        ms.read_facts(tmp_path)
    write_lane_record(tmp_path, 120e-12)
    (tmp_path / "lane.dat").unlink()
    with pytest.raises(ms.MarginError):
        ms.lane_clock_delays(tmp_path, ms.read_facts(tmp_path), 120e-12)


# whole run on a stand-in model

def test_run_places_the_model_on_the_lane_axis(tmp_path, fake_eye, capsys):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    png = tmp_path / "scan.png"
    assert ms.main([str(run_dir), "--shift-ps", "5", "--png", str(png)]) == 0

    figures = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in capsys.readouterr().out.splitlines() if " = " in line}
    # the model samples at 120 + 5 + offset ps, so its peak at 130 ps lies at an offset of 5 ps
    table = np.genfromtxt(run_dir / "lane/margin_scan.csv", delimiter=",", names=True)
    assert table["offset_ps"][np.argmax(table["model_eye_mv"])] == 5
    assert figures["model_stat_width_ps"] == pytest.approx(17.5, abs=1e-6)
    assert figures["model_eye_width_ps"] == pytest.approx(25, abs=1e-6)
    assert figures["lane_eye_width_ps"] == pytest.approx(30, abs=1e-6)
    assert figures["model_noise_rms_mv"] == 0.8 and figures["model_jitter_rms_ps"] == 0.3
    assert figures["lane_width_at_scan_end"] == 0 and figures["model_width_at_window_end"] == 0
    assert png.stat().st_size > 5000


def test_run_aligns_on_the_lane_clock_edges(tmp_path, fake_eye):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    write_lane_record(run_dir / "lane", 123e-12, phase_offset_ps=3)
    fake_eye(131.5)
    result = ms.scan_run(run_dir, 1, 1e-12, None, None)

    # edges 5.5 ps after the characterised delays, clock run 3 ps after the trained phase of 120 ps
    assert result["shift_ps"] == pytest.approx(5.5, abs=0.05)
    assert result["trained_offset_ps"] == pytest.approx(-3)
    assert result["model"]["phase"][list(result["model"]["offset"]).index(0)] == pytest.approx(128.5, abs=0.05)
    assert result["model"]["offset"][np.argmax(result["model"]["eye"])] == 3


def test_model_width_stops_at_its_phase_window(tmp_path, fake_eye):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    fake_eye(128.0, wrap_ps=120.0)
    result = ms.scan_run(run_dir, 1, 1e-12, None, 5)

    figures = result["figures"]
    assert figures["model_window_first_ps"] == -5 and figures["model_window_last_ps"] == 20
    assert figures["model_stat_width_ps"] == pytest.approx(16.75, abs=1e-6)
    assert figures["model_eye_width_ps"] == pytest.approx(20.5, abs=1e-6)
    assert figures["model_width_at_window_end"] == 1 and figures["lane_width_at_scan_end"] == 0
    assert not result["model"]["same_bit"][:15].any() and result["model"]["same_bit"][15:].all()


@pytest.mark.parametrize("halves, span", [
    (["odd", "odd", "even", "even", "even"], (2, 4)),
    (["even", "even", "even", "odd", "odd"], (0, 2)),
    (["odd", "even", "even", "even", "odd"], (1, 3)),
])
def test_same_bit_span(halves, span):
    assert ms.same_bit_span(halves, 2) == span


def test_run_with_a_garbled_scan_fails(tmp_path, fake_eye):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, 1, 1) for o in SHORT])
    (run_dir / "lane/scan.csv").write_text("offset_ps,eye_even_mv,eye_odd_mv\n-1,2,3\n0,2\n")
    assert ms.main([str(run_dir), "--shift-ps", "0", "--png", str(tmp_path / "scan.png")]) == 1


def test_run_with_a_garbled_model_answer_fails(tmp_path, fake_eye):
    ms.EYE.write_text(f"#!{sys.executable}\nprint('eye_height_mv = 1')\n")
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    with pytest.raises(ms.MarginError, match="stat_eye_estimate_mv"):
        ms.scan_run(run_dir, 2, 1e-12, None, 0)
