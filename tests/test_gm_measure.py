import math
import pathlib

import pytest

import standin_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gm.sp"
STANDINS = ROOT / "tests" / "cases" / "gm_standins.spice"


def run_deck(tmp_path, cell, deck=DECK):
    """benches/gm.sp with a stand-in in place of the transconductor, at the typical corner: (return code, figures by name)."""
    header = f".lib {standin_deck.KIT / 'models' / 'cornerMOSlv.lib'} mos_tt\n.param vdd=1.2"
    text = standin_deck.with_standin(deck, ".include spice/sakmix_gm.spice", STANDINS, cell, "sakmix_gm", header)
    return standin_deck.run(tmp_path, text, timeout=120, kit_models=True)


def held_current_ms(frequency):
    """Current into the held node per port volt for gm_linear: 40 mS split between x and the Cc, 50 fF, 100 ohm branch."""
    omega = 2 * math.pi * frequency
    x_admittance = 1 / 1.5e3 + 1j * omega * 300e-15
    branch = 1 / (1 / (1j * omega * 2e-12) + 1 / (1j * omega * 50e-15 + 1 / 100))
    share = branch / (branch + x_admittance)
    to_held = (1 / 100) / (1j * omega * 50e-15 + 1 / 100)
    return 1e3 * abs(40e-3 * share * to_held)


def test_linear_standin_gives_its_known_figures(tmp_path):
    code, figures = run_deck(tmp_path, "gm_linear")
    assert code == 0
    assert figures["vx"] == [pytest.approx(0.5, abs=1e-3)]
    assert figures["power_mw"] == [pytest.approx(1.2 * 1.05, rel=1e-3)]
    assert figures["rp_kohm"] == [pytest.approx(1.5, rel=1e-3)]
    assert figures["rp_2g4_kohm"] == [pytest.approx(1.5, rel=1e-3)]
    assert figures["cx_ff"] == [pytest.approx(300, rel=1e-3)]
    assert figures["cx_100m_ff"] == [pytest.approx(300, rel=1e-3)]
    # a 100 ohm input behind the 50 ohm source reflects a third of the wave
    assert figures["s11_db"] == [pytest.approx(20 * math.log10(1 / 3), abs=0.01)]
    assert figures["return_loss_db"] == [pytest.approx(-20 * math.log10(1 / 3), abs=0.01)]
    assert figures["return_loss_low_db"] == [pytest.approx(-20 * math.log10(1 / 3), abs=0.01)]
    assert figures["gm_ms"] == [pytest.approx(held_current_ms(100e6), rel=1e-3)]
    assert figures["gm_2g4_ms"] == [pytest.approx(held_current_ms(2.4e9), rel=1e-3)]


def shunt_rc_return_loss_db(frequency):
    """Return loss of 50 ohm beside 1 pF, seen from a 50 ohm source."""
    susceptance = 2 * math.pi * frequency * 1e-12 * 50
    return -20 * math.log10(susceptance / math.sqrt(4 + susceptance**2))


def test_return_loss_is_taken_at_each_lo(tmp_path):
    code, figures = run_deck(tmp_path, "gm_shunt_rc")
    assert code == 0
    # 9.05 dB at 2.4 GHz and 14.64 dB at 1.2 GHz, so a swapped frequency shows
    assert figures["return_loss_db"] == [pytest.approx(shunt_rc_return_loss_db(2.4e9), abs=0.02)]
    assert figures["return_loss_low_db"] == [pytest.approx(shunt_rc_return_loss_db(1.2e9), abs=0.02)]
    assert figures["s11_db"] == [pytest.approx(-figures["return_loss_db"][0], abs=1e-6)]


def test_sweep_short_of_the_high_lo_gives_no_return_loss(tmp_path):
    broken = tmp_path / "short_sweep.sp"
    broken.write_text(DECK.read_text().replace("ac lin 24 100meg 2.4g\nlet gmag", "ac lin 12 100meg 1.2g\nlet gmag"))
    code, figures = run_deck(tmp_path, "gm_shunt_rc", deck=broken)
    assert "return_loss_db" not in figures


def test_saturated_devices_give_positive_margins(tmp_path):
    code, figures = run_deck(tmp_path, "gm_linear")
    assert code == 0
    assert len(figures["saturation_margin_cascode_mv"]) == 2
    assert len(figures["saturation_margin_input_mv"]) == 2
    assert min(figures["saturation_margin_cascode_mv"] + figures["saturation_margin_input_mv"]) > 100


def test_cascodes_in_triode_show_under_the_cascode_name(tmp_path):
    code, figures = run_deck(tmp_path, "gm_cascodes_triode")
    assert code == 0
    # 20 mV of vds is far below any saturation voltage at 0.8 V of gate drive
    assert max(figures["saturation_margin_cascode_mv"]) < -50
    assert min(figures["saturation_margin_input_mv"]) > 100


def test_missing_device_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(DECK.read_text().replace("xmp2.nsg13_lv_pmos[vds]", "xmp9.nsg13_lv_pmos[vds]"))
    code, figures = run_deck(tmp_path, "gm_linear", deck=broken)
    assert "saturation_margin_cascode_mv" not in figures or len(figures["saturation_margin_cascode_mv"]) < 2 or code != 0
