import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vga_split

ROW = ("split_row rg_ohm 11 rggm 0.092 re_ohm 0 delta 0.22 split 0.9987 tail_vds_mv 164 pair_vds_mv 163 "
       "re_drop_mv 0 quad_vds_mv 221 load_drop_mv 152 gain_db 6.45 bw_ghz 19.1")


def test_row_is_read():
    rows = vga_split.parse_rows("balance vcm 0.545\n" + ROW + "\n", "case")
    assert len(rows) == 1
    assert rows[0]["bw_ghz"] == pytest.approx(19.1)
    assert rows[0]["gain_db"] == pytest.approx(6.45)
    assert rows[0]["split"] == pytest.approx(0.9987)


@pytest.mark.parametrize("text", [
    "",
    "balance vcm 0.545\n",
    ROW.replace("bw_ghz 19.1", "bw_ghz"),
    ROW.replace("gain_db 6.45", "gain_db x"),
    ROW.replace("split 0.9987 tail_vds_mv", "tail_vds_mv 1 split"),
    ROW.replace("bw_ghz 19.1", "bw_ghz 0"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(SystemExit):
        vga_split.parse_rows(text, "case")


def test_study_copy_matches_the_cell():
    vga_split.check_study_copy()


def test_resized_cell_is_caught(tmp_path, monkeypatch):
    cell = tmp_path / "vga.sp"
    cell.write_text(vga_split.CELL.read_text().replace("nfin=192", "nfin=96"))
    monkeypatch.setattr(vga_split, "CELL", cell)
    with pytest.raises(SystemExit):
        vga_split.check_study_copy()
