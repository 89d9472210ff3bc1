import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "model_plots.py"
CASE = ROOT / "tests" / "cases" / "model_params_case.json"
NAMES = ("gain_lo.png", "alias_offset.png", "iip3.png", "spur.png")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def plots(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), "--quick"],
                          capture_output=True, text=True, timeout=300)


def test_quick_plots_of_the_case(tmp_path):
    # the case's Cr are all equal, so the spur plot takes a copy with them spread by about 0.1 %
    params = json.loads(CASE.read_text())
    params["cr_f"] = [[value * (1 + 1e-3 * step) for value, step in zip(row, steps)]
                      for row, steps in zip(params["cr_f"], ([1, -0.5, 0.3, -0.8], [-0.6, 0.8, -0.3, 0.6]))]
    spread = tmp_path / "spread.json"
    spread.write_text(json.dumps(params))
    output = tmp_path / "plots"

    result = plots(CASE, spread, output)

    assert result.returncode == 0, result.stderr
    for name in NAMES:
        data = (output / name).read_bytes()
        assert data.startswith(PNG_SIGNATURE) and len(data) > 5000, name
    assert sorted(path.name for path in output.iterdir()) == sorted(NAMES)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert sorted(figures) == ["iip3_high_dbm", "iip3_low_dbm", "spur_high_dbc"]


def test_garbled_parameter_file_fails_and_writes_nothing(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:400])
    output = tmp_path / "plots"

    result = plots(garbled, output)

    assert result.returncode != 0
    assert "not JSON" in result.stderr
    assert not output.exists()


def test_missing_key_and_missing_file_fail(tmp_path):
    params = json.loads(CASE.read_text())
    del params["ranges"]["low"]["gm"]["delay_s"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(params))
    output = tmp_path / "plots"

    for arguments in ((broken, output), (CASE, tmp_path / "absent.json", output)):
        result = plots(*arguments)
        assert result.returncode != 0
        assert result.stderr.startswith("error:")
        assert not output.exists()
