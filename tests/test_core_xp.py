import pathlib

import pytest

import standin_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "core_xp.sp"
STANDINS = ROOT / "tests" / "cases" / "core_xp_standins.spice"


def run_deck(tmp_path, cell, standins=STANDINS):
    """benches/core_xp.sp with a stand-in in place of the core, as signoff would supply the cell: (return code, cp_ff or None)."""
    text = standin_deck.with_standin(DECK, ".include spice/sakmix_core.spice", standins, cell, "sakmix_core")
    code, figures = standin_deck.run(tmp_path, text)
    return code, figures["cp_ff"][0] if "cp_ff" in figures else None


def test_known_load_reads_its_capacitance(tmp_path):
    code, value = run_deck(tmp_path, "core_known")
    assert code == 0
    assert value == pytest.approx(50.0, rel=0.01)


def test_double_load_reads_double(tmp_path):
    code, value = run_deck(tmp_path, "core_double")
    assert code == 0
    assert value == pytest.approx(100.0, rel=0.01)


def test_conductance_reads_no_capacitance(tmp_path):
    code, value = run_deck(tmp_path, "core_resistive")
    assert code == 0
    assert abs(value) < 0.5


def test_missing_core_gives_no_figure(tmp_path):
    code, value = run_deck(tmp_path, "core_absent")
    assert value is None or code != 0
