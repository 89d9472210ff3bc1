"""Figures from the model's output samples: conversion gain, alias rejection, in-band IIP3 and the rotation spur."""

import dataclasses
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import gainfit  # noqa: E402

# every product up to this order is kept out of the floor
FLOOR_ORDER = 5
FLOOR_BINS = 8
# a tone must stand this far above its own third-order product and the floor
TONE_MARGIN_DB = 10.0


class MeasureError(Exception):
    pass


def db(value):
    return 20 * math.log10(value)


def record_of(samples, count, what="output"):
    """The samples as a finite 1-D array of at least count values."""
    try:
        values = numpy.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {what} record is not a list of numbers") from None
    if values.ndim != 1:
        raise MeasureError(f"the {what} record is not one-dimensional")
    if len(values) < count:
        raise MeasureError(f"the {what} record holds {len(values)} samples, fewer than the {count} needed")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"the {what} record holds a value that is not finite")
    return values


def gain(samples, port, settle=16, record=32, cycles=1):
    """Gain in dB of the output tone at `cycles` periods a record over the port amplitude, and its phasor.

    The record starts after `settle` samples; the tone must fit a whole number of periods into it.
    """
    if isinstance(port, bool) or not isinstance(port, (int, float)) or not math.isfinite(port) or port <= 0:
        raise MeasureError(f"the port amplitude {port!r} is not a positive number")
    if cycles != int(cycles) or not 0 < abs(cycles) < record / 2:
        raise MeasureError(f"a tone of {cycles} periods in {record} samples cannot be fitted")
    values = record_of(samples, settle + record)
    try:
        phasor = gainfit.tone_phasor(values[settle:settle + record], cycles)
    except gainfit.FitError as error:
        raise MeasureError(str(error)) from None
    if abs(phasor) == 0:
        raise MeasureError("the output carries no tone")
    return db(abs(phasor) / port), phasor


def rejection_db(wanted_db, alias_db):
    """How far the alias tone's gain lies below the wanted tone's."""
    return gainfit.rejection_db(wanted_db, alias_db)


def spectrum(values):
    """Peak amplitude at each bin of the record, 0 to half the record."""
    return numpy.abs(numpy.fft.rfft(values)) * 2 / len(values)


def fold(position, length):
    position %= length
    return length - position if position > length // 2 else position


def check_bin(position, length, what):
    if isinstance(position, bool) or position != int(position) or not 0 < position < length // 2:
        raise MeasureError(f"the {what} at bin {position} is not inside the {length}-sample record's band")
    return int(position)


@dataclasses.dataclass
class TwoTone:
    """Amplitudes of a two-tone record: tones, third-order products on each side, and the rms floor of the free bins."""
    bins: tuple
    tones: tuple
    products: tuple
    floor: float


def two_tone(samples, lower_bin, upper_bin):
    """Tones and third-order products of a record whose tones sit at exact bins lower_bin < upper_bin."""
    values = record_of(samples, 16)
    length = len(values)
    lower = check_bin(lower_bin, length, "lower tone")
    upper = check_bin(upper_bin, length, "upper tone")
    if lower >= upper:
        raise MeasureError(f"the lower tone (bin {lower}) must lie below the upper one (bin {upper})")
    below = check_bin(2 * lower - upper, length, "lower third-order product")
    above = check_bin(2 * upper - lower, length, "upper third-order product")
    levels = spectrum(values)
    occupied = {fold(a * lower + b * upper, length)
                for a in range(-FLOOR_ORDER, FLOOR_ORDER + 1) for b in range(-FLOOR_ORDER, FLOOR_ORDER + 1)
                if abs(a) + abs(b) <= FLOOR_ORDER}
    free = [position for position in range(1, length // 2) if position not in occupied]
    if len(free) < FLOOR_BINS:
        raise MeasureError(f"only {len(free)} bins of the {length}-sample record are free of products; use a longer record")
    floor = float(numpy.sqrt(numpy.mean(levels[free] ** 2)))
    tones = (float(levels[lower]), float(levels[upper]))
    products = (float(levels[below]), float(levels[above]))
    margin = 10 ** (TONE_MARGIN_DB / 20)
    for tone, position in zip(tones, (lower, upper)):
        if tone <= margin * max(max(products), floor):
            raise MeasureError(f"no tone stands out at bin {position}; the tones are not where they were named")
    return TwoTone((lower, upper), tones, products, floor)


def iip3_dbm(analysis, tone_dbm):
    """Input intercept on each side, from the tone of tone_dbm and the third-order product next to it."""
    results = []
    for tone, product in zip(analysis.tones, analysis.products):
        if product <= 0:
            raise MeasureError("a third-order product is exactly zero, so no intercept follows")
        results.append(tone_dbm + (db(tone) - db(product)) / 2)
    return tuple(results)


def usable(analysis, port, linear_db, margin_db=20.0, compression_db=1.0):
    """Whether a two-tone point may be extrapolated: both products margin_db above the floor, both tones within compression_db of linear."""
    if analysis.floor > 0 and min(analysis.products) < analysis.floor * 10 ** (margin_db / 20):
        return False
    return all(abs(db(tone / port) - linear) <= compression_db for tone, linear in zip(analysis.tones, linear_db))


def compression_dbm(powers, drops, limit_db=1.0):
    """Input power at which the gain has dropped by limit_db, interpolated between the first point past it and the one before.

    Returns None when no point reaches the limit.
    """
    if len(powers) != len(drops) or any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise MeasureError("compression needs rising powers, one drop each")
    for index, (power, drop) in enumerate(zip(powers, drops)):
        if drop >= limit_db:
            if index == 0 or drops[index - 1] >= drop:
                return power
            before, dropped = powers[index - 1], drops[index - 1]
            return before + (limit_db - dropped) / (drop - dropped) * (power - before)
    return None


def spur_dbc(samples, wanted_bin):
    """Largest rotation-pattern spur (the wanted tone moved by a multiple of a quarter of the output rate) against the wanted tone.

    Returns the level in dBc and the bin it was found at.
    """
    values = record_of(samples, 16)
    length = len(values)
    if length % 4:
        raise MeasureError(f"a {length}-sample record does not hold the rotation pattern a whole number of times")
    wanted = check_bin(wanted_bin, length, "wanted tone")
    levels = spectrum(values)
    spurs = sorted({fold(wanted + k * length // 4, length) for k in (1, 2, 3)} - {wanted, 0, length // 2})
    if not spurs:
        raise MeasureError(f"every spur of a tone at bin {wanted} folds onto the tone or DC")
    if int(numpy.argmax(levels[1:length // 2])) + 1 != wanted:
        raise MeasureError(f"the largest tone of the record is not at bin {wanted}")
    worst = max(spurs, key=lambda position: levels[position])
    if levels[worst] == 0:
        return -math.inf, worst
    return db(levels[worst] / levels[wanted]), worst
