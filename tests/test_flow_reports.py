import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

OUTPUTS = ["adc_en", "phase[0]", "phase[1]", "phase[2]", "phase[3]"]
BASE = "ihp-sg13g2/sakmix_seq/base"


def case(name):
    return (CASES / name).read_text()


def vcd(slot_cycles, adc_every, periods=128):
    """Sequencer ports as a dump: one-hot phase moving every SLOT_CYCLES, adc_en high one cycle in ADC_EVERY."""
    lines = [
        "$timescale 1ps $end",
        "$scope module sakmix_seq_activity $end",
        "$scope module dut $end",
        "$var wire 1 ! clk $end",
        "$var wire 4 $ phase [3:0] $end",
        "$var wire 1 ) adc_en $end",
        "$upscope $end",
        "$upscope $end",
        "$enddefinitions $end",
    ]
    for cycle in range(periods):
        phase = 1 << (cycle // slot_cycles % 4)
        adc = 1 if adc_every == 1 or cycle % adc_every == adc_every - 1 else 0
        lines += [f"#{cycle * 1666}", "1!", f"b{phase:04b} $", f"{adc})", f"#{cycle * 1666 + 833}", "0!"]
    return "\n".join(lines) + "\n"


def work_tree(tmp_path, skip=()):
    """A finished run as flow/flow.py leaves it, built from the cases."""
    files = {
        f"reports/{BASE}/seq_timing_slow.rpt": "flow_timing_slow.rpt",
        f"reports/{BASE}/seq_timing_fast.rpt": "flow_timing_fast.rpt",
        f"reports/{BASE}/seq_power_typ.rpt": "flow_power.rpt",
        f"reports/{BASE}/5_route_drc.rpt": "flow_route_drc.rpt",
        f"logs/{BASE}/5_2_route.json": "flow_route_metrics.json",
    }
    for target, source in files.items():
        if target in skip:
            continue
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, path)
    (tmp_path / f"results/{BASE}").mkdir(parents=True, exist_ok=True)
    (tmp_path / "activity.vcd").write_text(vcd(2, 2))
    return tmp_path


# timing

def test_negative_slack_keeps_its_sign():
    slow = reports.timing(case("flow_timing_slow.rpt"), "slow", OUTPUTS)
    assert slow["setup_slack_ns"] == pytest.approx(-0.0421)
    assert slow["hold_slack_ns"] == pytest.approx(0.1873)


def test_latest_and_earliest_output_whatever_the_row_order():
    slow = reports.timing(case("flow_timing_slow.rpt"), "slow", OUTPUTS)
    fast = reports.timing(case("flow_timing_fast.rpt"), "fast", OUTPUTS)
    # slow lists its latest output first and its earliest second; fast its earliest first
    assert slow["latest_output_ns"] == pytest.approx(0.7921)
    assert slow["earliest_output_ns"] == pytest.approx(0.4873)
    assert fast["latest_output_ns"] == pytest.approx(0.2877)
    assert fast["earliest_output_ns"] == pytest.approx(0.2456)


def test_report_of_the_other_library_fails():
    with pytest.raises(reports.ReportError):
        reports.timing(case("flow_timing_fast.rpt"), "slow", OUTPUTS)
    with pytest.raises(reports.ReportError):
        reports.timing(case("flow_timing_slow.rpt"), "fast", OUTPUTS)


@pytest.mark.parametrize("cut", [
    "worst slack min 0.1873\n",
    "worst slack max -0.0421\n",
    "phase[3] (output)                       0.7500    0.7005    0.0495 (MET)\n",
    "Found 0 unannotated drivers.\n",
])
def test_report_with_a_line_missing_fails(cut):
    text = case("flow_timing_slow.rpt")
    assert cut in text
    with pytest.raises(reports.ReportError):
        reports.timing(text.replace(cut, "", 1), "slow", OUTPUTS)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.0421", "worst slack max -0.04.21"),
    ("worst slack max -0.0421", "worst slack max -0.0421\nworst slack max 0.0300"),
    ("0.7921   -0.0421 (VIOLATED)", "0.7921   -0.0421 (VIOL"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
])
def test_garbled_report_fails(old, new):
    text = case("flow_timing_slow.rpt")
    with pytest.raises(reports.ReportError):
        reports.timing(text.replace(old, new, 1), "slow", OUTPUTS)


def test_empty_report_fails():
    with pytest.raises(reports.ReportError):
        reports.timing("", "slow", OUTPUTS)


# seq_delay_ns of the locked corners

def test_seq_delay_of_each_library_from_the_limits():
    delays = reports.seq_delays((ROOT / "signoff" / "sakmix.limits.toml").read_text())
    assert delays == {"slow": pytest.approx(0.75), "fast": pytest.approx(0.3)}


def test_tightest_seq_delay_of_a_process_wins_in_both_orders():
    corners = ['[[corner]]\nname = "a"\nprocess = "ss"\nparams = {seq_delay_ns = 0.8}\n',
               '[[corner]]\nname = "b"\nprocess = "ss"\nparams = {seq_delay_ns = 0.7}\n',
               '[[corner]]\nname = "c"\nprocess = "ff"\nparams = {seq_delay_ns = 0.3}\n']
    assert reports.seq_delays("".join(corners))["slow"] == pytest.approx(0.7)
    assert reports.seq_delays("".join([corners[1], corners[0], corners[2]]))["slow"] == pytest.approx(0.7)


def test_limits_without_a_fast_corner_fail():
    with pytest.raises(reports.ReportError):
        reports.seq_delays('[[corner]]\nname = "a"\nprocess = "ss"\nparams = {seq_delay_ns = 0.75}\n')


# routing

def test_route_violations_counted():
    assert reports.route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt")) == 2


def test_clean_route_gives_zero():
    assert reports.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, drc", [
    ('{"detailedroute__route__drc_errors": 2}', ""),
    ('{"detailedroute__route__drc_errors": 0}', "violation type: Short\n"),
    ('{"detailedroute__route__wirelength": 612}', ""),
    ('{"detailedroute__route__drc_errors": 2', "violation type: Short\n" * 2),
    ("", ""),
])
def test_route_reports_that_disagree_or_are_cut_fail(metrics, drc):
    with pytest.raises(reports.ReportError):
        reports.route_violations(metrics, drc)


# power

def test_power_total_in_milliwatts():
    assert reports.power_mw(case("flow_power.rpt")) == pytest.approx(0.5100090)


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power (mW)"),
    ("unannotated     0", "unannotated     12"),
    ("vcd           136\n", ""),
    ("Total                3.900000e-04", "Totl                 3.900000e-04"),
    ("5.100090e-04 100.0%", "9.100090e-04 100.0%"),
    ("Found 0 unannotated drivers.", "Found 1 unannotated drivers."),
])
def test_garbled_power_report_fails(old, new):
    text = case("flow_power.rpt")
    assert old in text
    with pytest.raises(reports.ReportError):
        reports.power_mw(text.replace(old, new, 1))


# activity

def test_high_range_toggle_rates():
    rates = reports.toggle_rates(vcd(2, 2), "sakmix_seq_activity/dut", ("phase", "adc_en"))
    assert rates[("phase", 0)] == pytest.approx(0.25, abs=0.02)
    assert rates[("phase", 3)] == pytest.approx(0.25, abs=0.02)
    assert rates[("adc_en", 0)] == pytest.approx(1.0, abs=0.04)
    reports.high_range_activity(rates)


def test_low_range_dump_is_refused():
    rates = reports.toggle_rates(vcd(1, 1), "sakmix_seq_activity/dut", ("phase", "adc_en"))
    assert rates[("phase", 1)] == pytest.approx(0.5, abs=0.04)
    with pytest.raises(reports.ReportError):
        reports.high_range_activity(rates)


def test_dump_without_the_sequencer_fails():
    text = vcd(2, 2).replace("module dut", "module other")
    with pytest.raises(reports.ReportError):
        reports.toggle_rates(text, "sakmix_seq_activity/dut", ("phase", "adc_en"))


# whole measurement

def test_figures_of_a_run_slow_then_fast(tmp_path, capsys):
    work = work_tree(tmp_path)
    assert reports.main(work, ROOT / "signoff" / "sakmix.limits.toml") == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == [
        "setup_slack_ns = -0.0421",
        "hold_slack_ns = 0.1873",
        "setup_slack_ns = 0.0123",
        "hold_slack_ns = 0.0456",
        "drc_violations = 2",
        "power_mw = 0.5100",
    ]


@pytest.mark.parametrize("missing", [
    f"reports/{BASE}/seq_timing_fast.rpt",
    f"reports/{BASE}/seq_power_typ.rpt",
    f"reports/{BASE}/5_route_drc.rpt",
    f"logs/{BASE}/5_2_route.json",
])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    work = work_tree(tmp_path, skip=(missing,))
    assert reports.main(work, ROOT / "signoff" / "sakmix.limits.toml") != 0
    assert " = " not in capsys.readouterr().out


def test_report_timed_against_another_seq_delay_fails(tmp_path, capsys):
    work = work_tree(tmp_path)
    report = work / f"reports/{BASE}/seq_timing_fast.rpt"
    report.write_text(report.read_text().replace("seq_delay_ns 0.3", "seq_delay_ns 0.45"))
    assert reports.main(work, ROOT / "signoff" / "sakmix.limits.toml") != 0
    assert " = " not in capsys.readouterr().out
