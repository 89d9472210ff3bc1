import math
import pathlib
import re
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stability.sp"
STANDINS = ROOT / "tests" / "cases" / "stability_standins.spice"


def run_deck(tmp_path, cell, deck=DECK):
    """benches/stability.sp with a stand-in in place of the transconductor: (return code, figures by name)."""
    text = deck.read_text().replace(".include spice/sakmix_gm.spice", f".include {STANDINS}\n.param vdd=1.2")
    text = re.sub(r"\bsakmix_gm$", cell, text, flags=re.M)
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return done.returncode, figures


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
    deck = tmp_path / "deck_positive.sp"
    deck.write_text(DECK.read_text().replace(".include spice/sakmix_gm.spice", f".include {standins}"))
    code, figures = run_deck(tmp_path, "loop_known", deck=deck)
    # the loop's phase starts at 180 degrees, so the margin falls far below the known 84 degrees or is not found
    assert code != 0 or "phase_margin_deg" not in figures or figures["phase_margin_deg"][0] < 10
