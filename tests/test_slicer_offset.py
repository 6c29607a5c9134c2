import concurrent.futures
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


def fake_cells(nfin=4, devices=3):
    cells = {}
    for _, cell in so.INSTANCES:
        lines = [f".subckt {cell} a b vdd vss"]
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
    """Slicers with fixed thresholds against an ideal 1.9 mV ref step, the path's centre set by the gain."""

    def __init__(self, data_offset, error_offset, muted_centre, loaded_centre):
        self.data_offset, self.error_offset = data_offset, error_offset
        self.muted_centre, self.loaded_centre = muted_centre, loaded_centre
        self.runs = []

    def decide(self, codes):
        self.runs.append(codes)
        centre = self.muted_centre if codes.gain == 0 else self.loaded_centre
        return so.Decision(centre, codes.data * LSB, codes.error * LSB,
                           centre > codes.data * LSB + self.data_offset,
                           centre > codes.error * LSB + self.error_offset)


@pytest.mark.parametrize("data_offset, error_offset", [(10.3e-3, -4.1e-3), (-10.3e-3, 4.1e-3)])
def test_calibration_trims_and_centres(data_offset, error_offset):
    path = FakePath(data_offset, error_offset, muted_centre=1.0e-3, loaded_centre=6.0e-3)
    result = so.calibrate(path.decide, {"boost": 7, "gain": 18})
    assert result["trim_data"] == math.floor((1.0e-3 - data_offset) / LSB)
    assert result["trim_error"] == math.floor((1.0e-3 - error_offset) / LSB)
    assert result["centred_error"] == math.floor((6.0e-3 - error_offset) / LSB)
    assert result["before"] == pytest.approx(data_offset - 1.0e-3, abs=LSB / 2)
    assert result["ref_step"] == pytest.approx(LSB)
    assert result["failures"] == []
    assert all(codes.gain == 0 for codes in path.runs[:8]) and all(codes.gain == 18 for codes in path.runs[8:])
    assert all(codes.data == result["trim_data"] for codes in path.runs[8:])


@pytest.mark.parametrize("data_offset, code", [(0.5, -128), (-0.5, 127)])
def test_calibration_at_an_end_fails(data_offset, code):
    path = FakePath(data_offset, 0.0, 0.0, 0.0)
    result = so.calibrate(path.decide, {"boost": 7, "gain": 18})
    assert result["trim_data"] == code
    assert result["failures"] == ["data"]
    assert so.calibration_failed(code, 1, 2) is False
    assert so.calibration_failed(0, 0, 1) is False


def fake_probe(threshold, centre=2e-3, gain=0.12):
    calls = []

    def probe(drive):
        level = centre + gain * drive
        calls.append(drive)
        return level, level > threshold

    return probe, (centre, centre > threshold), gain, calls


@pytest.mark.parametrize("offset", [3.3e-3, -3.3e-3, 0.1e-3, -0.1e-3, 40e-3, -40e-3])
def test_threshold_search_finds_the_flip(offset):
    probe, first, gain, calls = fake_probe(2e-3 + offset)
    result = so.threshold_search(probe, first, gain)
    assert result["bracketed"]
    assert result["resolution"] <= so.BRACKET_WIDTH / 2
    assert result["offset"] == pytest.approx(offset, abs=result["resolution"])
    assert len(calls) <= 10


def test_threshold_search_with_a_negative_path_gain():
    probe, first, gain, _ = fake_probe(2e-3 - 5e-3, gain=-0.2)
    result = so.threshold_search(probe, first, gain)
    assert result["offset"] == pytest.approx(-5e-3, abs=result["resolution"])


def test_threshold_beyond_the_search_is_reported_unbracketed():
    probe, first, gain, _ = fake_probe(2e-3 + 0.5)
    result = so.threshold_search(probe, first, gain)
    assert not result["bracketed"]
    assert result["offset"] >= so.BRACKET_LIMIT * 0.999


def test_threshold_search_faults_fail():
    probe, first, _, _ = fake_probe(3e-3)
    with pytest.raises(so.BenchError):
        so.threshold_search(probe, first, 0.001)
    with pytest.raises(so.BenchError):
        so.threshold_search(probe, first, float("nan"))

    def read_backwards(drive):
        return 2e-3 - 0.12 * drive, 2e-3 + 0.12 * drive > 3e-3

    with pytest.raises(so.BenchError):
        so.threshold_search(read_backwards, (2e-3, False), 0.12)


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
                "trim_data": 0, "trim_error": 0, "centred_error": 0, "final_data": 0, "path_gain": 0.1, "runs": 20}
               for s, o, b, f in [(1, 2e-3, 10e-3, []), (2, -6e-3, -10e-3, ["data"]), (3, 1e-3, 0.0, [])]]
    figures = so.summary(results, ratio=0.8)
    assert figures["worst_seed"] == 2
    assert figures["offset_max_mv"] == pytest.approx(6.0)
    assert figures["offset_mean_mv"] == pytest.approx(-1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([2, -6, 1], ddof=1))
    assert figures["offset_before_trim_sigma_mv"] == pytest.approx(8.0)
    assert figures["calibration_failures"] == 1 and figures["seeds"] == 3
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

GOOD_LOG = "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5.3e-11\nfinished\n"


def test_read_decision_known_answer():
    decision = so.read_decision(GOOD_LOG, 0.7, gain_probe=False)
    assert decision.centre == pytest.approx(0.0046)
    assert decision.ref_data == pytest.approx(0.0210) and decision.ref_error == pytest.approx(-0.0051)
    assert decision.one_data and not decision.one_error


@pytest.mark.parametrize("log", [
    "state 0.0046 0.0210 -0.0051\nfinished\n",
    "decision 0.6999 0.0001 5.3e-11\nfinished\n",
    "state 0.0046 0.02x0 -0.0051\ndecision 0.6999 0.0001 5.3e-11\n",
    "state 0.0046 0.0210\ndecision 0.6999 0.0001 5.3e-11\n",
    "state 0.0046 0.0210 nan\ndecision 0.6999 0.0001 5.3e-11\n",
    "state 0.0046 0.0210 -0.0051\ndecision 1.4 0.0001 5.3e-11\n",
    "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5e-9\n",
    GOOD_LOG + "state 0.0046 0.0210 -0.0051\n",
])
def test_read_decision_garbled_fails(log):
    with pytest.raises(so.BenchError):
        so.read_decision(log, 0.7, gain_probe=False)


def test_read_decision_needs_the_gain_probe_when_asked():
    with pytest.raises(so.BenchError):
        so.read_decision(GOOD_LOG, 0.7, gain_probe=True)
    assert so.read_decision(GOOD_LOG + "moved 0.0052\n", 0.7, gain_probe=True).moved == pytest.approx(0.0052)


def test_read_nodes():
    latches = "qe = 3.1e-01\nqbe = 3.2e-01\nee = 3.4e-01\neeb = 3.3e-01\n"
    nodes = so.read_nodes("sump = 5.5e-01\nsumn = 5.4e-01\n" + latches + "n.xdata.ninp#di = 1e-03\nvstim#branch = 0\n")
    assert nodes == {"sump": 0.55, "sumn": 0.54, "qe": 0.31, "qbe": 0.32, "ee": 0.34, "eeb": 0.33}
    with pytest.raises(so.BenchError):
        so.read_nodes("sump = 5.5e-01\n" + latches)
    with pytest.raises(so.BenchError):
        so.read_nodes("sump = nan\nsumn = 5.4e-01\n" + latches)


def test_node_sets_move_the_code_inverters():
    nodes = {"sump": 0.55, "vdd": 0.7, "refd3": 0.0, "xrefd.codeb3": 0.7, "xgdac.gainb1": 0.7}
    text = so.node_sets(nodes, so.Codes(boost=7, gain=2, data=8, error=-1), 0.7)
    assert "v(sump)=0.55" in text and "v(vdd)" not in text and "v(refd3)" not in text
    assert "v(qe)=0.35" in text and "v(eeb)=0.35" in text
    for node, level in [("xrefd.codeb3", "0"), ("xgdac.gainb1", "0"), ("xrefe.codeb7", "0"),
                        ("xrefd.codeb7", "0.7"), ("xgdac.gainb0", "0.7")]:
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
    header, netlist, vdd = lane.own_header(tmp_path, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.run_seed(tmp_path / f"planted{delvtrand:+.3f}", header, cells, vdd, so.TRAINED["tt"], seed=1,
                       sigma_one_fin=0.0, planted={("data", "ninp"): delvtrand})


def undrawn_ratio(tmp_path):
    tmp_path.mkdir()
    header, netlist, vdd = lane.own_header(tmp_path, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.nominal_ratio(tmp_path / "undrawn", header, cells, vdd, so.TRAINED["tt"])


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
        assert abs(result["offset"]) <= step
        assert result["failures"] == []
