"""Figures of the real-number model, with parameters from block simulations at the bench's own corner."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model  # noqa: E402
import params  # noqa: E402
import sweep  # noqa: E402

RANGES = ("high", "low")
ERRORS = (model.ModelError, measure.MeasureError, params.ParamsError, KeyError, TypeError, ValueError)


def corner_parameters(folder, ranges=RANGES, sampling="runs"):
    """The model's parameters from this corner's block simulations, with the sampling instant as params.SAMPLING
    says for sampling, written to params.json in folder once they are whole."""
    return params.from_environment(folder, ranges, sampling=sampling)


def model_gains(folder, parameters, ranges=RANGES):
    """Gain in dB of the wanted tone of each range, as the conversion bench drives the transistors."""
    runner = model.Model(folder / "model")
    return {name: sweep.tone_gain(runner, parameters, name, 0, 1, f"{name}_wanted")[0] for name in ranges}


def model_aliases(folder, parameters, ranges=RANGES, folds=1):
    runner = model.Model(folder / "model")
    return {name: sweep.alias_rejection(runner, parameters, name, folds)[1] for name in ranges}


# model: gain, alias and IIP3 of both ranges; spur: the rotation spur; iip3 and alias: the full sweeps
RUNS = {"model": sweep.figures, "spur": sweep.spurs, "iip3": sweep.iip3_sweep, "alias": sweep.alias_sweep}
# the spur samples at the LO crossing: over the ten mismatch samples of CI on commit 9b43f0a, the measured
# sampling instants (135 to 149 ps after it in the high range, 762 to 776 ps in the low) moved the spur by at
# most 0.08 dB against the crossing itself, where the spur lies 14.5 dB or more under its limit
SAMPLING = {"model": "runs", "spur": "lo", "iip3": "runs", "alias": "runs"}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in RUNS:
        print(f"model_figures: usage: model_figures.py {'|'.join(RUNS)}, not {' '.join(arguments) or 'nothing'}",
              file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(params.environment("SIGNOFF_DIR"))
        parameters = corner_parameters(folder, sampling=SAMPLING[arguments[0]])
        runner = model.Model(folder / "model")
        RUNS[arguments[0]](runner, parameters, RANGES)
    except ERRORS as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
