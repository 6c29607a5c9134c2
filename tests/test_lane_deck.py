import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
import lane_measure as lm  # noqa: E402

CODES = {"boost": 5, "gain": 20, "h1": 10, "h2": -1, "ref_data_even": 3, "ref_data_odd": -2,
         "ref_error_even": 40, "ref_error_odd": 38, "clock_delay_ps": 12.5}
LEVELS = {"padp": 0.45, "xclk.ap": 0.3, "xclk.an": 0.3, "xclk.bp": 0.3, "xclk.bn": 0.3, "xclk.mid": 0.35}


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
    assert shifted[:200] - edges[:200] == pytest.approx(offset, abs=2e-14)


def test_default_deck_has_no_offset(tmp_path):
    lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, CODES,
                    lm.prbs7(lane.RUN_UI + 8), LEVELS)
    assert (tmp_path / "lane.sp").read_text() == deck_text(tmp_path, 0.0)


def test_offset_before_the_run_starts_fails(tmp_path):
    with pytest.raises(SystemExit):
        deck_text(tmp_path, -lane.T_START)
