"""Figures of the sequencer's flow, read from the reports that flow/flow.py leaves."""

import json
import pathlib
import re
import sys
import tomllib

LIBRARIES = ("slow", "fast")
PROCESS = {"slow": "ss", "fast": "ff"}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def seq_delays(limits_text):
    """Tightest seq_delay_ns of the corners of each library's process."""
    limits = tomllib.loads(limits_text)
    delays = {}
    for library in LIBRARIES:
        values = [
            corner["params"]["seq_delay_ns"]
            for corner in limits.get("corner", [])
            if corner.get("process") == PROCESS[library] and "seq_delay_ns" in corner.get("params", {})
        ]
        if not values:
            raise ReportError(f"no corner of process {PROCESS[library]} gives seq_delay_ns")
        delays[library] = min(values)
    return delays


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, expected one")
    return float(found[0])


def output_table(text, heading):
    """Rows of a report_checks -format end table: endpoint -> (required, arrival, slack)."""
    match = re.search(rf"^{re.escape(heading)}\n\n.*?\n-+\n(.*?)(?:\n\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no '{heading}' table")
    rows = {}
    for line in match.group(1).splitlines():
        row = re.fullmatch(rf"(\S+) \(output\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)", line.strip())
        if not row:
            raise ReportError(f"unread line in '{heading}': {line!r}")
        rows[row.group(1)] = tuple(float(value) for value in row.group(2, 3, 4))
    if not rows:
        raise ReportError(f"empty '{heading}' table")
    return rows


def timing(text, library, outputs):
    """Worst slacks and clock-to-output delays of one library's report."""
    corner = re.search(r"^corner (\S+)$", text, re.MULTILINE)
    if not corner or corner.group(1) != library:
        raise ReportError(f"report is not of the {library} library")
    if one_number(text, rf"^Found ({NUMBER}) unannotated drivers\.$", "parasitic annotation") != 0:
        raise ReportError(f"drivers without parasitics in the {library} report")
    setup = one_number(text, rf"^worst slack max ({NUMBER})$", "worst setup slack")
    hold = one_number(text, rf"^worst slack min ({NUMBER})$", "worst hold slack")
    late = output_table(text, "max_delay/setup group clk")
    early = output_table(text, "min_delay/hold group clk")
    for rows in (late, early):
        if sorted(rows) != sorted(outputs):
            raise ReportError(f"outputs {sorted(rows)} in the {library} report, expected {sorted(outputs)}")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "seq_delay_ns": one_number(text, rf"^seq_delay_ns ({NUMBER})$", "seq_delay_ns"),
        "latest_output_ns": max(row[1] for row in late.values()),
        "earliest_output_ns": min(row[1] for row in early.values()),
    }


def route_violations(metrics_text, drc_text):
    """Violations after detailed routing; the router's metric and its report must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ReportError("route metrics give no detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise ReportError(f"router metric says {count} violations, its report lists {listed}")
    return count


def power_mw(text):
    """Total of report_power, in mW, once every driver has its activity and parasitics."""
    if not re.search(r"^vcd\s+\d+$", text, re.MULTILINE):
        raise ReportError("no activity annotation from the VCD")
    if one_number(text, rf"^unannotated\s+({NUMBER})$", "unannotated activity") != 0:
        raise ReportError("pins without activity")
    if one_number(text, rf"^Found ({NUMBER}) unannotated drivers\.$", "parasitic annotation") != 0:
        raise ReportError("drivers without parasitics")
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$", text, re.MULTILINE):
        raise ReportError("power report header missing or not in watts")
    total = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.MULTILINE)
    if len(total) != 1:
        raise ReportError("power report has no single Total row")
    internal, switching, leakage, watts = (float(value) for value in total[0])
    if watts <= 0 or abs(internal + switching + leakage - watts) > 1e-3 * watts:
        raise ReportError("power total does not add up")
    return 1e3 * watts


def toggle_rates(vcd_text, scope, signals, clock="clk"):
    """Transitions per clock period of each bit of SIGNALS in SCOPE, over the whole dump."""
    codes = {}
    path = []
    for line in vcd_text.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            path.append(words[2])
        elif words[:1] == ["$upscope"]:
            path.pop()
        elif words[:1] == ["$var"] and "/".join(path) == scope and words[4] in (*signals, clock):
            codes[words[3]] = (words[4], int(words[2]))
        elif words[:1] == ["$enddefinitions"]:
            break
    missing = {*signals, clock} - {name for name, _ in codes.values()}
    if missing:
        raise ReportError(f"VCD lacks {sorted(missing)} in {scope}")

    values = {}
    toggles = {}
    for line in vcd_text.split("$enddefinitions", 1)[1].splitlines():
        line = line.strip()
        if not line or line[0] in "#$":
            continue
        if line[0] in "01xzXZ":
            value, code = line[0], line[1:]
        elif line[0] in "bB":
            value, code = line[1:].split()
        else:
            continue
        if code not in codes:
            continue
        name, width = codes[code]
        value = value.rjust(width, "0")
        old = values.get(code)
        if old is not None:
            for bit in range(width):
                if old[width - 1 - bit] != value[width - 1 - bit]:
                    toggles[(name, bit)] = toggles.get((name, bit), 0) + 1
        values[code] = value
    periods = toggles.get((clock, 0), 0) / 2
    if periods < 8:
        raise ReportError("VCD holds fewer than 8 clock periods")
    return {(name, bit): toggles.get((name, bit), 0) / periods
            for code, (name, width) in codes.items() if name != clock for bit in range(width)}


def high_range_activity(rates):
    """Checks that the dump shows the high range: each phase bit 2 edges in 8 periods, adc_en one each period."""
    expected = {("phase", bit): 0.25 for bit in range(4)}
    expected[("adc_en", 0)] = 1.0
    for key, rate in expected.items():
        if abs(rates.get(key, 0) - rate) > 0.05:
            raise ReportError(f"{key[0]}[{key[1]}] makes {rates.get(key, 0):.3f} transitions a period, high range gives {rate}")


def figures(reports, results, logs, limits_text, vcd_text):
    """Every figure, or a ReportError; nothing is printed until all are read."""
    delays = seq_delays(limits_text)
    outputs = ["adc_en", *(f"phase[{bit}]" for bit in range(4))]
    corners = {}
    for library in LIBRARIES:
        corner = timing((reports / f"seq_timing_{library}.rpt").read_text(), library, outputs)
        if abs(corner["seq_delay_ns"] - delays[library]) > 1e-9:
            raise ReportError(f"{library} report was timed against {corner['seq_delay_ns']} ns, limits give {delays[library]} ns")
        corners[library] = corner
    violations = route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
    high_range_activity(toggle_rates(vcd_text, "sakmix_seq_activity/dut", ("phase", "adc_en")))
    power = power_mw((reports / "seq_power_typ.rpt").read_text())
    return corners, violations, power


def main(work, limits):
    base = pathlib.Path(work)
    reports = base / "reports/ihp-sg13g2/sakmix_seq/base"
    results = base / "results/ihp-sg13g2/sakmix_seq/base"
    logs = base / "logs/ihp-sg13g2/sakmix_seq/base"
    try:
        corners, violations, power = figures(
            reports, results, logs, pathlib.Path(limits).read_text(), (base / "activity.vcd").read_text())
    except (OSError, ReportError) as error:
        print(f"flow measurement failed: {error}", file=sys.stderr)
        return 1

    for library, corner in corners.items():
        print(f"{library} library: clock to output {corner['earliest_output_ns']:.4f} to "
              f"{corner['latest_output_ns']:.4f} ns with derate, against seq_delay_ns {corner['seq_delay_ns']}")
        print(f"setup_slack_ns = {corner['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {corner['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
