import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model  # noqa: E402

SETTLE, RECORD = 16, 32


def held_tone(amplitude, cycles=1, phase=0.4, settle=SETTLE, record=RECORD, offset=0.0):
    count = numpy.arange(settle + record)
    return offset + amplitude * numpy.cos(2 * math.pi * cycles * count / record + phase)


# gain

def test_gain_of_a_known_tone():
    gain, phasor = measure.gain(held_tone(40e-3), 5e-3)
    assert gain == pytest.approx(20 * math.log10(8), abs=0.01)
    assert abs(phasor) == pytest.approx(40e-3, rel=1e-6)


def test_gain_ignores_the_settling_samples_and_an_offset():
    samples = held_tone(40e-3, offset=0.3)
    samples[:SETTLE] = 5.0
    gain, _ = measure.gain(samples, 5e-3)
    assert gain == pytest.approx(20 * math.log10(8), abs=0.01)


def test_gain_sees_a_factor_of_two():
    first, _ = measure.gain(held_tone(40e-3), 5e-3)
    second, _ = measure.gain(held_tone(80e-3), 5e-3)
    assert second - first == pytest.approx(20 * math.log10(2), abs=0.01)


def test_swapped_outputs_flip_the_phasor():
    _, plain = measure.gain(held_tone(40e-3), 5e-3)
    _, swapped = measure.gain(-held_tone(40e-3), 5e-3)
    assert swapped == pytest.approx(-plain, rel=1e-9)


def test_gain_at_another_offset():
    gain, _ = measure.gain(held_tone(10e-3, cycles=-5), 5e-3, cycles=-5)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)
    # the tone at 5 periods is orthogonal to the one fitted at 1
    elsewhere, _ = measure.gain(held_tone(10e-3, cycles=5), 5e-3, cycles=1)
    assert elsewhere < -200


@pytest.mark.parametrize("samples", [[], None, "0.1 0.2", [0.1] * 47, [0.1] * 47 + [float("nan")], [[0.1, 0.2]] * 48])
def test_gain_refuses_a_missing_or_garbled_record(samples):
    with pytest.raises(measure.MeasureError):
        measure.gain(samples, 5e-3)


@pytest.mark.parametrize("port", [0.0, -1e-3, float("nan"), None])
def test_gain_refuses_a_bad_port_amplitude(port):
    with pytest.raises(measure.MeasureError):
        measure.gain(held_tone(40e-3), port)


def test_gain_refuses_a_tone_at_dc_or_half_the_rate():
    for cycles in (0, 16):
        with pytest.raises(measure.MeasureError):
            measure.gain(held_tone(40e-3), 5e-3, cycles=cycles)


# alias rejection

def test_rejection_in_both_orders():
    wanted, _ = measure.gain(held_tone(40e-3), 5e-3)
    alias, _ = measure.gain(held_tone(40e-3 / 30), 5e-3)
    assert measure.rejection_db(wanted, alias) == pytest.approx(20 * math.log10(30), abs=0.01)
    assert measure.rejection_db(alias, wanted) == pytest.approx(-20 * math.log10(30), abs=0.01)


# in-band IIP3

TWO_TONE = 256
LOWER, UPPER = 8, 9


def two_tone_record(tone=0.1, below=1e-4, above=1e-4, lower=LOWER, upper=UPPER, noise=1e-7, seed=7):
    count = numpy.arange(TWO_TONE)
    samples = (tone * numpy.cos(2 * math.pi * lower * count / TWO_TONE + 0.3)
               + tone * numpy.cos(2 * math.pi * upper * count / TWO_TONE + 1.3)
               + below * numpy.cos(2 * math.pi * (2 * lower - upper) * count / TWO_TONE + 2.0)
               + above * numpy.cos(2 * math.pi * (2 * upper - lower) * count / TWO_TONE - 0.7))
    return samples + numpy.random.default_rng(seed).normal(0.0, noise, TWO_TONE)


def test_two_tone_record_of_known_products():
    analysis = measure.two_tone(two_tone_record(below=2e-4, above=1e-4), LOWER, UPPER)
    assert analysis.tones == pytest.approx((0.1, 0.1), rel=1e-4)
    assert analysis.products == pytest.approx((2e-4, 1e-4), rel=1e-2)
    # white noise of 1e-7 rms puts 2e-7/sqrt(256) rms into each bin
    assert analysis.floor == pytest.approx(2e-7 / 16, rel=0.3)
    lower, upper = measure.iip3_dbm(analysis, -40.0)
    assert lower == pytest.approx(-40 + 20 * math.log10(0.1 / 2e-4) / 2, abs=0.2)
    assert upper == pytest.approx(-40 + 20 * math.log10(0.1 / 1e-4) / 2, abs=0.2)


def test_the_worse_side_is_found_in_both_orders():
    first = measure.iip3_dbm(measure.two_tone(two_tone_record(below=3e-4, above=1e-4), LOWER, UPPER), -40.0)
    second = measure.iip3_dbm(measure.two_tone(two_tone_record(below=1e-4, above=3e-4), LOWER, UPPER), -40.0)
    worst = -40 + 20 * math.log10(0.1 / 3e-4) / 2
    assert min(first) == pytest.approx(worst, abs=0.2)
    assert min(second) == pytest.approx(worst, abs=0.2)
    assert first[0] < first[1] and second[1] < second[0]


def test_iip3_sees_a_factor_of_two():
    plain = min(measure.iip3_dbm(measure.two_tone(two_tone_record(), LOWER, UPPER), -40.0))
    products = min(measure.iip3_dbm(measure.two_tone(two_tone_record(below=2e-4, above=2e-4), LOWER, UPPER), -40.0))
    tones = min(measure.iip3_dbm(measure.two_tone(two_tone_record(tone=0.2), LOWER, UPPER), -40.0))
    assert plain - products == pytest.approx(10 * math.log10(2), abs=0.1)
    assert tones - plain == pytest.approx(10 * math.log10(2), abs=0.1)


def test_swapped_tones_are_refused():
    with pytest.raises(measure.MeasureError):
        measure.two_tone(two_tone_record(), UPPER, LOWER)


def test_tones_away_from_their_named_bins_are_refused():
    with pytest.raises(measure.MeasureError):
        measure.two_tone(two_tone_record(lower=10, upper=12), LOWER, UPPER)


def test_products_outside_the_band_are_refused():
    with pytest.raises(measure.MeasureError):
        measure.two_tone(two_tone_record(), 4, 9)


@pytest.mark.parametrize("samples", [[], None, [0.1] * 8, [float("inf")] * TWO_TONE, ["a"] * TWO_TONE])
def test_two_tone_refuses_a_missing_or_garbled_record(samples):
    with pytest.raises(measure.MeasureError):
        measure.two_tone(samples, LOWER, UPPER)


def test_cubic_transfer_returns_its_intercept_in_available_power():
    # i = g1 v + g3 v^3 meets its third-order product at a port amplitude of sqrt(4/3 |g1/g3|)
    g1, g3, ratio = 0.05, -0.05 * 4 / 3 / 0.12 ** 2, 0.55
    params = {"ranges": {"high": {"port_ratio": ratio}}}
    port = model.port_amplitude(params, "high", -45.0)
    count = numpy.arange(TWO_TONE)
    vin = port * (numpy.cos(2 * math.pi * LOWER * count / TWO_TONE) + numpy.cos(2 * math.pi * UPPER * count / TWO_TONE + 0.5))
    analysis = measure.two_tone(g1 * vin + g3 * vin ** 3, LOWER, UPPER)
    emf = 0.12 / ratio
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    for value in measure.iip3_dbm(analysis, -45.0):
        assert value == pytest.approx(expected, abs=0.2)


def test_usable_point_needs_clear_products_and_linear_tones():
    analysis = measure.two_tone(two_tone_record(below=1e-4, above=1e-4, noise=1e-7), LOWER, UPPER)
    gain = 20 * math.log10(0.1 / 0.01)
    assert measure.usable(analysis, 0.01, (gain, gain))
    assert not measure.usable(analysis, 0.01, (gain + 1.5, gain))
    assert not measure.usable(analysis, 0.01, (gain, gain - 1.5))
    buried = measure.two_tone(two_tone_record(below=1e-4, above=1e-4, noise=2e-4), LOWER, UPPER)
    assert not measure.usable(buried, 0.01, (gain, gain))


def test_compression_point_is_interpolated():
    assert measure.compression_dbm([-30, -28, -26], [0.1, 0.5, 1.5]) == pytest.approx(-27.0)
    assert measure.compression_dbm([-30, -28], [1.2, 2.0]) == -30
    assert measure.compression_dbm([-30, -28], [0.2, 0.4]) is None
    with pytest.raises(measure.MeasureError):
        measure.compression_dbm([-28, -30], [0.2, 1.4])
    with pytest.raises(measure.MeasureError):
        measure.compression_dbm([-30, -28], [0.2])


# rotation spur

SPUR = 128
WANTED = 4


def rotated_record(quarter=0.0, half=0.0, amplitude=0.05):
    """A tone scaled by a pattern of four gains: a quarter-rate part of quarter/2 each side and a half-rate part of half."""
    pattern = numpy.array([1 + quarter + half, 1 - half, 1 - quarter + half, 1 - half])
    count = numpy.arange(SPUR)
    return amplitude * numpy.cos(2 * math.pi * WANTED * count / SPUR + 0.2) * pattern[count % 4]


def test_quarter_rate_spur_of_known_level():
    level, position = measure.spur_dbc(rotated_record(quarter=0.02, half=0.003), WANTED)
    assert level == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert position in (28, 36)


def test_half_rate_spur_of_known_level():
    level, position = measure.spur_dbc(rotated_record(quarter=0.002, half=0.01), WANTED)
    assert level == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert position == 60


def test_spur_sees_a_factor_of_two():
    first, _ = measure.spur_dbc(rotated_record(quarter=0.01), WANTED)
    second, _ = measure.spur_dbc(rotated_record(quarter=0.02), WANTED)
    assert second - first == pytest.approx(20 * math.log10(2), abs=0.05)


def test_equal_capacitors_leave_no_spur():
    level, _ = measure.spur_dbc(rotated_record(), WANTED)
    assert level < -200


def test_spur_refuses_a_tone_away_from_its_bin():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(rotated_record(quarter=0.01), WANTED + 1)


@pytest.mark.parametrize("samples", [[], None, [0.1] * 10, [float("nan")] * SPUR, list(range(SPUR - 2))])
def test_spur_refuses_a_missing_or_garbled_record(samples):
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(samples, WANTED)
