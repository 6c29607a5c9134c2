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

# stands in for hesvar_eye's scan: each half's noise-free eye peaks at 100 mV at its own phase (ps) and falls by
# 8 mV a ps before it and by LATE mV a ps after it; the statistical eye is 30 mV below the worse half
FAKE_EYE = """import math, sys
def value(name):
    return float(sys.argv[sys.argv.index(name) + 1])
phase, span, step = value("--phase-ps"), value("--scan-ps"), value("--scan-step-ps")
def half(at, peak):
    return 100 - (8 * (peak - at) if at < peak else LATE * (at - peak))
for k in range(-math.floor(span / step + 1e-9), math.floor(span / step + 1e-9) + 1):
    even, odd = half(phase + k * step, EVEN), half(phase + k * step, ODD)
    print(f"scan {k * step:.3f} {min(even, odd):.3f} {even:.3f} {odd:.3f} {min(even, odd) - 30:.3f}")
eye = min(half(phase, EVEN), half(phase, ODD))
print(f"eye_height_mv = {eye:.3f}")
print(f"stat_eye_estimate_mv = {eye - 30:.3f}")
print("stat_noise_rms_mv = 0.800")
print("stat_jitter_rms_ps = 0.30")
"""
LANE_LOG = {"eye_centre_even_ps": 10.5, "eye_centre_odd_ps": 10.75, "eye_centre_even_instant_ps": 14.0,
            "eye_centre_odd_instant_ps": 13.5}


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
    lines += ["clock_delay even 2.5e-11", "clock_delay odd 2.7e-11", "compression_1db 0.2", "noise_rms 0.0008",
              "latency_bits 40"]
    (characterise_dir / "characterisation").write_text("\n".join(lines) + "\n")
    (characterise_dir / "pulse").write_text("dt 1e-12\nv 0\nv 1\n")
    (run_dir / "codes.json").write_text(json.dumps({"clock_delay_ps": 120.0}))
    (run_dir / "lane.log").write_text("".join(f"{name} = {value}\n" for name, value in LANE_LOG.items()))
    write_scan(run_dir / "lane/scan.csv", scan_rows)


@pytest.fixture
def fake_eye(tmp_path, monkeypatch):
    def place(peak_ps, odd_ps=None, late=8.0):
        text = FAKE_EYE.replace("EVEN", repr(peak_ps)).replace("ODD", repr(peak_ps if odd_ps is None else odd_ps))
        script.write_text(f"#!{sys.executable} -S\n" + text.replace("LATE", repr(late)))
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
    assert figures["lane_width_at_scan_end"] == 0 and figures["model_width_at_scan_end"] == 0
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


def test_model_scan_holds_the_bit_across_the_lane_scan(tmp_path, fake_eye):
    # one scan a UI each way about the phase at offset 0, so the model covers every offset of the lane's scan
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    result = ms.scan_run(run_dir, 1, 1e-12, None, 5)
    assert result["model"]["offset"].tolist() == SHORT.tolist()
    log = (run_dir / "lane/margin_scan.log").read_text()
    assert log.count("$ ") == 1 and "--scan-ps 71 " in log and "--phase-ps 125.000 " in log


@pytest.mark.parametrize("even, odd, late, centres", [
    # a triangle is centred on its peak; a lopsided one falls to half at -6.25 and +12.5 ps from it
    (130.0, 128.0, 8.0, (5.0, 3.0)),
    (128.0, 131.0, 4.0, (3.0 + 3.125, 6.0 + 3.125)),
])
def test_model_eye_centre_against_the_edge_and_the_instant(tmp_path, fake_eye, even, odd, late, centres):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    fake_eye(even, odd, late)
    figures = ms.scan_run(run_dir, 0.5, 1e-12, None, 5)["figures"]

    # the model's phase at offset 0 is 125 ps, and its characterised instant (phase 120 ps) lies at -5 ps
    for half, centre in zip(("even", "odd"), centres):
        assert figures[f"model_eye_centre_{half}_ps"] == pytest.approx(centre, abs=1e-6)
        assert figures[f"model_eye_centre_{half}_instant_ps"] == pytest.approx(centre + 5, abs=1e-6)
        lane = LANE_LOG[f"eye_centre_{half}_instant_ps"]
        assert figures[f"lane_eye_centre_{half}_instant_ps"] == lane
        assert figures[f"lane_centre_after_model_{half}_ps"] == pytest.approx(lane - centre - 5, abs=1e-6)


@pytest.mark.parametrize("drop", ["eye_centre_odd_instant_ps", "eye_centre_even_ps"])
def test_run_without_the_lane_centres_fails(tmp_path, fake_eye, drop):
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    (run_dir / "lane.log").write_text("".join(f"{name} = {value}\n" for name, value in LANE_LOG.items()
                                              if name != drop))
    with pytest.raises(ms.MarginError, match=drop):
        ms.scan_run(run_dir, 1, 1e-12, None, 5)
    (run_dir / "lane.log").unlink()
    with pytest.raises(ms.MarginError, match="cannot read"):
        ms.scan_run(run_dir, 1, 1e-12, None, 5)


def test_signoff_run_gives_the_three_corners(tmp_path, fake_eye, capsys):
    for corner in ("tt", "ss", "ff"):
        write_run(tmp_path / "spec/lane" / corner, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    assert ms.signoff_runs(tmp_path) == [tmp_path / "spec/lane" / corner for corner in ("tt", "ss", "ff")]
    png = tmp_path / "scan.png"
    assert ms.main(["--signoff-run", str(tmp_path), "--shift-ps", "5", "--png", str(png)]) == 0
    assert capsys.readouterr().out.count("model_eye_width_ps = 25.00") == 3
    assert png.stat().st_size > 5000

    (tmp_path / "spec/lane/ss/lane/scan.csv").unlink()
    with pytest.raises(ms.MarginError, match="ss"):
        ms.signoff_runs(tmp_path)
    assert ms.main(["--signoff-run", str(tmp_path), "--png", str(png)]) == 1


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


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("print(f\"scan", "if k: print(f\"scan"), "scan lines"),
    (lambda text: text.replace("{min(even, odd) - 30:.3f}\")", "nan\")"), "garbled scan line"),
    (lambda text: text.replace("{even:.3f} {odd:.3f}", "{even:.3f}"), "garbled scan line"),
])
def test_run_with_a_garbled_model_scan_fails(tmp_path, fake_eye, edit, message):
    ms.EYE.write_text(edit(ms.EYE.read_text()))
    run_dir = tmp_path / "tt"
    write_run(run_dir, [(o, *triangle([o, o], 0, 60, 4)) for o in SHORT])
    with pytest.raises(ms.MarginError, match=message):
        ms.scan_run(run_dir, 1, 1e-12, None, 0)
