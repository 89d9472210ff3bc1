"""Parameters of the sakmix real-number model from transistor-level simulations of its blocks at one corner."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

import gainfit

RANGES = {"high": (2.4e9, 8, 1), "low": (1.2e9, 4, 0)}
VCM = 0.35
# ngspice reports these and carries on, so the run would look complete
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|cannot open|failed to load|"
                      r"unable to find definition|could not find|no such (vector|file)|doanalyses:", re.I)
# block simulations of one extraction that run at once, each on one thread
PARALLEL = 4

# transconductor sweep
# port amplitudes at 2.4 GHz, scaled with the LO because x swings as Gm vin / (2 pi fLO Cx) and sets the
# compression; they run up to about 3 dB of it, beyond which the delay of the current moves by more
# than 20 ps with amplitude, which no single delay of a memoryless fit can follow
FIT_PORTS = (0.005, 0.01, 0.02, 0.04, 0.08, 0.15)
CHECK_PORTS = (0.007, 0.03, 0.06, 0.12)
PORT_HZ = 2.4e9
FIT_SWING, CHECK_SWING = 0.15, 0.1
X_SCALE = 0.15
ORDERS = (5, 3, 5)
CYCLES = 16
# each amplitude step waits for x alone; the nmos gate's self-bias drifts for microseconds under large
# drive, which no run here can afford, and moved the fitted Gm by 0.1 % over 500 ns at 0.3 V
RAMP_CYCLES, SETTLE_CYCLES = 2, 5
SAMPLES_PER_CYCLE = 64

# leak at x'
BIAS_OHM = 100e3
SPLIT = 0.1
TRY_CYCLES = 4
TRIES = 5
# a gate whose mean over the last cycles sits this close to its dc level counts as settled
GATE_SETTLED = 2e-3

# core and follower
PROBE_HZ = 1e6
# the series resistance of each Cr is read where omega R Cr is near 0.1
SERIES_HZ = 200e6
FOLLOWER_HZ = 10e6
ADC_F = 0.5e-12
RON_STEP = 0.02
RON_SPAN = (-0.1, 0.4)
RON_PROBE = (VCM - 0.005, VCM + 0.005)

# sampling instant: the whole mixer with no RF, reset released early, BPV falls taken once the rotation runs
TIMING_RELEASE_NS = 3.0
TIMING_SKIP_SLOTS = 2
TIMING_SLOTS = 2
TOP = pathlib.Path(__file__).resolve().parent.parent / "spice" / "sakmix.spice"
# where the model's sampling instant comes from: "runs", the two short whole-mixer runs above; "lo", the rising LO
# crossing itself, for a figure that the instant moves by far less than its margin (the rotation spur); "caller",
# left for the calling bench to measure on its own whole-mixer runs and set
SAMPLING = ("runs", "lo", "caller")

# stacked read of each capacitor: samples of both signs on Y, then the bus lifted
READ_SAMPLE = 0.02
READ_LIFT = 0.05
READ_EDGE_NS = 0.03
# bpv falls, then int, then rd rises and holds for one 300 MS/s slot
READ_TIMES_NS = (0.3, 0.5, 0.7, 4.03)


# supplies of the core decks, with the LO switches off and the RF port on its 50 ohm source alone
STILL = f"""vsup vdd 0 {{vdd}}
vcm vcm 0 {VCM}
ibias vdd ibias 50u
vrf rf_src 0 0
rrf rf_src rf_in 50
vrange range_hi 0 {{vdd}}
vlop lop 0 0
vlon lon 0 0"""


class ParamsError(Exception):
    pass


# reading simulator output

def read_columns(path, names):
    """Columns of an ngspice wrdata file by name."""
    return gainfit.read_table(path, names, ParamsError)


def read_waves(path, names):
    """Transient columns with their time scale, which must rise."""
    waves = read_columns(path, ["time", *names])
    if len(waves["time"]) < 4 or numpy.any(numpy.diff(waves["time"]) <= 0):
        raise ParamsError(f"{path} has fewer than four time points or time points out of order")
    return waves


def resample(time, values, grid):
    """Cubic Lagrange interpolation of a transient record on to grid, from the four nearest time points."""
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ParamsError(f"the window {grid[0]:.4g} to {grid[-1]:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    start = numpy.clip(numpy.searchsorted(time, grid) - 2, 0, len(time) - 4)
    result = numpy.zeros(len(grid))
    for a in range(4):
        weight = numpy.ones(len(grid))
        for b in range(4):
            if a != b:
                weight *= (grid - time[start + b]) / (time[start + a] - time[start + b])
        result += weight * values[start + a]
    return result


# transconductor fit

def terms(orders):
    """Exponents (j, k) of the fitted terms: vin to j, vx to k, up to total order, without the constant."""
    highest_in, highest_x, total = orders
    return [(j, k) for j in range(highest_in + 1) for k in range(highest_x + 1) if 0 < j + k <= total]


def window_grid(window, lo_hz):
    start, stop = window
    return start + numpy.arange(int(round((stop - start) * lo_hz * SAMPLES_PER_CYCLE))) / (lo_hz * SAMPLES_PER_CYCLE)


def regressors(waves, window, lo_hz, delay, scales, orders):
    """Design matrix and current of one window, each column less its mean.

    Current through a coupling capacitor carries no mean, so every window's own mean is taken out.
    The last column is dvx/dt, which the fit keeps apart from the polynomial.
    """
    grid = window_grid(window, lo_hz)
    vin = resample(waves["time"], waves["vin"], grid - delay) / scales[0]
    step = grid[1] - grid[0]
    wide = resample(waves["time"], waves["vx"], numpy.concatenate([grid[:2] - 2 * step, grid, grid[-2:] + 2 * step]))
    # five-point central difference, scaled to keep the column near the others
    slope = (wide[:-4] - 8 * wide[1:-3] + 8 * wide[3:-1] - wide[4:]) / (12 * step) * 1e-12
    vx = wide[2:-2] / scales[1]
    current = resample(waves["time"], waves["current"], grid)
    columns = [vin ** j * vx ** k for j, k in terms(orders)] + [slope]
    matrix = numpy.column_stack(columns)
    return matrix - matrix.mean(axis=0), current - current.mean()


def weighted_system(waves, windows, lo_hz, delay, scales, orders):
    """Stacked design of all windows, each scaled by its current's rms so that small drive counts as much as large."""
    matrices, currents, weights = [], [], []
    for window in windows:
        matrix, current = regressors(waves, window, lo_hz, delay, scales, orders)
        rms = math.sqrt(float(numpy.mean(current ** 2)))
        if rms == 0:
            raise ParamsError(f"no current flows into x' in the window {window[0]:.4g} to {window[1]:.4g} s")
        matrices.append(matrix / rms)
        currents.append(current / rms)
        weights.append(rms)
    return numpy.vstack(matrices), numpy.concatenate(currents), weights


def residual_pct(matrix, current, solution):
    """Rms of the relative residual, windows weighted alike, in percent."""
    return 100 * math.sqrt(float(numpy.mean((current - matrix @ solution) ** 2)))


def fit_transconductance(waves, windows, lo_hz, scales, orders=ORDERS):
    """Least-squares fit of the current into x' against vin(t - delay) and vx, sample by sample.

    waves holds time, vin, vx and current. The delay is searched over a quarter LO period either side
    of zero, in 64 steps and then by a parabola through the best three, since the sign of the
    coefficients takes care of the inversion.
    """
    period = 1 / lo_hz
    delays = numpy.linspace(-period / 4, period / 4, 65)

    def solve(delay):
        matrix, current, _ = weighted_system(waves, windows, lo_hz, delay, scales, orders)
        solution, *_ = numpy.linalg.lstsq(matrix, current, rcond=None)
        return solution, residual_pct(matrix, current, solution)

    errors = [solve(delay)[1] for delay in delays]
    best = int(numpy.argmin(errors))
    if best in (0, len(delays) - 1):
        raise ParamsError(f"the best delay lies at the edge of the search ({delays[best] * 1e12:.1f} ps)")

    # finer steps around the best, then a parabola through the mean squares, which are quadratic in the delay error
    step = delays[1] - delays[0]
    delays = delays[best] + step * numpy.linspace(-1, 1, 17)
    squares = [solve(delay)[1] ** 2 for delay in delays]
    best = int(numpy.clip(numpy.argmin(squares), 1, len(delays) - 2))
    left, middle, right = squares[best - 1:best + 2]
    curvature = left - 2 * middle + right
    step = delays[1] - delays[0]
    delay = delays[best] + (0.5 * step * (left - right) / curvature if curvature > 0 else 0.0)
    solution, error = solve(delay)
    highest_in, highest_x, _ = orders
    coefficients = [[0.0] * (highest_x + 1) for _ in range(highest_in + 1)]
    for (j, k), value in zip(terms(orders), solution[:-1]):
        coefficients[j][k] = float(value)
    return {"coefficients": coefficients, "delay_s": float(delay), "slope_f": float(solution[-1]) * 1e-12,
            "residual_pct": error, "in_scale": scales[0], "x_scale": scales[1]}


def check_transconductance(fit, waves, windows, lo_hz, orders=ORDERS):
    """Rms relative residual in percent of a fit on another run, windows weighted alike."""
    scales = (fit["in_scale"], fit["x_scale"])
    matrix, current, _ = weighted_system(waves, windows, lo_hz, fit["delay_s"], scales, orders)
    solution = [fit["coefficients"][j][k] for j, k in terms(orders)] + [fit["slope_f"] * 1e12]
    return residual_pct(matrix, current, numpy.array(solution))


def linear_gm(fit):
    """Small-signal transconductance into x' from the fit, in siemens, positive into the sampler."""
    return fit["coefficients"][1][0] / fit["in_scale"]


# admittance, decay and capacitance

def admittance(real, imaginary, hz):
    """Shunt resistance and capacitance of an admittance at hz."""
    if real <= 0:
        raise ParamsError(f"the admittance has no positive conductance ({real:.4g} S)")
    return 1 / real, imaginary / (2 * math.pi * hz)


def node_admittance(voltage_real, voltage_imaginary, bias_ohm=BIAS_OHM):
    """Admittance of a node driven by a unit ac current, less the bias resistor that holds its dc level."""
    voltage = complex(voltage_real, voltage_imaginary)
    if voltage == 0:
        raise ParamsError("the probed node does not move")
    total = 1 / voltage - 1 / bias_ohm
    return total.real, total.imag


def capacitance(real, imaginary, hz):
    """Capacitance of the admittance real + j imaginary at hz."""
    return imaginary / (2 * math.pi * hz)


def series_resistance(off, none, connected, hz):
    """Resistance in series with a Cr between Y and its plates, from the admittances at x' with the path's LO
    switch off, on with no Cr, and on with the Cr. What x' sees beside the switch is taken from the first, and
    the switch resistance cancels between the other two.
    """
    omega = 2 * math.pi * hz
    try:
        alone = 1 / (none - off)
        loaded = 1 / (connected - off)
    except ZeroDivisionError:
        raise ParamsError("the LO switch adds no admittance at x'") from None
    if alone.imag >= 0:
        raise ParamsError(f"Y with no Cr does not look capacitive at {hz:.3g} Hz ({alone:.4g} ohm)")
    held = -1 / (omega * alone.imag)
    branch = 1 / (loaded - alone + 1 / (1j * omega * held)) - 1j * omega * held
    if branch == 0:
        raise ParamsError("the Cr adds no admittance at Y")
    resistance = (1 / branch).real
    if resistance <= 0:
        raise ParamsError(f"the Cr branch shows a resistance of {resistance:.4g} ohm, not a positive one")
    return resistance


def decay_per_cycle(time, held, period, first=1, last=TRY_CYCLES):
    """Share of the held difference lost in each LO cycle, from its values at cycles first and last."""
    if last <= first:
        raise ParamsError("the decay needs a later cycle than its first")
    if time[-1] < last * period * (1 - 1e-6):
        raise ParamsError(f"the run ends at {time[-1]:.4g} s, before cycle {last}")
    start, end = numpy.interp([first * period, last * period], time, held)
    if start == 0 or end / start <= 0:
        raise ParamsError(f"the held difference changed sign or vanished ({start:.4g} V, then {end:.4g} V)")
    if abs(end) > abs(start):
        raise ParamsError(f"the held difference grew from {start:.4g} V to {end:.4g} V")
    return 1 - (end / start) ** (1 / (last - first))


def cp_from_decay(decay, held_f, lo_hz, rp_ohm):
    """Capacitance at x' that carries charge between the paths, from lambda = (2 Cp + 1/(2 fLO Rp)) / (Ch + Cr)."""
    return (decay * held_f - 1 / (2 * lo_hz * rp_ohm)) / 2


def gate_mid_high(time, gate, other, period, first=1):
    """Each value of gate in the middle of its high half-periods, between the crossings of gate and other, after cycle first."""
    difference = gate - other
    index = numpy.nonzero(numpy.diff(numpy.sign(difference)) != 0)[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    crossings = time[index] + share * (time[index + 1] - time[index])
    rising = difference[index + 1] > difference[index]
    values = []
    for position, crossing in enumerate(crossings):
        if not rising[position] or crossing < first * period or position + 1 >= len(crossings):
            continue
        middle = (crossing + crossings[position + 1]) / 2
        values.append(float(numpy.interp(middle, time, gate)))
    if not values:
        raise ParamsError("the gate never crosses its partner and falls back within the run")
    return values


def settled_offset(time, gate, bias, period, first=TRY_CYCLES // 2, last=TRY_CYCLES):
    """Mean of gate less its dc level over cycles first to last; a settled gate's bias resistor carries no mean current."""
    start, stop = first * period, last * period
    if time[-1] < stop * (1 - 1e-6):
        raise ParamsError(f"the run ends at {time[-1]:.4g} s, before cycle {last}")
    inside = (time > start) & (time < stop)
    if numpy.count_nonzero(inside) < 4:
        raise ParamsError("too few points to average the gate over its last cycles")
    points = numpy.concatenate([[start], time[inside], [stop]])
    offset = numpy.interp(points, time, gate - bias)
    return float(numpy.trapezoid(offset, points) / (stop - start))


def on_resistance(gates, drop_low, drop_high, current_low, current_high, level):
    """Switch resistance at gate voltage level, from two sweeps of the gate at two currents through the switch.

    The conductance is interpolated linearly between sweep points, since it follows the gate overdrive.
    """
    gates = numpy.asarray(gates)
    current = numpy.asarray(current_high) - numpy.asarray(current_low)
    drop = numpy.asarray(drop_high) - numpy.asarray(drop_low)
    if numpy.any(current <= 0):
        raise ParamsError("the switch current does not rise with the probe voltage")
    if numpy.any(drop <= 0):
        raise ParamsError("the drop across the switch does not rise with its current")
    if not gates[0] <= level <= gates[-1]:
        raise ParamsError(f"the gate level {level:.4g} V lies outside the sweep ({gates[0]:.4g} to {gates[-1]:.4g} V)")
    return 1 / float(numpy.interp(level, gates, current / drop))


# closed-form gain

def closed_form_gain(parameters, name, if_cycles=32):
    """Conversion gain in dB from equation (10) of Ru, Klumperink and Nauta, "Discrete-Time Receivers for
    Software-Defined Radio", times the stacked read with its bus and the follower: at zero IF, and with the
    IIR droop of Ch and Cr and the bus's memory of the last read at fout/if_cycles.
    """
    band = parameters["ranges"][name]
    lo_hz, ratio = band["lo_hz"], band["n"]
    gm = abs(linear_gm(band["gm"]))
    ch = float(numpy.mean(parameters["ch_f"]))
    cr = float(numpy.mean(parameters["cr_f"]))
    read = float(numpy.mean(parameters["read_gain"]))
    memory = float(numpy.mean(parameters["read_memory"]))
    load = lo_hz / ratio * cr + 2 * lo_hz * band["cp_f"] + 1 / (2 * band["rp_ohm"])
    gain = 2 / math.pi * gm / load * read / (1 - memory) * parameters["sf_gain"]
    turn = complex(math.cos(2 * math.pi / if_cycles), -math.sin(2 * math.pi / if_cycles))
    history = ch / (ch + cr)
    droop = abs((1 - history) / (1 - history * turn))
    bus_droop = abs((1 - memory) / (1 - memory * turn))
    return 20 * math.log10(gain), 20 * math.log10(gain * droop * bus_droop)


# decks

def envelope(ports, lo_hz):
    """PWL points of the drive envelope in port volts, and the record window of each amplitude."""
    period = 1 / lo_hz
    time, points, windows = 0.0, [(0.0, 0.0)], []
    for port in ports:
        points.append((time + RAMP_CYCLES * period, port))
        time += (RAMP_CYCLES + SETTLE_CYCLES) * period
        windows.append((time, time + CYCLES * period))
        time += CYCLES * period
        points.append((time, port))
    return points, windows


def gm_deck(run, header, netlist, lo_hz, ports, swing, turns):
    """The transconductor alone with x' held by a swinging source; turns sets vx at fLO (CYCLES + turns) / CYCLES."""
    points, windows = envelope(ports, lo_hz)
    # the delay search reaches a quarter period past the last window
    stop = windows[-1][1] + 0.5 / lo_hz
    step = 1 / (lo_hz * SAMPLES_PER_CYCLE)
    pwl = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"""* sakmix parameters, transconductor sweep, {run.replace("_", " ")}
.include "{header}"
.include "{netlist}"

vsup vdd 0 {{vdd}}
ibias vdd ibias 50u

* rf drive, 50 ohm source; scale turns the envelope from port volts into emf once the port ratio is known
venvelope envelope 0 pwl({pwl})
vscale scale 0 dc 1
bemf emf 0 v = v(scale)*v(envelope)*sin({2 * math.pi * lo_hz:.9e}*time)
vac source emf dc 0 ac 1
rsource source rf_in 50
xgm rf_in xp ibias vbn vdd 0 sakmix_gm

* x' held at the sampler's common mode, swinging
vxp xp 0 dc {VCM} sin({VCM} {swing} {lo_hz * (CYCLES + turns) / CYCLES:.9e})

.save v(rf_in) v(xp) i(vxp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 1 {lo_hz:.6e} {lo_hz:.6e}
let port_ratio = mag(v(rf_in))
let gm_real = real(i(vxp)/v(rf_in))
let gm_imag = imag(i(vxp)/v(rf_in))
wrdata {run}_ac.dat port_ratio gm_real gm_imag
let emf_scale = 1/port_ratio
alter vscale dc = $&emf_scale
tran {step:.6e} {stop:.6e} 0 {step:.6e}
let vin = v(rf_in)
let vx = v(xp) - {VCM}
let current = i(vxp)
wrdata {run}.dat vin vx current
.endc
.end
""", windows


def leak_deck(run, header, netlist, lo_hz, range_hi):
    """x' with the core attached: admittance with the LO switches held off, then the decay of a held difference with the LO running.

    The gates start from levels found by the secant method, so that each gate's mean over the last
    cycles of a try matches its dc level, as when the coupling capacitors have settled.
    """
    period = 1 / lo_hz
    stop = (TRY_CYCLES + 0.125) * period
    return f"""* sakmix parameters, leak at x', {run.replace("_", " ")}
.include "{header}"
.include "{netlist}"
* reltol 1e-3 moved the held difference by less than 1e-5 V against 1e-4, and halves the run
.option reltol=1e-3

vsup vdd 0 {{vdd}}
vcm vcm 0 {VCM}
ibias vdd ibias 50u
vrf rf_src 0 0
rrf rf_src rf_in 50
vrange range_hi 0 {{{range_hi}*vdd}}

* lo source, 50 ohm, and the divider as the lo_clk load
vlo losrc 0 pulse(0 {{vdd}} 0 30p 30p {0.5 * period - 30e-12:.6e} {period:.6e})
rlo losrc lo_in 50
xlo lo_in lop lon lo_clk vbn vdd 0 sakmix_lobuf
xdiv lo_clk clk vdd 0 sakmix_div4
cclk clk 0 60f
* estimated gate wires, as in the top cell
cwlop lop 0 10f
cwlon lon 0 10f

* capacitor 0 integrates on Y, the others are in reset
vidle idle 0 0
von on 0 {{vdd}}
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
xcore xp lop lon on idle idle idle on on on on idle idle idle idle idle on on on vcm read_p read_n range_hi vdd 0 sakmix_core

* probe: gates held at vss and x' biased at vcm, while hold is high
* behavioural conductances stand in for switches, since ngspice takes a sw switch as open in ac
vhold hold 0 dc 1
bholdp lop 0 i = v(hold)*v(lop)
bholdn lon 0 i = v(hold)*v(lon)
vbias xbias 0 {VCM}
bbias xp xbias i = v(hold)*v(xp, xbias)/{BIAS_OHM:g}
iprobe 0 xp dc 0 ac 1

* gate start levels, forced while the run's operating point is found and released at once
vstartp startp 0 0
vstartn startn 0 0
vforce force 0 dc 0
vrelease release 0 pwl(0 1 1p 0)
bforcep lop startp i = v(force)*v(release)*v(lop, startp)
bforcen lon startn i = v(force)*v(release)*v(lon, startn)

.ic v(xcore.yp)={VCM + SPLIT / 2} v(xcore.yn)={VCM - SPLIT / 2}
.save v(xp) v(lop) v(lon) v(xlo.vref) v(xcore.yp) v(xcore.yn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {lo_hz:.6e} {lo_hz:.6e}
let xp_real = real(v(xp))
let xp_imag = imag(v(xp))
wrdata {run}_ac.dat xp_real xp_imag

alter vhold dc = 0
setplot const
let start_p = 0
let start_n = 0
let last_start_p = 0
let last_start_n = 0
let last_offset_p = 0
let last_offset_n = 0
let step_p = 1
let step_n = 1
let from_cycle = {TRY_CYCLES // 2 * period:.9e}
let to_cycle = {TRY_CYCLES * period:.9e}
let tries = 0
let target_p = 0
let target_n = 0
op
let const.start_p = v(lop)
let const.start_n = v(lon)
let const.target_p = v(lop)
let const.target_n = v(lon)
alter vforce dc = 1
while tries < {TRIES}
  alter vstartp dc = $&start_p
  alter vstartn dc = $&start_n
  tran 10p {stop:.9e}
  * means from the integrals, since meas avg misses by a few mV on these edges
  let area_p = integ(v(lop))
  let area_n = integ(v(lon))
  meas tran area_p_from find area_p at=$&from_cycle
  meas tran area_p_to find area_p at=$&to_cycle
  meas tran area_n_from find area_n at=$&from_cycle
  meas tran area_n_to find area_n at=$&to_cycle
  let offset_p = (area_p_to - area_p_from)/(to_cycle - from_cycle) - target_p
  let offset_n = (area_n_to - area_n_from)/(to_cycle - from_cycle) - target_n
  let gate_p = v(lop)
  let gate_n = v(lon)
  let bias_p = gate_p*0 + target_p
  let bias_n = gate_n*0 + target_n
  let held = v(xcore.yp) - v(xcore.yn)
  wrdata {run}.dat gate_p gate_n bias_p bias_n held
  let offset_p_mv = 1e3*offset_p
  let offset_n_mv = 1e3*offset_n
  print offset_p_mv offset_n_mv
  if abs(offset_p) < {GATE_SETTLED}
    if abs(offset_n) < {GATE_SETTLED}
      break
    end
  end
  * secant steps, after a first step that takes the response as one to one
  if const.tries > 0
    let const.step_p = (offset_p - const.last_offset_p)/(const.start_p - const.last_start_p)
    let const.step_n = (offset_n - const.last_offset_n)/(const.start_n - const.last_start_n)
  end
  let const.last_start_p = const.start_p
  let const.last_start_n = const.start_n
  let const.last_offset_p = offset_p
  let const.last_offset_n = offset_n
  let const.start_p = const.start_p - offset_p/const.step_p
  let const.start_n = const.start_n - offset_n/const.step_n
  let const.tries = const.tries + 1
  setplot const
end
.endc
.end
"""


def core_deck(header, netlist, vdd):
    """Capacitance at Y through each LO switch with one capacitor at a time connected, the read buses, the
    followers' gain, and the LO switch resistance over a sweep of its gate.
    """
    states = [("off", 0, 0, None)]
    for path, gate in (("p", "vlop"), ("n", "vlon")):
        states.append((f"{path}_none", gate, 1, None))
        states += [(f"{path}_{k}", gate, 1, k) for k in range(4)]
    blocks = []
    for name, gate, on, k in states:
        lines = [f"* {name.replace('_', ' ')}", "alter vlop dc = 0", "alter vlon dc = 0"]
        if gate:
            lines.append(f"alter {gate} dc = {vdd:.6g}")
        for index in range(4):
            connected = index == k
            lines += [f"alter vint{index} dc = {vdd if connected else 0:.6g}",
                      f"alter vrst{index} dc = {0 if connected else vdd:.6g}"]
        lines += [f"ac lin 1 {PROBE_HZ:.6e} {PROBE_HZ:.6e}",
                  "let xp_real = real(-i(vprobe)/v(xp))", "let xp_imag = imag(-i(vprobe)/v(xp))",
                  "let bus_p_imag = imag(-i(vbusp)/v(read_p))", "let bus_n_imag = imag(-i(vbusn)/v(read_n))",
                  f"wrdata core_{name}.dat xp_real xp_imag bus_p_imag bus_n_imag",
                  f"ac lin 1 {SERIES_HZ:.6e} {SERIES_HZ:.6e}",
                  "let xp_real = real(-i(vprobe)/v(xp))", "let xp_imag = imag(-i(vprobe)/v(xp))",
                  f"wrdata core_{name}_series.dat xp_real xp_imag"]
        blocks.append("\n".join(lines))
    low, high = vdd + RON_SPAN[0], vdd + RON_SPAN[1]
    sweeps = []
    for path, gate in (("p", "vlop"), ("n", "vlon")):
        sweeps.append(f"""* switch {path}, gate swept at two probe levels
alter vlop dc = 0
alter vlon dc = 0
dc {gate} {low:.6g} {high:.6g} {RON_STEP} vprobe {RON_PROBE[0]:.6g} {RON_PROBE[1]:.6g} {RON_PROBE[1] - RON_PROBE[0]:.6g}
let gate = v({gate[1:]})
let probe = v(xp)
let drop = v(xp) - v(xcore.y{path})
let current = -i(vprobe)
wrdata core_ron_{path}.dat gate probe drop current""")
    reset = "\n".join(f"alter vint{k} dc = 0\nalter vrst{k} dc = {vdd:.6g}" for k in range(4))
    controls = "\n".join(f"vint{k} int{k} 0 0\nvbpv{k} bpv{k} 0 {{vdd}}\nvrd{k} rd{k} 0 0\nvrst{k} rst{k} 0 {{vdd}}" for k in range(4))
    newline = "\n\n"
    return f"""* sakmix parameters, sampler core capacitance, read bus, follower and lo switch
.include "{header}"
.include "{netlist}"

{STILL}
{controls}

* x' and both read buses held by the probes
vprobe xp 0 dc {VCM} ac 1
vbusp read_p 0 dc 0.15 ac 1
vbusn read_n 0 dc 0.15 ac 1 180
xgm rf_in xp ibias vbn vdd 0 sakmix_gm
xcore xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd 0 sakmix_core
xsf read_p read_n out_p out_n vbn vdd 0 sakmix_sf
cadcp out_p 0 {ADC_F:g}
cadcn out_n 0 {ADC_F:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the buses rest at the stack return level
op
let rest = v(xcore.vrd)
alter vbusp dc = $&rest
alter vbusn dc = $&rest
ac lin 1 {FOLLOWER_HZ:.6e} {FOLLOWER_HZ:.6e}
let gain_p = mag(v(out_p))
let gain_n = mag(v(out_n))
wrdata core_follower.dat gain_p gain_n

{newline.join(blocks)}

* switch resistance: y held at vcm through int 0 and rst 0 of each path
{reset}
alter vint0 dc = {vdd:.6g}
alter vrst0 dc = {vdd:.6g}
{newline.join(sweeps)}
.endc
.end
"""


def mixer_deck(title, header, netlist, lo_hz, range_hi, rf, release_ns, stop_ns, max_step_ps, data, columns, comment="",
               lo_format=""):
    """The whole mixer as the benches drive it: its RF port on a 50 ohm source of the sine rf = (emf, hz), or of
    none, the LO from a 50 ohm source with 30 ps edges, reset released at release_ns, and the ADC's loads on the
    outputs; columns maps the names written to data to the vectors they are, and lo_format formats the LO's times."""
    top = TOP.read_text().replace("$ROOT", str(TOP.parent.parent))
    width, period = format(0.5 / lo_hz - 30e-12, lo_format), format(1 / lo_hz, lo_format)
    source = f"sin(0 {rf[0]} {rf[1]})" if rf else "0"
    saves = " ".join(columns.values())
    lets = "\n".join(f"let {name} = {vector}" for name, vector in columns.items() if name != vector)
    return f"""* {title}
.include "{header}"
.include "{netlist}"
{top}
{comment}.option method=gear reltol=1e-3 klu

* bench
vsup vdd 0 {{vdd}}
vrf rf_src 0 {source}
rrf rf_src rf_in 50
vlo lo_src 0 pulse(0 {{vdd}} 0 30p 30p {width} {period})
rlo lo_src lo_in 50
ibias vdd ibias 50u
vcms vcm_src 0 {VCM}
rcms vcm_src vcm 10
vrange range_hi 0 {{{range_hi}*vdd}}
vrst rst_n 0 pwl(0 0 {release_ns}n 0 {release_ns + 0.1}n {{vdd}})
xdut rf_in lo_in ibias vcm range_hi rst_n out_p out_n adc_clk vdd 0 sakmix
cadcp out_p 0 {ADC_F:g}
cadcn out_n 0 {ADC_F:g}
cclk adc_clk 0 20f

.save {saves}
.control
* xspice devices would otherwise force trtol to 1 and triple the number of steps
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop_ns:.6g}n 0 {max_step_ps}p
{lets}
wrdata {data} {" ".join(columns)}
.endc
.end
"""


# the LO switch gates and the BPV lines, from which sampling_delay() finds the sampling instant
INSTANTS = {"gate_p": "v(xdut.lop)", "gate_n": "v(xdut.lon)", **{f"bpv{k}": f"v(xdut.bpv{k})" for k in range(4)}}


def timing_deck(run, header, netlist, lo_hz, ratio, range_hi):
    """The whole mixer with its RF port on the 50 ohm source alone, for the instants at which the LO switch
    gates cross and at which each BPV falls."""
    slot_ns = ratio / lo_hz * 1e9
    stop_ns = TIMING_RELEASE_NS + (TIMING_SKIP_SLOTS + TIMING_SLOTS + 1) * slot_ns
    # the LO's times keep seven digits here: with the whole double, the low range at tt stopped on a time step too
    # small at an LO edge 11 ns into the run
    return mixer_deck(f"sakmix parameters, sampling instant, {run.replace('_', ' ')}", header, netlist, lo_hz,
                      range_hi, None, TIMING_RELEASE_NS, stop_ns, 5, f"{run}.dat", INSTANTS, lo_format=".6e")


def read_deck(header, netlist, vdd, capacitor):
    """Stacked read of one capacitor of each path three times onto the bus at its rest level: a sample of
    +READ_SAMPLE on the + path and -READ_SAMPLE on the - path, the same with the signs swapped, and
    no sample onto the bus lifted by READ_LIFT.
    """
    bpv_ns, int_ns, rd_ns, stop_ns = READ_TIMES_NS
    edge = READ_EDGE_NS

    def falling(at_ns):
        return f"pwl(0 {{vdd}} {at_ns:.6g}n {{vdd}} {at_ns + edge:.6g}n 0)"

    controls = []
    for k in range(4):
        if k == capacitor:
            controls += [f"vint{k} int{k} 0 {falling(int_ns)}", f"vbpv{k} bpv{k} 0 {falling(bpv_ns)}",
                         f"vrd{k} rd{k} 0 pwl(0 0 {rd_ns:.6g}n 0 {rd_ns + edge:.6g}n {{vdd}})", f"vrst{k} rst{k} 0 0"]
        else:
            controls += [f"vint{k} int{k} 0 0", f"vbpv{k} bpv{k} 0 {{vdd}}", f"vrd{k} rd{k} 0 0", f"vrst{k} rst{k} 0 {{vdd}}"]
    states = [("plus", READ_SAMPLE, -READ_SAMPLE, 0), ("minus", -READ_SAMPLE, READ_SAMPLE, 0), ("lift", 0, 0, READ_LIFT)]
    runs = []
    for name, sample_p, sample_n, lift in states:
        runs.append(f"""* {name}
alterparam sample_p = {sample_p:.6g}
alterparam sample_n = {sample_n:.6g}
let const.level = const.rest + {lift:.6g}
alterparam bus = $&level
reset
tran 5p {stop_ns}n
wrdata read{capacitor}_{name}.dat v(xcore.yp) v(xcore.yn) v(read_p) v(read_n)""")
    newline = "\n"
    return f"""* sakmix parameters, stacked read of capacitor {capacitor}
.include "{header}"
.include "{netlist}"

.param sample_p=0 sample_n=0 bus=0.15
{STILL}
vxp xp 0 {VCM}
{newline.join(controls)}
xgm rf_in xgm_out ibias vbn vdd 0 sakmix_gm
cgm_out xgm_out 0 1p
xcore xp lop lon int0 int1 int2 int3 bpv0 bpv1 bpv2 bpv3 rd0 rd1 rd2 rd3 rst0 rst1 rst2 rst3 vcm read_p read_n range_hi vdd 0 sakmix_core
xsf read_p read_n out_p out_n vbn vdd 0 sakmix_sf
cadcp out_p 0 {ADC_F:g}
cadcn out_n 0 {ADC_F:g}

* Y holds the sample with the capacitor attached, and the bus starts where the read finds it
.ic v(xcore.yp)={{{VCM} + sample_p}} v(xcore.yn)={{{VCM} + sample_n}} v(read_p)={{bus}} v(read_n)={{bus}}
.save v(xcore.yp) v(xcore.yn) v(read_p) v(read_n) v(xcore.vrd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let rest = 0
let level = 0
op
let const.rest = v(xcore.vrd)

{newline.join(runs)}
.endc
.end
"""


# running ngspice

def first_failure(log):
    """The first line of an ngspice log that makes the run worthless, or ""."""
    return next((line.strip() for line in log.splitlines() if FAILURES.search(line)), "")


def simulate(folder, name, text):
    """Runs one deck on one thread; returns the CPU seconds it took."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    settings = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=settings)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    failure = first_failure((folder / f"{name}.log").read_text(errors="replace"))
    if failure:
        raise ParamsError(f"{name}: ngspice: {failure} (see {folder / name}.log)")
    if process.returncode:
        raise ParamsError(f"{name}: ngspice exited with {process.returncode} (see {folder / name}.log)")
    return usage.ru_utime + usage.ru_stime


# measurements from the runs

def transconductor(folder, run, windows, check_run, check_windows, lo_hz):
    waves = read_waves(folder / f"{run}.dat", ["vin", "vx", "current"])
    fit = fit_transconductance(waves, windows, lo_hz, (max(FIT_PORTS) * lo_hz / PORT_HZ, X_SCALE))
    check = read_waves(folder / f"{check_run}.dat", ["vin", "vx", "current"])
    fit["check_pct"] = check_transconductance(fit, check, check_windows, lo_hz)
    grid = numpy.concatenate([window_grid(window, lo_hz) for window in windows])
    vin = resample(waves["time"], waves["vin"], grid)
    vx = resample(waves["time"], waves["vx"], grid)
    fit["vin_span"] = [float(vin.min()), float(vin.max())]
    fit["vx_span"] = [float(vx.min()), float(vx.max())]
    ac = read_columns(folder / f"{run}_ac.dat", ["port_ratio", "gm_real", "gm_imag"])
    fit["port_ratio"] = float(ac["port_ratio"][0])
    fit["gm_ac"] = complex(float(ac["gm_real"][0]), float(ac["gm_imag"][0]))
    return fit


def leak(folder, run, lo_hz):
    ac = read_columns(folder / f"{run}_ac.dat", ["xp_real", "xp_imag"])
    rp_ohm, probe_f = admittance(*node_admittance(float(ac["xp_real"][0]), float(ac["xp_imag"][0])), lo_hz)
    waves = read_waves(folder / f"{run}.dat", ["gate_p", "gate_n", "bias_p", "bias_n", "held"])
    period = 1 / lo_hz
    offsets = [settled_offset(waves["time"], waves[f"gate_{path}"], waves[f"bias_{path}"], period) for path in "pn"]
    if max(abs(offset) for offset in offsets) > GATE_SETTLED:
        raise ParamsError(f"{run}: the LO gates did not settle in {TRIES} tries "
                          f"(offsets {offsets[0] * 1e3:.2f} and {offsets[1] * 1e3:.2f} mV)")
    decay = decay_per_cycle(waves["time"], waves["held"], period)
    gates = (gate_mid_high(waves["time"], waves["gate_p"], waves["gate_n"], period)
             + gate_mid_high(waves["time"], waves["gate_n"], waves["gate_p"], period))
    return {"rp_ohm": rp_ohm, "probe_f": probe_f, "lambda": decay, "gate_v": float(numpy.mean(gates)), "offsets": offsets}


def core(folder):
    values = {}
    for name in ["off"] + [f"{path}_{state}" for path in "pn" for state in ("none", 0, 1, 2, 3)]:
        table = read_columns(folder / f"core_{name}.dat", ["xp_real", "xp_imag", "bus_p_imag", "bus_n_imag"])
        values[name] = {key: float(column[0]) for key, column in table.items()}
    probe = {name: capacitance(value["xp_real"], value["xp_imag"], PROBE_HZ) for name, value in values.items()}
    ch = [probe[f"{path}_none"] - probe["off"] for path in "pn"]
    cr = [[probe[f"{path}_{k}"] - probe[f"{path}_none"] for k in range(4)] for path in "pn"]
    bus = [capacitance(0, values["off"][f"bus_{path}_imag"], PROBE_HZ) for path in "pn"]
    series = {}
    for name in values:
        table = read_columns(folder / f"core_{name}_series.dat", ["xp_real", "xp_imag"])
        series[name] = complex(float(table["xp_real"][0]), float(table["xp_imag"][0]))
    resistances = [[series_resistance(series["off"], series[f"{path}_none"], series[f"{path}_{k}"], SERIES_HZ)
                    for k in range(4)] for path in "pn"]
    follower = read_columns(folder / "core_follower.dat", ["gain_p", "gain_n"])
    gains = [float(follower["gain_p"][0]), float(follower["gain_n"][0])]
    sweeps = {path: read_columns(folder / f"core_ron_{path}.dat", ["gate", "probe", "drop", "current"]) for path in "pn"}
    return {"ch_f": ch, "cr_f": cr, "read_bus_f": bus, "sf_gains": gains, "ron_sweeps": sweeps, "cr_ohm": resistances}


def read_transfer(folder, capacitor):
    """Gain from the sample held on Y to the bus, and the share of the bus's last level that the read keeps,
    for each path, from the three runs of read_deck: bus = rest + gain sample + memory (start - rest).
    The two opposite samples take the slope through the rest level, so a bend of the read cancels.
    """
    bpv_ns, _, rd_ns, stop_ns = READ_TIMES_NS
    names = ["v(xcore.yp)", "v(xcore.yn)", "v(read_p)", "v(read_n)"]
    runs = {}
    for state in ("plus", "minus", "lift"):
        waves = read_waves(pathlib.Path(folder) / f"read{capacitor}_{state}.dat", names)
        if waves["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
            raise ParamsError(f"read{capacitor}_{state}: the run ends at {waves['time'][-1] * 1e9:.3g} ns, before the read does")

        def at(name, ns):
            return float(numpy.interp(ns * 1e-9, waves["time"], waves[name]))

        runs[state] = {path: {"y": at(f"v(xcore.y{path})", bpv_ns), "start": at(f"v(read_{path})", rd_ns),
                              "end": at(f"v(read_{path})", stop_ns)} for path in "pn"}
    gains, memories = [], []
    for path in "pn":
        plus, minus, lift = (runs[state][path] for state in ("plus", "minus", "lift"))
        held = plus["y"] - minus["y"]
        lifted = lift["start"] - (plus["start"] + minus["start"]) / 2
        if abs(held) < 1e-4 or abs(lifted) < 1e-4:
            raise ParamsError(f"read{capacitor}: path {path} saw no sample on Y or no lift on its bus "
                              f"({held * 1e3:.3g} and {lifted * 1e3:.3g} mV)")
        gain = (plus["end"] - minus["end"]) / held
        if gain <= 0:
            raise ParamsError(f"read{capacitor}: path {path} reads its sample with the sign turned ({gain:.4g})")
        gains.append(gain)
        memories.append((lift["end"] - (plus["end"] + minus["end"]) / 2) / lifted)
    return gains, memories


def sampling_delay(waves, vdd, lo_hz, ratio, start):
    """Mean delay in seconds from the rising crossing of the + gate over the - gate to each BPV fall after start,
    and the spread of those delays. Every BPV fall must find an LO crossing within the period and a half before it."""
    period = 1 / lo_hz
    time = waves["time"]
    rises = gainfit.rising_edges(time, waves["gate_p"] - waves["gate_n"], 0.0)
    every = [gainfit.rising_edges(time, -waves[f"bpv{k}"], -vdd / 2) for k in range(4)]
    delays = []
    for k, falls in enumerate(every):
        for fall in falls[falls > start]:
            earlier = rises[(rises <= fall) & (rises > fall - 1.5 * period)]
            if len(earlier) == 0:
                raise ParamsError(f"BPV {k} falls at {fall * 1e9:.4g} ns with no rising LO crossing in the period before it")
            delays.append(fall - earlier[-1])
    if len(delays) < TIMING_SLOTS:
        raise ParamsError(f"only {len(delays)} BPV falls after {start * 1e9:.4g} ns, where {TIMING_SLOTS} slots were run")
    spread = max(delays) - min(delays)
    # a spread near a whole period means the falls straddle an LO crossing
    if spread > 0.1 * period:
        raise ParamsError(f"the BPV falls spread over {spread * 1e12:.1f} ps against the LO, more than a tenth of its period")
    gaps = numpy.diff(numpy.sort(numpy.concatenate(every)))
    slot = ratio * period
    if numpy.any(numpy.abs(gaps[-TIMING_SLOTS:] - slot) > 0.1 * period):
        raise ParamsError(f"the BPV falls are not one slot ({slot * 1e9:.4g} ns) apart")
    return float(numpy.mean(delays)), spread


def ron_at(sweeps, level):
    """Resistance of each LO switch at gate level, from its gate swept at two probe levels of x'."""
    values = []
    for path, table in sweeps.items():
        levels = numpy.unique(numpy.round(table["probe"], 6))
        if len(levels) != 2:
            raise ParamsError(f"the switch sweep of path {path} holds {len(levels)} probe levels where two were expected")
        low, high = (numpy.isclose(table["probe"], value, atol=1e-6) for value in levels)
        if not numpy.array_equal(table["gate"][low], table["gate"][high]):
            raise ParamsError(f"the switch sweeps of path {path} do not share their gate levels")
        values.append(on_resistance(table["gate"][low], table["drop"][low], table["drop"][high],
                                    table["current"][low], table["current"][high], level))
    return values


def extract(folder, header, netlist, vdd, ranges=("high", "low"), report=None, sampling="runs"):
    """Runs the block simulations in folder and returns the model's parameter dictionary for the corner, with the
    sampling instant as SAMPLING says for the value of sampling."""
    folder = pathlib.Path(folder)
    unknown = [name for name in ranges if name not in RANGES]
    if unknown or not ranges:
        raise ParamsError(f"unknown range {', '.join(unknown) or '(none given)'}; the ranges are {', '.join(RANGES)}")
    if sampling not in SAMPLING:
        raise ParamsError(f"unknown sampling instant '{sampling}'; it is one of {', '.join(SAMPLING)}")
    # the sampling-instant runs take the longest, so they start first
    decks, windows = {}, {}
    if sampling == "runs":
        try:
            cells = pathlib.Path(netlist).read_text(errors="replace").lower()
        except OSError as error:
            raise ParamsError(f"cannot read the netlist {netlist}: {error.strerror}") from None
        missing = [cell for cell in ("sakmix_retime", "sg13g2_buf_1") if f".subckt {cell} " not in cells]
        if missing:
            raise ParamsError(f"the netlist lacks {', '.join(missing)}, which the sampling-instant run needs; "
                              "the bench must list them among its cells")
        for name in ranges:
            lo_hz, ratio, range_hi = RANGES[name]
            decks[f"timing_{name}"] = timing_deck(f"timing_{name}", header, netlist, lo_hz, ratio, range_hi)

    for name in ranges:
        lo_hz, _, range_hi = RANGES[name]
        decks[f"leak_{name}"] = leak_deck(f"leak_{name}", header, netlist, lo_hz, range_hi)
        fit_ports = [port * lo_hz / PORT_HZ for port in FIT_PORTS]
        check_ports = [port * lo_hz / PORT_HZ for port in CHECK_PORTS]
        decks[f"gm_{name}"], windows[name] = gm_deck(f"gm_{name}", header, netlist, lo_hz, fit_ports, FIT_SWING, -1)
        decks[f"gm_{name}_check"], windows[f"{name}_check"] = gm_deck(f"gm_{name}_check", header, netlist, lo_hz,
                                                                         check_ports, CHECK_SWING, 1)
    decks["core"] = core_deck(header, netlist, vdd)
    for capacitor in range(4):
        decks[f"read{capacitor}"] = read_deck(header, netlist, vdd, capacitor)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}
        cpu = {name: future.result() for name, future in futures.items()}

    blocks = core(folder)
    transfers = [read_transfer(folder, capacitor) for capacitor in range(4)]
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
                  "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")), "sampling": sampling, "ranges": {}}
    extra = {"cpu_s": cpu}
    for name in ranges:
        lo_hz, ratio, _ = RANGES[name]
        fit = transconductor(folder, f"gm_{name}", windows[name], f"gm_{name}_check", windows[f"{name}_check"], lo_hz)
        shunt = leak(folder, f"leak_{name}", lo_hz)
        held_f = float(numpy.mean([blocks["ch_f"][path] + blocks["cr_f"][path][0] for path in range(2)]))
        cp_f = cp_from_decay(shunt["lambda"], held_f, lo_hz, shunt["rp_ohm"])
        parameters["ranges"][name] = {
            "lo_hz": lo_hz, "n": ratio,
            "gm": {key: fit[key] for key in ("in_scale", "x_scale", "coefficients", "delay_s", "vin_span", "vx_span")},
            "rp_ohm": shunt["rp_ohm"], "cp_f": cp_f, "port_ratio": fit["port_ratio"]}
        extra[name] = {"fit": fit, "leak": shunt}
        if sampling == "runs":
            timing = read_waves(folder / f"timing_{name}.dat", list(INSTANTS))
            start = (TIMING_RELEASE_NS + TIMING_SKIP_SLOTS * ratio / lo_hz * 1e9) * 1e-9
            parameters["ranges"][name]["sample_delay_s"], extra[name]["sample_spread_s"] = \
                sampling_delay(timing, vdd, lo_hz, ratio, start)
        elif sampling == "lo":
            parameters["ranges"][name]["sample_delay_s"] = 0.0
    level_range = "high" if "high" in ranges else ranges[0]
    gate = extra[level_range]["leak"]["gate_v"]
    rons = ron_at(blocks["ron_sweeps"], gate)
    parameters.update({"ch_f": blocks["ch_f"], "cr_f": blocks["cr_f"], "read_bus_f": blocks["read_bus_f"],
                       "read_gain": [[transfers[k][0][path] for k in range(4)] for path in range(2)],
                       "read_memory": [[transfers[k][1][path] for k in range(4)] for path in range(2)],
                       "ron_ohm": float(numpy.mean(rons)), "cr_ohm": float(numpy.mean(blocks["cr_ohm"])),
                       "sf_gain": float(numpy.mean(blocks["sf_gains"]))})
    extra.update({"ron_ohm": rons, "sf_gains": blocks["sf_gains"], "gate_v": gate, "cr_ohm": blocks["cr_ohm"]})
    if report is not None:
        report.update(extra)
    return parameters


def figures(parameters, extra):
    """The lines 'name = number' that the bench prints."""
    lines = []
    for name, band in parameters["ranges"].items():
        fit, shunt = extra[name]["fit"], extra[name]["leak"]
        gm = band["gm"]
        lines += [(f"gm_{name}_ms", linear_gm(gm) * 1e3), (f"gm_ac_{name}_ms", abs(fit["gm_ac"]) * 1e3),
                  (f"gm_delay_{name}_ps", gm["delay_s"] * 1e12),
                  (f"gm_fit_residual_{name}_pct", fit["residual_pct"]), (f"gm_check_residual_{name}_pct", fit["check_pct"]),
                  (f"gm_slope_{name}_ff", -fit["slope_f"] * 1e15)]
        for j, row in enumerate(gm["coefficients"]):
            for k, value in enumerate(row):
                lines.append((f"gm_{name}_c{j}{k}", value))
        lines += [(f"rp_{name}_ohm", band["rp_ohm"]), (f"cp_{name}_f", band["cp_f"]), (f"cp_{name}_ff", band["cp_f"] * 1e15),
                  (f"cp_probe_{name}_ff", shunt["probe_f"] * 1e15), (f"lambda_{name}_pct", shunt["lambda"] * 100),
                  (f"port_ratio_{name}", band["port_ratio"])]
        if "sample_delay_s" in band:
            lines.append((f"sample_delay_{name}_ps", band["sample_delay_s"] * 1e12))
        if "sample_spread_s" in extra[name]:
            lines.append((f"sample_spread_{name}_ps", extra[name]["sample_spread_s"] * 1e12))
        at_lo, at_tone = closed_form_gain(parameters, name)
        lines += [(f"estimate_{name}_lo_db", at_lo), (f"estimate_{name}_db", at_tone)]
    for path, sign in enumerate("pn"):
        lines.append((f"ch_{sign}_f", parameters["ch_f"][path]))
        lines += [(f"cr_{sign}{k}_f", value) for k, value in enumerate(parameters["cr_f"][path])]
        lines.append((f"read_bus_{sign}_f", parameters["read_bus_f"][path]))
        lines += [(f"read_gain_{sign}{k}", value) for k, value in enumerate(parameters["read_gain"][path])]
        lines += [(f"read_memory_{sign}{k}", value) for k, value in enumerate(parameters["read_memory"][path])]
    lines += [("ron_ohm", value) for value in extra["ron_ohm"]]
    lines += [(f"cr_{sign}{k}_ohm", value) for sign, row in zip("pn", extra["cr_ohm"]) for k, value in enumerate(row)]
    lines += [("gate_v", extra["gate_v"])]
    lines += [("sf_gain", value) for value in extra["sf_gains"]]
    lines += [(f"cpu_{name}_s", value) for name, value in extra["cpu_s"].items()]
    lines += [("cpu_s", sum(extra["cpu_s"].values()))]
    return [f"{name} = {value:.6g}" for name, value in lines]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParamsError(f"{name} is not set; run this bench through signoff")
    return value


def write_parameters(folder, parameters):
    (pathlib.Path(folder) / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")


def from_environment(folder, ranges=tuple(RANGES), report=None, sampling="runs"):
    """The parameters at the corner that signoff's environment names, also written to params.json in folder unless
    the calling bench still has the sampling instant to set."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise ParamsError(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']})") from None
    parameters = extract(folder, header, netlist, vdd, ranges, report=report, sampling=sampling)
    if sampling != "caller":
        write_parameters(folder, parameters)
    return parameters


def main(arguments):
    try:
        extra = {}
        parameters = from_environment(pathlib.Path(environment("SIGNOFF_DIR")), tuple(arguments) or tuple(RANGES), extra)
        print("\n".join(figures(parameters, extra)))
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
