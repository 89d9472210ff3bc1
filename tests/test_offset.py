import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
WAVES = ROOT / "tests" / "cases" / "offset_measure_waves.sp"
MEASURE = ROOT / "benches" / "offset_measure.inc"


def measure(tmp_path, **params):
    deck = tmp_path / "offset.sp"
    lines = ["* offset measurement check", f".include {WAVES}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {MEASURE}", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    values = [float(number) for number in re.findall(r"^offset_mv = (\S+)$", log, re.MULTILINE)]
    return values, log


def expected(offset_mv, step_mv=1.0, scale=1.0, polarity=1):
    # samples 17 to 20 hold capacitors 1, 2, 3 and 0
    return [polarity * scale * (offset_mv + step_mv * (sample % 4)) for sample in range(17, 21)]


def test_known_offset_at_each_strobe(tmp_path):
    values, log = measure(tmp_path)
    assert values == pytest.approx(expected(6.0), abs=1e-3), log


def test_settling_samples_are_skipped(tmp_path):
    # a 50 mV error on the first 16 samples must not reach the figure
    values, log = measure(tmp_path, settle="50m")
    assert max(values) < 10.0, log
    values, log = measure(tmp_path, settle="0")
    assert values == pytest.approx(expected(6.0), abs=1e-3), log


def test_value_is_taken_before_the_output_moves(tmp_path):
    # the next sample appears 0.2 ns after each strobe; a late read would see it
    values, log = measure(tmp_path, offset="-4m", step="3m")
    assert values == pytest.approx(expected(-4.0, step_mv=3.0), abs=1e-3), log


def test_factor_of_two_is_seen(tmp_path):
    single, _ = measure(tmp_path, offset="5m", step="2m")
    double, log = measure(tmp_path, offset="5m", step="2m", scale=2)
    assert double == pytest.approx([2 * value for value in single], abs=1e-3), log
    assert double == pytest.approx(expected(5.0, step_mv=2.0, scale=2), abs=1e-3)


def test_swapped_outputs_flip_the_sign(tmp_path):
    plain, _ = measure(tmp_path, offset="7m")
    swapped, log = measure(tmp_path, offset="7m", polarity=-1)
    assert swapped == pytest.approx([-value for value in plain], abs=1e-3), log
    assert min(plain) > 0 > max(swapped)


def test_missing_strobe_fails(tmp_path):
    values, log = measure(tmp_path, strobe_high=0)
    assert values == [], log
    assert "failed" in log


def test_strobe_that_stops_early_fails(tmp_path):
    # 18 edges after reset leave samples 19 and 20 unread
    values, log = measure(tmp_path, strobes=18)
    assert len(values) == 2, log
    assert "failed" in log


def test_reset_never_released_fails(tmp_path):
    values, log = measure(tmp_path, release="100n")
    assert values == [], log
    assert "failed" in log


def test_missing_output_node_fails(tmp_path):
    deck = WAVES.read_text().replace("bout_n out_n", "bout_n out_x")
    broken = tmp_path / "waves.sp"
    broken.write_text(deck)
    lines = ["* offset measurement check", f".include {broken}", f".include {MEASURE}", ".end"]
    (tmp_path / "offset.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "offset_mv = " not in done.stdout, done.stdout
