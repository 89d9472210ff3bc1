import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gainfit  # noqa: E402

LO_HZ, RATIO, VDD = 2.4e9, 8, 1.2
RF_HZ = LO_HZ * (1 + 1 / (RATIO * 32))
SLOT = RATIO / LO_HZ
STEP = 1 / (LO_HZ * 64)


def mixer_waves(port=5e-3, gain=10.0, phase=0.3, swap_lo=False, swap_outputs=False, scale=1.0):
    """An ideal charge-sampling mixer: each slot integrates rf times the LO sign, and the output holds it."""
    time = numpy.arange(0, 60 * SLOT, STEP)
    rf = port * numpy.cos(2 * math.pi * RF_HZ * time + phase)
    # the half-step shift keeps every LO edge off a sample, where the sign of sin() would be rounding noise
    lo = numpy.where((time * LO_HZ + 1 / 128) % 1.0 < 0.5, 1.0, -1.0) * (-1 if swap_lo else 1)
    slot = (time // SLOT).astype(int)
    sums = numpy.bincount(slot, weights=rf * lo) * STEP / SLOT * (math.pi / 2) * gain * scale
    # a slot's result appears a quarter slot into the next one, as a stacked read does
    shown = numpy.floor((time - SLOT / 4) / SLOT).astype(int) - 1
    held = numpy.where(shown >= 0, sums[numpy.clip(shown, 0, None)], 0.0)
    out_p, out_n = 0.6 + held / 2, 0.6 - held / 2
    if swap_outputs:
        out_p, out_n = out_n, out_p
    adc = numpy.where((time % SLOT) < SLOT / 2, VDD, 0.0)
    return {"time": time, "v(rf_in)": rf, "v(out_p)": out_p, "v(out_n)": out_n, "v(adc_clk)": adc}


def write(path, waves):
    names = ["time", "v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)"]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*(waves[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")


def test_known_tone_returns_its_gain():
    count = 32
    samples = 0.02 * numpy.cos(2 * math.pi * numpy.arange(count) / count + 1.1) + 0.3
    phasor = gainfit.tone_phasor(samples, 1)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-9)
    assert math.atan2(phasor.imag, phasor.real) == pytest.approx(1.1, abs=1e-9)


def tone_waves(port=5e-3, output=40e-3, phase=0.7, rf_hz=RF_HZ, invert_clock=False):
    """A held IF tone of known amplitude at the slot rate, and the RF tone at the port."""
    time = numpy.arange(0, 60 * SLOT, STEP)
    shown = numpy.floor((time - SLOT / 4) / SLOT)
    held = output * numpy.cos(2 * math.pi * shown / 32 + phase)
    adc = numpy.where(((time % SLOT) < SLOT / 2) != invert_clock, VDD, 0.0)
    rf = port * numpy.cos(2 * math.pi * rf_hz * time)
    return {"time": time, "v(rf_in)": rf, "v(out_p)": 0.6 + held / 2, "v(out_n)": 0.6 - held / 2, "v(adc_clk)": adc}


def test_known_tone_gain_to_a_hundredth_of_a_db():
    gain, phasor = gainfit.conversion_gain(tone_waves(port=5e-3, output=40e-3), RF_HZ, VDD)
    assert gain == pytest.approx(20 * math.log10(8), abs=0.01)
    assert abs(phasor) == pytest.approx(40e-3, rel=1e-3)


def test_ideal_mixer_gain_is_near_its_sinc():
    gain, _ = gainfit.conversion_gain(mixer_waves(gain=10.0), RF_HZ, VDD)
    # one slot of moving average at the IF offset costs sinc(pi/32); the image of 2 fLO adds a few hundredths
    assert gain == pytest.approx(20 * math.log10(10.0 * math.sin(math.pi / 32) / (math.pi / 32)), abs=0.05)


def test_factor_of_two_is_seen():
    first, _ = gainfit.conversion_gain(mixer_waves(), RF_HZ, VDD)
    second, _ = gainfit.conversion_gain(mixer_waves(scale=2.0), RF_HZ, VDD)
    assert second - first == pytest.approx(20 * math.log10(2), abs=0.01)


def test_swapping_lo_flips_the_output():
    _, plain = gainfit.conversion_gain(mixer_waves(), RF_HZ, VDD)
    _, swapped = gainfit.conversion_gain(mixer_waves(swap_lo=True), RF_HZ, VDD)
    assert swapped == pytest.approx(-plain, rel=1e-6)


def test_swapped_output_pair_flips_the_output():
    _, plain = gainfit.conversion_gain(mixer_waves(), RF_HZ, VDD)
    _, swapped = gainfit.conversion_gain(mixer_waves(swap_outputs=True), RF_HZ, VDD)
    assert swapped == pytest.approx(-plain, rel=1e-6)
    assert abs(plain + swapped) < 1e-3 * abs(plain)


ALIAS_HZ = RF_HZ + LO_HZ / RATIO


def test_known_alias_rejection_is_returned():
    wanted, _ = gainfit.conversion_gain(tone_waves(output=40e-3), RF_HZ, VDD)
    alias, _ = gainfit.conversion_gain(tone_waves(output=40e-3 * 10 ** (-26.3 / 20), rf_hz=ALIAS_HZ, phase=2.0), ALIAS_HZ, VDD)
    assert gainfit.rejection_db(wanted, alias) == pytest.approx(26.3, abs=0.05)


def test_swapped_alias_and_wanted_runs_give_a_negative_rejection():
    wanted, _ = gainfit.conversion_gain(tone_waves(output=40e-3), RF_HZ, VDD)
    alias, _ = gainfit.conversion_gain(tone_waves(output=40e-3 * 10 ** (-26.3 / 20), rf_hz=ALIAS_HZ), ALIAS_HZ, VDD)
    assert gainfit.rejection_db(alias, wanted) == pytest.approx(-26.3, abs=0.05)


def test_hold_time_of_a_known_hand_over():
    # tone_waves moves the output a quarter slot after each rising edge of adc_clk
    holds = gainfit.hold_times(tone_waves(), VDD)
    assert len(holds) == 32
    assert holds == pytest.approx(SLOT / 4, abs=2 * STEP)


def test_hold_time_sees_an_inverted_clock():
    # with adc_clk inverted, its rising edge falls half a slot later, three quarters of a slot before the move
    holds = gainfit.hold_times(tone_waves(invert_clock=True), VDD)
    assert holds == pytest.approx(3 * SLOT / 4, abs=2 * STEP)


def test_hold_time_of_an_output_that_never_moves_is_the_period():
    waves = tone_waves()
    held = waves["v(out_p)"].copy()
    waves["v(out_p)"] = numpy.where(waves["time"] > 0, 0.6 + 0.02 * numpy.cos(2 * math.pi * waves["time"] / (32 * SLOT)), held)
    waves["v(out_n)"] = 1.2 - waves["v(out_p)"]
    holds = gainfit.hold_times(waves, VDD, share=0.5)
    assert holds.max() == pytest.approx(SLOT, abs=2 * STEP)


def test_hold_time_without_enough_edges_fails():
    waves = tone_waves()
    keep = waves["time"] < 30 * SLOT
    with pytest.raises(gainfit.FitError, match="adc_clk edges"):
        gainfit.hold_times({key: value[keep] for key, value in waves.items()}, VDD)


def test_hold_time_of_a_silent_output_fails():
    waves = tone_waves()
    waves["v(out_p)"] = numpy.full_like(waves["time"], 0.6)
    waves["v(out_n)"] = numpy.full_like(waves["time"], 0.6)
    with pytest.raises(gainfit.FitError, match="no tone"):
        gainfit.hold_times(waves, VDD)


def test_gain_step_in_both_orders():
    assert gainfit.step_db(20.5, 19.0) == pytest.approx(1.5)
    assert gainfit.step_db(19.0, 20.5) == pytest.approx(1.5)


def test_rising_edges_not_falling():
    time = numpy.linspace(0, 4, 401)
    value = numpy.where((time % 2) < 1, 0.0, 1.0)
    edges = gainfit.rising_edges(time, value, 0.5)
    assert list(numpy.round(edges, 2)) == [1.0, 3.0]


def test_file_round_trip(tmp_path):
    waves = mixer_waves()
    path = tmp_path / "high.dat"
    write(path, waves)
    read = gainfit.read_waveforms(path, ["v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)"])
    direct, _ = gainfit.conversion_gain(waves, RF_HZ, VDD)
    again, _ = gainfit.conversion_gain(read, RF_HZ, VDD)
    assert again == pytest.approx(direct, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gainfit.FitError, match="cannot read"):
        gainfit.read_waveforms(tmp_path / "absent.dat", ["v(out_p)"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out_p)\n0 0.1\n1e-9 nonsense\n")
    with pytest.raises(gainfit.FitError, match="not a number"):
        gainfit.read_waveforms(path, ["v(out_p)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(out_p)\n0 0.1\n1e-9\n")
    with pytest.raises(gainfit.FitError, match="fields"):
        gainfit.read_waveforms(path, ["v(out_p)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "columns.dat"
    path.write_text("time v(out_p)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(gainfit.FitError, match="no column v\\(out_n\\)"):
        gainfit.read_waveforms(path, ["v(out_p)", "v(out_n)"])


def test_too_few_samples_fails():
    waves = mixer_waves()
    keep = waves["time"] < 30 * SLOT
    with pytest.raises(gainfit.FitError, match="adc_clk edges"):
        gainfit.conversion_gain({key: value[keep] for key, value in waves.items()}, RF_HZ, VDD)


def test_bench_without_waveforms_exits_nonzero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py")], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "gain_" not in done.stdout


def test_alias_bench_without_waveforms_exits_nonzero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py"), "alias"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "alias_" not in done.stdout


def test_bench_refuses_an_unknown_argument(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py"), "aliases"], capture_output=True, text=True)
    assert done.returncode == 2
    assert "usage" in done.stderr


def test_alias_at_runs_the_alias_tones_only_at_the_corners_it_names():
    import conversion
    wanted = ["high", "low"]
    every = ["high", "low", "alias_high", "alias_low", "below_high", "below_low"]
    assert conversion.plan([], "ff_cold") == (wanted, True)
    assert conversion.plan(["alias"], "tt") == (every, False)
    assert conversion.plan(["--alias-at", "ff_cold"], "ff_cold") == (every, True)
    assert conversion.plan(["--alias-at", "ff_cold"], "tt") == (wanted, True)
    assert conversion.plan(["--alias-at", "tt,ss_cold"], "ss_cold") == (every, True)
    assert conversion.plan(["--alias-at", "tt,ss_cold"], "ff_cold") == (wanted, True)
    # a corner is matched by its whole name, not a part of it
    assert conversion.plan(["--alias-at", "ss_cold"], "ss") == (wanted, True)


def test_alias_at_refuses_a_missing_corner_or_list():
    import conversion
    with pytest.raises(conversion.UsageError, match="SIGNOFF_CORNER"):
        conversion.plan(["--alias-at", "ff_cold"], None)
    for arguments in (["--alias-at"], ["--alias-at", ""], ["--alias-at", "tt,"], ["--alias-at", "tt", "alias"]):
        with pytest.raises(conversion.UsageError, match="usage"):
            conversion.plan(arguments, "tt")


def test_alias_at_without_a_corner_exits_with_usage(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py"), "--alias-at", "ff_cold"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "SIGNOFF_CORNER" in done.stderr
    assert "gain_" not in done.stdout


def test_alias_runs_sit_one_output_rate_above_the_wanted_tone():
    import conversion
    for name, (lo_hz, ratio, _) in conversion.RANGES.items():
        wanted = conversion.rf_frequency(name)
        assert wanted == pytest.approx(lo_hz * (1 + 1 / (32 * ratio)))
        assert conversion.rf_frequency("alias_" + name) - wanted == pytest.approx(lo_hz / ratio)


def test_ngspice_failures_are_found():
    import conversion
    assert conversion.first_failure("Note: No compatibility mode selected!\nCannot open shared library x.so\n").startswith("Cannot open")
    assert conversion.first_failure("Instance: a1   Message: d_cosim failed to load simulation binary x.so.\n")
    assert conversion.first_failure("Error: no such vector v(out_p)\n")
    assert conversion.first_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert conversion.first_failure("Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 9\n") == ""


def test_alias_below_runs_sit_one_output_rate_below_the_wanted_tone():
    import conversion
    for name, (lo_hz, ratio, _) in conversion.RANGES.items():
        below = conversion.rf_frequency("below_" + name)
        assert below == pytest.approx(lo_hz - lo_hz / ratio + lo_hz / (32 * ratio))
        assert below < lo_hz


def test_source_headroom_of_a_known_output():
    # with no phase one sample of the record sits on the tone's peak, 0.6 V plus half the differential amplitude
    assert gainfit.source_headroom(tone_waves(output=40e-3, phase=0.0), VDD) == pytest.approx(0.58, abs=1e-6)
    assert gainfit.source_headroom(tone_waves(output=80e-3, phase=0.0), VDD) == pytest.approx(0.56, abs=1e-6)


def test_source_headroom_takes_the_higher_output_in_both_orders():
    waves = tone_waves(output=0.0)
    for high, low in (("v(out_p)", "v(out_n)"), ("v(out_n)", "v(out_p)")):
        lifted = dict(waves)
        lifted[high] = waves[high] + 0.05
        lifted[low] = waves[low] - 0.03
        assert gainfit.source_headroom(lifted, VDD) == pytest.approx(1.2 - 0.65, abs=1e-6)


def test_source_headroom_reads_the_sampling_instants_not_the_peak_between():
    waves = tone_waves(output=0.0)
    # a 0.3 V spike half a slot after each adc_clk edge is never sampled
    spike = numpy.where((waves["time"] % SLOT > 0.55 * SLOT) & (waves["time"] % SLOT < 0.6 * SLOT), 0.3, 0.0)
    waves["v(out_p)"] = waves["v(out_p)"] + spike
    assert gainfit.source_headroom(waves, VDD) == pytest.approx(0.6, abs=1e-6)


def test_source_headroom_without_enough_edges_fails():
    waves = tone_waves()
    keep = waves["time"] < 30 * SLOT
    with pytest.raises(gainfit.FitError, match="adc_clk edges"):
        gainfit.source_headroom({key: value[keep] for key, value in waves.items()}, VDD)


def test_only_the_wanted_tone_runs_write_the_sampling_instant():
    import conversion
    import params
    for run, written in (("high", True), ("low", True), ("alias_high", False), ("below_low", False)):
        text = conversion.deck(run, "h.spice", "n.spice")
        assert ("gate_p gate_n bpv0" in text) == written, run
        assert f"wrdata {run}.dat v(rf_in) v(out_p) v(out_n) v(adc_clk)" in text
    assert "sin(0 0.01 " in conversion.deck("high", "h.spice", "n.spice")
    assert set(params.INSTANTS) == {"gate_p", "gate_n", "bpv0", "bpv1", "bpv2", "bpv3"}


def write_instants(path, waves):
    names = list(waves)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*waves.values())]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("delay", [140e-12, 770e-12])
def test_sampling_instant_of_a_wanted_run_is_taken_over_its_record(tmp_path, delay):
    import conversion
    # BPV lines that fall `delay` after each rising LO crossing from the record's start, and 300 ps later before it,
    # so that a record read from the wrong start would move the answer
    lo_hz, ratio, _ = conversion.RANGES["low"]
    period = 1 / lo_hz
    slots = conversion.SETTLE + 4
    start = conversion.RELEASE_NS * 1e-9
    time = numpy.arange(0, start + (slots + 1) * ratio * period, period / 200)
    gate = 0.75 + 0.6 * numpy.sin(2 * math.pi * lo_hz * time)
    waves = {"time": time, "gate_p": gate, "gate_n": 1.5 - gate}
    for k in range(4):
        level = numpy.full(len(time), 1.2)
        for slot in range(k, slots, 4):
            shift = delay if slot >= conversion.SETTLE else delay - 300e-12
            fall = start + slot * ratio * period + shift
            level[(time > fall) & (time < fall + 1.5 * ratio * period)] = 0.0
        waves[f"bpv{k}"] = level
    write_instants(tmp_path / "low.dat", waves)
    found, spread = conversion.sampling_instant(tmp_path / "low.dat", "low", 1.2)
    assert found == pytest.approx(delay, abs=5e-12)
    assert spread < 5e-12


def test_sampling_instant_of_a_run_without_the_gates_fails(tmp_path):
    import conversion
    import params
    (tmp_path / "high.dat").write_text("time v(out_p)\n0 0\n1e-9 0\n2e-9 0\n3e-9 0\n")
    with pytest.raises(params.ParamsError, match="no column gate_p"):
        conversion.sampling_instant(tmp_path / "high.dat", "high", 1.2)
