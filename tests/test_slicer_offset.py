import concurrent.futures
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
import slicer_offset as so  # noqa: E402

LSB = 1.9e-3
CASES = Path(__file__).resolve().parent / "cases" / "slicer_offset"
TRAINED = {"boost": 7, "gain": 18, "h1": 11, "h2": -2}
# the codes that the model trained at tt in the sign-off run of commit 29778dc
TRAINED_TT = {"boost": 4, "gain": 23, "h1": 11, "h2": 0}


def fake_cells(nfin=4, devices=3):
    cells = {}
    for _, cell in so.INSTANCES:
        lines = [f".subckt {cell} a b vdd vss" + (" params: clear_qb_fins=6" if cell == "slicer" else "")]
        lines += [f"N{k} a b vss vss nmos_lvt l=20n nfin={nfin}" for k in range(devices)]
        lines += ["R1 a b 1k", f".ends {cell}"]
        cells[cell.lower()] = lines
    return cells


# mismatch draws

def test_sigma_scales_with_fins():
    assert so.vth_sigma(1) == pytest.approx(0.020)
    assert so.vth_sigma(4) == pytest.approx(0.010)
    assert so.vth_sigma(12) == pytest.approx(0.020 / math.sqrt(12))
    with pytest.raises(so.BenchError):
        so.vth_sigma(0)


def test_draw_spread_follows_fin_count():
    for nfin, sigma in [(1, 0.020), (16, 0.005)]:
        values = np.array(list(so.draw(fake_cells(nfin, 200), seed=5).values()))
        assert values.size == 200 * len(so.INSTANCES)
        assert np.std(values) == pytest.approx(sigma, rel=0.1)
        assert abs(np.mean(values)) < 3 * sigma / math.sqrt(values.size)


def test_draw_is_fixed_by_seed_and_independent_between_instances():
    cells = fake_cells()
    first, again, other = so.draw(cells, 7), so.draw(cells, 7), so.draw(cells, 8)
    assert first == again
    assert first != other
    assert first[("tap1", "n0")] != first[("tap2", "n0")]
    assert first[("data", "n1")] != first[("err", "n1")]
    assert first[("refd", "n2")] != first[("refe", "n2")]


def test_drawn_cells_are_renamed_copies_with_their_own_draws():
    cells = fake_cells()
    values = so.draw(cells, 3)
    text = so.drawn_cells(cells, values)
    assert ".subckt slicer_data a b vdd vss" in text and ".ends slicer_err" in text
    device_lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(device_lines) == 3 * len(so.INSTANCES)
    assert all(line.count("delvtrand=") == 1 for line in device_lines)
    assert f"delvtrand={values[('refe', 'n2')]:.6e}" in text
    assert "R1 a b 1k" in text


def test_netlist_faults_fail():
    with pytest.raises(so.BenchError):
        so.transistors([".subckt c a", "N1 a a 0 0 nmos_lvt l=20n", ".ends c"])
    with pytest.raises(so.BenchError):
        so.transistors([".subckt c a", "N1 a a 0 0 nmos_lvt nfin=2 delvtrand=0.01", ".ends c"])
    with pytest.raises(so.BenchError):
        so.copies({"c": [".subckt c a", "X1 a other", ".ends c"]}, "c", "top")
    with pytest.raises(so.BenchError):
        so.transistors([".subckt c a", "N1 a a 0 0 nmos_lvt nfin={width}", ".ends c"])
    with pytest.raises(so.BenchError):
        so.copies({"c": [".subckt c a", "X1 a leg size=2", ".ends c"],
                   "leg": [".subckt leg a", "N1 a a 0 0 nmos_lvt nfin=1", ".ends leg"]}, "c", "top")
    with pytest.raises(so.BenchError):
        so.subcircuits(".subckt c a\nN1 a a 0 0 nmos_lvt nfin=2\n")
    with pytest.raises(so.BenchError):
        so.draw({"slicer": [".subckt slicer a", "N1 a a 0 0 nmos_lvt nfin=2", ".ends slicer"]}, 1)


def test_nested_calls_get_their_own_copies_fins_and_draws():
    cells = {
        "c": [".subckt c a b", "X1 a mid leg nfin=3", "X2 mid b leg", "N0 a b 0 0 nmos_lvt nfin=4", ".ends c"],
        "leg": [".subckt leg d s nfin=1", "N1 d d s 0 nmos_lvt l=20n nfin={nfin} asej={nfin*1e-15}",
                "N2 d d s 0 nmos_lvt l=20n nfin={2*nfin}", ".ends leg"],
    }
    found = so.copies(cells, "c", "top")
    assert [path for path, _ in found] == ["top.x1", "top.x2", "top"]
    assert [so.transistors(lines) for _, lines in found] == [
        [("n1", 3), ("n2", 6)], [("n1", 1), ("n2", 2)], [("n0", 4)]]
    top = found[-1][1]
    assert top[0] == ".subckt c_top a b"
    assert "X1 a mid leg_top_x1" in top and "X2 mid b leg_top_x2" in top
    assert found[0][1][0] == ".subckt leg_top_x1 d s"
    assert "asej={(3)*1e-15}" in found[0][1][1]


def test_subcircuits_join_continuations_and_drop_comments():
    cells = so.subcircuits("* top\n.SUBCKT Slicer a b\n* comment\nN1 a b 0 0 nmos_lvt\n+ l=20n nfin=12\n.ends\n")
    assert cells["slicer"] == [".SUBCKT Slicer a b", "N1 a b 0 0 nmos_lvt l=20n nfin=12", ".ends"]
    assert so.transistors(cells["slicer"]) == [("n1", 12)]


# codes

def test_code_bits_are_twos_complement():
    assert so.code_bits(0) == [0] * 8
    assert so.code_bits(-1) == [1] * 8
    assert so.code_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert so.code_bits(-128) == [0] * 7 + [1]
    assert so.code_bits(127) == [1] * 7 + [0]
    for bad in (128, -129):
        with pytest.raises(so.BenchError):
            so.code_bits(bad)


def test_tap_bits_are_sign_magnitude():
    assert so.tap_bits(0) == [0] * 6
    assert so.tap_bits(11) == [1, 1, 0, 1, 0, 0]
    assert so.tap_bits(-1) == [1, 0, 0, 0, 0, 1]
    assert so.tap_bits(31) == [1] * 5 + [0]
    assert so.tap_bits(-31) == [1] * 6
    for bad in (32, -32):
        with pytest.raises(so.BenchError):
            so.tap_bits(bad)


def test_offset_binary_to_signed():
    assert [so.signed_code(v) for v in (0, 127, 128, 255)] == [-128, -1, 0, 127]
    for bad in (-1, 256):
        with pytest.raises(so.BenchError):
            so.signed_code(bad)


def test_final_code_is_trim_plus_the_error_move_saturated():
    assert so.final_data_code(10, -4, -7) == 7
    assert so.final_data_code(-7, -7, -4) == -4
    assert so.final_data_code(120, -10, 5) == 127
    assert so.final_data_code(-120, 10, -5) == -128
    assert so.saturate(127) == 127 and so.saturate(128) == 127 and so.saturate(-129) == -128


# trained state

def test_trained_codes_known_answer():
    assert so.read_trained_codes(CASES / "codes.json") == {"boost": 4, "gain": 26, "h1": 15, "h2": -1}


@pytest.mark.parametrize("change", [
    {"gain": None}, {"h2": None}, {"gain": 26.5}, {"gain": "26"}, {"h1": True},
    {"boost": 8}, {"gain": -1}, {"gain": 64}, {"h1": 32}, {"h2": -32},
])
def test_trained_codes_garbled_fail(tmp_path, change):
    codes = json.loads((CASES / "codes.json").read_text())
    for key, value in change.items():
        if value is None:
            del codes[key]
        else:
            codes[key] = value
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(codes))
    with pytest.raises(so.BenchError):
        so.read_trained_codes(path)


def test_trained_codes_missing_or_cut_short_fail(tmp_path):
    for path in (tmp_path / "absent.json", CASES / "codes_cut_short.json"):
        with pytest.raises(so.BenchError):
            so.read_trained_codes(path)
    (tmp_path / "list.json").write_text("[4, 26, 15, -1]")
    with pytest.raises(so.BenchError):
        so.read_trained_codes(tmp_path / "list.json")


def fake_training(monkeypatch, written):
    def characterise(folder, corner, touchstone, report=print):
        return {"corner": corner}

    def train(folder, files):
        print("lms_words = 1")
        if written is not None:
            (folder / "codes.json").write_text(written)

    monkeypatch.setattr(so.characterise, "characterise", characterise)
    monkeypatch.setattr(so.hesvar_bench, "train", train)


def test_train_reads_the_codes_that_training_wrote(tmp_path, monkeypatch):
    fake_training(monkeypatch, (CASES / "codes.json").read_text())
    assert so.train(tmp_path, "ss") == {"boost": 4, "gain": 26, "h1": 15, "h2": -1}
    assert "lms_words = 1" in (tmp_path / "training/figures.log").read_text()


@pytest.mark.parametrize("written", [None, "", (CASES / "codes_cut_short.json").read_text()])
def test_train_without_good_codes_fails(tmp_path, monkeypatch, written):
    # a codes file left by an earlier run must not stand in for a training that wrote none
    (tmp_path / "training").mkdir()
    (tmp_path / "training/codes.json").write_text((CASES / "codes.json").read_text())
    fake_training(monkeypatch, written)
    with pytest.raises(so.BenchError):
        so.train(tmp_path, "ss")


def test_failed_training_fails(tmp_path, monkeypatch):
    def characterise(folder, corner, touchstone, report=print):
        raise so.characterise.CharacteriseError("ngspice failed on ac")

    monkeypatch.setattr(so.characterise, "characterise", characterise)
    with pytest.raises(so.BenchError, match="ngspice failed on ac"):
        so.train(tmp_path, "tt")


def test_cells_for_the_training_are_required():
    cells = {cell: [] for cell in lane.LEAVES}
    so.check_cells(cells)
    for cell in ("clock_buffer", "deserializer"):
        with pytest.raises(so.BenchError, match=cell):
            so.check_cells({name: body for name, body in cells.items() if name != cell})


# clock

def test_clock_source_matches_the_lane():
    points = so.clock_points()
    levels = [v for _, v in points]
    assert min(levels) == pytest.approx(0.25) and max(levels) == pytest.approx(0.45)
    # 400 mVppd open circuit, differential
    assert 2 * (max(levels) - min(levels)) == pytest.approx(0.4)
    assert points[0] == (0.0, pytest.approx(0.25))
    rising = [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 > v0]
    falling = [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 < v0]
    assert len(rising) == 1 and len(falling) == 1
    assert rising[0][1] - rising[0][0] == pytest.approx(20e-12)
    assert (rising[0][0] + rising[0][1]) / 2 == pytest.approx(so.CLOCK_FIRST)
    assert (falling[0][0] + falling[0][1]) / 2 == pytest.approx(so.CLOCK_FIRST + lane.UI)
    assert so.run_end() > (falling[0][0] + falling[0][1]) / 2 + 50e-12
    assert rising[0][0] > so.HOLD_RELEASE + so.HOLD_RAMP


def test_pin_swing_and_header_resistor_scale():
    assert so.pin_swing(1.0) == pytest.approx(0.05)
    assert so.pin_swing(1.2) == pytest.approx(0.1 * 60 / 110)
    assert so.header_param((CASES / "header.spice").read_text(), "res_scale") == pytest.approx(1.2)
    for text in ("* tt\n", ".param res_scale=1\n.param res_scale=1.2\n", ".param res_scale=high\n",
                 ".param res_scale=0\n"):
        with pytest.raises(so.BenchError):
            so.header_param(text, "res_scale")


def test_buffer_hold_puts_the_inputs_at_the_low_half_of_the_clock():
    text = so.buffer_hold((0.33, 0.34), 0.05)
    assert "Bholdp xclk.ap 0 I = (v(xclk.ap) - 0.28) * v(hold)" in text
    assert "Bholdn xclk.an 0 I = (v(xclk.an) - 0.39) * v(hold)" in text


def test_bench_circuit_clocks_through_the_buffer_with_the_trained_taps():
    codes = so.Codes(boost=4, gain=26, h1=15, h2=-1, data=3, error=-40)
    text = so.circuit(0.665, codes, 0.0, so.buffer_hold((0.33, 0.34), 0.05))
    assert "pulse(" not in text
    assert "Xclk ckp ckn ck0 ck180 dck0 dck180 vdd 0 clock_buffer_clk" in text
    assert "Rckp cksp ckp 50" in text and "Rckn cksn ckn 50" in text
    assert "Xtap1 h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 " in text
    sources = dict(re.findall(r"^V(\S+) \S+ 0 dc (\S+)$", text, re.MULTILINE))
    assert [float(sources[f"h1_{bit}"]) for bit in range(6)] == [0.665 * b for b in so.tap_bits(15)]
    assert [float(sources[f"h2_{bit}"]) for bit in range(6)] == [0.665 * b for b in so.tap_bits(-1)]
    assert float(sources["decp"]) == pytest.approx(0.665)
    assert "Xsum vp vn decp decn decp decn " in text
    for net in ("ck0", "ck180", "dck0", "dck180"):
        assert re.search(rf"^C\S+ {net} 0 ", text, re.MULTILINE)
    stop = re.search(r"^Bresolved resolved 0 V = (.*)$", text, re.MULTILINE).group(1)
    assert "xdata.op" in stop and "xerr.op" in stop
    stop = re.search(r"^Bresolved resolved 0 V = (.*)$", so.circuit(0.665, codes, 0.0, watch=("error",)),
                     re.MULTILINE).group(1)
    assert "xdata" not in stop and "v(ee)" in stop
    assert re.search(r"^Bfell fell 0 V = \(time > 8\.64\d*e-11\) \* \(v\(ck0\) < 0\.5985\)$", text, re.MULTILINE)


# searches

def test_search_step_matches_offset_cal():
    assert so.search_step(0x80, 0, True) == 0xC0
    assert so.search_step(0x80, 0, False) == 0x40
    assert so.search_step(0x41, 7, False) == 0x40
    assert so.search_step(0x41, 7, True) == 0x41


@pytest.mark.parametrize("threshold", [-128, -77, -1, 0, 1, 42, 126, 127])
def test_binary_search_finds_the_last_code_deciding_one(threshold):
    tested = []

    def one_at(code):
        tested.append(code)
        return code <= threshold

    assert so.binary_search(one_at, 8, -128) == threshold
    assert tested[0] == 0 and tested[1] == (64 if threshold >= 0 else -64)
    assert len(tested) == 8


def test_binary_search_never_one_ends_at_the_bottom():
    assert so.binary_search(lambda code: False, 8, -128) == -128


@pytest.mark.parametrize("trim, threshold, runs", [(-5, -11, 6), (3, 20, 6), (-5, 40, 14), (0, -100, 14),
                                                   (120, 127, 6), (-120, -128, 6)])
def test_centred_code_window_and_fallback(trim, threshold, runs):
    tested = []

    def one_at(code):
        tested.append(code)
        return code <= threshold

    assert so.centred_code(one_at, trim) == threshold
    assert len(tested) == runs


class FakePath:
    """Slicers with fixed thresholds against an ideal 1.9 mV ref step.

    The summer output is the path's centre, muted or loaded, plus the path gain times the pad drive, less the
    taps' level while the previous decisions are held at +1; the gain probe also reads them reversed.
    """

    def __init__(self, data_offset, error_offset, muted_centre, loaded_centre, tap_level=0.0, gain=0.12):
        self.data_offset, self.error_offset = data_offset, error_offset
        self.muted_centre, self.loaded_centre = muted_centre, loaded_centre
        self.tap_level, self.gain = tap_level, gain
        self.runs, self.watched = [], []

    def summer(self, codes, drive, decision=1):
        centre = self.muted_centre if codes.gain == 0 else self.loaded_centre
        taps = self.tap_level if (codes.h1, codes.h2) != (0, 0) else 0.0
        return centre + self.gain * drive - decision * taps

    def decide(self, codes, drive=0.0, gain_probe=False, watch=so.BOTH):
        self.runs.append((codes, drive))
        self.watched.append(watch)
        level = self.summer(codes, drive)
        decision = so.Decision(level, codes.data * LSB, codes.error * LSB,
                               level > codes.data * LSB + self.data_offset,
                               level > codes.error * LSB + self.error_offset)
        if gain_probe:
            decision.moved = self.summer(codes, drive + so.GAIN_PROBE)
            decision.reversed = self.summer(codes, drive, decision=-1)
        return decision


@pytest.mark.parametrize("data_offset, error_offset, tap_level", [(10.3e-3, -4.1e-3, 0.0), (-10.3e-3, 4.1e-3, 0.0),
                                                                  (10.3e-3, -4.1e-3, 21e-3), (-10.3e-3, 4.1e-3, -9e-3)])
def test_calibration_trims_and_centres(data_offset, error_offset, tap_level):
    path = FakePath(data_offset, error_offset, muted_centre=1.0e-3, loaded_centre=6.0e-3, tap_level=tap_level)
    result = so.calibrate(path.decide, TRAINED)
    assert result["trim_data"] == math.floor((1.0e-3 - data_offset) / LSB)
    assert result["trim_error"] == math.floor((1.0e-3 - error_offset) / LSB)
    # the error slicer is centred on the mean of the two decisions, whatever the taps' level
    assert result["centred_error"] == math.floor((6.0e-3 - error_offset) / LSB)
    assert result["before"] == pytest.approx(data_offset - 1.0e-3, abs=LSB / 2)
    assert result["ref_step"] == pytest.approx(LSB)
    assert result["probe"]["centre"] == pytest.approx(6.0e-3)
    assert result["probe"]["tap_level"] == pytest.approx(tap_level)
    assert result["failures"] == []
    muted, loaded = path.runs[:8], path.runs[8:]
    assert all((codes.gain, codes.h1, codes.h2, codes.boost) == (0, 0, 0, 7) for codes, _ in muted)
    assert all((codes.gain, codes.h1, codes.h2) == (18, 11, -2) for codes, _ in loaded)
    assert all(codes.data == result["trim_data"] for codes, _ in loaded)
    assert all(drive == pytest.approx(tap_level / 0.12) for _, drive in loaded[1:])
    # the centring runs wait for the error slicer alone, whose data slicer may sit anywhere
    assert path.watched[:8] == [so.BOTH] * 8 and path.watched[9:] == [("error",)] * (len(path.runs) - 9)


@pytest.mark.parametrize("data_offset, code", [(0.5, -128), (-0.5, 127)])
def test_calibration_at_an_end_fails(data_offset, code):
    path = FakePath(data_offset, 0.0, 0.0, 0.0)
    result = so.calibrate(path.decide, TRAINED)
    assert result["trim_data"] == code
    assert result["failures"] == ["data"]
    assert so.calibration_failed(code, 1, 2) is False
    assert so.calibration_failed(0, 0, 1) is False


class FakeSeed:
    def __init__(self, path):
        self.decide = path.decide


@pytest.mark.parametrize("data_offset, tap_level", [(3.1e-3, 21e-3), (-3.1e-3, 21e-3), (3.1e-3, -15e-3)])
def test_pad_threshold_is_taken_against_the_mean_of_both_decisions(data_offset, tap_level):
    path = FakePath(data_offset, 0.0, muted_centre=0.0, loaded_centre=2.0e-3, tap_level=tap_level)
    codes = so.Codes(boost=7, gain=18, h1=11, h2=-2, data=0, error=0)
    result = so.pad_threshold(FakeSeed(path), codes)
    assert result["bracketed"]
    # the flip lies at the data threshold, data_offset, and the centre at 2 mV
    assert result["offset"] == pytest.approx(data_offset - 2.0e-3, abs=result["resolution"])
    assert result["centre"] == pytest.approx(2.0e-3)
    assert result["tap_level"] == pytest.approx(tap_level)
    assert result["ref_data"] == 0.0
    assert set(path.watched) == {("data",)}


def fake_probe(threshold, centre=2e-3, gain=0.12, start=0.0):
    calls = []

    def probe(drive):
        level = centre + gain * drive
        calls.append(drive)
        return level, level > threshold

    level = centre + gain * start
    return probe, (start, level, level > threshold), gain, calls


@pytest.mark.parametrize("offset", [3.3e-3, -3.3e-3, 0.1e-3, -0.1e-3, 40e-3, -40e-3])
def test_threshold_search_finds_the_flip(offset):
    probe, first, gain, calls = fake_probe(2e-3 + offset)
    result = so.threshold_search(probe, first, gain, 2e-3)
    assert result["bracketed"]
    assert result["resolution"] <= so.BRACKET_WIDTH / 2
    assert result["offset"] == pytest.approx(offset, abs=result["resolution"])
    assert len(calls) <= 10


def test_threshold_search_with_a_negative_path_gain():
    probe, first, gain, _ = fake_probe(2e-3 - 5e-3, gain=-0.2)
    result = so.threshold_search(probe, first, gain, 2e-3)
    assert result["offset"] == pytest.approx(-5e-3, abs=result["resolution"])


@pytest.mark.parametrize("start", [0.1, -0.1])
def test_threshold_search_from_a_first_drive_against_another_centre(start):
    # the search starts where the first drive put the summer, and the offset is taken against the centre given
    probe, first, gain, calls = fake_probe(4.5e-3, start=start)
    result = so.threshold_search(probe, first, gain, 1.0e-3)
    assert result["offset"] == pytest.approx(3.5e-3, abs=result["resolution"])
    assert len(calls) <= 10


def test_threshold_beyond_the_search_is_reported_unbracketed():
    probe, first, gain, _ = fake_probe(2e-3 + 0.5)
    result = so.threshold_search(probe, first, gain, 2e-3)
    assert not result["bracketed"]
    assert result["offset"] >= so.BRACKET_LIMIT * 0.999


def test_threshold_search_faults_fail():
    probe, first, _, _ = fake_probe(3e-3)
    with pytest.raises(so.BenchError):
        so.threshold_search(probe, first, 0.001, 2e-3)
    with pytest.raises(so.BenchError):
        so.threshold_search(probe, first, float("nan"), 2e-3)

    def read_backwards(drive):
        return 2e-3 - 0.12 * drive, 2e-3 + 0.12 * drive > 3e-3

    with pytest.raises(so.BenchError):
        so.threshold_search(read_backwards, (0.0, 2e-3, False), 0.12, 2e-3)


# worst pick and report

def test_worst_offset_in_both_orders():
    assert so.worst_offset([3.0, -5.0]) == (5.0, 1)
    assert so.worst_offset([-5.0, 3.0]) == (5.0, 0)
    assert so.worst_offset([4.0, 1.0, -2.0]) == (4.0, 0)
    with pytest.raises(so.BenchError):
        so.worst_offset([])
    with pytest.raises(so.BenchError):
        so.worst_offset([1.0, float("nan")])


def test_summary_figures():
    results = [{"seed": s, "offset": o, "before": b, "resolution": 1e-4, "bracketed": True, "failures": f,
                "trim_data": 0, "trim_error": 0, "centred_error": 0, "final_data": 0, "path_gain": 0.1, "runs": 20,
                "unresolved": u}
               for s, o, b, f, u in [(1, 2e-3, 10e-3, [], 0), (2, -6e-3, -10e-3, ["data"], 2), (3, 1e-3, 0.0, [], 1)]]
    figures = so.summary(results, ratio=0.8)
    assert figures["worst_seed"] == 2
    assert figures["offset_max_mv"] == pytest.approx(6.0)
    assert figures["offset_mean_mv"] == pytest.approx(-1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([2, -6, 1], ddof=1))
    assert figures["offset_before_trim_sigma_mv"] == pytest.approx(8.0)
    assert figures["calibration_failures"] == 1 and figures["seeds"] == 3
    assert figures["unresolved_decisions"] == 3
    assert figures["resolution_mv"] == pytest.approx(0.1)
    assert "-8.00" in so.table(results, 0.8).splitlines()[2].split()


def flip(threshold, ref_data, bracketed=True):
    return {"centre": 1e-3, "offset": threshold - 1e-3, "ref_data": ref_data, "bracketed": bracketed}


def test_input_ratio_known_answer():
    assert so.input_ratio(flip(-12e-3, -16e-3), flip(13.5e-3, 14e-3)) == pytest.approx(0.85)
    assert so.input_ratio(flip(13.5e-3, 14e-3), flip(-12e-3, -16e-3)) == pytest.approx(0.85)
    with pytest.raises(so.BenchError):
        so.input_ratio(flip(-12e-3, -16e-3, bracketed=False), flip(13.5e-3, 14e-3))
    with pytest.raises(so.BenchError):
        so.input_ratio(flip(-12e-3, 14e-3), flip(13.5e-3, 14e-3))
    with pytest.raises(so.BenchError):
        so.input_ratio(flip(13.5e-3, -16e-3), flip(-12e-3, 14e-3))


# readers

GOOD_LOG = "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5.3e-11 1\nfinished\n"


def test_read_decision_known_answer():
    decision = so.read_decision(GOOD_LOG, 0.7, gain_probe=False)
    assert decision.centre == pytest.approx(0.0046)
    assert decision.ref_data == pytest.approx(0.0210) and decision.ref_error == pytest.approx(-0.0051)
    assert decision.one_data and not decision.one_error and decision.resolved
    late = so.read_decision(GOOD_LOG.replace("5.3e-11 1", "1.2e-10 0"), 0.7, gain_probe=False)
    assert late.one_data and not late.resolved


@pytest.mark.parametrize("log", [
    "state 0.0046 0.0210 -0.0051\nfinished\n",
    "decision 0.6999 0.0001 5.3e-11 1\nfinished\n",
    "state 0.0046 0.02x0 -0.0051\ndecision 0.6999 0.0001 5.3e-11 1\n",
    "state 0.0046 0.0210\ndecision 0.6999 0.0001 5.3e-11 1\n",
    "state 0.0046 0.0210 nan\ndecision 0.6999 0.0001 5.3e-11 1\n",
    "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5.3e-11\n",
    "state 0.0046 0.0210 -0.0051\ndecision 1.4 0.0001 5.3e-11 1\n",
    "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5e-9 1\n",
    # a run that reached its end saw neither a resolution nor the fall of ck0
    f"state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 {so.run_end():.6e} 0\n",
    GOOD_LOG + "state 0.0046 0.0210 -0.0051\n",
])
def test_read_decision_garbled_fails(log):
    with pytest.raises(so.BenchError):
        so.read_decision(log, 0.7, gain_probe=False)


def test_read_decision_needs_the_gain_probe_when_asked():
    for extra in ("", "moved 0.0052\n", "reversed 0.0452\n", "moved 0.0052\nreversed nan\n"):
        with pytest.raises(so.BenchError):
            so.read_decision(GOOD_LOG + extra, 0.7, gain_probe=True)
    decision = so.read_decision(GOOD_LOG + "moved 0.0052\nreversed 0.0452\n", 0.7, gain_probe=True)
    assert decision.moved == pytest.approx(0.0052) and decision.reversed == pytest.approx(0.0452)


def test_seed_settles_once_the_path_codes_change(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    circuit_seed = so.Seed(tmp_path / "seed", CASES / "header.spice", fake_cells(), 0.7, 1)
    names, decks = [], []

    def run(name, text):
        names.append(name)
        decks.append(text)
        circuit_seed.nodes = {"sump": 0.55, "xclk.ap": 0.33, "xclk.an": 0.34}
        return GOOD_LOG

    circuit_seed.run = run
    muted = so.Codes(boost=4, gain=0, h1=0, h2=0, data=0, error=0)
    loaded = so.Codes(boost=4, gain=26, h1=15, h2=0, data=0, error=0)
    for codes in (muted, muted, loaded, so.Codes(4, 26, 15, 0, 5, -3)):
        circuit_seed.decide(codes)
    assert names == ["start", "step00", "step01", "settle02", "step02", "step03"]
    assert circuit_seed.trip == (0.33, 0.34)
    assert "Bholdp" not in decks[0] and "Bholdp" in decks[3]
    assert ".nodeset" in decks[3] and "tran" not in decks[3]
    assert circuit_seed.swing == pytest.approx(so.pin_swing(1.2))


def test_read_nodes():
    latches = "qe = 3.1e-01\nqbe = 3.2e-01\nee = 3.4e-01\neeb = 3.3e-01\nxclk.ap = 3.3e-01\nxclk.an = 3.4e-01\n"
    nodes = so.read_nodes("sump = 5.5e-01\nsumn = 5.4e-01\n" + latches + "n.xdata.ninp#di = 1e-03\nvstim#branch = 0\n")
    assert nodes == {"sump": 0.55, "sumn": 0.54, "qe": 0.31, "qbe": 0.32, "ee": 0.34, "eeb": 0.33,
                     "xclk.ap": 0.33, "xclk.an": 0.34}
    with pytest.raises(so.BenchError):
        so.read_nodes("sump = 5.5e-01\n" + latches)
    with pytest.raises(so.BenchError):
        so.read_nodes("sump = 5.5e-01\nsumn = 5.4e-01\n" + latches.replace("xclk.an", "xclk.bn"))
    with pytest.raises(so.BenchError):
        so.read_nodes("sump = nan\nsumn = 5.4e-01\n" + latches)


def test_node_sets_move_the_code_inverters():
    nodes = {"sump": 0.55, "vdd": 0.7, "refd3": 0.0, "h1_2": 0.7, "hold": 1.0, "decp": 0.7, "cksp": 0.25,
             "xrefd.codeb3": 0.7, "xgdac.gainb1": 0.7, "xtap1.sgnb": 0.7}
    text = so.node_sets(nodes, so.Codes(boost=7, gain=2, h1=-3, h2=3, data=8, error=-1), 0.7)
    assert "v(sump)=0.55" in text
    for driven in ("vdd", "refd3", "h1_2", "hold", "decp", "cksp"):
        assert f"v({driven})" not in text
    assert "v(qe)=0.35" in text and "v(eeb)=0.35" in text
    for node, level in [("xrefd.codeb3", "0"), ("xgdac.gainb1", "0"), ("xrefe.codeb7", "0"),
                        ("xrefd.codeb7", "0.7"), ("xgdac.gainb0", "0.7"), ("xtap1.sgnb", "0"), ("xtap2.sgnb", "0.7")]:
        assert re.search(rf"v\({re.escape(node)}\)={level}(\s|$)", text)


def test_fatal_lines_pass_only_a_report_right_after_the_stop():
    stopped = "1 : condition met: stop  when v(resolved) > 0.5\ndoAnalyses: Too many iterations without convergence\n"
    assert so.fatal_lines(stopped + "decision 0.003 0.003 4.25E-11\nfinished\n") == []
    assert so.fatal_lines("doAnalyses: Too many iterations without convergence\nfinished\n")
    assert so.fatal_lines("doAnalyses: pause requested\n") == []
    assert so.fatal_lines("Error: no such vector q\n")
    assert so.fatal_lines("Warning: timestep too small\n") == []


def test_ngspice_failure_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(so.BenchError):
        so.run_ngspice(tmp_path, "broken", "broken deck\nR1 a 0 nokit_model\n.control\nop\n.endc\n.end\n")


# deck: an offset planted on one input device of the data slicer, every other draw zero

def planted(tmp_path, delvtrand):
    # each thread writes its own header and netlist, so that neither reads the other's half-written file
    cells_folder = tmp_path / f"cells{delvtrand:+.3f}"
    cells_folder.mkdir()
    header, netlist, vdd = lane.own_header(cells_folder, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.run_seed(tmp_path / f"planted{delvtrand:+.3f}", header, cells, vdd, TRAINED_TT, seed=1,
                       sigma_one_fin=0.0, planted={("data", "ninp"): delvtrand})


def undrawn_ratio(tmp_path):
    tmp_path.mkdir()
    header, netlist, vdd = lane.own_header(tmp_path, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.nominal_ratio(tmp_path / "undrawn", header, cells, vdd, TRAINED_TT)


def test_planted_offset_is_trimmed_in_both_signs(tmp_path):
    plant = 10e-3
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        raised, lowered = pool.map(lambda value: planted(tmp_path, value), [plant, -plant])
        ratio = pool.submit(undrawn_ratio, tmp_path / "ratio").result()
    for result, sign in [(raised, 1), (lowered, -1)]:
        step = result["ref_step"]
        # a raised input device decides one at a lower input, so its threshold sits below the centre; the
        # before-trim threshold is in ref_dac volts, which the ref pair's lower gm makes larger than at the input
        assert plant - step / 2 <= -sign * result["before"] <= plant / 0.7 + step / 2
        # the trim is in ref_dac codes, so the ref pair's ratio to the input pair scales it
        assert result["trim_data"] == pytest.approx(sign * plant / (ratio * step), abs=1.5)
        assert abs(result["trim_error"]) <= 1
        assert result["bracketed"] and result["resolution"] <= so.BRACKET_WIDTH / 2
        # each of the three searches stops up to a code below its flip, so the data threshold ends within two
        # codes below the centre and one above it
        code = ratio * step
        assert -2 * code - result["resolution"] <= result["offset"] <= code + result["resolution"]
        assert result["failures"] == []


def test_error_slicer_takes_the_lane_s_parameters():
    calls = so.half_calls()
    assert calls["data"] == {}
    assert calls["err"] == {"clear_qb_fins": "24"}
    cells = fake_cells()
    cells["slicer"].insert(1, "N9 a b vss vss nmos_lvt l=20n nfin={clear_qb_fins}")
    copies = dict(so.all_copies(cells))
    assert "N9 a b vss vss nmos_lvt l=20n nfin={(24)}" in copies["err"]
    assert "N9 a b vss vss nmos_lvt l=20n nfin={(6)}" in copies["data"]
