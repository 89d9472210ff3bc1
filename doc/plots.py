"""Draws the datasheet's conversion plot from the waveforms of one conversion run.

Usage: plots.py RUN_FOLDER VDD OUTPUT.png, where RUN_FOLDER holds high.dat and low.dat
(for example build/signoff/sakmix/spec/conversion/tt).
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import conversion  # noqa: E402
import gainfit  # noqa: E402


def samples(folder, name, vdd):
    lo_hz, ratio, _ = conversion.RANGES[name]
    waves = gainfit.read_waveforms(folder / f"{name}.dat", ["v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)"])
    keep = waves["time"] > conversion.RELEASE_NS * 1e-9
    waves = {key: value[keep] for key, value in waves.items()}
    instants = gainfit.rising_edges(waves["time"], waves["v(adc_clk)"], vdd / 2)
    output = numpy.interp(instants, waves["time"], waves["v(out_p)"] - waves["v(out_n)"])
    gain, phasor = conversion.measure(name, folder / f"{name}.dat", vdd)
    return instants, output, gain, phasor


def main():
    folder, vdd, target = pathlib.Path(sys.argv[1]), float(sys.argv[2]), sys.argv[3]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    settle, record = conversion.SETTLE, conversion.RECORD
    for name, color in (("high", "tab:blue"), ("low", "tab:orange")):
        instants, output, gain, phasor = samples(folder, name, vdd)
        index = numpy.arange(len(instants))
        axes.plot(index, output * 1e3, "o", markersize=3, color=color, label=f"{name} range, {gain:.2f} dB")
        fitted = numpy.arange(settle, settle + record, 0.1)
        angle = 2 * math.pi * (fitted - settle) / record
        axes.plot(fitted, 1e3 * (abs(phasor) * numpy.cos(angle + math.atan2(phasor.imag, phasor.real))
                                  + numpy.mean(output[settle:settle + record])), color=color, linewidth=0.8)
    axes.axvspan(settle, settle + record - 1, color="0.92")
    axes.set_xlabel("output sample (adc_clk rising edge after reset)")
    axes.set_ylabel("out_p - out_n (mV)")
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
