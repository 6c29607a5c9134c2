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


def test_threshold_shifts_sit_between_the_ref_dac_and_its_slicer():
    codes = so.Codes(boost=4, gain=26, h1=15, h2=-1, data=3, error=-40, data_shift=2e-3, error_shift=-6e-3)
    text = so.circuit(0.665, codes, 0.0)
    assert "Xdata sump sumn rdpk rdnk ck0 qe qbe vdd 0 slicer_data" in text
    assert "Xerr sump sumn repk renk ck0 ee eeb vdd 0 slicer_err" in text
    shifts = {name: float(value) for name, value in re.findall(r"^(Vsh\w+) \S+ \S+ dc (\S+)$", text, re.MULTILINE)}
    assert shifts == pytest.approx({"Vshdp": 1e-3, "Vshdn": -1e-3, "Vshep": -3e-3, "Vshen": 3e-3})
    unshifted = so.circuit(0.665, so.Codes(4, 26, 15, -1, 3, -40), 0.0)
    levels = re.findall(r"^Vsh\w+ \S+ \S+ dc (\S+)$", unshifted, re.MULTILINE)
    assert [float(level) for level in levels] == [0.0] * 4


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


# flip reading: a strongarm whose output difference grows from its input's distance to the flip and then
# saturates, as in the runs

TIME = np.arange(0.0, 100e-12, 1e-12)


def strongarm(x, flip, rising=True, gain=20.0, tau=4.4e-12, start=50e-12, common=0.0, time=TIME):
    distance = (x - flip) if rising else (flip - x)
    growth = np.exp(np.clip(time - start, 0, None) / tau) - 1
    return 0.6 * np.tanh((gain * distance * growth + common * (time > start)) / 0.6)


def reading(x, flip, rising=True, spread=0.0, **kwargs):
    diff = strongarm(x, flip, rising, **kwargs)
    return so.Reading(x, bool((diff[-1] > 0)), TIME, diff, spread)


@pytest.mark.parametrize("rising", [True, False])
def test_flip_between_two_runs_known_answer_in_both_orders(rising):
    flip = 2.3e-3
    low, high = reading(2.0e-3, flip, rising), reading(2.5e-3, flip, rising)
    for pair in ([low, high], [high, low]):
        estimate = so.flip_estimate(pair, rising)
        assert estimate.bracketed and (estimate.low, estimate.high) == (2.0e-3, 2.5e-3)
        assert estimate.flip == pytest.approx(flip, abs=2e-6)
        assert estimate.uncertainty == pytest.approx(0.05e-3)


def test_flip_uses_the_nearest_pair_and_extrapolates_beyond_one_side():
    flip = -4.0e-3
    runs = [reading(x, flip) for x in (-9e-3, -4.2e-3, -3.9e-3, 3e-3)]
    estimate = so.flip_estimate(runs, True)
    assert (estimate.low, estimate.high) == (-4.2e-3, -3.9e-3)
    assert estimate.flip == pytest.approx(flip, abs=3e-6)
    beyond = so.flip_estimate([reading(-1e-3, flip), reading(-2e-3, flip)], True)
    assert not beyond.bracketed
    assert beyond.flip == pytest.approx(flip, abs=0.2e-3)
    assert beyond.uncertainty > 0.3e-3


def test_flip_reading_is_not_fooled_by_an_early_common_swing():
    flip = 1.0e-3
    runs = [reading(x, flip, common=2e-3) for x in (0.8e-3, 1.3e-3)]
    assert so.flip_estimate(runs, True).flip == pytest.approx(flip, abs=0.03e-3)


def test_flip_reading_faults_fail():
    flip = 1.0e-3
    with pytest.raises(so.BenchError):
        so.flip_estimate([reading(0.5e-3, flip)], True)
    with pytest.raises(so.BenchError):
        so.flip_estimate([reading(0.5e-3, flip), reading(0.5e-3, flip)], True)
    # a repeated run does not stand in for a second input
    repeated = so.flip_estimate([reading(0.8e-3, flip), reading(0.8e-3, flip), reading(1.2e-3, flip)], True)
    assert repeated.flip == pytest.approx(flip, abs=2e-6)
    # a one below a zero on a rising input is not a slicer
    crossed = [so.Reading(0.5e-3, True, TIME, strongarm(0.5e-3, 0.0)), so.Reading(1.5e-3, False, TIME,
                                                                                      strongarm(1.5e-3, 2.0e-3))]
    with pytest.raises(so.BenchError, match="monotonic"):
        so.flip_estimate(crossed, True)
    # two runs that saturated before sharing an instant within the linear limit
    flat = [so.Reading(x, x > 0, TIME, np.full(TIME.size, 0.6 if x > 0 else -0.6)) for x in (-1e-3, 1e-3)]
    with pytest.raises(so.BenchError, match="linear"):
        so.flip_estimate(flat, True)


def test_a_run_that_did_not_decide_is_left_out():
    flip = 1.0e-3
    late = reading(0.9e-3, flip)
    # half of the committed difference at the fall of ck0
    late.diff = late.diff * (0.5 * so.COMMITTED / abs(late.diff[-1]))
    runs = [reading(0.7e-3, flip), late, reading(1.2e-3, flip)]
    # the undecided run would otherwise cross the others' sides
    late.one = True
    estimate = so.flip_estimate(runs, True)
    assert (estimate.low, estimate.high) == (0.7e-3, 1.2e-3)
    search = so.FlipSearch(True, step=so.PAD_STEP, guard=so.PAD_GUARD)
    search.add(late)
    assert search.side(0.95e-3) is None and search.bracket() is None
    assert search.proposal() == pytest.approx(0.9e-3 - so.PAD_GUARD)


def test_lone_run_and_an_earlier_pair_slope():
    flip = 3.0e-3
    pair = so.flip_estimate([reading(2.9e-3, 5e-3), reading(3.2e-3, 5e-3)], True)
    estimate = so.lone_estimate(reading(2.0e-3, flip), pair.slope)
    assert estimate.flip == pytest.approx(flip, abs=0.05e-3)
    assert not estimate.bracketed


@pytest.mark.parametrize("rising", [True, False])
def test_search_brackets_a_flip_within_the_resolution(rising):
    flip, runs = 7.3e-3, 0
    search = so.FlipSearch(rising, step=so.PAD_STEP, guard=so.PAD_GUARD)
    x = 0.0
    while True:
        search.add(reading(x, flip, rising))
        runs += 1
        bracket = search.bracket()
        if bracket and bracket[1] - bracket[0] <= 2 * so.RESOLUTION:
            break
        x = search.proposal()
        assert runs < 8
    assert bracket[0] < flip < bracket[1]
    assert search.estimate().flip == pytest.approx(flip, abs=2e-6)
    assert runs <= 5


def test_search_sides_from_runs_and_estimate():
    search = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    flip = -21.1e-3
    for x in (-20.0e-3, -22.0e-3):
        search.add(reading(x, flip, rising=False))
    # a threshold decides one below the flip, so -25 mV lies below it and -18 mV above
    assert search.side(-25e-3) is False and search.side(-18e-3) is True
    assert search.side(-20.0e-3) is True and search.side(-22.0e-3) is False
    assert search.side(-21.12e-3) is None
    # a run at the code with the summer 30 uV off the centre decides that code
    near = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    near.add(reading(-21.13e-3, flip, rising=False, spread=so.RATIO_SPREAD * 30e-6))
    assert near.side(-21.10e-3) is False and near.side(-21.05e-3) is None
    with_spread = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    with_spread.add(reading(-20.0e-3, flip, rising=False, spread=0.5e-3))
    assert with_spread.side(-19.7e-3) is None and with_spread.side(-19.4e-3) is True


def test_dac_outputs_between_simulated_codes():
    dac = so.Dac()
    for code, value in [(-40, -92e-3), (0, 0.5e-3), (40, 94e-3)]:
        dac.note(code, value)
    assert dac.step() == pytest.approx(186e-3 / 80)
    assert dac.guess(20) == pytest.approx(0.5e-3 + 93.5e-3 / 2)
    assert dac.guess(-60) == pytest.approx(-92e-3 - 92.5e-3 / 2)
    assert dac.value(-39, near=[50e-3]) == pytest.approx(dac.guess(-39))
    with pytest.raises(so.UnknownOutput):
        dac.value(21, near=[50e-3])
    dac.note(0, 0.505e-3)
    with pytest.raises(so.BenchError):
        dac.note(0, 0.6e-3)
    with pytest.raises(so.BenchError):
        dac.note(3, float("nan"))


def test_code_decisions_follow_offset_cal_on_settled_runs():
    dac = so.Dac()
    for code in range(-128, 128):
        dac.note(code, code * 2.3e-3 + 0.4e-3)
    flip = -21.1e-3
    search = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    for x in (-20.9e-3, -21.5e-3):
        search.add(reading(x, flip, rising=False))
    trim, failed = so.muted_trim(search, dac)
    # the highest code whose threshold lies below the flip
    assert trim == -10 and not failed
    lone = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    lone.add(reading(0.4e-3, flip, rising=False))
    with pytest.raises(so.Uncertain):
        so.muted_trim(lone, dac)


def test_code_at_an_end_fails_calibration():
    dac = so.Dac()
    for code in range(-128, 128):
        dac.note(code, code * 2.3e-3)
    search = so.FlipSearch(False, step=so.REF_STEP, guard=so.REF_GUARD)
    for x in (300e-3, 310e-3):
        search.add(reading(x, 0.32, rising=False))
    assert so.muted_trim(search, dac) == (127, True)


@pytest.mark.parametrize("gains, last, target, answer", [
    ({22: 0.10}, 22, 0.169, (None, 35)),
    ({22: 0.10, 35: 0.16}, 35, 0.169, (None, 36)),
    ({22: 0.10, 35: 0.16, 36: 0.172}, 36, 0.169, (36, None)),
    ({22: 0.16, 21: 0.1555}, 21, 0.1575, (21, None)),
    ({22: 0.16, 21: 0.1555}, 22, 0.1575, (21, None)),
    ({22: 0.05, 63: 0.088}, 63, 0.097, (63, None)),
    ({22: 0.30, 0: 0.12}, 0, 0.10, (0, None)),
])
def test_gain_walk(gains, last, target, answer):
    assert so.gain_step(gains, last, target, 0.0405) == answer


def test_gain_walk_faults_fail():
    with pytest.raises(so.BenchError):
        so.gain_step({22: -0.1}, 22, 0.1, 0.04)
    with pytest.raises(so.BenchError):
        so.gain_step({22: 0.1}, 22, 0.2, 0.0)


def test_path_figures_known_answer():
    found = so.path_figures(1.0e-3, 1.0e-3 + 0.16 * so.GAIN_PROBE, 41.0e-3, untapped=False)
    assert found["path_gain"] == pytest.approx(0.16)
    assert found["centre"] == pytest.approx(21.0e-3)
    assert found["tap_level"] == pytest.approx(20.0e-3)
    assert found["drive"] == pytest.approx(20.0e-3 / 0.16)
    assert so.path_figures(1.0e-3, 1.8e-3, 41.0e-3, untapped=True)["drive"] == 0.0
    with pytest.raises(so.BenchError):
        so.path_figures(1.0e-3, 0.5e-3, 41.0e-3, untapped=False)


def test_drive_for_a_summer_output():
    found = {"drive": 0.1, "centre": 2e-3, "path_gain": 0.2}
    assert so.drive_for(found, 3e-3) == pytest.approx(0.105)
    # two runs that found the path compressed take over from the small-signal gain
    assert so.drive_for(found, 3e-3, [(0.1, 2e-3), (0.2, 20e-3)]) == pytest.approx(0.1 + 1e-3 / 18e-3 * 0.1)
    # a drive run twice counts once
    assert so.drive_for(found, 3e-3, [(0.1, 2e-3), (0.1, 2e-3), (0.2, 20e-3)]) == pytest.approx(0.1 + 0.1 / 18)
    # two runs closer than SECANT_SPAN give no slope, so the gain carries on from the nearer one
    assert so.drive_for(found, 3e-3, [(0.1, 2e-3), (0.1001, 2.01e-3)]) == pytest.approx(0.1001 + 0.99e-3 / 0.2)


# worst pick and report

def test_worst_offset_in_both_orders():
    assert so.worst_offset([3.0, -5.0]) == (5.0, 1)
    assert so.worst_offset([-5.0, 3.0]) == (5.0, 0)
    assert so.worst_offset([4.0, 1.0, -2.0]) == (4.0, 0)
    with pytest.raises(so.BenchError):
        so.worst_offset([])
    with pytest.raises(so.BenchError):
        so.worst_offset([1.0, float("nan")])


def seed_result(seed, offset, before, failures=(), unresolved=0, gain_code=22):
    return {"seed": seed, "offset": offset, "before": before, "resolution": 0.08e-3, "failures": list(failures),
            "trim_data": 0, "trim_error": 0, "centred_error": 0, "final_data": 0, "gain_code": gain_code,
            "path_gain": 0.1, "runs": 7, "operating_points": 12, "unresolved": unresolved}


def test_summary_figures():
    results = [seed_result(1, 2e-3, 10e-3), seed_result(2, -6e-3, -10e-3, ["data"], 2, 30),
               seed_result(3, 1e-3, 0.0, unresolved=1, gain_code=19)]
    figures = so.summary(results, ratio=0.8)
    assert figures["worst_seed"] == 2
    assert figures["offset_max_mv"] == pytest.approx(6.0)
    assert figures["offset_mean_mv"] == pytest.approx(-1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([2, -6, 1], ddof=1))
    assert figures["offset_before_trim_sigma_mv"] == pytest.approx(8.0)
    assert figures["calibration_failures"] == 1 and figures["seeds"] == 3 and figures["unmeasured_seeds"] == 0
    assert figures["unresolved_decisions"] == 3
    assert figures["resolution_mv"] == pytest.approx(0.08)
    assert (figures["gain_code_min"], figures["gain_code_max"]) == (19, 30)
    assert "-8.00" in so.table(results, 0.8).splitlines()[2].split()


def test_a_seed_without_a_figure_fails_the_row_and_counts():
    results = [seed_result(1, 2e-3, 10e-3), {"seed": 2, "unmeasured": "pad to summer gain 0.0146"},
               seed_result(3, 1e-3, 0.0)]
    figures = so.summary(results, ratio=0.8)
    assert "offset_max_mv" not in figures and "worst_seed" not in figures
    assert figures["seeds"] == 3 and figures["unmeasured_seeds"] == 1
    assert figures["offset_max_measured_mv"] == pytest.approx(2.0)
    assert "2 unmeasured: pad to summer gain 0.0146" in so.table(results, 0.8)
    none = so.summary([{"seed": 1, "unmeasured": "ngspice failed"}], ratio=0.8)
    assert none == {"seeds": 1, "unmeasured_seeds": 1}


def test_a_failing_seed_is_recorded_and_the_others_go_on(monkeypatch):
    def run_seed(*args, **kwargs):
        if args[6] == 3:
            raise so.BenchError("pad to summer gain 0.0146 at gain code 63 is too small to search on")
        return seed_result(args[6], 1e-3, 0.0)

    monkeypatch.setattr(so, "run_seed", run_seed)
    results = [so.measured_seed(None, None, None, 0.7, {}, {}, seed) for seed in (2, 3, 4)]
    assert [r["seed"] for r in results] == [2, 3, 4]
    assert "gain 0.0146" in results[1]["unmeasured"] and "unmeasured" not in results[2]


def flip(value, ref_data):
    return {"flip": value, "ref_data": ref_data}


def test_input_ratio_known_answer():
    assert so.input_ratio(flip(-12e-3, -16e-3), flip(13.5e-3, 14e-3)) == pytest.approx(0.85)
    assert so.input_ratio(flip(13.5e-3, 14e-3), flip(-12e-3, -16e-3)) == pytest.approx(0.85)
    with pytest.raises(so.BenchError):
        so.input_ratio(flip(-12e-3, 14e-3), flip(13.5e-3, 14e-3))
    with pytest.raises(so.BenchError):
        so.input_ratio(flip(13.5e-3, -16e-3), flip(-12e-3, 14e-3))


# readers

GOOD_LOG = "state 0.0046 0.0210 -0.0051\ndecision 0.6999 0.0001 5.3e-11 1\nfinished\n"


def test_read_decision_known_answer():
    decision = so.read_decision(GOOD_LOG, 0.7)
    assert decision.centre == pytest.approx(0.0046)
    assert decision.ref_data == pytest.approx(0.0210) and decision.ref_error == pytest.approx(-0.0051)
    assert decision.one_data and not decision.one_error and decision.resolved
    late = so.read_decision(GOOD_LOG.replace("5.3e-11 1", "1.2e-10 0"), 0.7)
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
        so.read_decision(log, 0.7)


def wave_text(rows):
    return "".join(f" {t:.6e} {d:.6e} {t:.6e} {e:.6e}\n" for t, d, e in rows)


def test_read_wave_known_answer():
    rows = [(k * 1e-12, 0.001 * k, -0.002 * k) for k in range(12)] + [(11e-12, 0.5, -0.5)]
    time, diffs = so.read_wave(wave_text(rows))
    assert time.size == 12 and time[-1] == pytest.approx(11e-12)
    # a repeated breakpoint keeps its later value
    assert diffs["data"][-1] == pytest.approx(0.5) and diffs["error"][-1] == pytest.approx(-0.5)
    assert diffs["data"][3] == pytest.approx(0.003) and diffs["error"][3] == pytest.approx(-0.006)


@pytest.mark.parametrize("change", ["short", "nan", "columns", "backwards", "times", "word"])
def test_read_wave_garbled_fails(change):
    rows = [(k * 1e-12, 0.001 * k, -0.002 * k) for k in range(12)]
    text = wave_text(rows)
    text = {"short": wave_text(rows[:5]),
            "nan": text.replace("3.000000e-03", "nan", 1),
            "columns": text + " 1.2e-11 0.1 1.2e-11\n",
            "backwards": wave_text(rows[:6] + [(1e-12, 0.0, 0.0)] + rows[6:]),
            "times": text.replace(" 5.000000e-12 5.000000e-03 5.000000e-12", " 5.000000e-12 5.000000e-03 5.5e-12"),
            "word": text.replace("4.000000e-03", "4.0e-0x", 1)}[change]
    with pytest.raises(so.BenchError):
        so.read_wave(text)


def test_read_probe_needs_every_sweep():
    log = GOOD_LOG + "moved 0.0052\nreversed 0.0452\n"
    found = so.read_probe(log)
    assert found["moved"] == pytest.approx(0.0052) and found["reversed"] == pytest.approx(0.0452)
    for garbled in ("moved 0.0052\n", "reversed 0.0452\n", "moved 0.0052\nreversed nan\n"):
        with pytest.raises(so.BenchError):
            so.read_probe(GOOD_LOG + garbled)


NODES = ("sump = 5.5e-01\nsumn = 5.4e-01\nqe = 3.1e-01\nqbe = 3.2e-01\nee = 3.4e-01\neeb = 3.3e-01\n"
         "xclk.ap = 3.3e-01\nxclk.an = 3.4e-01\nrdp = 5.2e-01\nrdn = 5.1e-01\nrep = 5.0e-01\nren = 5.3e-01\n")


def test_seed_settles_once_the_path_codes_change(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    circuit_seed = so.Seed(tmp_path / "seed", CASES / "header.spice", fake_cells(), 0.7, 1)
    names, decks = [], []

    def run(name, text):
        names.append(name)
        decks.append(text)
        circuit_seed.nodes = so.read_nodes(NODES)
        if name.startswith("step"):
            (circuit_seed.folder / f"{name}.wave").write_text(wave_text([(k * 1e-12, -0.05 * k, 0.05 * k)
                                                                          for k in range(12)]))
        return GOOD_LOG + "refs 0.01 -0.03\n"

    circuit_seed.run = run
    muted = so.Codes(boost=4, gain=0, h1=0, h2=0, data=0, error=0)
    loaded = so.Codes(boost=4, gain=26, h1=15, h2=0, data=0, error=0)
    for codes in (muted, muted, loaded, so.Codes(4, 26, 15, 0, 5, -3, data_shift=1e-3)):
        decision = circuit_seed.decide(codes)
    assert names == ["start", "step00", "step01", "op02_00", "step02", "step03"]
    assert circuit_seed.trip == (0.33, 0.34)
    assert "Bholdp" not in decks[0] and "Bholdp" in decks[3]
    assert ".nodeset" in decks[3] and "tran" not in decks[3]
    assert "wrdata step03.wave" in decks[-1]
    assert circuit_seed.swing == pytest.approx(so.pin_swing(1.2))
    # the strongarms' own decisions stand, whatever the output latches show
    assert not decision.one_data and decision.one_error
    assert circuit_seed.references(muted) == {"data": pytest.approx(0.01), "error": pytest.approx(-0.03)}


def test_read_nodes():
    nodes = so.read_nodes(NODES + "n.xdata.ninp#di = 1e-03\nvstim#branch = 0\n")
    assert nodes["sump"] == 0.55 and nodes["ren"] == 0.53 and len(nodes) == 12
    with pytest.raises(so.BenchError):
        so.read_nodes(NODES.replace("sumn", "sumx"))
    with pytest.raises(so.BenchError):
        so.read_nodes(NODES.replace("xclk.an", "xclk.bn"))
    with pytest.raises(so.BenchError):
        so.read_nodes(NODES.replace("5.5e-01", "nan"))


def test_node_sets_move_the_code_inverters():
    nodes = {"sump": 0.55, "vdd": 0.7, "refd3": 0.0, "h1_2": 0.7, "hold": 1.0, "decp": 0.7, "cksp": 0.25,
             "xrefd.codeb3": 0.7, "xgdac.gainb1": 0.7, "xtap1.sgnb": 0.7, "rdp": 0.52, "rdpk": 0.52, "renk": 0.5}
    text = so.node_sets(nodes, so.Codes(boost=7, gain=2, h1=-3, h2=3, data=8, error=-1), 0.7)
    assert "v(sump)=0.55" in text and "v(rdp)=0.52" in text
    # a node set on both ends of a shift source leaves the operating point singular
    for driven in ("vdd", "refd3", "h1_2", "hold", "decp", "cksp", "rdpk", "renk"):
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

def undrawn_die(folder):
    folder.mkdir()
    header, netlist, vdd = lane.own_header(folder, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.nominal(folder / "undrawn", header, cells, vdd, TRAINED_TT)


def planted(tmp_path, undrawn, delvtrand):
    # each thread writes its own header and netlist, so that neither reads the other's half-written file
    cells_folder = tmp_path / f"cells{delvtrand:+.3f}"
    cells_folder.mkdir()
    header, netlist, vdd = lane.own_header(cells_folder, "tt", 1.0)
    cells = so.subcircuits(netlist.read_text())
    return so.run_seed(tmp_path / f"planted{delvtrand:+.3f}", header, cells, vdd, TRAINED_TT, undrawn, seed=1,
                       sigma_one_fin=0.0, planted={("data", "ninp"): delvtrand})


def test_planted_offset_is_trimmed_in_both_signs(tmp_path):
    plant = 10e-3
    undrawn = undrawn_die(tmp_path / "undrawn_die")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        raised, lowered = pool.map(lambda value: planted(tmp_path, undrawn, value), [plant, -plant])
    ratio = undrawn["ratio"]
    for result, sign in [(raised, 1), (lowered, -1)]:
        step = result["step"]
        # only the data slicer differs from the undrawn die, so its training keeps the trained gain
        assert result["gain_code"] == TRAINED_TT["gain"]
        # a raised input device decides one at a lower input, so its threshold sits below the centre; the
        # before-trim threshold is in ref_dac volts, which the ref pair's lower gm makes larger than at the input
        assert plant - step / 2 <= -sign * result["before"] <= plant / 0.7 + step / 2
        # the trim is in ref_dac codes, so the ref pair's ratio to the input pair scales it
        assert result["trim_data"] == pytest.approx(sign * plant / (ratio * step), abs=1.5)
        assert abs(result["trim_error"]) <= 1
        assert result["resolution"] <= so.RESOLUTION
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
