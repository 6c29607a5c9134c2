import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import run_deck  # noqa: E402
from run_deck import DeckError  # noqa: E402


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    models = tmp_path / 'pdk' / 'asap7' / 'models' / 'ngspice'
    models.mkdir(parents=True)
    for process in ('TT', 'SS', 'FF'):
        (models / f'7nm_{process}.pm').write_text('')
    monkeypatch.setenv('PDK_ROOT', str(tmp_path / 'pdk'))
    return tmp_path / 'pdk'


def write_deck(folder, body):
    deck = folder / 'benches' / 'case_tb.sp'
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text('case testbench\n' + body)
    return deck


def test_corner_comes_from_the_limits(pdk, tmp_path):
    deck = write_deck(tmp_path, 'Vdd vdd 0 {vdd}\nXs a b c d clk q qb vdd 0 slicer\n.end\n')
    text = run_deck.build(deck, run_deck.corner_table('ss'), '2', 0)
    assert text.startswith('case testbench\n')
    assert f'.include {pdk}/asap7/models/ngspice/7nm_SS.pm' in text
    assert '.temp 0\n' in text
    assert '.param vdd=0.665\n' in text
    assert '.param res_scale=1.2\n' in text
    assert '.param wire_scale=2\n' in text
    assert f'.include {ROOT / "circuits" / "slicer.sp"}' in text
    assert 'ctle.sp' not in text


def test_a_cell_included_by_the_deck_is_supplied_once(pdk, tmp_path):
    deck = write_deck(tmp_path, f'.include {ROOT}/circuits/ctle.sp\nXc a b c d 0 0 0 ib vdd 0 ctle\n.end\n')
    text = run_deck.build(deck, run_deck.corner_table('tt'), None, 25)
    assert text.count('ctle.sp') == 1


@pytest.mark.parametrize('line, reason', [
    ('.include models/ngspice/7nm_TT.pm', 'model file'),
    ('.temp 27', 'temperature'),
    ('.param vdd=0.7 cm=0.5', 'sets vdd'),
    ('.param wire_scale=1', 'sets wire_scale'),
    ('.lib models.lib tt', 'only .include'),
    ('.include no_such_file.sp', 'no file'),
    ('.subckt slicer inp inn refp refn clk q qb vdd vss', 'defines the cell slicer'),
])
def test_deck_lines_that_the_corner_owns_fail(pdk, tmp_path, line, reason):
    deck = write_deck(tmp_path, line + '\n.end\n')
    with pytest.raises(DeckError, match=reason):
        run_deck.build(deck, run_deck.corner_table('tt'), None, 25)


def test_models_need_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv('PDK_ROOT', raising=False)
    deck = write_deck(tmp_path, 'Vdd vdd 0 {vdd}\n.end\n')
    with pytest.raises(DeckError, match='PDK_ROOT is not set'):
        run_deck.build(deck, run_deck.corner_table('tt'), None, 25)


def test_unknown_corner_fails():
    with pytest.raises(DeckError, match='no corner sf'):
        run_deck.corner_table('sf')


def test_figures_are_printed_lines_and_not_measures():
    log = 'delay_ps = 36.59\ntcross              =  2.109935e-09\nrise_ps = -1.5e-01\ncode 3 gain_db 2\n'
    assert run_deck.figures(log) == [('delay_ps', '36.59'), ('rise_ps', '-1.5e-01')]


@pytest.mark.parametrize('name, model, vdd, temp, scale', [
    ('ss_cold', 'SS', '0.665', '0', '1.2'),
    ('ff_hot_low_vdd', 'FF', '0.665', '100', '0.8'),
    ('ss_passives_low', 'SS', '0.665', '100', '0.8'),
    ('ff_passives_high', 'FF', '0.735', '0', '1.2'),
])
def test_crossing_header(pdk, tmp_path, name, model, vdd, temp, scale):
    deck = write_deck(tmp_path, 'Vdd vdd 0 {vdd}\n.end\n')
    text = run_deck.build(deck, run_deck.crossing_table(name), None)
    assert f'.include {pdk}/asap7/models/ngspice/7nm_{model}.pm\n' in text
    assert text.count('7nm_') == 1
    assert f'.param vdd={vdd}\n' in text
    assert f'.temp {temp}\n' in text
    assert f'.param res_scale={scale}\n' in text
    assert f'.param cap_scale={scale}\n' in text
    assert '.param wire_scale=1\n' in text
    assert f'* case_tb.sp at {name} ({model.lower()} devices), {vdd} V, {temp} C,' in text


def test_wire_scale_holds_at_a_crossing(pdk, tmp_path):
    deck = write_deck(tmp_path, 'Vdd vdd 0 {vdd}\n.end\n')
    text = run_deck.build(deck, run_deck.crossing_table('ss_cold'), '2')
    assert '.param wire_scale=2\n' in text
    assert '.param cap_scale=1.2\n' in text


def test_unknown_crossing_fails(pdk, tmp_path, monkeypatch, capsys):
    with pytest.raises(DeckError, match='no crossing sf_cold'):
        run_deck.crossing_table('sf_cold')
    deck = write_deck(tmp_path, 'Vdd vdd 0 {vdd}\n.end\n')
    monkeypatch.setattr(sys, 'argv', ['run_deck.py', str(deck), '--crossing', 'sf_cold', '--run-dir', str(tmp_path / 'run')])
    assert run_deck.main() == 1
    assert 'no crossing sf_cold' in capsys.readouterr().err
    assert not (tmp_path / 'run').exists()


def test_corner_and_crossing_together_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, 'argv', ['run_deck.py', 'deck.sp', '--corner', 'ss', '--crossing', 'ss_cold',
                                      '--run-dir', str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        run_deck.main()
    assert stop.value.code != 0
