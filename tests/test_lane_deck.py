import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hesvar_bench as hb  # noqa: E402
import lane  # noqa: E402
import lane_measure as lm  # noqa: E402

CODES = {"boost": 5, "gain": 20, "h1": 10, "h2": -1, "ref_data_even": 3, "ref_data_odd": -2,
         "ref_error_even": 40, "ref_error_odd": 38, "clock_delay_ps": 12.5}
LEVELS = {"padp": 0.45, "padn": 0.45, "ckp": 0.35, "ckn": 0.35, "iref": 0.3, "xlane.xclk.ap": 0.3,
          "xlane.xclk.an": 0.3, "xlane.xclk.bp": 0.3, "xlane.xclk.bn": 0.3, "xlane.xclk.mid": 0.35,
          "xlane.ib_refee": 0.131, "xlane.xeven.rep": 0.4707, "xlane.xeven.xrefe.s7": 0.4424,
          "xlane.xeven.sump": 0.55, "xlane.xodd.xsum.src": 0.2}
SUMMER = {"xlane.xeven.sump", "xlane.xodd.xsum.src"}


def clock_edges(deck):
    """Rising crossings of the differential slicer clock written into a lane deck."""
    sources = {}
    for name in ("Vckp", "Vckn"):
        text = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE).group(1)
        sources[name] = np.array(text.split(), dtype=float).reshape(-1, 2).T
    time = np.union1d(sources["Vckp"][0], sources["Vckn"][0])
    difference = np.interp(time, *sources["Vckp"]) - np.interp(time, *sources["Vckn"])
    return lm.crossings(time, difference, 0.0, "rising")


def deck_text(tmp_path, offset):
    sent = lm.prbs7(lane.RUN_UI + 8)
    lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, CODES, sent, LEVELS, offset)
    return (tmp_path / "lane.sp").read_text()


@pytest.mark.parametrize("offset", [-35e-12, 20e-12])
def test_phase_offset_moves_every_clock_edge(tmp_path, offset):
    edges = clock_edges(deck_text(tmp_path, 0.0))
    shifted = clock_edges(deck_text(tmp_path, offset))
    # the clock starts at mid swing, so its first rise crosses nothing
    # the deck writes times to six digits, 10 fs late in the run
    assert edges[0] == pytest.approx(lane.T_START + 12.5e-12 + 2 * lane.UI, abs=2e-14)
    assert np.diff(edges) == pytest.approx(2 * lane.UI, abs=2e-14)
    assert shifted[:190] - edges[:190] == pytest.approx(offset, abs=2e-14)


def test_default_deck_has_no_offset(tmp_path):
    lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, CODES,
                    lm.prbs7(lane.RUN_UI + 8), LEVELS)
    assert (tmp_path / "lane.sp").read_text() == deck_text(tmp_path, 0.0)


def test_offset_before_the_run_starts_fails(tmp_path):
    with pytest.raises(SystemExit):
        deck_text(tmp_path, -lane.T_START)


def test_every_word_phase_compares_nine_words():
    t_reset, t_valid, t_stop = lane.word_span()
    period = lane.WORD_BITS * lane.UI
    clearance = 5 * lane.UI
    for phase in np.linspace(0, period, 256, endpoint=False):
        edges = t_valid + phase + period * np.arange(20)
        taken = edges[(edges > t_valid) & (edges <= t_stop - clearance)]
        assert taken.size >= 9
    # the first word taken holds no bit from before the prbs, with up to 60 UI in the deserialiser
    assert t_valid - lane.T_START >= (lane.FLIGHT_UI + 60) * lane.UI
    assert t_reset == pytest.approx(lane.T_START + lane.FLIGHT_UI * lane.UI)


def test_deck_runs_to_the_end_of_the_words(tmp_path):
    deck = deck_text(tmp_path, 0.0)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", deck, re.MULTILINE).group(1))
    assert stop == pytest.approx(lane.word_span()[2], rel=1e-6)
    release = re.search(r"^Vrstn rstn 0 pwl\(0 0 (\S+) ", deck, re.MULTILINE).group(1)
    assert float(release) == pytest.approx(lane.word_span()[0], rel=1e-6)


def test_sampling_delays_from_the_characterisation(tmp_path):
    char = Path(__file__).resolve().parent / "cases/model/synthetic.char"
    assert lane.sampling_delays(char) == {"even": pytest.approx(52e-12), "odd": pytest.approx(53e-12)}

    lines = [line for line in char.read_text().splitlines() if not line.startswith("clock_delay odd")]
    (tmp_path / "short.char").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        lane.sampling_delays(tmp_path / "short.char")
    with pytest.raises(SystemExit):
        lane.sampling_delays(tmp_path / "absent.char")


# the model compared on the lane's bits

CASES = Path(__file__).resolve().parent / "cases/model"
FLAT_KNOTS = [(8, 0.0), (9, 0.02), (10, 0.16), (11, 0.07), (12, 0.03), (13, -0.01), (14, 0.0)]


def flat_eye_mv(tau):
    """Eye of the flat case's straight-line pulse sampled tau after the driver edge, every pattern present."""
    pulse = [float(np.interp(tau / lane.UI + k, *zip(*FLAT_KNOTS))) for k in range(-6, 7)]
    return 2 * (pulse[6] - sum(abs(value) for k, value in enumerate(pulse) if k != 6)) * 1e3


@pytest.fixture(scope="session")
def eye_tool():
    built = subprocess.run(["make", "-C", str(Path(__file__).resolve().parents[1] / "model")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr


def test_model_compared_on_the_lane_bits_holds_them(tmp_path, eye_tool, capsys):
    # the flat case samples its main cursor 10 ui after the driver edge at phase + 30 ps; here the clock phase
    # puts the model's instant 30 ps before the peak, and the lane's slicer clocks cross 10 ps before that,
    # past the model's window edge half a ui before the peak
    phase = (10 * lane.UI - 60e-12) % (2 * lane.UI)
    codes = {**CODES, "boost": 0, "gain": 63, "h1": 0, "h2": 0, "ref_data_even": 0, "ref_data_odd": 0,
             "ref_error_even": 0, "ref_error_odd": 0, "clock_delay_ps": phase * 1e12}
    (tmp_path / "codes.json").write_text(json.dumps(codes))
    sent = lm.prbs7(458)
    start, valid = 0.1e-9, 3e-9
    time = np.arange(0, 6e-9, 0.5e-12)
    edges = {"v(xlane.ck0)": start + phase + 20e-12, "v(xlane.ck180)": start + phase + lane.UI + 20e-12}
    columns = {name: 0.35 * (1 + np.sin(2 * np.pi * (time - edge) / (2 * lane.UI))) for name, edge in edges.items()}
    lane_dir = tmp_path / "lane"
    lane_dir.mkdir()
    rows = np.column_stack([time, *columns.values()])
    (lane_dir / "lane.dat").write_text("\n".join([" ".join(["time", *columns])]
                                                  + [" ".join(f"{v:.9e}" for v in row) for row in rows]) + "\n")
    facts = {"sent": "".join(map(str, sent)), "ui": lane.UI, "vdd": 0.7, "t_prbs_start": start,
             "t_words_valid": valid, "columns": {"ck_even": "v(xlane.ck0)", "ck_odd": "v(xlane.ck180)"}}
    (lane_dir / "facts.json").write_text(json.dumps(facts))
    files = {"characterisation": CASES / "flat.char", "pulse": CASES / "flat.pulse"}
    figures = {"bits_compared": 352, "alignment_offset_bits": 20, "eye_height_mv": 100.0,
               "eye_height_instant_mv": 50.0}

    hb.compare_model(tmp_path, lane_dir, files, tmp_path / "codes.json", figures)
    printed = hb.parse_figures(capsys.readouterr().out)
    assert printed["model_sampling_shift_ps"] == pytest.approx(-10.0, abs=0.05)
    edge, instant = flat_eye_mv(10 * lane.UI - 40e-12), flat_eye_mv(10 * lane.UI - 30e-12)
    assert printed["model_eye_on_lane_bits_mv"] == pytest.approx(edge, abs=0.5)
    assert printed["model_eye_at_sampling_instant_mv"] == pytest.approx(instant, abs=0.01)
    assert printed["model_error_pct"] == pytest.approx(abs(edge - 100) / 100 * 100, abs=0.5)
    assert printed["model_error_at_instant_pct"] == pytest.approx(abs(instant - 50) / 50 * 100, abs=0.05)

    # the next bit, which the model's phase alone would take 40 ps early, has another eye
    assert abs(flat_eye_mv(11 * lane.UI - 40e-12) - edge) > 50

    del figures["eye_height_instant_mv"]
    with pytest.raises(hb.BenchError, match="eye_height_instant_mv"):
        hb.compare_model(tmp_path, lane_dir, files, tmp_path / "codes.json", figures)


# operating point and start-up

OP_TEXT = """No. of Data Rows : 1
xlane.xeven.rdp = 5.200000e-01
xlane.xeven.rdn = 5.180000e-01
xlane.xeven.rep = 4.707166e-01
xlane.xeven.ren = 5.658067e-01
xlane.xodd.rdp = 5.100000e-01
xlane.xodd.rdn = 5.200000e-01
xlane.xodd.rep = 4.700000e-01
xlane.xodd.ren = 5.700000e-01
xstep.data_even_p = 5.211000e-01
xstep.data_even_n = 5.169000e-01
xstep.error_even_p = 4.718000e-01
xstep.error_even_n = 5.646000e-01
xstep.data_odd_p = 5.111000e-01
xstep.data_odd_n = 5.189000e-01
xstep.error_odd_p = 4.690000e-01
xstep.error_odd_n = 5.710000e-01
xlane.xclk.ap = 3.373809e-01
xlane.xclk.cp = 3.500000e-01
xlane.ck0 = 3.500000e-01
xlane.ib_refee = 1.307508e-01
n.xlane.xeven.xrefe.nbias#di = 2.209200e-08
vsup#branch = -3.33333e-04
"""


def test_operating_point_parsed_and_steps_per_code():
    values = lane.parse_op(OP_TEXT)
    assert values["xlane.xeven.rep"] == pytest.approx(0.4707166)
    assert not any("#" in name for name in values)
    codes = {**CODES, "ref_data_odd": 127, "ref_error_odd": -128}
    steps = lane.threshold_steps(values, codes)
    # data_even 2.0 to 4.2 mV, error_even -95.1 to -92.8 mV, data_odd one code down, error_odd up
    assert steps == pytest.approx({"data_even": 2.2e-3, "error_even": 2.2901e-3, "data_odd": 2.2e-3,
                                   "error_odd": 2.0e-3}, abs=1e-7)
    assert lane.step_codes(codes)["ref_data_odd"] == 126
    assert lane.step_codes(codes)["ref_error_odd"] == -127


def test_start_levels_leave_the_clock_swing_out():
    values = lane.parse_op(OP_TEXT)
    values.update({"padp": 0.51, "padn": 0.51, "ckp": 0.35, "ckn": 0.35, "iref": 0.3, "xlane.xclk.an": 0.337,
                   "xlane.xclk.bp": 0.337, "xlane.xclk.bn": 0.337, "xlane.xclk.mid": 0.35})
    levels = lane.start_levels(values)
    assert "xlane.xclk.cp" not in levels and "xlane.ck0" not in levels
    assert levels["xlane.xclk.ap"] == pytest.approx(0.3373809)
    assert levels["xlane.ib_refee"] == pytest.approx(0.1307508)
    assert not any(name.startswith("xstep.") for name in levels)
    held = lane.held_nodes(levels)
    assert "xlane.ib_refee" in held and "padp" in held
    assert not set(held) & set(lane.CLOCK_NODES + ["ckp", "ckn"])


def test_deck_starts_every_level_and_lets_go_before_the_bits(tmp_path):
    deck = deck_text(tmp_path, 0.0)
    conditions = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(line for line in deck.splitlines()
                                                               if line.startswith(".ic"))))
    assert set(LEVELS) <= set(conditions)
    assert float(conditions["xlane.xeven.xrefe.s7"]) == pytest.approx(0.4424)
    holds = re.findall(r"^Bhold\d+ (\S+) 0 i=\(v\(\1\)-(\S+)\)\*v\(hold\)$", deck, re.MULTILINE)
    assert {node for node, _ in holds} == set(LEVELS) - set(lane.CLOCK_NODES) - {"ckp", "ckn"} - SUMMER
    assert all(float(level) == pytest.approx(LEVELS[node]) for node, level in holds)
    release = re.search(r"^Vhold hold 0 pwl\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    assert float(release[-1]) == 0 and float(release[-2]) < 0.1 * lane.CHANNEL_DELAY


def test_deck_probes_err_thresholds_and_retimed_nets(tmp_path):
    deck = deck_text(tmp_path, 0.0)
    written = re.search(r"^wrdata lane.dat (.*)$", deck, re.MULTILINE).group(1).split()
    saved = re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1).split()
    wanted = ([f"v(xlane.err{i})" for i in range(32)] + ["v(xlane.xeven.rdp)", "v(xlane.xodd.ren)",
              "v(xlane.xdes.retimed_de)", "v(xlane.xdes.retimed_eo)"])
    assert set(wanted) <= set(written) and set(wanted) <= set(saved)


def test_lane_without_retimed_nets_stops_before_ngspice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* retimed_de retimed_ee retimed_do retimed_eo in a comment only\n"
                       ".subckt deserializer de do ee eo\nXr de retimed_de retimed_ee retimed_do c f\n.ends\n")
    with pytest.raises(SystemExit):
        lane.check_retiming(netlist)
    netlist.write_text(netlist.read_text().replace("retimed_do c f", "retimed_do retimed_eo f"))
    lane.check_retiming(netlist)
