import re

import pytest

import standin_deck

DECK = standin_deck.ROOT / "benches" / "divider.sp"
STANDINS = standin_deck.ROOT / "tests" / "cases" / "divider_standins.spice"


def run_deck(tmp_path, cell):
    """benches/divider.sp with an ideal LO buffer and a stand-in divider, at the typical corner: (return code, figures by name)."""
    header = f".lib {standin_deck.KIT / 'models' / 'cornerMOSlv.lib'} mos_tt\n.param vdd=1.2"
    text = standin_deck.with_standin(DECK, ".include spice/sakmix_lobuf.spice", STANDINS, "lobuf_ideal", "sakmix_lobuf",
                                     header)
    assert ".include spice/sakmix_div4.spice\n" in text
    text = re.sub(r"\bsakmix_div4$", cell, text.replace(".include spice/sakmix_div4.spice\n", ""), flags=re.M)
    return standin_deck.run(tmp_path, text, timeout=120, kit_models=True)


@pytest.mark.parametrize("cell, ratio", [("div_by4", 4), ("div_by2", 2), ("div_by8", 8)])
def test_known_divider_gives_its_ratio(tmp_path, cell, ratio):
    code, figures = run_deck(tmp_path, cell)
    assert code == 0
    # 50 ns of a 2.4 GHz LO holds 120 rising edges, give or take the one at the window's start
    assert figures["lo_edges"][0] == pytest.approx(120, abs=1)
    assert figures["clk_edges"][0] == pytest.approx(120 / ratio, abs=1)
    assert figures["divider_ratio"] == [pytest.approx(ratio, rel=1e-3)]
    # 1 mA from the divider's supply at 1.2 V
    assert figures["power_mw"] == [pytest.approx(1.2, rel=1e-3)]


def test_divider_that_never_toggles_gives_no_ratio(tmp_path):
    code, figures = run_deck(tmp_path, "div_stuck")
    assert code != 0 or "divider_ratio" not in figures
