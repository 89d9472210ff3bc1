"""Gain, alias, in-band IIP3 and rotation-spur runs of the real-number model for one corner's parameter file."""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402

RANGES = ("high", "low")
SETTLE, RECORD = 16, 32
# the transistor conversion bench drives the same EMF
GAIN_EMF = 10e-3

# two tones on exact bins of a longer record, their third-order products next to them in band
TWO_TONE_SETTLE, TWO_TONE_RECORD = 64, 256
TWO_TONE_BINS = (8, 9)
TWO_TONE_PHASES = (0.0, 1.0)
START_DBM, STEP_DBM, STOP_DBM = -45.0, 2.0, 10.0
FIGURE_STEP_DBM = 5.0
LINEAR_BELOW_DB = 20.0

SPUR_SETTLE, SPUR_RECORD = 64, 128


def load(path):
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise model.ModelError(f"cannot read parameter file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise model.ModelError(f"parameter file {path} is not JSON: {error}") from None
    if not isinstance(params, dict):
        raise model.ModelError(f"parameter file {path} does not hold one dictionary")
    return params


def tone_gain(runner, params, range_name, folds, offset_cycles, name):
    """Gain of a tone folds output rates plus offset_cycles/RECORD of the output rate above the LO."""
    lo_hz = float(params["ranges"][range_name]["lo_hz"])
    rate = model.output_rate(params, range_name)
    port = GAIN_EMF * float(params["ranges"][range_name]["port_ratio"])
    rf_hz = lo_hz + (folds + offset_cycles / RECORD) * rate
    record = runner.run(params, range_name, [(port, rf_hz, 0.0)], SETTLE + RECORD, sequencer=True, name=name)
    gain_db, _ = measure.gain(record.difference, port, SETTLE, RECORD, offset_cycles)
    return gain_db, record


def alias_rejection(runner, params, range_name, folds=1):
    """Gain of the wanted tone, and how far below it the tone folds output rates from it lies (-1 for the one below the LO)."""
    wanted, _ = tone_gain(runner, params, range_name, 0, 1, f"{range_name}_wanted")
    alias, _ = tone_gain(runner, params, range_name, folds, 1, f"{range_name}_alias{folds:+d}")
    return wanted, measure.rejection_db(wanted, alias)


def two_tone_run(runner, params, range_name, tone_dbm, name):
    lo_hz = float(params["ranges"][range_name]["lo_hz"])
    rate = model.output_rate(params, range_name)
    port = model.port_amplitude(params, range_name, tone_dbm)
    tones = [(port, lo_hz + position * rate / TWO_TONE_RECORD, phase) for position, phase in zip(TWO_TONE_BINS, TWO_TONE_PHASES)]
    record = runner.run(params, range_name, tones, TWO_TONE_SETTLE + TWO_TONE_RECORD, sequencer=True, name=name)
    analysis = measure.two_tone(record.difference[TWO_TONE_SETTLE:], *TWO_TONE_BINS)
    return port, analysis, record


def linear_gains(runner, params, range_name, tone_dbm):
    port, analysis, _ = two_tone_run(runner, params, range_name, tone_dbm - LINEAR_BELOW_DB, f"{range_name}_linear")
    return tuple(measure.db(tone / port) for tone in analysis.tones)


def iip3_figure(runner, params, range_name):
    """IIP3 from the lowest power, in steps of FIGURE_STEP_DBM from START_DBM, that may be extrapolated."""
    linear = linear_gains(runner, params, range_name, START_DBM)
    tone_dbm = START_DBM
    while tone_dbm <= STOP_DBM:
        port, analysis, _ = two_tone_run(runner, params, range_name, tone_dbm, f"{range_name}_{tone_dbm:+.0f}dbm")
        if measure.usable(analysis, port, linear):
            return min(measure.iip3_dbm(analysis, tone_dbm)), tone_dbm
        if any(measure.db(tone / port) < gain - 1.0 for tone, gain in zip(analysis.tones, linear)):
            break
        tone_dbm += FIGURE_STEP_DBM
    raise model.ModelError(f"no two-tone power of the {range_name} range has its products 20 dB above the floor while within 1 dB of linear")


def spur_figure(runner, params, range_name):
    rate = model.output_rate(params, range_name)
    lo_hz = float(params["ranges"][range_name]["lo_hz"])
    port = GAIN_EMF * float(params["ranges"][range_name]["port_ratio"])
    wanted_bin = SPUR_RECORD // RECORD
    record = runner.run(params, range_name, [(port, lo_hz + wanted_bin * rate / SPUR_RECORD, 0.0)],
                        SPUR_SETTLE + SPUR_RECORD, sequencer=True, name=f"{range_name}_spur")
    level, _ = measure.spur_dbc(record.difference[SPUR_SETTLE:], wanted_bin)
    if math.isinf(level):
        raise model.ModelError(f"the {range_name} range output carries no rotation spur at all, so its four Cr of each path are equal")
    return level


def range_figures(runner, params, range_name):
    """The lines that figures() prints for one range."""
    gain_db, rejection = alias_rejection(runner, params, range_name)
    below = alias_rejection(runner, params, range_name, -1)[1]
    iip3, tone_dbm = iip3_figure(runner, params, range_name)
    return [f"gain_{range_name}_db = {gain_db:.4f}", f"alias_{range_name}_db = {rejection:.4f}",
            f"alias_below_{range_name}_db = {below:.4f}", f"iip3_{range_name}_dbm = {iip3:.4f}",
            f"iip3_{range_name}_from_dbm = {tone_dbm:.1f}"]


def figures(runner, params, ranges):
    # the ranges run side by side, each in folders of its own, and print in the order given
    with concurrent.futures.ThreadPoolExecutor(len(ranges)) as pool:
        for lines in list(pool.map(lambda range_name: range_figures(runner, params, range_name), ranges)):
            print("\n".join(lines))


def spurs(runner, params, ranges):
    for range_name in ranges:
        print(f"spur_dbc = {spur_figure(runner, params, range_name):.4f}")


def alias_sweep(runner, params, ranges):
    print(f"{'range':6} {'rf_ghz':>12} {'offset':>8} {'gain_db':>9} {'rejection_db':>13} {'outside_fit':>11}")
    for range_name in ranges:
        lo_hz = float(params["ranges"][range_name]["lo_hz"])
        rate = model.output_rate(params, range_name)
        ratio = int(params["ranges"][range_name]["n"])
        wanted, _ = tone_gain(runner, params, range_name, 0, 1, f"{range_name}_wanted")
        cases = [(0, cycles) for cycles in range(-RECORD // 2 + 1, RECORD // 2) if cycles]
        cases += [(sign * folds, 1) for folds in range(1, ratio) for sign in (1, -1)]
        for folds, cycles in cases:
            gain_db, record = tone_gain(runner, params, range_name, folds, cycles, f"{range_name}_{folds:+d}_{cycles:+d}")
            rf_hz = lo_hz + (folds + cycles / RECORD) * rate
            offset = f"{cycles:+d}/{RECORD}" if not folds else f"{folds:+d}{cycles:+d}/{RECORD}"
            rejection = f"{measure.rejection_db(wanted, gain_db):13.3f}" if folds else f"{'':13}"
            print(f"{range_name:6} {rf_hz / 1e9:12.6f} {offset:>8} {gain_db:9.3f} {rejection} {record.outside_fit:11d}")
        print(f"alias_{range_name}_db = {alias_rejection(runner, params, range_name)[1]:.4f}")


def iip3_sweep(runner, params, ranges):
    print(f"{'range':6} {'tone_dbm':>9} {'gain_db':>15} {'im3_dbc':>15} {'floor_dbc':>9} {'iip3_dbm':>15} {'outside_fit':>11} usable")
    for range_name in ranges:
        linear = linear_gains(runner, params, range_name, START_DBM)
        tone_dbm, figure, powers, drops = START_DBM, None, [], []
        while tone_dbm <= STOP_DBM:
            port, analysis, record = two_tone_run(runner, params, range_name, tone_dbm, f"{range_name}_{tone_dbm:+.0f}dbm")
            gains = [measure.db(tone / port) for tone in analysis.tones]
            level = max(analysis.tones)
            products = [measure.db(product / level) if product > 0 else -math.inf for product in analysis.products]
            floor = measure.db(analysis.floor / level) if analysis.floor > 0 else -math.inf
            intercepts = measure.iip3_dbm(analysis, tone_dbm)
            ok = measure.usable(analysis, port, linear)
            if ok and figure is None:
                figure = min(intercepts)
            print(f"{range_name:6} {tone_dbm:9.1f} {gains[0]:7.3f} {gains[1]:7.3f} {products[0]:7.2f} {products[1]:7.2f} "
                  f"{floor:9.2f} {intercepts[0]:7.2f} {intercepts[1]:7.2f} {record.outside_fit / record.substeps:11.1%} {'yes' if ok else 'no'}")
            powers.append(tone_dbm)
            drops.append(max(gain - measured for gain, measured in zip(linear, gains)))
            if drops[-1] >= 1.0:
                break
            tone_dbm += STEP_DBM
        compression = measure.compression_dbm(powers, drops)
        if figure is None:
            raise model.ModelError(f"no two-tone power of the {range_name} range has its products 20 dB above the floor while within 1 dB of linear")
        print(f"iip3_{range_name}_dbm = {figure:.4f}")
        if compression is None:
            print(f"# {range_name} range: no 1 dB compression up to {STOP_DBM:+.0f} dBm a tone")
        else:
            print(f"compression_{range_name}_dbm = {compression:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs of the real-number model for one corner's parameters")
    parser.add_argument("what", choices=["figures", "spur", "alias", "iip3"],
                        help="figures: gain, alias and IIP3 of each range; spur: rotation spur of each range; "
                             "alias: gain across the band and at every alias; iip3: two-tone records up to 1 dB compression")
    parser.add_argument("params", help="parameter file (JSON) of one corner")
    parser.add_argument("--range", dest="ranges", action="append", choices=RANGES, help="range to run (default both)")
    parser.add_argument("--folder", help="folder for the runs' files (default a temporary one)")
    options = parser.parse_args(arguments)
    ranges = options.ranges or list(RANGES)
    try:
        params = load(options.params)
        with model.run_folder(options.folder, f"model_{options.what}") as folder:
            runner = model.Model(folder)
            {"figures": figures, "spur": spurs, "alias": alias_sweep, "iip3": iip3_sweep}[options.what](runner, params, ranges)
    except (model.ModelError, measure.MeasureError, KeyError, TypeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
