"""Draws gain_lo.png, alias_offset.png, iip3.png and spur.png from the real-number model for the datasheet.

Usage: model_plots.py PARAMS.json [SPUR_PARAMS.json] OUTPUT_FOLDER [--quick] [--folder RUNS]
The spur plot takes the Cr of SPUR_PARAMS.json (a mismatch sample), else those of PARAMS.json.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import model  # noqa: E402
import sweep  # noqa: E402

NAMES = ("gain_lo.png", "alias_offset.png", "iip3.png", "spur.png")
RANGE_COLORS = {"high": "tab:blue", "low": "tab:orange"}
SIZE = (6.4, 4.0)
DPI = 100
JOBS = 2

LO_SCALES = numpy.linspace(0.6, 1.8, 7)
QUICK_LO_SCALES = numpy.array([0.6, 1.0, 1.8])
QUICK_OFFSET_STEP = 5
# the quick sweep takes the 5 dB steps of the figures command and stops one point past the intercept's own
QUICK_STOP_AFTER_USABLE = 1

SPUR_RANGE = "high"


class PlotError(Exception):
    pass


def checked(path):
    """The parameters of one file, every range's model configuration already built once."""
    params = sweep.load(path)
    for range_name in sweep.RANGES:
        try:
            model.model_lines(params, range_name)
            block = params["ranges"][range_name]
            for key in ("lo_hz", "n", "port_ratio"):
                if isinstance(block[key], bool) or not isinstance(block[key], (int, float)) or not block[key] > 0:
                    raise model.ModelError(f"ranges.{range_name}.{key} is {block[key]!r}, not a positive number")
            if not isinstance(block["gm"]["delay_s"], (int, float)):
                raise model.ModelError(f"ranges.{range_name}.gm.delay_s is not a number")
        except model.ModelError as error:
            raise PlotError(f"parameter file {path}: {error}") from None
        except (KeyError, TypeError) as error:
            raise PlotError(f"parameter file {path} lacks ranges.{range_name} entry {error}") from None
    return params


def source(params):
    corner = params.get("corner", "unnamed corner")
    return f"real-number model, {corner} parameters"


# runs

def gain_at_lo(runner, params, range_name, scale):
    block = params["ranges"][range_name]
    lo_hz = float(block["lo_hz"]) * scale
    ratio = int(block["n"])
    port = sweep.GAIN_EMF * float(block["port_ratio"])
    rf_hz = lo_hz + lo_hz / ratio / sweep.RECORD
    record = runner.run(params, range_name, [(port, rf_hz, 0.0)], sweep.SETTLE + sweep.RECORD, lo_hz=lo_hz,
                        sequencer=True, name=f"lo_{range_name}_{scale:.2f}")
    gain_db, _ = measure.gain(record.difference, port, sweep.SETTLE, sweep.RECORD, 1)
    return lo_hz, gain_db, record.outside_fit


def alias_cases(params, range_name, quick):
    ratio = int(params["ranges"][range_name]["n"])
    step = QUICK_OFFSET_STEP if quick else 1
    band = [(0, cycles) for cycles in range(-sweep.RECORD // 2 + 1, sweep.RECORD // 2, step) if cycles]
    if (0, 1) not in band:
        band.append((0, 1))
    folds = [1, ratio - 1] if quick else range(1, ratio)
    return band + [(sign * fold, 1) for fold in sorted(set(folds)) for sign in (1, -1)]


def alias_point(runner, params, range_name, folds, cycles):
    gain_db, record = sweep.tone_gain(runner, params, range_name, folds, cycles, f"alias_{range_name}_{folds:+d}_{cycles:+d}")
    return gain_db, record.outside_fit


def two_tone_sweep(runner, params, range_name, quick):
    """The two-tone records of `sweep.py iip3`, rising from START_DBM until the gain has dropped by 1 dB."""
    step = sweep.FIGURE_STEP_DBM if quick else sweep.STEP_DBM
    linear = sweep.linear_gains(runner, params, range_name, sweep.START_DBM)
    points, figure, past_figure = [], None, 0
    tone_dbm = sweep.START_DBM
    while tone_dbm <= sweep.STOP_DBM:
        port, analysis, _ = sweep.two_tone_run(runner, params, range_name, tone_dbm, f"iip3_{range_name}_{tone_dbm:+.0f}dbm")
        output = [measure.db(tone) for tone in analysis.tones]
        products = [measure.db(product) if product > 0 else -math.inf for product in analysis.products]
        floor = measure.db(analysis.floor) if analysis.floor > 0 else -math.inf
        drop = max(gain - measure.db(tone / port) for gain, tone in zip(linear, analysis.tones))
        points.append((tone_dbm, output, products, floor, drop))
        if figure is None and measure.usable(analysis, port, linear):
            intercepts = measure.iip3_dbm(analysis, tone_dbm)
            side = int(numpy.argmin(intercepts))
            figure = (intercepts[side], side, len(points) - 1)
        elif figure is not None:
            past_figure += 1
        if drop >= 1.0 or (quick and past_figure >= QUICK_STOP_AFTER_USABLE):
            break
        tone_dbm += step
    if figure is None:
        raise PlotError(f"no two-tone power of the {range_name} range has its products 20 dB above the floor while within 1 dB of linear")
    compression = measure.compression_dbm([point[0] for point in points], [point[4] for point in points])
    return {"points": points, "iip3": figure[0], "side": figure[1], "used": figure[2], "compression": compression}


def spur_record(runner, params):
    rate = model.output_rate(params, SPUR_RANGE)
    block = params["ranges"][SPUR_RANGE]
    port = sweep.GAIN_EMF * float(block["port_ratio"])
    wanted = sweep.SPUR_RECORD // sweep.RECORD
    record = runner.run(params, SPUR_RANGE, [(port, float(block["lo_hz"]) + wanted * rate / sweep.SPUR_RECORD, 0.0)],
                        sweep.SPUR_SETTLE + sweep.SPUR_RECORD, sequencer=True, name=f"spur_{SPUR_RANGE}")
    values = record.difference[sweep.SPUR_SETTLE:]
    level, worst = measure.spur_dbc(values, wanted)
    return {"levels": measure.spectrum(values), "wanted": wanted, "worst": worst, "level": level, "rate": rate}


def collect(runner, params, spur_params, quick):
    scales = QUICK_LO_SCALES if quick else LO_SCALES
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        try:
            # the high range's two-tone sweep is the longest chain, so it goes first
            iip3 = {name: pool.submit(two_tone_sweep, runner, params, name, quick) for name in sweep.RANGES}
            spur = pool.submit(spur_record, runner, spur_params)
            lo = {name: [pool.submit(gain_at_lo, runner, params, name, scale) for scale in scales] for name in sweep.RANGES}
            alias = {name: {case: pool.submit(alias_point, runner, params, name, *case) for case in alias_cases(params, name, quick)}
                     for name in sweep.RANGES}
            results = {
                "lo": {name: [future.result() for future in futures] for name, futures in lo.items()},
                "alias": {name: {case: future.result() for case, future in cases.items()} for name, cases in alias.items()},
                "iip3": {name: future.result() for name, future in iip3.items()},
                "spur": spur.result(),
            }
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# plots

def new_figure(columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return figure, axes


def finish(figure, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    return figure


def plot_gain_lo(params, results):
    figure, axes = new_figure()
    for name in sweep.RANGES:
        block = params["ranges"][name]
        lo_ghz = [point[0] / 1e9 for point in results[name]]
        gains = [point[1] for point in results[name]]
        color = RANGE_COLORS[name]
        axes.plot(lo_ghz, gains, "o-", color=color, markersize=4, label=f"{name} range, N = {int(block['n'])}")
        axes.axvline(float(block["lo_hz"]) / 1e9, color=color, linestyle=":", linewidth=1)
    axes.text(0.02, 0.04, "Each range's transconductor fit was taken at its own LO (dotted line).",
              transform=axes.transAxes, fontsize=8)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    return finish(figure, f"Conversion gain against LO frequency, tone at fLO + fout/32 ({source(params)})")


def plot_alias(params, results):
    figure, (band_axes, alias_axes) = new_figure(2)
    for name in sweep.RANGES:
        rate = model.output_rate(params, name)
        cases = results[name]
        color = RANGE_COLORS[name]
        band = sorted((cycles, gain) for (folds, cycles), (gain, _) in cases.items() if folds == 0)
        offsets = [cycles / sweep.RECORD * rate / 1e6 for cycles, _ in band]
        band_axes.plot(offsets, [gain for _, gain in band], "o-", color=color, markersize=3,
                       label=f"{name} range, N = {int(params['ranges'][name]['n'])}")
        wanted = cases[(0, 1)][0]
        aliases = sorted((folds, measure.rejection_db(wanted, gain)) for (folds, _), (gain, _) in cases.items() if folds)
        alias_axes.plot([folds for folds, _ in aliases], [rejection for _, rejection in aliases], "o",
                        color=color, markersize=5, label=f"{name} range")
    band_axes.set_xlabel("fRF - fLO (MHz)")
    band_axes.set_ylabel("conversion gain (dB)")
    band_axes.set_title("gain across the output band", fontsize=8)
    band_axes.legend(fontsize=7)
    alias_axes.set_xlabel("k, tone at fLO + k fout + fout/32")
    alias_axes.set_ylabel("alias rejection (dB)")
    alias_axes.set_title("rejection of each alias", fontsize=8)
    alias_axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    alias_axes.legend(fontsize=7)
    for axes in (band_axes, alias_axes):
        axes.grid(linewidth=0.3)
    return finish(figure, f"Output band and aliases ({source(params)})")


def plot_iip3(params, results):
    figure, panels = new_figure(len(sweep.RANGES))
    for axes, name in zip(panels, sweep.RANGES):
        result = results[name]
        side = result["side"]
        powers = numpy.array([point[0] for point in result["points"]])
        tones = numpy.array([point[1][side] for point in result["points"]])
        products = numpy.array([point[2][side] for point in result["points"]])
        floors = numpy.array([point[3] for point in result["points"]])
        used = result["points"][result["used"]]
        iip3 = result["iip3"]
        line = numpy.array([powers[0], max(iip3, powers[-1]) + 2])
        axes.plot(powers, tones, "o", color="tab:blue", markersize=3, label="fundamental")
        axes.plot(powers, products, "s", color="tab:red", markersize=3, label="third-order product")
        axes.plot(line, used[1][side] + (line - used[0]), "-", color="tab:blue", linewidth=0.8, label="1:1")
        axes.plot(line, used[2][side] + 3 * (line - used[0]), "-", color="tab:red", linewidth=0.8, label="3:1")
        axes.plot([used[0]] * 2, [used[1][side], used[2][side]], "o", color="k", markersize=8, fillstyle="none",
                  label="extrapolated from")
        crossing = used[1][side] + iip3 - used[0]
        axes.plot([iip3], [crossing], "kx", markersize=7)
        axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, crossing), textcoords="offset points", xytext=(-8, 0),
                      ha="right", va="center", fontsize=8)
        bottom = min(tones.min(), products[numpy.isfinite(products)].min()) - 15
        # the model is noiseless, so its floor shows only where it nears the products
        if numpy.any(floors > bottom):
            axes.plot(powers, floors, ":", color="0.5", linewidth=1, label="floor")
        axes.set_ylim(bottom, crossing + 15)
        axes.set_title(f"{name} range, N = {int(params['ranges'][name]['n'])}, "
                       f"{'lower' if side == 0 else 'upper'} product", fontsize=8)
        axes.set_xlabel("available input power per tone (dBm)")
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("output per tone (dBV peak, differential)")
    panels[0].legend(fontsize=7, loc="lower right")
    return finish(figure, f"In-band two-tone test ({source(params)})")


def plot_spur(params, result, spur_given):
    figure, axes = new_figure()
    levels = result["levels"]
    length = 2 * (len(levels) - 1)
    wanted = result["wanted"]
    with numpy.errstate(divide="ignore"):
        relative = 20 * numpy.log10(levels / levels[wanted])
    # an exactly zero bin (equal Cr) is drawn at the bottom of the plot
    bottom = max(-160.0, math.floor(numpy.min(relative[numpy.isfinite(relative)]) / 10) * 10 - 10)
    relative = numpy.where(numpy.isfinite(relative), relative, bottom)
    frequencies = numpy.arange(len(levels)) * result["rate"] / length / 1e6
    axes.vlines(frequencies, bottom, relative, color="tab:blue", linewidth=1.2)
    spur_bins = sorted({measure.fold(wanted + k * length // 4, length) for k in (1, 2, 3)} - {wanted, 0, length // 2})
    for position in spur_bins:
        text = f"{relative[position]:.1f} dBc" if levels[position] > 0 else "none"
        axes.plot(frequencies[position], relative[position], "v", color="tab:red", markersize=6)
        axes.annotate(text, (frequencies[position], relative[position]), textcoords="offset points", xytext=(0, 8),
                      ha="center", fontsize=8, color="tab:red")
    axes.annotate("wanted tone", (frequencies[wanted], 0), textcoords="offset points", xytext=(6, -4), fontsize=8)
    axes.set_ylim(bottom, 10)
    axes.set_xlim(-2, frequencies[-1] + 2)
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(linewidth=0.3)
    axes.text(0.99, 0.97, "marked: tone ± multiples of fout/4", transform=axes.transAxes, ha="right", va="top", fontsize=8)
    cr_source = "Cr of a mismatch sample" if spur_given else "Cr of the parameter file"
    block = params["ranges"][SPUR_RANGE]
    return finish(figure, f"Output spectrum, {SPUR_RANGE} range, N = {int(block['n'])}, one tone, "
                          f"{length} samples\n({source(params)}, {cr_source})")


def write_all(figures, folder):
    """Saves every figure beside its target first, so a failure leaves no plot of this call behind."""
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, figure in figures.items():
            handle, scratch = tempfile.mkstemp(prefix=f".{name}.", suffix=".png", dir=folder)
            os.close(handle)
            staged.append((pathlib.Path(scratch), folder / name))
            figure.savefig(scratch, dpi=DPI)
        for scratch, target in staged:
            os.replace(scratch, target)
    finally:
        for scratch, _ in staged:
            scratch.unlink(missing_ok=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Plots of the real-number model for the datasheet")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="PARAMS.json [SPUR_PARAMS.json] OUTPUT_FOLDER")
    parser.add_argument("--quick", action="store_true", help="fewer LO points, offsets, aliases and two-tone powers")
    parser.add_argument("--folder", help="folder for the model runs' files (default a temporary one)")
    options = parser.parse_args(argv)
    if len(options.paths) not in (2, 3):
        parser.error("give PARAMS.json, optionally SPUR_PARAMS.json, and OUTPUT_FOLDER")
    return options


def main(argv=None):
    options = arguments(argv)
    params_path, output = options.paths[0], pathlib.Path(options.paths[-1])
    spur_path = options.paths[1] if len(options.paths) == 3 else None
    try:
        params = checked(params_path)
        spur_params = checked(spur_path) if spur_path else params
        if output.exists() and not output.is_dir():
            raise PlotError(f"{output} is not a folder")
        with tempfile.TemporaryDirectory(prefix="sakmix_model_plots_") as scratch:
            runner = model.Model(options.folder or scratch)
            results = collect(runner, params, spur_params, options.quick)
        outside = sum(point[2] for points in results["lo"].values() for point in points)
        outside += sum(value[1] for cases in results["alias"].values() for value in cases.values())
        if outside:
            print(f"note: {outside} substeps of the gain runs lay outside the transconductor fit", file=sys.stderr)
        figures = {
            "gain_lo.png": plot_gain_lo(params, results["lo"]),
            "alias_offset.png": plot_alias(params, results["alias"]),
            "iip3.png": plot_iip3(params, results["iip3"]),
            "spur.png": plot_spur(spur_params, results["spur"], spur_path is not None),
        }
        write_all(figures, output)
    except (PlotError, model.ModelError, measure.MeasureError, KeyError, TypeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(output / name)
    for name in sweep.RANGES:
        result = results["iip3"][name]
        print(f"iip3_{name}_dbm = {result['iip3']:.4f}")
    print(f"spur_{SPUR_RANGE}_dbc = {results['spur']['level']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
