"""Runs the sequencer through the stock ORFS flow, times it at each library alone, and prints its figures."""

import argparse
import os
import pathlib
import subprocess
import sys

import reports

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIMITS = ROOT / "signoff" / "sakmix.limits.toml"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
THREADS = "2"


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser()
    default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    parser.add_argument("--reports-only", action="store_true", help="measure a finished run again")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    work = arguments.work.resolve()
    if ROOT in work.parents and ROOT / "build" not in [work, *work.parents]:
        print(f"flow: {work} lies in the source tree outside build/", file=sys.stderr)
        return 1
    platform = pathlib.Path(flow_home, "platforms", "ihp-sg13g2")
    results = work / "results/ihp-sg13g2/sakmix_seq/base"
    report_folder = work / "reports/ihp-sg13g2/sakmix_seq/base"
    sdc = FLOW / "sakmix_seq.sdc"

    try:
        delays = reports.seq_delays(LIMITS.read_text())

        if not arguments.reports_only:
            # only a folder that an earlier run left is emptied
            if work.exists() and any(work.iterdir()):
                if not (work / "make.log").is_file():
                    raise RuntimeError(f"{work} is not empty and holds no earlier run")
                subprocess.run(["rm", "-rf", str(work)], check=True)
            work.mkdir(parents=True)

            # stock flow
            run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                 f"NUM_CORES={THREADS}", "finish"], work / "make.log")

            # each library alone, with its own seq_delay_ns
            for library in ("slow", "fast"):
                env = dict(os.environ, RESULTS_DIR=str(results), REPORTS_DIR=str(report_folder), SEQ_CORNER=library,
                           SEQ_DELAY_NS=str(delays[library]), SEQ_LIB=str(platform / "lib" / LIBERTY[library]),
                           SEQ_SDC=str(sdc))
                run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(FLOW / "timing.tcl")],
                    work / f"timing_{library}.log", env)

            # activity of the high range from the routed netlist, zero delay
            run(["iverilog", "-g2012", f"-DACTIVITY_VCD=\"{work / 'activity.vcd'}\"", "-o", str(work / "activity.vvp"),
                 str(FLOW / "activity_tb.sv"), str(results / "6_final.v"), str(platform / "verilog" / "sg13g2_stdcell.v")],
                work / "activity_build.log")
            run(["vvp", "-n", str(work / "activity.vvp")], work / "activity.log")

            # power at the typical library
            env = dict(os.environ, RESULTS_DIR=str(results), REPORTS_DIR=str(report_folder),
                       SEQ_LIB=str(platform / "lib" / LIBERTY["typical"]), SEQ_SDC=str(sdc),
                       SEQ_DELAY_NS=str(delays["slow"]), SEQ_VCD=str(work / "activity.vcd"))
            run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(FLOW / "power.tcl")], work / "power.log", env)
    except (OSError, RuntimeError, reports.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    return reports.main(work, LIMITS)


if __name__ == "__main__":
    sys.exit(main())
