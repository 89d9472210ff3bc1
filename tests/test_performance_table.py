import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import performance  # noqa: E402

ROWS = [{"name": "gain", "figure": "conversion.gain_db", "about": "Gain", "min": 18, "unit": "dB"},
        {"name": "spur", "figure": "spur.spur_dbc", "about": "Spur", "max": -50, "unit": "dBc", "samples": 10}]


def write(folder, lines):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return performance.values(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_low_value_under_a_minimum_and_the_high_one_under_a_maximum(tmp_path, order):
    lines = ["gain,tt,24,dB,x", "gain,ss_hot,20.5,dB,x", "gain,ff_cold,26,dB,x",
             "spur,tt sample 1,-90,dBc,x", "spur,tt sample 2,-80,dBc,x"][::order]
    measured = write(tmp_path, lines)
    gain = performance.line(ROWS[0], measured["gain"])
    spur = performance.line(ROWS[1], measured["spur"])
    assert gain[2:6] == ["20.5", "24", "26", "ss_hot"]
    assert spur[2:6] == ["-90", "", "-80", "tt sample 2 (10 samples)"]
    assert gain[7] == "transistors, extracted core" and spur[7] == "model"


def test_a_row_without_values_stays_blank(tmp_path):
    measured = write(tmp_path, ["spur,tt sample 1,-90,dBc,x"])
    assert performance.line(ROWS[0], measured.get("gain", {}))[2:6] == ["", "", "", ""]


@pytest.mark.parametrize("text", ["row,where,value\ngain,tt,abc\n", "a,b\n1,2\n", ""])
def test_garbled_or_empty_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(performance.TableError):
        performance.values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(performance.TableError, match="cannot read"):
        performance.values(tmp_path)
