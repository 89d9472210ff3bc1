"""Runs the real-number model of the sampler in Icarus and reads back its output samples."""

import contextlib
import dataclasses
import math
import os
import pathlib
import shutil
import subprocess
import tempfile

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sakmix.sv", ROOT / "model" / "sakmix_model_tb.sv", ROOT / "rtl" / "sakmix_seq.sv"]
SOURCE_OHM = 50.0
# the substep mean of the port voltage makes the linear charge exact; 8 substeps a half-cycle put the test case's
# third-order products within 0.03 dB of 32 substeps
SUBSTEPS = 8
MAX_ORDER = 7
RUN_SECONDS = 900


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Record:
    """Output samples of one run, one row per strobe."""
    time: numpy.ndarray
    index: numpy.ndarray
    cycles: numpy.ndarray
    out_p: numpy.ndarray
    out_n: numpy.ndarray
    outside_fit: int
    substeps: int
    phase_errors: int

    @property
    def difference(self):
        return self.out_p - self.out_n


def port_amplitude(params, range_name, dbm):
    """Peak port voltage of a tone of dbm available from the 50 ohm source."""
    watts = 1e-3 * 10 ** (dbm / 10)
    emf = math.sqrt(8 * SOURCE_OHM * watts)
    return emf * float(params["ranges"][range_name]["port_ratio"])


def output_rate(params, range_name):
    block = params["ranges"][range_name]
    return float(block["lo_hz"]) / int(block["n"])


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _numbers(value, count, where):
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise ModelError(f"{where} must hold {count} numbers, not {value!r}")
    return [_number(item, f"{where}[{position}]") for position, item in enumerate(value)]


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"the parameters lack {where}{key}")
    return table[key]


def model_lines(params, range_name):
    """The model's configuration for one range, one key a line."""
    ranges = _get(params, "ranges", "")
    block = _get(ranges, range_name, "ranges.")
    where = f"ranges.{range_name}."
    gm = _get(block, "gm", where)
    coefficients = _get(gm, "coefficients", where + "gm.")
    if not isinstance(coefficients, list) or not coefficients or len(coefficients) > MAX_ORDER + 1:
        raise ModelError(f"{where}gm.coefficients must be a list of 1 to {MAX_ORDER + 1} rows")
    lines = [
        f"in_scale {_number(_get(gm, 'in_scale', where + 'gm.'), where + 'gm.in_scale'):.17g}",
        f"x_scale {_number(_get(gm, 'x_scale', where + 'gm.'), where + 'gm.x_scale'):.17g}",
    ]
    for j, row in enumerate(coefficients):
        if not isinstance(row, list) or len(row) > MAX_ORDER + 1:
            raise ModelError(f"{where}gm.coefficients[{j}] must be a list of at most {MAX_ORDER + 1} numbers")
        for k, value in enumerate(row):
            lines.append(f"c {j} {k} {_number(value, f'{where}gm.coefficients[{j}][{k}]'):.17g}")
    vin_span = _numbers(_get(gm, "vin_span", where + "gm."), 2, where + "gm.vin_span")
    vx_span = _numbers(_get(gm, "vx_span", where + "gm."), 2, where + "gm.vx_span")
    lines.append("vin_span {:.17g} {:.17g}".format(*vin_span))
    lines.append("vx_span {:.17g} {:.17g}".format(*vx_span))

    # an open Rp is given as null or infinity
    rp = _get(block, "rp_ohm", where)
    if rp is None or (isinstance(rp, float) and math.isinf(rp) and rp > 0):
        conductance = 0.0
    else:
        rp = _number(rp, where + "rp_ohm")
        if rp <= 0:
            raise ModelError(f"{where}rp_ohm is {rp}, not a positive resistance")
        conductance = 1 / rp
    lines.append(f"rp_conductance {conductance:.17g}")
    lines.append(f"cp {_number(_get(block, 'cp_f', where), where + 'cp_f'):.17g}")
    lines.append(f"ron {_number(_get(params, 'ron_ohm', ''), 'ron_ohm'):.17g}")
    cr_ohm = _number(_get(params, "cr_ohm", ""), "cr_ohm")
    if cr_ohm < 0:
        raise ModelError(f"cr_ohm is {cr_ohm}, not a resistance")
    lines.append(f"cr_ohm {cr_ohm:.17g}")
    # the sampling instant after the rising LO edge, within one LO period
    delay = _number(_get(block, "sample_delay_s", where), where + "sample_delay_s")
    period = 1 / _number(_get(block, "lo_hz", where), where + "lo_hz")
    if not 0 <= delay < period:
        raise ModelError(f"{where}sample_delay_s is {delay:.4g} s, outside the LO period of {period:.4g} s")
    lines.append(f"sample_delay {delay:.17g}")

    ch = _numbers(_get(params, "ch_f", ""), 2, "ch_f")
    cr_rows = _get(params, "cr_f", "")
    if not isinstance(cr_rows, list) or len(cr_rows) != 2:
        raise ModelError("cr_f must hold two rows of four capacitors")
    cr = _numbers(cr_rows[0], 4, "cr_f[0]") + _numbers(cr_rows[1], 4, "cr_f[1]")
    if min(ch) <= 0 or min(cr) <= 0:
        raise ModelError("ch_f and cr_f must be positive")
    lines.append("ch {:.17g} {:.17g}".format(*ch))
    lines.append("cr " + " ".join(f"{value:.17g}" for value in cr))
    # each capacitor's read: bus = read_gain * sample + read_memory * the bus's last level
    for key in ("read_gain", "read_memory"):
        rows = _get(params, key, "")
        if not isinstance(rows, list) or len(rows) != 2:
            raise ModelError(f"{key} must hold two rows of four capacitors")
        values = _numbers(rows[0], 4, f"{key}[0]") + _numbers(rows[1], 4, f"{key}[1]")
        if key == "read_gain" and min(values) <= 0:
            raise ModelError("read_gain must be positive")
        if key == "read_memory" and not all(0 <= value < 1 for value in values):
            raise ModelError("read_memory must lie in [0, 1)")
        lines.append(f"{key} " + " ".join(f"{value:.17g}" for value in values))
    lines.append(f"sf_gain {_number(_get(params, 'sf_gain', ''), 'sf_gain'):.17g}")
    return lines


def bench_lines(lo_hz, ratio, sequencer, samples, delay, tones, substeps=SUBSTEPS):
    lines = [f"lo_hz {lo_hz:.17g}", f"n {ratio}", f"sequencer {1 if sequencer else 0}",
             f"substeps {substeps}", f"samples {samples}", f"delay {delay:.17g}"]
    for amplitude, frequency, phase in tones:
        lines.append(f"tone {amplitude:.17g} {frequency:.17g} {phase:.17g}")
    return lines


def read_samples(path, samples, ratio):
    """Rows and run figures of a samples file; any gap, stray line or missing end fails."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model samples {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "index", "cycles", "out_p", "out_n"]:
        raise ModelError(f"model samples {path} lack their header")
    rows, figures, ended = [], {}, False
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if ended:
            raise ModelError(f"{path}:{number}: text after the end line")
        if words and words[0] == "error:":
            raise ModelError(f"{path}:{number}: the run stopped, {line.strip()[7:]}")
        if words == ["end"]:
            ended = True
        elif len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = int(words[2])
            except ValueError:
                raise ModelError(f"{path}:{number}: '{line.strip()[:60]}' is not a count") from None
        elif len(words) == 5:
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        else:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()[:80]}'")
    if not ended:
        raise ModelError(f"model samples {path} end early, after {len(rows)} of {samples} samples")
    missing = {"outside_fit", "substeps", "phase_errors"} - set(figures)
    if missing:
        raise ModelError(f"model samples {path} lack {', '.join(sorted(missing))}")
    if len(rows) != samples:
        raise ModelError(f"model samples {path} hold {len(rows)} samples where {samples} were asked for")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"model samples {path} hold a value that is not finite")
    record = Record(table[:, 0], table[:, 1].astype(int), table[:, 2].astype(int), table[:, 3], table[:, 4],
                    figures["outside_fit"], figures["substeps"], figures["phase_errors"])
    if record.phase_errors:
        raise ModelError(f"the model saw {record.phase_errors} phase codes that were not one-hot")
    if numpy.any(record.cycles != ratio):
        raise ModelError(f"a capacitor integrated {sorted(set(record.cycles.tolist()))} LO cycles where N is {ratio}")
    if numpy.any((numpy.diff(record.index) - 1) % 4 != 0):
        raise ModelError("the capacitors were read out of rotation order")
    return record


@contextlib.contextmanager
def run_folder(given, name):
    """The folder asked for, else one in the signoff bench's own folder, else a temporary one."""
    if given:
        yield pathlib.Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        yield pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        with tempfile.TemporaryDirectory(prefix=f"sakmix_{name}_") as scratch:
            yield pathlib.Path(scratch)


class Model:
    """The compiled model in its own folder; each run writes its files into a folder of its own below it."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "sakmix_model.vvp"
        compiler = shutil.which("iverilog")
        if compiler is None or shutil.which("vvp") is None:
            raise ModelError("iverilog and vvp are needed to run the model")
        for source in SOURCES:
            if not source.is_file():
                raise ModelError(f"model source {source} is missing")
        result = subprocess.run([compiler, "-g2012", "-Wall", "-o", str(self.binary), *map(str, SOURCES)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not self.binary.is_file():
            raise ModelError("iverilog failed on the model:\n" + (result.stderr or result.stdout)[-2000:])
        self.count = 0

    def run(self, params, range_name, tones, samples, lo_hz=None, ratio=None, sequencer=False, substeps=SUBSTEPS, name=None):
        """Run one range with tones given as (port amplitude in V, frequency in Hz, phase in rad)."""
        block = _get(_get(params, "ranges", ""), range_name, "ranges.")
        lo_hz = _number(block["lo_hz"] if lo_hz is None else lo_hz, "lo_hz")
        ratio = int(block["n"] if ratio is None else ratio)
        delay = _number(_get(_get(block, "gm", f"ranges.{range_name}."), "delay_s", f"ranges.{range_name}.gm."), "gm.delay_s")
        self.count += 1
        folder = self.folder / (name or f"run{self.count:03d}")
        folder.mkdir(parents=True, exist_ok=True)
        model_file, bench_file, samples_file = folder / "model.cfg", folder / "bench.cfg", folder / "samples.txt"
        model_file.write_text("\n".join(model_lines(params, range_name)) + "\n")
        bench_file.write_text("\n".join(bench_lines(lo_hz, ratio, sequencer, samples, delay, tones, substeps)) + "\n")
        samples_file.unlink(missing_ok=True)
        try:
            result = subprocess.run(["vvp", "-n", str(self.binary), f"+bench={bench_file}", f"+model={model_file}",
                                     f"+samples={samples_file}"], capture_output=True, text=True, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise ModelError(f"the model run in {folder} took longer than {RUN_SECONDS} s") from None
        (folder / "vvp.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
            raise ModelError(f"the model run in {folder} failed:\n" + (result.stdout + result.stderr)[-2000:])
        return read_samples(samples_file, samples, ratio)
