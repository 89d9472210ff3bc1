"""Conversion gain of the whole mixer in both ranges, from transistor-level transients."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gainfit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RANGES = {"high": (2.4e9, 8, 1), "low": (1.2e9, 4, 0)}
# ngspice reports these and carries on, so the run would look complete
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|cannot open|failed to load|"
                      r"unable to find definition|could not find|no such (vector|file)", re.I)
SETTLE, RECORD = 16, 32
RELEASE_NS = 10.0
PORT_EMF = 10e-3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise gainfit.FitError(f"{name} is not set; run this bench through signoff")
    return value


def deck(name, header, netlist, vdd):
    lo_hz, ratio, range_hi = RANGES[name]
    rf_hz = lo_hz * (1 + 1 / (ratio * RECORD))
    slot_ns = ratio / lo_hz * 1e9
    stop_ns = RELEASE_NS + (SETTLE + RECORD + 5) * slot_ns
    top = (ROOT / "spice" / "sakmix.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""* sakmix conversion, {name} range
.include "{header}"
.include "{netlist}"
{top}
* reltol 1e-3 halves the run and moved the tt high-range gain by 0.13 dB against 1e-4
.option method=gear reltol=1e-3

* bench
vsup vdd 0 {{vdd}}
vrf rf_src 0 sin(0 {PORT_EMF} {rf_hz})
rrf rf_src rf_in 50
vlo lo_src 0 pulse(0 {{vdd}} 0 30p 30p {0.5 / lo_hz - 30e-12} {1 / lo_hz})
rlo lo_src lo_in 50
ibias vdd ibias 50u
vcms vcm_src 0 0.35
rcms vcm_src vcm 10
vrange range_hi 0 {vdd * range_hi}
vrst rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})
xdut rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd 0 sakmix
cadcp out_p 0 0.5p
cadcn out_n 0 0.5p
cclk adc_clk 0 20f

.save v(out_p) v(out_n) v(adc_clk) v(rf_in)
.control
* xspice devices would otherwise force trtol to 1 and triple the number of steps
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 2p {stop_ns}n 0 10p
wrdata {name}.dat v(rf_in) v(out_p) v(out_n) v(adc_clk)
.endc
.end
"""


def first_failure(log):
    """The first line of an ngspice log that makes the run worthless, or ""."""
    return next((line.strip() for line in log.splitlines() if FAILURES.search(line)), "")


def simulate(name, folder, header, netlist, vdd):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, header, netlist, vdd))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failure = first_failure((folder / f"{name}.log").read_text(errors="replace"))
    if failure:
        raise gainfit.FitError(f"{name} range: ngspice: {failure} (see {folder / name}.log)")
    if done.returncode:
        raise gainfit.FitError(f"{name} range: ngspice exited with {done.returncode} (see {folder / name}.log)")
    return folder / f"{name}.dat"


def measure(name, path, vdd):
    lo_hz, ratio, _ = RANGES[name]
    waves = gainfit.read_waveforms(path, ["v(rf_in)", "v(out_p)", "v(out_n)", "v(adc_clk)"])
    keep = waves["time"] > RELEASE_NS * 1e-9
    waves = {key: value[keep] for key, value in waves.items()}
    gain, phasor = gainfit.conversion_gain(waves, lo_hz * (1 + 1 / (ratio * RECORD)), vdd, SETTLE, RECORD)
    return gain, phasor


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = gainfit.number(environment("SIGNOFF_VDD"))
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            files = dict(zip(RANGES, pool.map(lambda name: simulate(name, folder, header, netlist, vdd), RANGES)))
        gains = {}
        for name, path in files.items():
            gains[name], phasor = measure(name, path, vdd)
            print(f"gain_{name}_db = {gains[name]:.4f}")
            print(f"out_{name}_mv = {abs(phasor) * 1e3:.4f}")
        print(f"gain_step_db = {gainfit.step_db(gains['high'], gains['low']):.4f}")
    except gainfit.FitError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
