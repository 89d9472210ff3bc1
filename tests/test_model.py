import copy
import json
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import check  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import sweep  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_case.json"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return model.Model(tmp_path_factory.mktemp("model"))


@pytest.fixture
def case():
    return json.loads(CASE.read_text())


def linear(params, range_name, ron=0.0, rp=None, cp=0.0, delay=0.0, series=0.0):
    """The case's parameters with a linear transconductor and the leaks set as given."""
    params = copy.deepcopy(params)
    block = params["ranges"][range_name]
    gm = block["gm"]
    gm["coefficients"] = [[0.0, 0.0], [gm["coefficients"][1][0], 0.0]]
    gm["delay_s"] = delay
    block["rp_ohm"], block["cp_f"] = rp, cp
    params["ron_ohm"] = ron
    params["cr_ohm"] = series
    return params


def near_dc_gain(runner, params, range_name, sequencer=False, ratio=None, lo_hz=None):
    """Gain of a tone 1/256 of the output rate from the LO, fitted over one IF period."""
    block = params["ranges"][range_name]
    lo_hz = lo_hz or block["lo_hz"]
    ratio = ratio or block["n"]
    record = runner.run(params, range_name, [(1e-3, lo_hz + lo_hz / ratio / 256, 0.0)], 64 + 256,
                        lo_hz=lo_hz, ratio=ratio, sequencer=sequencer)
    return measure.gain(record.difference, 1e-3, 64, 256, 1)


# against closed forms

def test_leaky_gain_at_n_1_follows_equation_10(runner):
    gain = check.model_gain_db(runner, 1.2e9, 1)
    assert gain == pytest.approx(check.closed_form_db(1.2e9, 1), abs=0.15)


def test_gain_rises_by_n_with_rp_open_and_cp_zero(runner):
    first = check.model_gain_db(runner, 1.2e9, 1, None, 0.0)
    fourth = check.model_gain_db(runner, 1.2e9, 4, None, 0.0)
    assert fourth - first == pytest.approx(20 * math.log10(4), abs=0.05)


def test_closed_form_is_equation_10():
    # Gm 20 mS, Cr 500 fF, Cp 10 fF and Rp 10 kohm at 1 GHz: 12.73 mS over 0.5 mS + 20 uS + 50 uS
    assert check.closed_form_db(1e9, 1) == pytest.approx(20 * math.log10(2 / math.pi * 20e-3 / 570e-6), abs=1e-6)


def test_stacked_read_and_follower_scale_the_gain(runner, case):
    params = linear(case, "low")
    params["read_gain"] = [[2.0] * 4, [2.0] * 4]
    params["read_memory"] = [[0.0] * 4, [0.0] * 4]
    params["sf_gain"] = 1.0
    bare, _ = near_dc_gain(runner, params, "low")
    params["sf_gain"] = 0.5
    follower, _ = near_dc_gain(runner, params, "low")
    assert follower - bare == pytest.approx(20 * math.log10(0.5), abs=0.01)
    # with Rp open and Cp zero each read carries (2/pi) Gm/(fout Cr) of the port voltage, doubled by the stacked read
    block = params["ranges"]["low"]
    gm = abs(block["gm"]["coefficients"][1][0] / block["gm"]["in_scale"])
    expected = 20 * math.log10(2 * 2 / math.pi * gm / (block["lo_hz"] / block["n"] * 8e-12))
    # Ch and Cr form a one-pole filter on the samples, which takes a little off the tone at 1/256 of the output rate
    pole = 11.2 / 19.2
    droop = 20 * math.log10(abs((1 - pole) / (1 - pole * numpy.exp(-2j * math.pi / 256))))
    assert bare == pytest.approx(expected + droop, abs=0.02)


def test_read_bus_keeps_its_charge_between_reads(runner, case):
    params = linear(case, "low")
    params["sf_gain"] = 1.0
    params["read_gain"] = [[2.0] * 4, [2.0] * 4]
    params["read_memory"] = [[0.0] * 4, [0.0] * 4]
    block = params["ranges"]["low"]
    rate = block["lo_hz"] / block["n"]
    tone = [(1e-3, block["lo_hz"] + rate / 32, 0.0)]
    plain, _ = measure.gain(runner.run(params, "low", tone, 64 + 32).difference, 1e-3, 64, 32, 1)
    # a bus of three times the stacked Cr/4 keeps 3/4 of the last read, a one-pole filter on the samples
    params["read_gain"] = [[0.5] * 4, [0.5] * 4]
    params["read_memory"] = [[0.75] * 4, [0.75] * 4]
    held, _ = measure.gain(runner.run(params, "low", tone, 64 + 32).difference, 1e-3, 64, 32, 1)
    expected = 20 * math.log10(abs(0.25 / (1 - 0.75 * numpy.exp(-2j * math.pi / 32))))
    assert held - plain == pytest.approx(expected, abs=0.01)


def test_switch_resistance_shares_the_current_with_rp(runner, case):
    plain, _ = near_dc_gain(runner, linear(case, "low", ron=0.0, rp=1e3), "low")
    resistive, _ = near_dc_gain(runner, linear(case, "low", ron=100.0, rp=1e3), "low")
    # ron/Rp of 0.1 scales the current by 1/1.1 and the Rp leak with it, about -0.7 dB here
    assert resistive - plain == pytest.approx(-0.7, abs=0.15)


def test_swapping_the_transconductor_sign_flips_the_output(runner, case):
    params = linear(case, "low")
    _, plain = near_dc_gain(runner, params, "low")
    params["ranges"]["low"]["gm"]["coefficients"][1][0] *= -1
    _, flipped = near_dc_gain(runner, params, "low")
    assert flipped == pytest.approx(-plain, rel=1e-6)


def test_sequencer_and_counter_give_the_same_gain(runner, case):
    for range_name in ("high", "low"):
        counted, _ = near_dc_gain(runner, case, range_name)
        sequenced, _ = near_dc_gain(runner, case, range_name, sequencer=True)
        assert sequenced == pytest.approx(counted, abs=0.01)


def test_switch_and_cp_low_pass_the_current(runner, case):
    plain, _ = near_dc_gain(runner, linear(case, "high", ron=0.0, cp=300e-15), "high")
    filtered, _ = near_dc_gain(runner, linear(case, "high", ron=100.0, cp=300e-15), "high")
    # ron Cp is a pole at 5.3 GHz on the current, -0.81 dB at 2.4 GHz
    omega = 2 * math.pi * case["ranges"]["high"]["lo_hz"] * 100.0 * 300e-15
    assert filtered - plain == pytest.approx(-10 * math.log10(1 + omega ** 2), abs=0.15)


def test_gain_and_alias_of_the_case(runner, case):
    # the case's Gm, Cp and Rp put equation (10) at 23.3 dB high and 24.9 dB low; the model
    # sits near it because Cp and Rp leak the mean of the rising Y, not the sample, which
    # adds about 1 dB, and ron with Cp filters the current, which takes about as much off
    for range_name, expected in (("high", 23.0), ("low", 25.0)):
        gain, rejection = sweep.alias_rejection(runner, case, range_name)
        assert gain == pytest.approx(expected, abs=0.5)
        assert 20 < rejection < 35


# window edges against the LO

def chopped_window(offset_hz, lo_hz, ratio, start):
    """Response of N LO cycles of a +-1 square wave, starting `start` LO periods after a rising edge."""
    count = ratio * 4096
    time = (numpy.arange(count) + 0.5) / count * ratio / lo_hz
    square = numpy.where((time * lo_hz + start) % 1 < 0.5, 1.0, -1.0)
    return abs(numpy.sum(square * numpy.exp(2j * math.pi * (lo_hz + offset_hz) * time)))


def rejections(runner, params, range_name):
    gains = {}
    for folds in (0, 1, -1):
        gains[folds], _ = sweep.tone_gain(runner, params, range_name, folds, 1, f"{range_name}_{folds}")
    return gains[0] - gains[1], gains[0] - gains[-1]


@pytest.mark.parametrize("share", [0.0, 0.25, 0.4])
def test_sampling_instant_sets_the_aliases_of_a_plain_window(runner, case, share):
    # with no leak and no series resistance, each sample is the square-wave-chopped N-cycle window
    # alone, whose edges against the LO set which of the two aliases is the deeper
    params = linear(case, "high")
    block = params["ranges"]["high"]
    lo_hz, ratio = block["lo_hz"], block["n"]
    block["sample_delay_s"] = share / lo_hz
    rate = lo_hz / ratio
    wanted = chopped_window(rate / 32, lo_hz, ratio, share)
    expected = [20 * math.log10(wanted / chopped_window(folds * rate + rate / 32, lo_hz, ratio, share)) for folds in (1, -1)]
    assert rejections(runner, params, "high") == pytest.approx(expected, abs=0.05)


def test_sampling_instant_is_taken_from_the_rising_edge(runner, case):
    # at the rising edge the alias below the LO is the shallower one, a quarter period later the one above
    params = linear(case, "low")
    edge = rejections(runner, params | {"ranges": {"low": params["ranges"]["low"] | {"sample_delay_s": 0.0}}}, "low")
    quarter = rejections(runner, params | {"ranges": {"low": params["ranges"]["low"] | {"sample_delay_s": 0.25 / 1.2e9}}}, "low")
    assert edge[0] > edge[1] + 3 and quarter[1] > quarter[0] + 1


def sampled_with_series(params, range_name, frequency, series, ron=0.0, cp=0.0, substeps=model.SUBSTEPS, fine=16):
    """Samples of Ch and Cr joined through a series resistance, stepped on a fine grid, with the
    model's held current of each substep chopped onto the paths and a rotation at every N-th rising edge.
    With ron and Cp the current enters X', which the switch of the connected path joins to its Y."""
    block = params["ranges"][range_name]
    lo_hz, ratio = block["lo_hz"], block["n"]
    gm = block["gm"]["coefficients"][1][0] / block["gm"]["in_scale"]
    ch, cr = params["ch_f"][0], params["cr_f"][0][0]
    step = 1 / (2 * lo_hz * substeps)
    angle = math.pi * frequency * step
    held = [0.0, 0.0]
    charged = [0.0, 0.0]
    node = 0.0
    samples = []
    for half in range(2 * ratio * (sweep.SETTLE + sweep.RECORD + 2)):
        if half % (2 * ratio) == 0 and half:
            samples.append(charged[0] - charged[1])
            charged = [0.0, 0.0]
        path = half % 2
        for sub in range(substeps):
            middle = (half * substeps + sub + 0.5) * step
            current = gm * 1e-3 * math.sin(angle) / angle * math.cos(2 * math.pi * frequency * middle)
            for _ in range(fine):
                into = current
                if cp:
                    into = (node - held[path]) / ron
                    node += (current - into) * step / fine / cp
                for side in (0, 1):
                    flow = (held[side] - charged[side]) / series
                    held[side] += ((into if side == path else 0.0) - flow) * step / fine / ch
                    charged[side] += flow * step / fine / cr
    return numpy.array(samples)


def series_case(case, **values):
    params = linear(case, "low", series=40.0, **values)
    params["ch_f"], params["cr_f"] = [11.2e-12] * 2, [[8e-12] * 4] * 2
    params["read_memory"] = [[0.0] * 4, [0.0] * 4]
    params["ranges"]["low"]["sample_delay_s"] = 0.0
    return params


def stepped_rejections(params, *node, fine=16):
    """Rejections of the aliases above and below the LO by the stepped reference, with Cr behind 40 ohm."""
    block = params["ranges"]["low"]
    rate = block["lo_hz"] / block["n"]
    reference = {}
    for folds in (0, 1, -1):
        samples = sampled_with_series(params, "low", block["lo_hz"] + folds * rate + rate / 32, 40.0, *node, fine=fine)
        reference[folds], _ = measure.gain(samples, 1e-3, sweep.SETTLE, sweep.RECORD, 1)
    return reference[0] - reference[1], reference[0] - reference[-1]


def test_series_resistance_follows_a_stepped_reference(runner, case):
    params = series_case(case)
    expected = stepped_rejections(params)
    assert rejections(runner, params, "low") == pytest.approx(expected, abs=0.05)
    # the series resistance moves both aliases by far more than the tolerance
    plain = rejections(runner, linear(case, "low") | {"ch_f": params["ch_f"], "cr_f": params["cr_f"],
                                                      "ranges": {"low": params["ranges"]["low"]}}, "low")
    assert abs(plain[0] - expected[0]) > 0.3 and abs(plain[1] - expected[1]) > 0.3


def test_series_resistance_with_x_prime_follows_a_stepped_reference(runner, case):
    # ron Cp is 27 ps, so the reference steps at 0.8 ps
    params = series_case(case, ron=90.0, cp=300e-15)
    expected = stepped_rejections(params, 90.0, 300e-15, fine=64)
    assert rejections(runner, params, "low") == pytest.approx(expected, abs=0.05)


def test_sample_delay_outside_the_period_fails(runner, case):
    case["ranges"]["high"]["sample_delay_s"] = 1 / case["ranges"]["high"]["lo_hz"]
    with pytest.raises(model.ModelError, match="sample_delay_s"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_missing_series_resistance_fails(runner, case):
    del case["cr_ohm"]
    with pytest.raises(model.ModelError, match="cr_ohm"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_cubic_transconductor_gives_its_intercept(runner, case):
    # i = g1 v + g3 v^3 meets its third-order product at a port amplitude of sqrt(4/3 |g1/g3|)
    params = linear(case, "low")
    gm = params["ranges"]["low"]["gm"]
    scale = gm["in_scale"]
    g1 = gm["coefficients"][1][0] / scale
    intercept = 0.1
    g3 = -g1 * 4 / 3 / intercept ** 2
    gm["coefficients"] = [[0.0, 0.0], [g1 * scale, 0.0], [0.0, 0.0], [g3 * scale ** 3, 0.0]]
    emf = intercept / params["ranges"]["low"]["port_ratio"]
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    _, analysis, record = sweep.two_tone_run(runner, params, "low", -45.0, "cubic")
    assert record.outside_fit == 0
    for value in measure.iip3_dbm(analysis, -45.0):
        assert value == pytest.approx(expected, abs=0.3)


def test_iip3_figure_of_a_cubic_transconductor(runner, case):
    params = linear(case, "low")
    gm = params["ranges"]["low"]["gm"]
    g1 = gm["coefficients"][1][0] / gm["in_scale"]
    gm["coefficients"] = [[0.0, 0.0], [g1 * gm["in_scale"], 0.0], [0.0, 0.0], [-g1 * 4 / 3 / 0.1 ** 2 * gm["in_scale"] ** 3, 0.0]]
    expected = 10 * math.log10((0.1 / params["ranges"]["low"]["port_ratio"]) ** 2 / (8 * 50) / 1e-3)
    figure, tone_dbm = sweep.iip3_figure(runner, params, "low")
    assert figure == pytest.approx(expected, abs=0.3)
    assert tone_dbm == sweep.START_DBM


def test_unequal_rotating_capacitors_make_a_spur_that_grows_with_the_mismatch(runner, case):
    levels = []
    for error in (0.005, 0.01):
        params = copy.deepcopy(case)
        params["cr_f"][0][1] *= 1 + error
        params["cr_f"][1][1] *= 1 + error
        levels.append(sweep.spur_figure(runner, params, "high"))
    assert -70 < levels[0] < -40
    assert levels[1] - levels[0] == pytest.approx(20 * math.log10(2), abs=0.3)
    assert sweep.spur_figure(runner, case, "high") < -150


def test_outside_the_fit_span_is_counted(runner, case):
    params = copy.deepcopy(case)
    params["ranges"]["low"]["gm"]["vin_span"] = [-1e-4, 1e-4]
    record = runner.run(params, "low", [(1e-3, 1.2e9, 0.0)], 4)
    assert 0 < record.outside_fit <= record.substeps


# failures

def test_missing_parameter_fails(runner, case):
    del case["ranges"]["high"]["cp_f"]
    with pytest.raises(model.ModelError, match="cp_f"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


@pytest.mark.parametrize("key, value", [("ch_f", [1e-12]), ("sf_gain", "0.85"), ("ron_ohm", float("nan")), ("cr_f", [[8e-12] * 4]),
                                        ("read_gain", [[2.0] * 3, [2.0] * 4]), ("read_memory", [[1.2] * 4, [0.0] * 4])])
def test_garbled_parameter_fails(runner, case, key, value):
    case[key] = value
    with pytest.raises(model.ModelError):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_missing_read_gain_fails(runner, case):
    del case["read_gain"]
    with pytest.raises(model.ModelError, match="read_gain"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_each_capacitor_reads_with_its_own_gain(runner, case):
    params = linear(case, "low")
    params["sf_gain"] = 1.0
    params["read_memory"] = [[0.0] * 4, [0.0] * 4]
    block = params["ranges"]["low"]
    tone = [(1e-3, block["lo_hz"] + block["lo_hz"] / block["n"] / 32, 0.0)]
    params["read_gain"] = [[2.0] * 4, [2.0] * 4]
    even = runner.run(params, "low", tone, 64 + 32)
    # capacitor 2 of the + path reads 10 % high; only its samples move, by 10 % of that path's share
    params["read_gain"] = [[2.0, 2.0, 2.2, 2.0], [2.0] * 4]
    uneven = runner.run(params, "low", tone, 64 + 32)
    moved = numpy.abs(numpy.asarray(uneven.difference) - numpy.asarray(even.difference)) > 1e-9
    indices = numpy.asarray(uneven.index)[moved]
    assert len(indices) > 0 and set(indices.tolist()) == {2}


def test_model_refuses_a_configuration_that_lacks_a_key(runner, case, monkeypatch):
    full = model.model_lines
    monkeypatch.setattr(model, "model_lines", lambda *arguments: [line for line in full(*arguments) if not line.startswith("sf_gain")])
    with pytest.raises(model.ModelError, match="lacks a key"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_model_refuses_an_unknown_key(runner, case, monkeypatch):
    full = model.model_lines
    monkeypatch.setattr(model, "model_lines", lambda *arguments: full(*arguments) + ["cq 1e-12"])
    with pytest.raises(model.ModelError, match="unknown key"):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4)


def test_sequencer_refuses_other_ratios(runner, case):
    with pytest.raises(model.ModelError):
        runner.run(case, "high", [(1e-3, 2.4e9, 0.0)], 4, ratio=2, sequencer=True)


@pytest.mark.parametrize("text", [
    "",
    "time index cycles out_p out_n\n1e-9 0 8 0.1 0.2\noutside_fit = 0\nsubsteps = 10\nphase_errors = 0\n",
    "time index cycles out_p out_n\n1e-9 0 8 0.1 x\noutside_fit = 0\nsubsteps = 10\nphase_errors = 0\nend\n",
    "time index cycles out_p out_n\n1e-9 0 8 0.1 0.2\nsubsteps = 10\nphase_errors = 0\nend\n",
    "time index cycles out_p out_n\n1e-9 0 7 0.1 0.2\noutside_fit = 0\nsubsteps = 10\nphase_errors = 0\nend\n",
    "time index cycles out_p out_n\nerror: 0 of 1 samples before the run limit\n",
])
def test_garbled_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_samples(path, 1, 8)


def test_samples_out_of_rotation_order_fail(tmp_path):
    rows = "".join(f"{k}e-9 {index} 8 0.1 0.2\n" for k, index in enumerate((0, 1, 3, 0)))
    path = tmp_path / "samples.txt"
    path.write_text(f"time index cycles out_p out_n\n{rows}outside_fit = 0\nsubsteps = 10\nphase_errors = 0\nend\n")
    with pytest.raises(model.ModelError, match="rotation order"):
        model.read_samples(path, 4, 8)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.Model(tmp_path / "run")


def test_check_exits_non_zero_without_a_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check.main(["--folder", str(tmp_path / "check")]) != 0
    assert "iverilog" in capsys.readouterr().err


def test_sweep_exits_non_zero_on_a_missing_parameter_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "sweep.py"), "figures", str(tmp_path / "none.json")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
