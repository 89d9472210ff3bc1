"""Conversion-gain fit from a transient of the whole mixer."""

import math
import re

import numpy


class FitError(Exception):
    pass


def read_table(path, names, error=FitError):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name; a file that cannot
    be read whole raises error."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if not lines:
        raise error(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)} (it has {', '.join(header) or 'none'})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise error(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if not rows:
        raise error(f"{path} holds no values")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise error(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def read_waveforms(path, names):
    """Transient columns of a wrdata file by name, with its time scale, which must rise."""
    waves = read_table(path, ["time", *(name.lower() for name in names)])
    if len(waves["time"]) < 2:
        raise FitError(f"waveform file {path} holds fewer than two points")
    if numpy.any(numpy.diff(waves["time"]) <= 0):
        raise FitError(f"waveform file {path} has time points out of order")
    return waves


def rising_edges(time, value, level):
    """Times at which value crosses level going up, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = numpy.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def tone_phasor(samples, cycles):
    """Least-squares fit of a + b cos + c sin at `cycles` periods over the record; returns (b - jc) as a phasor."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    angle = 2 * math.pi * cycles * numpy.arange(count) / count
    basis = numpy.column_stack([numpy.ones(count), numpy.cos(angle), numpy.sin(angle)])
    solution, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    return complex(solution[1], -solution[2])


def port_phasor(time, value, frequency, start, stop, points_per_period=64):
    """Phasor of the tone at frequency in value over [start, stop], resampled onto a uniform grid."""
    if start < time[0] or stop > time[-1]:
        raise FitError(f"the port window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round((stop - start) * frequency * points_per_period))
    grid = start + numpy.arange(count) / (frequency * points_per_period)
    resampled = numpy.interp(grid, time, value)
    angle = 2 * math.pi * frequency * (grid - start)
    basis = numpy.column_stack([numpy.ones(count), numpy.cos(angle), numpy.sin(angle)])
    solution, *_ = numpy.linalg.lstsq(basis, resampled, rcond=None)
    return complex(solution[1], -solution[2])


def conversion_gain(waves, rf_hz, vdd, settle=16, record=32):
    """Gain in dB of (out_p - out_n) at the adc_clk instants over the RF port voltage, and the output phasor.

    The tone sits 1/record of the output rate away from the LO, so a record holds exactly one IF period.
    """
    instants = rising_edges(waves["time"], waves["v(adc_clk)"], vdd / 2)
    if len(instants) < settle + record:
        raise FitError(f"only {len(instants)} adc_clk edges, fewer than {settle} of settling and {record} to fit")
    used = instants[settle:settle + record]
    period = numpy.diff(used)
    if period.max() > 1.01 * period.min():
        raise FitError(f"adc_clk is not periodic over the record ({period.min():.4g} to {period.max():.4g} s)")
    output = numpy.interp(used, waves["time"], waves["v(out_p)"] - waves["v(out_n)"])
    out = tone_phasor(output, 1)
    span = record * float(numpy.mean(period))
    port = port_phasor(waves["time"], waves["v(rf_in)"], rf_hz, used[0], used[0] + span)
    if abs(port) == 0:
        raise FitError("the RF port carries no tone")
    if abs(out) == 0:
        raise FitError("the output carries no tone")
    return 20 * math.log10(abs(out) / abs(port)), out


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise FitError(f"'{text}' is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1)


def rejection_db(wanted_db, alias_db):
    """How far the alias tone's gain lies below the wanted tone's; negative if the alias is the larger."""
    return wanted_db - alias_db


def hold_times(waves, vdd, settle=16, record=32, share=1e-3):
    """Time from each adc_clk rising edge of the record until out_p - out_n has moved by share of the output tone.

    An output that holds until the next edge gets the whole period.
    """
    time = waves["time"]
    difference = waves["v(out_p)"] - waves["v(out_n)"]
    instants = rising_edges(time, waves["v(adc_clk)"], vdd / 2)
    if len(instants) < settle + record + 1:
        raise FitError(f"only {len(instants)} adc_clk edges, fewer than {settle} of settling and {record + 1} to hold")
    used = instants[settle:settle + record + 1]
    amplitude = abs(tone_phasor(numpy.interp(used[:-1], time, difference), 1))
    if amplitude == 0:
        raise FitError("the output carries no tone")
    limit = share * amplitude
    holds = []
    for edge, following in zip(used[:-1], used[1:]):
        start = numpy.interp(edge, time, difference)
        inside = numpy.nonzero((time > edge) & (time < following))[0]
        moved = inside[numpy.abs(difference[inside] - start) > limit]
        if len(moved) == 0:
            holds.append(following - edge)
            continue
        last, first = moved[0] - 1, moved[0]
        if time[last] <= edge:
            holds.append(time[first] - edge)
            continue
        # interpolate the crossing of the limit between the last held point and the first moved one
        before = abs(difference[last] - start)
        after = abs(difference[first] - start)
        share_of_step = (limit - before) / (after - before)
        holds.append(time[last] + share_of_step * (time[first] - time[last]) - edge)
    return numpy.array(holds)


def source_headroom(waves, vdd, settle=16, record=32):
    """Drain-source voltage left to the followers' current sources at the highest output sampled in the record.

    The sources hang from vdd, so the highest of out_p and out_n at the adc_clk instants leaves the least.
    """
    instants = rising_edges(waves["time"], waves["v(adc_clk)"], vdd / 2)
    if len(instants) < settle + record:
        raise FitError(f"only {len(instants)} adc_clk edges, fewer than {settle} of settling and {record} to read")
    used = instants[settle:settle + record]
    highest = max(float(numpy.max(numpy.interp(used, waves["time"], waves[name]))) for name in ("v(out_p)", "v(out_n)"))
    return vdd - highest


def step_db(first, second):
    """Gain step between the ranges, whichever is larger."""
    return abs(first - second)
