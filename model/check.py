"""The model against the closed-form leaky charge-sampling gain of Ru, Klumperink and Nauta,
"Discrete-Time Receivers for Software-Defined Radio: Challenges and Solutions", Section IV, equations (9) to (12),
with that section's parameters, and the gain rise with N when Rp and Cp are taken away."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402

GM, CH, CR, RP, CP = 20e-3, 10e-12, 500e-15, 10e3, 10e-15
LO_HZ = (0.24e9, 0.3e9, 0.6e9, 1.2e9, 2.4e9)
RATIOS = (1, 2, 4, 8)
N_LO_HZ = 2.4e9
SETTLE = 200
# the tone sits RECORD_CYCLES^-1 of the output rate from the LO, so one record holds one IF period
RECORD = 1024
PORT = 1e-3
# an ideal read of two stacked halves doubles the sampled voltage, and with no bus capacitance keeps nothing of the last read
READ_GAIN = 2.0


def ideal_params(lo_hz, ratio, rp_ohm=RP, cp_f=CP):
    gm = {"in_scale": 1.0, "x_scale": 1.0, "coefficients": [[0.0, 0.0], [GM, 0.0]], "delay_s": 0.0,
          "vin_span": [-1.0, 1.0], "vx_span": [-1.0, 1.0]}
    block = {"lo_hz": lo_hz, "n": ratio, "gm": gm, "rp_ohm": rp_ohm, "cp_f": cp_f, "port_ratio": 1.0, "sample_delay_s": 0.0}
    return {"corner": "ideal", "ranges": {"check": block}, "ch_f": [CH, CH], "cr_f": [[CR] * 4, [CR] * 4],
            "read_gain": [[READ_GAIN] * 4, [READ_GAIN] * 4], "read_memory": [[0.0] * 4, [0.0] * 4],
            "ron_ohm": 0.0, "cr_ohm": 0.0, "sf_gain": 1.0}


def closed_form_db(lo_hz, ratio, rp_ohm=RP, cp_f=CP):
    """Equation (10), checked against (8), (11) and (12)."""
    leak = 1 / (2 * rp_ohm) if rp_ohm else 0.0
    gain = 2 / math.pi * GM / (lo_hz / ratio * CR + lo_hz * 2 * cp_f + leak)
    ideal = ratio * 2 / math.pi * GM / (lo_hz * CR)
    if cp_f or leak:
        alpha = 1 / (1 + (CR / ratio) / (2 * cp_f + leak / lo_hz))
    else:
        alpha = 0.0
    if abs(ideal * (1 - alpha) / gain - 1) > 1e-9:
        raise model.ModelError("equations (10) and (12) disagree; the closed form is mistyped")
    return 20 * math.log10(gain)


def model_gain_db(runner, lo_hz, ratio, rp_ohm=RP, cp_f=CP):
    """Gain on the capacitors: the differential output with the stacked read taken out."""
    params = ideal_params(lo_hz, ratio, rp_ohm, cp_f)
    rate = lo_hz / ratio
    record = runner.run(params, "check", [(PORT, lo_hz + rate / RECORD, 0.0)], SETTLE + RECORD, ratio=ratio,
                        name=f"lo{lo_hz / 1e6:.0f}_n{ratio}_{'leaky' if cp_f else 'ideal'}")
    gain_db, _ = measure.gain(record.difference, PORT, SETTLE, RECORD, 1)
    return gain_db - 20 * math.log10(READ_GAIN)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="closed-form check of the real-number model")
    parser.add_argument("--folder", help="folder for the runs' files (default a temporary one)")
    options = parser.parse_args(arguments)
    try:
        with model.run_folder(options.folder, "model_check") as folder:
            runner = model.Model(folder)
            for lo_hz in LO_HZ:
                gain = model_gain_db(runner, lo_hz, 1)
                expected = closed_form_db(lo_hz, 1)
                print(f"# LO {lo_hz / 1e9:.2f} GHz, N = 1: model {gain:.3f} dB, equation (10) {expected:.3f} dB")
                print(f"closed_form_error_db = {abs(gain - expected):.4f}")
            first = model_gain_db(runner, N_LO_HZ, 1, None, 0.0)
            for ratio in RATIOS[1:]:
                rise = model_gain_db(runner, N_LO_HZ, ratio, None, 0.0) - first
                print(f"# LO {N_LO_HZ / 1e9:.2f} GHz, Rp open, Cp zero: gain rise {rise:.4f} dB from N = 1 to N = {ratio}")
                print(f"n_gain_error_db = {abs(rise - 20 * math.log10(ratio)):.4f}")
    except (model.ModelError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
