import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import params  # noqa: E402

LO_HZ = 2.4e9
SCALES = (0.15, 0.15)
KNOWN = {(1, 0): -10e-3, (0, 1): -0.2e-3, (2, 0): 0.4e-3, (3, 0): 1.5e-3, (1, 1): 0.3e-3, (0, 2): -0.1e-3, (2, 1): 0.2e-3}


def polynomial(vin, vx, known=KNOWN, scales=SCALES):
    return sum(value * (vin / scales[0]) ** j * (vx / scales[1]) ** k for (j, k), value in known.items())


def transconductor_record(delay=12e-12, slope_f=-240e-15, ports=(0.01, 0.05, 0.15), turns=-1, swing=0.15, known=KNOWN):
    """Drive, x' swing and the current that a memoryless transconductor with a delay and a capacitor at x' would give."""
    points, windows = params.envelope(ports, LO_HZ)
    stop = windows[-1][1] + 0.5 / LO_HZ
    # uneven steps, as a simulator takes them
    steps = (1 + 0.5 * numpy.sin(numpy.arange(200000) * 0.37)) / (LO_HZ * 80)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time <= stop + 1e-12]
    carrier = 2 * math.pi * LO_HZ

    def drive(at):
        return numpy.interp(at, *zip(*points)) * numpy.sin(carrier * at)

    x_hz = LO_HZ * (params.CYCLES + turns) / params.CYCLES
    vx = swing * numpy.sin(2 * math.pi * x_hz * time + 0.4)
    slope = swing * 2 * math.pi * x_hz * numpy.cos(2 * math.pi * x_hz * time + 0.4)
    current = polynomial(drive(time - delay), vx, known) + slope_f * slope
    return {"time": time, "vin": drive(time), "vx": vx, "current": current}, windows


@pytest.fixture(scope="module")
def known_fit():
    waves, windows = transconductor_record()
    return params.fit_transconductance(waves, windows, LO_HZ, SCALES)


def test_fit_recovers_known_coefficients(known_fit):
    for (j, k), value in KNOWN.items():
        assert known_fit["coefficients"][j][k] == pytest.approx(value, rel=2e-3, abs=2e-7)
    assert known_fit["coefficients"][5][0] == pytest.approx(0, abs=1e-6)
    assert known_fit["residual_pct"] < 0.01


def test_fit_recovers_known_delay_and_slope(known_fit):
    assert known_fit["delay_s"] == pytest.approx(12e-12, abs=0.01e-12)
    assert known_fit["slope_f"] == pytest.approx(-240e-15, rel=1e-4)


def test_fit_keeps_the_sign_of_the_current():
    flipped = {key: -value for key, value in KNOWN.items()}
    waves, windows = transconductor_record(known=flipped)
    fit = params.fit_transconductance(waves, windows, LO_HZ, SCALES)
    assert params.linear_gm(fit) == pytest.approx(10e-3 / 0.15, rel=2e-3)


def test_fit_keeps_the_sign_of_the_delay():
    waves, windows = transconductor_record(delay=-20e-12)
    fit = params.fit_transconductance(waves, windows, LO_HZ, SCALES)
    assert fit["delay_s"] == pytest.approx(-20e-12, abs=0.01e-12)


def test_linear_gm_reads_the_first_order_term(known_fit):
    assert params.linear_gm(known_fit) == pytest.approx(-10e-3 / 0.15, rel=2e-3)


def test_doubled_current_reads_double_gm():
    doubled = {key: 2 * value for key, value in KNOWN.items()}
    waves, windows = transconductor_record(known=doubled)
    fit = params.fit_transconductance(waves, windows, LO_HZ, SCALES)
    assert params.linear_gm(fit) == pytest.approx(-20e-3 / 0.15, rel=2e-3)


def test_check_passes_the_same_device_on_another_run(known_fit):
    waves, windows = transconductor_record(ports=(0.02, 0.1), turns=1, swing=0.1)
    assert params.check_transconductance(known_fit, waves, windows, LO_HZ) < 0.01


def test_check_catches_another_device(known_fit):
    other = dict(KNOWN)
    other[(3, 0)] = -KNOWN[(3, 0)]
    waves, windows = transconductor_record(ports=(0.02, 0.1), turns=1, swing=0.1, known=other)
    assert params.check_transconductance(known_fit, waves, windows, LO_HZ) > 1


def test_fit_without_current_fails():
    waves, windows = transconductor_record()
    waves["current"] = numpy.zeros_like(waves["current"])
    with pytest.raises(params.ParamsError, match="no current"):
        params.fit_transconductance(waves, windows, LO_HZ, SCALES)


def test_window_outside_the_run_fails():
    waves, windows = transconductor_record()
    with pytest.raises(params.ParamsError, match="outside the run"):
        params.fit_transconductance(waves, windows + [(windows[-1][1], windows[-1][1] + 5e-9)], LO_HZ, SCALES)


def test_admittance_gives_resistance_and_capacitance():
    resistance, capacitance = params.admittance(1 / 1200, 2 * math.pi * LO_HZ * 300e-15, LO_HZ)
    assert resistance == pytest.approx(1200, rel=1e-12)
    assert capacitance == pytest.approx(300e-15, rel=1e-12)


def test_admittance_without_conductance_fails():
    with pytest.raises(params.ParamsError, match="no positive conductance"):
        params.admittance(-1e-3, 1e-3, LO_HZ)


def test_node_admittance_takes_out_the_bias_resistor():
    load = complex(1 / 900, 2 * math.pi * LO_HZ * 250e-15)
    voltage = 1 / (load + 1 / params.BIAS_OHM)
    real, imaginary = params.node_admittance(voltage.real, voltage.imag)
    assert real == pytest.approx(load.real, rel=1e-9)
    assert imaginary == pytest.approx(load.imag, rel=1e-9)


def decay_record(share=0.04, start=0.1, period=1 / LO_HZ):
    time = numpy.linspace(0, 4.2 * period, 400)
    # a ripple at the LO that each cycle repeats, on top of the decay
    held = start * (1 - share) ** (time / period) * (1 + 0.02 * numpy.sin(2 * math.pi * time / period))
    return time, held


def test_decay_reads_the_share_lost_per_cycle():
    time, held = decay_record()
    assert params.decay_per_cycle(time, held, 1 / LO_HZ) == pytest.approx(0.04, rel=1e-3)


def test_decay_of_a_negative_difference_reads_the_same():
    time, held = decay_record(start=-0.1)
    assert params.decay_per_cycle(time, held, 1 / LO_HZ) == pytest.approx(0.04, rel=1e-3)


def test_growing_difference_fails():
    time, held = decay_record(share=-0.04)
    with pytest.raises(params.ParamsError, match="grew"):
        params.decay_per_cycle(time, held, 1 / LO_HZ)


def test_short_run_fails():
    time, held = decay_record()
    keep = time < 3 / LO_HZ
    with pytest.raises(params.ParamsError, match="before cycle"):
        params.decay_per_cycle(time[keep], held[keep], 1 / LO_HZ)


def test_cp_from_known_decay():
    cp, rp, held = 300e-15, 1000.0, 24e-12
    share = (2 * cp + 1 / (2 * LO_HZ * rp)) / held
    assert params.cp_from_decay(share, held, LO_HZ, rp) == pytest.approx(cp, rel=1e-12)


def test_cp_counts_the_charge_of_both_paths():
    cp, rp, held = 300e-15, 1000.0, 24e-12
    once = (cp + 1 / (2 * LO_HZ * rp)) / held
    assert params.cp_from_decay(once, held, LO_HZ, rp) == pytest.approx(cp / 2, rel=1e-12)


def gates(high_p=1.3, high_n=1.25, period=1 / LO_HZ, droop=0.05):
    """Complementary gates, each high for half a period with a linear droop, so the middle of each high half is known."""
    time = numpy.linspace(0, 4 * period, 4001)
    phase = (time / period) % 1.0
    edge = 0.03
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((0.5 + edge - phase) / edge, 0, 1)
    up_p = numpy.minimum(rise, fall)
    level_p = high_p - droop * (phase - 0.25) * 2
    shifted = (phase + 0.5) % 1.0
    up_n = numpy.minimum(numpy.clip(shifted / edge, 0, 1), numpy.clip((0.5 + edge - shifted) / edge, 0, 1))
    level_n = high_n - droop * (shifted - 0.25) * 2
    return time, up_p * level_p, up_n * level_n


def test_gate_middle_reads_each_gate_level():
    time, gate_p, gate_n = gates()
    values_p = params.gate_mid_high(time, gate_p, gate_n, 1 / LO_HZ)
    values_n = params.gate_mid_high(time, gate_n, gate_p, 1 / LO_HZ)
    assert numpy.mean(values_p) == pytest.approx(1.3 - 0.05 * 0.03, abs=2e-3)
    assert numpy.mean(values_n) == pytest.approx(1.25 - 0.05 * 0.03, abs=2e-3)


def test_settled_gate_has_no_offset():
    time, gate_p, _ = gates(droop=0)
    level = float(numpy.mean(gate_p[time < 1 / LO_HZ]))
    assert params.settled_offset(time, gate_p, numpy.full(len(time), level), 1 / LO_HZ) == pytest.approx(0, abs=1e-4)
    assert params.settled_offset(time, gate_p + 0.01, numpy.full(len(time), level), 1 / LO_HZ) == pytest.approx(0.01, abs=1e-4)


def switch_sweep(scale=1.0):
    gates = numpy.arange(1.1, 1.61, 0.02)
    conductance = scale * 0.02 * (gates - 0.5)
    drop_low, drop_high = -0.005 / conductance / 300, 0.005 / conductance / 300
    return gates, drop_low, drop_high, drop_low * conductance, drop_high * conductance


def test_on_resistance_at_known_level():
    gates, drop_low, drop_high, current_low, current_high = switch_sweep()
    assert params.on_resistance(gates, drop_low, drop_high, current_low, current_high, 1.3) == pytest.approx(62.5, rel=1e-3)


def test_on_resistance_with_currents_swapped_fails():
    gates, drop_low, drop_high, current_low, current_high = switch_sweep()
    with pytest.raises(params.ParamsError, match="does not rise"):
        params.on_resistance(gates, drop_low, drop_high, current_high, current_low, 1.3)


def test_on_resistance_outside_the_sweep_fails():
    gates, *rest = switch_sweep()
    with pytest.raises(params.ParamsError, match="outside the sweep"):
        params.on_resistance(gates, *rest, 1.8)


def test_closed_form_gain_of_known_parameters():
    band = {"lo_hz": 2.4e9, "n": 8, "rp_ohm": 1000.0, "cp_f": 300e-15,
            "gm": {"in_scale": 0.1, "x_scale": 0.1, "coefficients": [[0, 0], [-5e-3, 0]]}}
    parameters = {"ranges": {"high": band}, "ch_f": [16e-12, 16e-12], "cr_f": [[8e-12] * 4] * 2,
                  "read_gain": [[2.0] * 4] * 2, "read_memory": [[0.0] * 4] * 2, "sf_gain": 0.9}
    load = 2.4e9 / 8 * 8e-12 + 2 * 2.4e9 * 300e-15 + 1 / 2000
    expected = 20 * math.log10(2 / math.pi * 0.05 / load * 2 * 0.9)
    at_lo, at_tone = params.closed_form_gain(parameters, "high")
    assert at_lo == pytest.approx(expected, abs=1e-9)
    history = 16 / 24
    droop = abs((1 - history) / (1 - history * numpy.exp(-2j * math.pi / 32)))
    assert at_tone == pytest.approx(expected + 20 * math.log10(droop), abs=1e-9)


def test_closed_form_gain_counts_the_read_bus():
    band = {"lo_hz": 1.2e9, "n": 4, "rp_ohm": 1e12, "cp_f": 0.0,
            "gm": {"in_scale": 0.1, "x_scale": 0.1, "coefficients": [[0, 0], [-5e-3, 0]]}}
    # a bus as large as the stacked Cr/4 halves each read and keeps half of the last one
    parameters = {"ranges": {"low": band}, "ch_f": [0.0, 0.0], "cr_f": [[8e-12] * 4] * 2,
                  "read_gain": [[1.0] * 4] * 2, "read_memory": [[0.5] * 4] * 2, "sf_gain": 1.0}
    at_lo, at_tone = params.closed_form_gain(parameters, "low")
    share = abs(0.5 / (1 - 0.5 * numpy.exp(-2j * math.pi / 32)))
    assert at_tone - at_lo == pytest.approx(20 * math.log10(share), abs=1e-9)
    parameters["read_gain"] = [[2.0] * 4] * 2
    parameters["read_memory"] = [[0.0] * 4] * 2
    doubled, _ = params.closed_form_gain(parameters, "low")
    assert doubled - at_lo == pytest.approx(0.0, abs=1e-9)


def test_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time  vin  current\n 0 1 2\n 1e-9 3 4\n")
    table = params.read_columns(path, ["current", "vin"])
    assert list(table["current"]) == [2, 4]
    assert list(table["vin"]) == [1, 3]


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time current\n", "no values"),
    (" time vin\n 0 1\n", "no column current"),
    (" time current\n 0 1x\n", "not a number"),
    (" time current\n 0 1 2\n", "fields where the header"),
    (" time current\n 0 nan\n", "not finite"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(params.ParamsError, match=message):
        params.read_columns(path, ["current"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="cannot read"):
        params.read_columns(tmp_path / "absent.dat", ["current"])


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(params.ParamsError, match="ngspice"):
        params.simulate(tmp_path, "broken", deck)


def test_unknown_range_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="unknown range"):
        params.extract(tmp_path, "header.spice", "cells.spice", 1.2, ranges=("middle",))


STANDINS = ROOT / "tests" / "cases" / "params_standins.spice"


def standin_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.option rshunt=1e9\n")
    return header


@pytest.fixture(scope="module")
def standin_transconductor(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm")
    header = standin_header(folder)
    ports = [port / 2 for port in params.FIT_PORTS]
    text, windows = params.gm_deck("gm", header, STANDINS, LO_HZ, ports, params.FIT_SWING, -1)
    params.simulate(folder, "gm", text)
    text, check_windows = params.gm_deck("check", header, STANDINS, LO_HZ, ports[1::2], params.CHECK_SWING, 1)
    params.simulate(folder, "check", text)
    return params.transconductor(folder, "gm", windows, "check", check_windows, LO_HZ)


def test_gm_deck_recovers_the_standin(standin_transconductor):
    fit = standin_transconductor
    scale = fit["in_scale"]
    assert params.linear_gm(fit) == pytest.approx(-20e-3, rel=5e-3)
    assert fit["coefficients"][3][0] == pytest.approx(0.4 * scale ** 3, rel=2e-2)
    assert fit["coefficients"][0][1] == pytest.approx(-fit["x_scale"] / 1e3, rel=2e-2)
    assert fit["slope_f"] == pytest.approx(-200e-15, rel=1e-2)
    assert abs(fit["delay_s"]) < 0.5e-12
    assert fit["check_pct"] < 1


def test_gm_deck_reads_the_port_ratio(standin_transconductor):
    assert standin_transconductor["port_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert abs(standin_transconductor["gm_ac"]) == pytest.approx(20e-3, rel=1e-6)


@pytest.fixture(scope="module")
def standin_core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    params.simulate(folder, "core", params.core_deck(standin_header(folder), STANDINS, 1.2))
    return params.core(folder)


def test_core_deck_reads_each_capacitor(standin_core):
    assert standin_core["ch_f"] == pytest.approx([16e-12, 16.5e-12], rel=1e-4)
    assert standin_core["cr_f"][0] == pytest.approx([8.0e-12, 8.1e-12, 8.2e-12, 8.3e-12], rel=1e-4)
    assert standin_core["cr_f"][1] == pytest.approx([7.6e-12, 7.7e-12, 7.8e-12, 7.9e-12], rel=1e-4)


def test_core_deck_reads_buses_and_followers(standin_core):
    assert standin_core["read_bus_f"] == pytest.approx([60e-15, 70e-15], rel=1e-4)
    assert standin_core["sf_gains"] == pytest.approx([0.9, 0.9], rel=1e-9)


@pytest.fixture(scope="module")
def standin_reads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("read")
    # the lone Cr keeps under 1 % of the bus's level, which ngspice's default tolerance would blur
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2\n.option rshunt=1e9 reltol=1e-6\n")
    for capacitor in (0, 3):
        params.simulate(folder, f"read{capacitor}", params.read_deck(header, STANDINS, 1.2, capacitor))
    return folder


def test_read_deck_recovers_each_capacitor_against_its_bus(standin_reads):
    # a lone Cr read onto its bus keeps Cr/(Cr + Cbus) of the sample and Cbus/(Cr + Cbus) of the bus's last level
    for capacitor, (cr_p, cr_n) in ((0, (8.0e-12, 7.6e-12)), (3, (8.3e-12, 7.9e-12))):
        gains, memories = params.read_transfer(standin_reads, capacitor)
        assert gains == pytest.approx([cr_p / (cr_p + 60e-15), cr_n / (cr_n + 70e-15)], rel=1e-3)
        assert memories == pytest.approx([60e-15 / (cr_p + 60e-15), 70e-15 / (cr_n + 70e-15)], rel=0.05)


def test_read_transfer_of_a_missing_run_fails(standin_reads, tmp_path):
    for state in ("plus", "minus"):
        (tmp_path / f"read0_{state}.dat").write_text((standin_reads / f"read0_{state}.dat").read_text())
    with pytest.raises(params.ParamsError, match="read0_lift"):
        params.read_transfer(tmp_path, 0)


def test_read_transfer_of_a_short_run_fails(standin_reads, tmp_path):
    for state in ("plus", "minus", "lift"):
        lines = (standin_reads / f"read0_{state}.dat").read_text().splitlines()
        (tmp_path / f"read0_{state}.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(params.ParamsError, match="before the read"):
        params.read_transfer(tmp_path, 0)


def test_read_transfer_without_a_sample_fails(standin_reads, tmp_path):
    for state in ("plus", "minus", "lift"):
        source = "plus" if state == "minus" else state
        (tmp_path / f"read0_{state}.dat").write_text((standin_reads / f"read0_{source}.dat").read_text())
    with pytest.raises(params.ParamsError, match="no sample"):
        params.read_transfer(tmp_path, 0)


def test_read_transfer_sees_swapped_runs(standin_reads, tmp_path):
    for state, source in (("plus", "minus"), ("minus", "plus"), ("lift", "lift")):
        (tmp_path / f"read0_{state}.dat").write_text((standin_reads / f"read0_{source}.dat").read_text())
    gains, _ = params.read_transfer(standin_reads, 0)
    swapped, _ = params.read_transfer(tmp_path, 0)
    assert swapped == pytest.approx(gains, rel=1e-9)
    # the bus columns of the two paths exchanged: each path then reads the other's sample, of the opposite sign
    for state in ("plus", "minus"):
        header, *rows = (standin_reads / f"read0_{state}.dat").read_text().splitlines()
        names = header.split()
        order = [names.index({"v(read_p)": "v(read_n)", "v(read_n)": "v(read_p)"}.get(name, name)) for name in names]
        lines = [header] + [" ".join(row.split()[index] for index in order) for row in rows]
        (tmp_path / f"read0_{state}.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(params.ParamsError, match="sign turned"):
        params.read_transfer(tmp_path, 0)


def test_core_deck_reads_the_switch_resistance(standin_core):
    assert params.ron_at(standin_core["ron_sweeps"], 1.2) == pytest.approx([50.0, 50.0], rel=1e-3)
    assert params.ron_at(standin_core["ron_sweeps"], 1.3) == pytest.approx([45.0, 45.0], rel=1e-3)


def test_core_deck_without_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STANDINS.read_text().split("* followers of gain 0.9")[0])
    with pytest.raises(params.ParamsError, match="ngspice"):
        params.simulate(tmp_path, "core", params.core_deck(standin_header(tmp_path), netlist, 1.2))


def test_core_deck_reads_the_series_resistance(standin_core):
    # each stand-in Cr hangs from Y through 20 ohm of INT and 20 ohm of BPV
    for row in standin_core["cr_ohm"]:
        assert row == pytest.approx([40.0] * 4, rel=1e-3)


def admittances(resistance, hz=params.SERIES_HZ, ron=45.0, held=16e-12, cr=8e-12, shunt=150e-15):
    omega = 2j * math.pi * hz
    off = omega * shunt
    none = off + 1 / (ron + 1 / (omega * held))
    connected = off + 1 / (ron + 1 / (omega * held + 1 / (resistance + 1 / (omega * cr))))
    return off, none, connected


@pytest.mark.parametrize("resistance", [20.0, 40.0])
def test_series_resistance_of_a_known_branch(resistance):
    assert params.series_resistance(*admittances(resistance), params.SERIES_HZ) == pytest.approx(resistance, rel=1e-9)


def test_series_resistance_with_the_states_swapped_fails():
    off, none, connected = admittances(20.0)
    with pytest.raises(params.ParamsError, match="not a positive one"):
        params.series_resistance(off, connected, none, params.SERIES_HZ)


def test_series_resistance_without_the_switch_fails():
    off, _, connected = admittances(20.0)
    with pytest.raises(params.ParamsError, match="adds no admittance"):
        params.series_resistance(off, off, connected, params.SERIES_HZ)


def timing_waves(delay, lo_hz=1.2e9, ratio=4, slots=6, swap=False):
    """LO gates that cross upward at every period and four BPV lines that fall, one a slot, `delay` after a crossing."""
    period = 1 / lo_hz
    time = numpy.arange(0, (slots + 1) * ratio * period, period / 400)
    gate = 0.75 + 0.6 * numpy.sin(2 * math.pi * lo_hz * time)
    waves = {"time": time, "gate_p": gate, "gate_n": 1.5 - gate}
    if swap:
        waves["gate_p"], waves["gate_n"] = waves["gate_n"], waves["gate_p"]
    for k in range(4):
        level = numpy.full(len(time), 1.2)
        for slot in range(k, slots, 4):
            fall = slot * ratio * period + delay
            # each BPV rises again a slot and a half later, so its rising edges lie elsewhere
            level[(time > fall) & (time < fall + 1.5 * ratio * period)] = 0.0
        waves[f"bpv{k}"] = level
    return waves


@pytest.mark.parametrize("delay", [120e-12, 650e-12])
def test_sampling_delay_of_known_edges(delay):
    waves = timing_waves(delay)
    found, spread = params.sampling_delay(waves, 1.2, 1.2e9, 4, 2 * 4 / 1.2e9)
    # the stepped BPV lines are resolved to the 2.1 ps grid
    assert found == pytest.approx(delay, abs=2.5e-12)
    assert spread < 2.5e-12


def test_sampling_delay_with_the_gates_swapped_moves_half_a_period():
    # the - gate crossing upward is the + gate crossing downward, half a period off
    found, _ = params.sampling_delay(timing_waves(650e-12, swap=True), 1.2, 1.2e9, 4, 2 * 4 / 1.2e9)
    assert found == pytest.approx(650e-12 - 0.5 / 1.2e9, abs=2e-12)


def test_sampling_delay_without_falls_fails():
    waves = timing_waves(650e-12)
    for k in range(4):
        waves[f"bpv{k}"] = numpy.full(len(waves["time"]), 1.2)
    with pytest.raises(params.ParamsError, match="BPV falls"):
        params.sampling_delay(waves, 1.2, 1.2e9, 4, 2 * 4 / 1.2e9)


def test_sampling_delay_of_a_drifting_edge_fails():
    waves = timing_waves(650e-12)
    waves["bpv3"] = timing_waves(350e-12)["bpv3"]
    with pytest.raises(params.ParamsError, match="spread"):
        params.sampling_delay(waves, 1.2, 1.2e9, 4, 4 / 1.2e9)


def test_extract_without_the_retime_cell_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="sakmix_retime"):
        params.extract(tmp_path, standin_header(tmp_path), STANDINS, 1.2)


def test_extract_refuses_an_unknown_sampling_instant(tmp_path):
    with pytest.raises(params.ParamsError, match="sampling instant 'edge'"):
        params.extract(tmp_path, standin_header(tmp_path), STANDINS, 1.2, sampling="edge")


def test_mixer_deck_writes_the_columns_it_is_given():
    columns = {"v(out_p)": "v(out_p)", **params.INSTANTS}
    text = params.mixer_deck("title", "h.spice", "n.spice", 1.2e9, 0, (10e-3, 1.25e9), 10.0, 150.0, 10, "run.dat", columns)
    assert "vrf rf_src 0 sin(0 0.01 1250000000.0)" in text
    assert "vrange range_hi 0 {0*vdd}" in text
    assert "let bpv3 = v(xdut.bpv3)" in text and "let v(out_p)" not in text
    assert ".save v(out_p) v(xdut.lop) v(xdut.lon) v(xdut.bpv0)" in text
    assert "wrdata run.dat v(out_p) gate_p gate_n bpv0 bpv1 bpv2 bpv3" in text
    assert "tran 2p 150n 0 10p" in text


def test_timing_deck_has_no_rf_tone():
    text = params.timing_deck("timing_high", "h.spice", "n.spice", 2.4e9, 8, 1)
    assert "vrf rf_src 0 0\n" in text
    assert "vrange range_hi 0 {1*vdd}" in text
    assert "wrdata timing_high.dat gate_p gate_n bpv0 bpv1 bpv2 bpv3" in text
