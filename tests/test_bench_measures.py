import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23
LO_PERIOD = 1 / 2.4e9

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"(?i)^\s*(error: measure\s+\S+|\.?meas\w*\s+\w+\s+\S+.*failed!)")


class Run:
    def __init__(self, log):
        self.log = log
        self.values = {}
        for line in log.splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    number = float(match[2])
                except ValueError:
                    number = math.nan
                self.values.setdefault(match[1].lower(), []).append(number)
        self.errors = [line for line in log.splitlines() if re.match(r"\s*Error\b", line) or FAILED.match(line)]

    def __getitem__(self, name):
        assert name in self.values, f"{name} not printed\n{self.log[-3000:]}"
        return self.values[name]

    def clean(self):
        assert not self.errors, "\n".join(self.errors[:10])
        return self

    def failed(self, name, count):
        """The run must report an error and print fewer than count values of name."""
        assert self.errors, f"no error reported\n{self.log[-3000:]}"
        printed = [value for value in self.values.get(name, []) if not math.isnan(value)]
        assert len(printed) < count, f"{name} printed {printed} from a broken input"


def inline(line):
    """The text of an include of benches/. ngspice drops everything after a blank and a dollar sign in an included
    file's control lines, so the measurement is read in here, as signoff reads it into a bench deck."""
    if line.startswith(".include @"):
        return (BENCHES / line.split("@", 1)[1]).read_text().rstrip("\n").split("\n")
    return [line]


def simulate(tmp_path, case, body, params="", broken=None):
    """Run a case deck and the measurement text in body; broken = (old, new) edits the case deck first."""
    text = (CASES / case).read_text()
    if broken:
        assert broken[0] in text
        text = text.replace(*broken)
    lines = [f"* measure check {case}", *text.split("\n")]
    if params:
        lines.append(f".param {params}")
    lines += [piece for line in body for piece in inline(line)] + [".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    # an empty start-up folder keeps a user's .spiceinit out of the run
    (tmp_path / "init").mkdir(exist_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path / "init")})
    return Run(done.stdout + done.stderr)


def near(values, expected, tolerance):
    assert len(values) == len(expected), (values, expected)
    for value, wanted in zip(values, expected):
        assert value == pytest.approx(wanted, abs=tolerance), (values, expected)


# lo buffer: overlap, edges, levels and power

LO_BODY = [".control", "set thlevel = 0.8", ".endc", ".include @lo_measure.inc"]
LO = {"low": 0.1, "high_p": 1.3, "high_n": 1.25, "fall_p": 200e-12, "rise_n": 185e-12, "fall_n": 428.6667e-12, "up": 30e-12, "down": 40e-12}


def lo_overlaps(level=0.8, **changes):
    wave = LO | changes
    rise = lambda high: wave["up"] * (level - wave["low"]) / (high - wave["low"])
    fall = lambda high: wave["down"] * (high - level) / (high - wave["low"])
    at_lop_rise = wave["fall_n"] - LO_PERIOD + fall(wave["high_n"]) - rise(wave["high_p"])
    at_lon_rise = wave["fall_p"] + fall(wave["high_p"]) - wave["rise_n"] - rise(wave["high_n"])
    return [1e12 * at_lop_rise, 1e12 * at_lon_rise] * 4


def test_lo_known_overlaps_edges_levels_and_power(tmp_path):
    run = simulate(tmp_path, "lo_measure_waves.sp", LO_BODY).clean()
    near(run["overlap_ps"], lo_overlaps(), 0.05)
    assert run["overlap_ps"][0] == pytest.approx(10.15, abs=0.05)
    # rising edges of 30 ps and falling edges of 40 ps, for lop then lon
    near(run["edge_ps"], [18.0, 24.0, 18.0, 24.0], 0.1)
    near(run["vhigh_v"], [1.3, 1.25], 1e-4)
    # a trapezoid's mean counts half of each ramp as high
    high_p = LO["fall_p"] - LO["up"] / 2 + LO["down"] / 2
    high_n = LO["fall_n"] - LO["rise_n"] - LO["up"] / 2 + LO["down"] / 2
    near(run["vdc_v"], [0.1 + 1.2 * high_p / LO_PERIOD, 0.1 + 1.15 * high_n / LO_PERIOD], 1e-3)
    near(run["power_mw"], [4.0], 1e-3)


def test_lo_overlaps_keep_their_crossing_in_both_orders(tmp_path):
    run = simulate(tmp_path, "lo_measure_waves.sp", LO_BODY, "fall_n=446.6667p").clean()
    expected = lo_overlaps(fall_n=446.6667e-12)
    assert expected[0] > expected[1]
    near(run["overlap_ps"], expected, 0.05)


def test_lo_gap_reads_negative(tmp_path):
    run = simulate(tmp_path, "lo_measure_waves.sp", LO_BODY, "fall_n=396.6667p").clean()
    expected = lo_overlaps(fall_n=396.6667e-12)
    assert expected[0] < -20
    near(run["overlap_ps"], expected, 0.05)


@pytest.mark.parametrize("bump_at, high", [("0.93n", 1.35), ("2.18n", 1.35), ("0.52n", 1.3)])
def test_lo_high_level_is_the_peak_inside_the_window(tmp_path, bump_at, high):
    run = simulate(tmp_path, "lo_measure_waves.sp", LO_BODY, f"bump=0.05 bump_at={bump_at}").clean()
    near(run["vhigh_v"], [high, 1.25], 1e-4)


def test_lo_gate_that_never_reaches_the_level_fails(tmp_path):
    run = simulate(tmp_path, "lo_measure_waves.sp", LO_BODY, "high_n=0.7")
    run.failed("overlap_ps", 1)


def test_lo_without_threshold_fails(tmp_path):
    run = simulate(tmp_path, "lo_measure_waves.sp", [".include @lo_measure.inc"])
    run.failed("overlap_ps", 1)


# lo switch on-resistance

def switch_ron(ron, droop=0.1, top=1.3, low=0.1, ramp=30e-12):
    """Resistance of the ideal switch in the middle of its gate's high half-period."""
    share = (top - droop - low) / ((top - low) + (top - droop - low))
    middle = LO_PERIOD / 4 + ramp * share
    gate = top - droop * (middle - ramp) / (LO_PERIOD / 2 - ramp)
    return ron * 0.9 / (gate - 0.3)


def test_switch_known_resistances(tmp_path):
    run = simulate(tmp_path, "switch_measure_waves.sp", [".include @switch_measure.inc"]).clean()
    near(run["ron_ohm"], [switch_ron(80), switch_ron(60)] * 2, 0.05)


def test_switch_resistances_in_both_orders(tmp_path):
    run = simulate(tmp_path, "switch_measure_waves.sp", [".include @switch_measure.inc"], "ron_p=45 ron_n=90").clean()
    near(run["ron_ohm"], [switch_ron(45), switch_ron(90)] * 2, 0.05)


def test_switch_gate_that_never_rises_fails(tmp_path):
    run = simulate(tmp_path, "switch_measure_waves.sp", [".include @switch_measure.inc"], "lon_high=0")
    run.failed("ron_ohm", 4)


# leakage: capacitance and resistance at X', decay of the held difference

def leak_body(include_decay=True):
    high = [".control", "set cp_name = cp_ff", "set rp_name = rp_kohm", "set lambda_name = lambda_pct", ".endc",
            ".include @leak_probe.inc", ".control", "alterparam probe = 0", "reset", ".endc"]
    low = [".control", "alterparam flo = 1.2g", "alterparam range = 0", "alterparam probe = 1", "reset",
           "set cp_name = cp_low_ff", "set rp_name = rp_low_kohm", "set lambda_name = lambda_low_pct", ".endc",
           ".include @leak_probe.inc", ".control", "alterparam probe = 0", "reset", ".endc"]
    decay = [".include @leak_decay.inc"] if include_decay else []
    return high + decay + low + decay


def test_leak_known_admittance_and_decay(tmp_path):
    run = simulate(tmp_path, "leak_measure_waves.sp", leak_body()).clean()
    near(run["cp_ff"], [200], 0.5)
    near(run["rp_kohm"], [2.0], 0.005)
    near(run["cp_low_ff"], [500], 0.5)
    near(run["rp_low_kohm"], [1.5], 0.005)
    near(run["lambda_pct"], [100 * (1 - math.exp(-0.05))], 0.01)
    near(run["lambda_low_pct"], [100 * (1 - math.exp(-0.1))], 0.01)


def test_leak_rates_in_both_orders(tmp_path):
    run = simulate(tmp_path, "leak_measure_waves.sp", leak_body(), "rate_high=0.08 rate_low=0.03").clean()
    near(run["lambda_pct"], [100 * (1 - math.exp(-0.08))], 0.01)
    near(run["lambda_low_pct"], [100 * (1 - math.exp(-0.03))], 0.01)


def test_leak_growing_difference_reads_negative(tmp_path):
    run = simulate(tmp_path, "leak_measure_waves.sp", leak_body(), "rate_high=-0.02").clean()
    near(run["lambda_pct"], [100 * (1 - math.exp(0.02))], 0.01)


def test_leak_without_y_minus_fails(tmp_path):
    run = simulate(tmp_path, "leak_measure_waves.sp", leak_body(), broken=("byn yn 0", "byn ym 0"))
    run.failed("lambda_pct", 1)


# read of a negative sample

LO_SPAN = 1 / 2.4e9


def case_bus(start, end, settle):
    """The case's bus: 0.35 V until 1.4 ns, a ramp to start at the settle time, then a straight line to end at 4.8 ns."""
    return lambda time: float(np.interp(time, [0, 1.4e-9, settle, 4.8e-9], [0.35, 0.35, start, end]))


def settled_at(bus, read_on=1.45e-9, read_end=4.7e-9):
    """The measure's rule: probes every 25 ps from read_on, and the window opens one lo period after the first
    probe where the bus's mean over the next period moves less than 2 mV/ns from the mean over the period before."""
    def mean(first, last):
        times = np.linspace(first, last, 2001)
        return float(np.mean([bus(time) for time in times]))
    probe = read_on
    while probe + 2 * LO_SPAN < read_end:
        if abs(mean(probe + LO_SPAN, probe + 2 * LO_SPAN) - mean(probe, probe + LO_SPAN)) / LO_SPAN < 2e6:
            return probe + LO_SPAN
        probe += 25e-12
    raise AssertionError("the case never settles")


def test_readleak_known_loss(tmp_path):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"]).clean()
    # the bus stops at 1.6 ns, so the window opens one lo period later and closes as rd0 leaves its level at 4.7 ns
    bus = case_bus(0.0106, 0.0098, 1.6e-9)
    opens = settled_at(bus)
    assert opens == pytest.approx(1.6e-9 + LO_SPAN, abs=1e-12)
    start, end = bus(opens), bus(4.7e-9 + 1e-13)
    near(run["settled"], [opens], 2e-12)
    near(run["loss_pct"], [100 * abs(end - start) / abs(0.186 - start)], 1e-4)


def test_readleak_rising_bus_counts_the_same(tmp_path):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"], "bus_start=0.0098 bus_end=0.0106").clean()
    bus = case_bus(0.0098, 0.0106, 1.6e-9)
    start, end = bus(settled_at(bus)), bus(4.7e-9 + 1e-13)
    near(run["loss_pct"], [100 * abs(end - start) / abs(0.186 - start)], 1e-4)


def test_readleak_window_opens_when_the_bus_settles(tmp_path):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"], "settle=2.5n").clean()
    bus = case_bus(0.0106, 0.0098, 2.5e-9)
    opens = settled_at(bus)
    # the slow ramp into 2.5 ns already passes the slope test one probe early
    assert 2.5e-9 + LO_SPAN - 30e-12 < opens < 2.5e-9 + LO_SPAN
    start, end = bus(opens), bus(4.7e-9 + 1e-13)
    near(run["settled"], [opens], 2e-12)
    near(run["loss_pct"], [100 * abs(end - start) / abs(0.186 - start)], 1e-4)


def test_readleak_return_level_moving_with_the_bus_loses_nothing(tmp_path):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"], "base_end=0.1852").clean()
    # the return falls by the bus's own 0.8 mV over the same time, so the sample above it stands still
    near(run["loss_pct"], [0.0], 1e-4)


def test_readleak_return_level_moving_alone_counts(tmp_path):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"],
                   "bus_end=0.0106 base_end=0.1868").clean()
    bus = case_bus(0.0106, 0.0106, 1.6e-9)
    opens = settled_at(bus)
    base = case_bus(0.186, 0.1868, 1.6e-9)
    start, end = bus(opens) - base(opens), bus(4.7e-9 + 1e-13) - base(4.7e-9 + 1e-13)
    near(run["loss_pct"], [100 * abs(end - start) / abs(start)], 1e-4)


def test_readleak_bus_that_never_settles_fails(tmp_path):
    # a drift of 22 mV/ns, ten times the slope that counts as settled
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"], "bus_end=-0.06")
    run.failed("loss_pct", 1)


@pytest.mark.parametrize("level", ["0", "0.5"])
def test_readleak_without_read_fails(tmp_path, level):
    run = simulate(tmp_path, "readleak_measure_waves.sp", [".include @readleak_measure.inc"], f"rd_high={level}")
    run.failed("loss_pct", 1)


# start-up: bias settling against the operating point, X at the end, divider ratio

def test_startup_known_settling_level_and_ratio(tmp_path):
    run = simulate(tmp_path, "startup_measure_waves.sp", [".include @startup_measure.inc"]).clean()
    # X reaches 0.495 V at 2.9 us; the supply is within 0.1 % of its level at 0.999 us
    near(run["settle_us"], [2.9 - 0.999], 1e-3)
    near(run["x_op_v"], [0.5], 1e-6)
    near(run["x_end_v"], [0.5], 1e-6)
    near(run["divider_ratio"], [4.0], 1e-4)


def test_startup_settling_from_above(tmp_path):
    run = simulate(tmp_path, "startup_measure_waves.sp", [".include @startup_measure.inc"], "x_from=0.7 x_settled=6u ratio=3").clean()
    # X falls through 0.505 V at 1 us + 5 us * 0.195/0.2
    near(run["settle_us"], [1 + 5 * 0.195 / 0.2 - 0.999], 1e-3)
    near(run["divider_ratio"], [3.0], 1e-4)


def test_startup_bias_run_to_a_rail_fails(tmp_path):
    run = simulate(tmp_path, "startup_measure_waves.sp", [".include @startup_measure.inc"], "x_final=1.2")
    run.failed("settle_us", 1)
    near(run["x_end_v"], [1.2], 1e-6)


def test_startup_operating_point_at_a_rail_shows_in_the_level(tmp_path):
    run = simulate(tmp_path, "startup_measure_waves.sp", [".include @startup_measure.inc"], "x_op=1.2 x_from=1.1 x_final=1.2").clean()
    near(run["x_end_v"], [1.2], 1e-6)


def test_startup_without_divided_clock_fails(tmp_path):
    run = simulate(tmp_path, "startup_measure_waves.sp", [".include @startup_measure.inc"], "clk_high=0")
    run.failed("divider_ratio", 1)


# source followers

def test_follower_known_headroom_and_gain(tmp_path):
    run = simulate(tmp_path, "follower_measure_waves.sp", [".include @follower_measure.inc"]).clean()
    # the bus is moved from its 0.15 V default to the 0.18 V return level
    near(run["vds_v"], [1.2 - (0.6 + 0.9 * 0.18), 1.2 - (0.55 + 0.85 * 0.18)], 1e-6)
    near(run["sf_gain"], [0.9], 1e-6)


def test_follower_headroom_in_both_orders(tmp_path):
    run = simulate(tmp_path, "follower_measure_waves.sp", [".include @follower_measure.inc"], "shift_p=0.5 shift_n=0.7 vrd=0.2").clean()
    near(run["vds_v"], [1.2 - (0.5 + 0.9 * 0.2), 1.2 - (0.7 + 0.85 * 0.2)], 1e-6)


def test_follower_without_negative_output_fails(tmp_path):
    run = simulate(tmp_path, "follower_measure_waves.sp", [".include @follower_measure.inc"], broken=("eout_n out_n", "eout_n out_m"))
    run.failed("vds_v", 2)


def test_follower_without_return_level_fails(tmp_path):
    run = simulate(tmp_path, "follower_measure_waves.sp", [".include @follower_measure.inc"], broken=("vvrd vrd 0", "vvrd vrx 0"))
    run.failed("vds_v", 1)


# noise figure estimate

NOISE_BODY = [".control", "let flo = 2.4e9", "let fout = 300e6", "let cr = 8e-12", ".endc", ".include @noise_measure.inc"]


def noise_figure(extra, gm=50e-3, cp=200e-15, rp=2e3, flo=2.4e9, fout=300e6, cr=8e-12):
    kelvin = 300.15
    source = 4 * BOLTZMANN * kelvin * 50
    beta = (2 * flo * cp + 1 / (2 * rp)) / (fout * cr)
    gain = (2 / math.pi) * gm / (fout * cr) / (1 + beta)
    sampled = 2 * BOLTZMANN * kelvin / cr / (fout / 2) / gain**2
    return 10 * math.log10(1 + math.pi**2 / 8 * extra / 50 + sampled / (2 * source))


@pytest.mark.parametrize("extra", [50, 0, 100])
def test_noise_known_figure(tmp_path, extra):
    run = simulate(tmp_path, "noise_measure_waves.sp", NOISE_BODY, f"extra={extra}").clean()
    near(run["nf_dsb_db"], [noise_figure(extra)], 0.005)
    near(run["gm_noise_db"], [10 * math.log10((50 + extra) / 50)], 0.005)


def test_noise_sampled_term_follows_gain(tmp_path):
    run = simulate(tmp_path, "noise_measure_waves.sp", NOISE_BODY, "extra=0 gm=25m cp=400f").clean()
    near(run["nf_dsb_db"], [noise_figure(0, gm=25e-3, cp=400e-15)], 0.005)


def test_noise_without_probe_fails(tmp_path):
    run = simulate(tmp_path, "noise_measure_waves.sp", NOISE_BODY, broken=("vprobe xprobe", "vprobes xprobe"))
    run.failed("nf_dsb_db", 1)


# settling of the ac-coupled lo gates by shooting

SETTLE_CHECK = [".include @lo_settle.inc", ".control", "tran 1p 1.25n", "meas tran settled_p avg v(lop) from=416.6667p to=1.25n",
                "meas tran settled_n avg v(lon) from=416.6667p to=1.25n", ".endc"]


def test_lo_settle_finds_the_settled_gates(tmp_path):
    run = simulate(tmp_path, "lo_settle_waves.sp", SETTLE_CHECK).clean()
    # the first try starts from the dc level, far from a settled gate
    assert abs(run["offset_p_mv"][0]) > 100 and abs(run["offset_n_mv"][0]) > 100
    near(run["settled_p"], [0.75], 1e-3)
    near(run["settled_n"], [0.75], 1e-3)


def test_lo_settle_without_period_fails(tmp_path):
    run = simulate(tmp_path, "lo_settle_waves.sp", SETTLE_CHECK, broken=("vperiod lo_period", "vperiod lo_time"))
    assert run.errors
