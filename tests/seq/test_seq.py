import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def run(script):
    return subprocess.run(["sh", str(HERE / script)], capture_output=True, text=True)


def test_sequencer_testbench():
    result = run("run.sh")
    assert "failures = 0" in result.stdout, result.stdout + result.stderr
    assert "reset_unknown_outputs = 0" in result.stdout, result.stdout + result.stderr
    assert result.returncode == 0


def test_retime_measurement_known_answers():
    result = run("measure.sh")
    assert "measure misses = 0" in result.stdout, result.stdout + result.stderr
    assert result.returncode == 0


def test_sequencer_testbench_catches_reversed_rotation(tmp_path):
    # deliberate test bug: a copy of the sequencer that rotates the wrong way
    source = (HERE.parent.parent / "rtl" / "sakmix_seq.sv").read_text()
    rotate = "phase <= {phase[2:0], phase[3]};"
    assert rotate in source
    broken = tmp_path / "sakmix_seq.sv"
    broken.write_text("// deliberate test bug: rotation reversed\n"
                      + source.replace(rotate, "phase <= {phase[0], phase[3:1]};"))
    result = subprocess.run(["sh", str(HERE / "run.sh")], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SEQ_RTL": str(broken)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^failures = [1-9][0-9]*$", result.stdout, re.M), result.stdout
