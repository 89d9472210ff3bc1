import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

CORE = """* extracted
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=5u l=0.13u
X2 a g b vss sg13_lv_nmos ad=0.9p pd=5u as=0.7p ps=4u w=5u l=0.13u
X3 a h b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u
X4 a g b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=0.13u
X5 a g a vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u
C0 a vss 1f
.ends cell
"""


def parse(line):
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def lines_of(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance_with_mean_junctions():
    merged, before, after = fingers.merge(CORE)
    assert (before, after) == (6, 4)
    first = lines_of(merged)[0]
    nets, parameters = parse(first)
    assert nets == ["a", "g", "b", "vss"]
    assert parameters["m"] == "3"
    assert parameters["w"] == "5u"
    # X1 has drain and source the other way round, so its source area sits on a
    area_a = (1.7e-12 + 0.3e-12 + 0.9e-12) / 3
    area_b = (0.95e-12 + 0.5e-12 + 0.7e-12) / 3
    assert float(parameters["ad"]) == pytest.approx(area_a, rel=1e-5)
    assert float(parameters["as"]) == pytest.approx(area_b, rel=1e-5)
    assert float(parameters["pd"]) == pytest.approx((10.68e-6 + 2e-6 + 5e-6) / 3, rel=1e-5)
    assert float(parameters["ps"]) == pytest.approx((5.38e-6 + 3e-6 + 4e-6) / 3, rel=1e-5)


def test_other_gate_width_and_shorted_devices_stay_apart():
    merged, _, _ = fingers.merge(CORE)
    names = [line.split()[0] for line in lines_of(merged)]
    assert names == ["X0", "X3", "X4", "X5"]
    assert "C0 a vss 1f" in merged
    assert merged.rstrip().endswith(".ends cell")


def test_existing_multiplier_is_kept():
    text = ".subckt c a b g vss\n" + "X0 a g b vss sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.2u m=2\n" * 2 + ".ends\n"
    merged, _, _ = fingers.merge(text)
    assert parse(lines_of(merged)[0])[1]["m"] == "4"


@pytest.mark.parametrize("broken, message", [
    (CORE.replace("ad=0.5p", "ad=0.5q"), "not a number"),
    (CORE.replace("ad=0.5p pd=3u ", ""), "has no ad"),
    (CORE.replace(".ends cell\n", ""), "no .ends"),
    (CORE.replace("sg13_lv_nmos", "resistor"), "no MOS"),
    (CORE.replace("w=5u l=0.13u\nX2", "w=5u l=0.13u\n+ nf=2\nX2"), "continuation"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "none.spice" in done.stderr
    assert not (tmp_path / "out.spice").exists()
