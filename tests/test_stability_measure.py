import math
import pathlib

import numpy
import pytest

import standin_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability.sp"
STANDINS = ROOT / "tests" / "cases" / "stability_standins.spice"


def run_deck(tmp_path, cell, standins=STANDINS):
    """benches/stability.sp with a stand-in in place of the transconductor: (return code, figures by name)."""
    text = standin_deck.with_standin(DECK, ".include spice/sakmix_gm.spice", standins, cell, "sakmix_gm")
    return standin_deck.run(tmp_path, text)


def loop(gain, frequency):
    return gain / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 10))


def expected(gain):
    """Crossover and phase margin of the stand-in's loop, solved on a fine grid."""
    frequency = numpy.logspace(3, 9, 600001)
    values = loop(gain, frequency)
    index = numpy.nonzero(numpy.abs(values) < 1)[0][0]
    return frequency[index], 180 + math.degrees(numpy.angle(values[index]))


@pytest.mark.parametrize("cell, gain", [("loop_known", 1000), ("loop_half", 500)])
def test_known_loop_gives_its_margin(tmp_path, cell, gain):
    code, figures = run_deck(tmp_path, cell)
    assert code == 0
    crossover, margin = expected(gain)
    assert figures["loop_gain_db"] == [pytest.approx(20 * math.log10(abs(loop(gain, 1e3))), abs=0.05)]
    assert figures["crossover_mhz"] == [pytest.approx(crossover / 1e6, rel=0.02)]
    assert figures["phase_margin_deg"] == [pytest.approx(margin, abs=1.0)]


def test_half_the_gain_moves_the_crossover(tmp_path):
    _, full = run_deck(tmp_path, "loop_known")
    _, half = run_deck(tmp_path, "loop_half")
    assert full["crossover_mhz"][0] / half["crossover_mhz"][0] == pytest.approx(2, rel=0.05)
    assert half["phase_margin_deg"][0] > full["phase_margin_deg"][0]


def test_positive_feedback_gives_no_margin(tmp_path):
    standins = tmp_path / "positive.spice"
    standins.write_text(STANDINS.read_text().replace("gn vss -1000", "gn vss 1000"))
    code, figures = run_deck(tmp_path, "loop_known", standins=standins)
    # the loop's phase starts at 180 degrees and lags 90.5 more at crossover, so the margin is -90.5 degrees
    assert code == 0
    assert figures["phase_margin_deg"] == [pytest.approx(-90.5, abs=1.0)]
