"""Conversion gain, alias rejection and output hold time of the whole mixer in both ranges, from transistor-level
transients, against the real-number model with parameters from this corner's block simulations and its sampling
instant from the same transients."""

import concurrent.futures
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gainfit  # noqa: E402
import model_figures  # noqa: E402
import params  # noqa: E402
from params import RANGES, first_failure  # noqa: E402

# the alias tones sit one output rate above and below the wanted one and fold onto the same output frequency
RUNS = {"high": ("high", 0), "low": ("low", 0), "alias_high": ("high", 1), "alias_low": ("low", 1),
        "below_high": ("high", -1), "below_low": ("low", -1)}
SETTLE, RECORD = 16, 32
RELEASE_NS = 10.0
PORT_EMF = 10e-3
COMMENT = """* reltol 1e-3 halves the run and moved the tt high-range gain by 0.13 dB against 1e-4
* klu solves the same steps as the default solver, about 8 % faster
"""
# the output counts as held until it has moved by this share of the record's largest sample
HOLD_SHARE = 1e-3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise gainfit.FitError(f"{name} is not set; run this bench through signoff")
    return value


def rf_frequency(run):
    """RF tone of a run: the LO plus the offset of 1/RECORD of the output rate, plus or minus the output rate for an alias run."""
    name, folds = RUNS[run]
    lo_hz, ratio, _ = RANGES[name]
    return lo_hz + (folds + 1 / RECORD) * lo_hz / ratio


def deck(run, header, netlist):
    """The whole-mixer transient of one run; the wanted-tone runs also write the LO gates and BPV lines, from which
    the model takes its sampling instant."""
    name, folds = RUNS[run]
    lo_hz, ratio, range_hi = RANGES[name]
    slot_ns = ratio / lo_hz * 1e9
    stop_ns = RELEASE_NS + (SETTLE + RECORD + 3) * slot_ns
    columns = {vector: vector for vector in ("v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)")}
    if folds == 0:
        columns.update(params.INSTANTS)
    return params.mixer_deck(f"sakmix conversion, {run.replace('_', ' ')} run", header, netlist, lo_hz, range_hi,
                             (PORT_EMF, rf_frequency(run)), RELEASE_NS, stop_ns, 10, f"{run}.dat", columns, COMMENT)


def simulate(name, folder, header, netlist):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failure = first_failure((folder / f"{name}.log").read_text(errors="replace"))
    if failure:
        raise gainfit.FitError(f"{name} run: ngspice: {failure} (see {folder / name}.log)")
    if done.returncode:
        raise gainfit.FitError(f"{name} run: ngspice exited with {done.returncode} (see {folder / name}.log)")
    return folder / f"{name}.dat"


def sampling_instant(path, name, vdd):
    """The model's sampling instant, from the BPV falls of a wanted-tone run over its record."""
    lo_hz, ratio, _ = RANGES[name]
    start = (RELEASE_NS + SETTLE * ratio / lo_hz * 1e9) * 1e-9
    return params.sampling_delay(params.read_waves(path, list(params.INSTANTS)), vdd, lo_hz, ratio, start)


def released(path):
    waves = gainfit.read_waveforms(path, ["v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)"])
    keep = waves["time"] > RELEASE_NS * 1e-9
    return {key: value[keep] for key, value in waves.items()}


def measure(run, path, vdd):
    """Gain and output phasor of one run."""
    return gainfit.conversion_gain(released(path), rf_frequency(run), vdd, SETTLE, RECORD)


class UsageError(ValueError):
    pass


def plan(arguments, corner):
    """The runs of one corner and whether the wanted-tone figures are printed: no argument runs the wanted tones,
    'alias' the wanted and alias tones with the alias figures alone, and '--alias-at CORNER,...' the wanted tones
    everywhere and the alias tones as well at the corners it names."""
    if arguments == []:
        return list(RANGES), True
    if arguments == ["alias"]:
        return list(RUNS), False
    if len(arguments) == 2 and arguments[0] == "--alias-at" and all(arguments[1].split(",")):
        if corner is None:
            raise UsageError("--alias-at needs SIGNOFF_CORNER; run this bench through signoff")
        return (list(RUNS) if corner in arguments[1].split(",") else list(RANGES)), True
    raise UsageError(f"usage: conversion.py [alias | --alias-at CORNER[,CORNER...]], not {' '.join(arguments)}")


def main(arguments):
    """Runs the wanted tones of both ranges, and where plan() says so their alias tones as well, beside the model."""
    try:
        runs, wanted = plan(arguments, os.environ.get("SIGNOFF_CORNER"))
    except UsageError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = gainfit.number(environment("SIGNOFF_VDD"))
        with concurrent.futures.ThreadPoolExecutor(len(runs) + 1) as pool:
            blocks = pool.submit(model_figures.corner_parameters, folder, sampling="caller")
            files = dict(zip(runs, pool.map(lambda run: simulate(run, folder, header, netlist), runs)))
            parameters = blocks.result()
        for name in RANGES:
            delay, spread = sampling_instant(files[name], name, vdd)
            parameters["ranges"][name]["sample_delay_s"] = delay
            print(f"sample_delay_{name}_ps = {delay * 1e12:.4f}")
            print(f"sample_spread_{name}_ps = {spread * 1e12:.4f}")
        params.write_parameters(folder, parameters)
        gains = {}
        for run, path in files.items():
            gains[run], phasor = measure(run, path, vdd)
            print(f"gain_{run}_db = {gains[run]:.4f}")
            print(f"out_{run}_mv = {abs(phasor) * 1e3:.4f}")
        if "alias_high" in files:
            for side, run, folds in (("alias", "alias", 1), ("alias_below", "below", -1)):
                rejections = model_figures.model_aliases(folder, parameters, folds=folds)
                for name in RANGES:
                    transistors = gainfit.rejection_db(gains[name], gains[f"{run}_{name}"])
                    print(f"{side}_{name}_db = {transistors:.4f}")
                    print(f"model_{side}_{name}_db = {rejections[name]:.4f}")
                    print(f"{side}_error_{name}_db = {abs(rejections[name] - transistors):.4f}")
        if not wanted:
            return 0
        print(f"gain_step_db = {gainfit.step_db(gains['high'], gains['low']):.4f}")
        for name in RANGES:
            waves = released(files[name])
            for hold in gainfit.hold_times(waves, vdd, SETTLE, RECORD, HOLD_SHARE):
                print(f"hold_ps = {hold * 1e12:.2f}")
            print(f"follower_vds_v = {gainfit.source_headroom(waves, vdd, SETTLE, RECORD):.4f}")
        for name, gain in model_figures.model_gains(folder, parameters).items():
            print(f"model_gain_{name}_db = {gain:.4f}")
            print(f"agree_{name}_db = {abs(gain - gains[name]):.4f}")
    except gainfit.FitError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    except model_figures.ERRORS as error:
        print(f"conversion: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
