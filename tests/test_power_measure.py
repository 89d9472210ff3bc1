import pathlib

import numpy
import pytest

import standin_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
STANDINS = ROOT / "tests" / "cases" / "power_standins.spice"


def run_deck(tmp_path, text):
    code, figures = standin_deck.run(tmp_path, text)
    return code, figures["analog_mw"][0] if "analog_mw" in figures else None


def deck_with(cell, vdd=1.2):
    return standin_deck.with_standin(DECK, ".include spice/sakmix.spice", STANDINS, cell, "sakmix", f".param vdd={vdd}")


def expected_mw(vdd):
    """Supply power of power_known: 2 mA, the 1 mA pulse's average from 6.33 ns to 33 ns, and the 50 uA reference."""
    time = numpy.linspace(6.33e-9, 33e-9, 266701)
    pulse = ((time - 5e-9) % 10e-9 < 5e-9) & (time > 5e-9)
    current = vdd / 600 + 1e-3 * pulse.mean() + 50e-6
    return 1e3 * vdd * current


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_known_supply_current_gives_its_power(tmp_path, vdd):
    code, value = run_deck(tmp_path, deck_with("power_known", vdd))
    assert code == 0
    assert value == pytest.approx(expected_mw(vdd), rel=2e-3)


def test_missing_cell_gives_no_figure(tmp_path):
    code, value = run_deck(tmp_path, deck_with("power_absent"))
    assert value is None or code != 0
