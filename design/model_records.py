#!/usr/bin/env python3
"""Writes the model's records (doc/model_records.md): the model bench's fit at each corner, and
compression at 2.4 GHz and the calibration error over mismatch samples on the Verilog-A model that the
run at tt fitted.

python3 -m design.model_records FOLDER > doc/model_records.md, where FOLDER holds one model bench run
folder a corner (build/model_records/spec/model after make model-records).
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from design.runlog import RunError, commit, figures
from heron import model_fit, tone
from heron.data import MeasurementError, read_columns

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
SPOT = 2.4e9
CALIBRATION_FREQUENCY = 1.6e9
LEVELS_DBM = np.arange(-40.0, 1.0, 1.0)
TONE_STOP = 10e-9
TONE_WINDOW = (5e-9, 10e-9)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "tt_hot_reslow"]

# Sigmas at tt from "Mismatch of the calibration", section "Spreads" (8 samples on the extracted core).
# M3's density at the searched code holds the rounding of one code in 8 + 11 units (1.5 % sigma), which
# is drawn apart here. The slope of the gain on M1's density against M3's is that of 24 schematic
# samples at tt of an earlier cut of the same stages, not run again.
SAMPLES = 300
SEED = 1
FIXED_UNITS = 8
ROUNDING_SIGMA = 1 / (FIXED_UNITS + 11) / math.sqrt(12)
STAGE_DENSITY_SIGMA = 0.0278
STAGE_DB_PER_LN_DENSITY = 2.45
REPLICA_DENSITY_SIGMA = math.sqrt(0.0533**2 - ROUNDING_SIGMA**2)
COMPARATOR_SIGMA_LSB = 0.254
LIMIT_DB = 1.0


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "error" in log.lower():
        raise MeasurementError(f"ngspice failed on {folder / name}.sp")


def deck(parameters, control):
    words = " ".join(f"{name}={value:.8g}" for name, value in parameters.items() if name != "code")
    return "\n".join([
        "Heron model records at tt", ".model lna heron_lna", f".param amplitude=0 code={parameters['code']:g}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-10",
        f"vsource emf 0 ac 1 sin(0 {{amplitude}} {SPOT:g})", "rsource emf rf_in 50 noisy=0",
        f"nlna rf_in rf_out lna code={{code}} {words}",
        ".control", "pre_osdi heron_lna.osdi", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def compression(folder, parameters):
    """(levels, gain in dB) of the model's single tone at 2.4 GHz."""
    control = []
    for index, level in enumerate(LEVELS_DBM):
        control += [f"alterparam amplitude = {float(model_fit.emf_amplitude(level)):.8g}", "reset",
                    f"tran 2p {TONE_STOP:g} 0 2p", f"wrdata tone_{index}.txt v(rf_out)", "destroy all"]
    simulate(folder, "records_compression", deck(parameters, control))
    gains = []
    for index, level in enumerate(LEVELS_DBM):
        time, (output,) = read_columns(folder / f"tone_{index}.txt", 1)
        fundamental = tone.amplitude(time, output, SPOT, *TONE_WINDOW)
        gains.append(20 * math.log10(2 * fundamental / float(model_fit.emf_amplitude(level))))
    return LEVELS_DBM, np.array(gains)


def gain_against_code(folder, parameters):
    """The model's gain (2 Vout/Vemf, dB) at 1.6 GHz at every code."""
    control = []
    for code in range(32):
        control += [f"alterparam code = {code}", "reset", f"ac lin 3 {CALIBRATION_FREQUENCY - 1e8:g} "
                    f"{CALIBRATION_FREQUENCY + 1e8:g}", f"wrdata gain_{code}.txt v(rf_out)", "destroy all"]
    simulate(folder, "records_codes", deck(parameters, control))
    gains = []
    for code in range(32):
        frequency, (output,) = read_columns(folder / f"gain_{code}.txt", 1, complex_values=True)
        gains.append(20 * math.log10(2 * abs(output[1])))
    return np.array(gains)


def calibration_error(gains, code):
    """Errors (dB) and codes of the mismatch samples about the nominal code's gain."""
    rng = np.random.default_rng(SEED)
    replica = rng.normal(0, REPLICA_DENSITY_SIGMA, SAMPLES)
    comparator = rng.normal(0, COMPARATOR_SIGMA_LSB, SAMPLES)
    rounding = rng.uniform(-0.5, 0.5, SAMPLES)
    stage = rng.normal(0, STAGE_DENSITY_SIGMA, SAMPLES)

    # A density error of the replica moves the balance by that share of the DAC current at the code.
    balance = code + replica * (FIXED_UNITS + code) + comparator + rounding
    codes = np.clip(np.round(balance), 0, 31).astype(int)
    errors = gains[codes] + STAGE_DB_PER_LN_DENSITY * stage - gains[code]
    return errors, codes


def shape(small_signal, largest, input_p1db, iip3):
    """A sentence on the curve: whether it expands first, and the P1dB against the intercept."""
    below = iip3 - input_p1db
    if largest > small_signal + 0.05:
        start = (f"The gain first rises by {largest - small_signal:.2f} dB with the input, as the transistors'"
                 " gain does, and then falls at the saturation that the fit took from the transistors'"
                 " compression at -16 dBm.")
    else:
        start = ("The gain falls from the smallest input on, at the saturation that the fit took from the"
                 " transistors' compression at -16 dBm.")
    return [start + f" The P1dB lies {below:.1f} dB under the intercept, against 9.6 dB for a pure cubic."]


def corner_table(runs):
    """The model bench's figures at each corner: the fit against the transistors at 2.4 GHz."""
    lines = ["| corner | code | transistor gain | model gain | error | fpole | qpole | NF, transistors / model "
             "| IIP3 |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        run = figures(runs / corner)
        try:
            lines.append(f"| {corner} | {run['code']:.0f} | {run['gain_2g4_db']:.2f} dB | {run['model_gain_2g4_db']:.2f} dB "
                         f"| {run['gain_error_db']:+.2f} dB | {run['fpole_ghz']:.2f} GHz | {run['qpole']:.2f} "
                         f"| {run['nf_2g4_db']:.2f} / {run['model_nf_2g4_db']:.2f} dB | {run['iip3_dbm']:.1f} dBm |")
        except KeyError as missing:
            raise RunError(f"{runs / corner}: the model bench printed no {missing}") from None
    return lines


def report(runs):
    runs = Path(runs)
    corners = corner_table(runs)
    folder = runs / CORNER
    printed = figures(folder)
    parameters = model_fit.read_parameters(folder / "model_parameters.csv", CORNER)
    code = int(parameters["code"])
    if not (folder / "heron_lna.osdi").is_file():
        raise MeasurementError(f"{folder}: the run compiled no model")
    levels, gains = compression(folder, parameters)
    small_signal = gains[0]
    input_p1db = model_fit.compression_dbm(levels, gains, small_signal)
    peak = int(np.argmax(gains))
    code_gains = gain_against_code(folder, parameters)
    errors, codes = calibration_error(code_gains, code)
    outside = int(np.sum(np.abs(errors) > LIMIT_DB))

    lines = [
        "# Model records",
        "",
        "Apart from the transistor columns of the first table, every figure here comes from the Verilog-A",
        "model of heron_lna (`model/heron_lna.va`). Its parameters are those that the model bench fitted on",
        "the extracted core",
        "(`signoff sim signoff/heron.toml model --corner tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow`, run by",
        f"`make model-records` at commit {commit()}, which then runs `python3 -m design.model_records`);",
        "the sections after the first use the fit at tt. Input power is the available power of the 50 ohm",
        "source.",
        "",
        "## Model at the corners",
        "",
        "The transistor gain and noise figure are those of the same run at 2.4 GHz, with the extracted",
        "core; the model's figures are those of the model that the run fitted, and the IIP3 is the model's",
        "two-tone figure.",
        "",
        *corners,
        "",
        "## Compression at 2.4 GHz",
        "",
        "A single tone at 2.4 GHz is swept from -40 to 0 dBm in 1 dB steps on the model, and the gain is",
        "2 Vout/Vemf of the fundamental.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| calibrated code of the fit | {code} |",
        f"| small-signal gain at -40 dBm | {small_signal:.2f} dB |",
        f"| largest gain, at {levels[peak]:.0f} dBm | {gains[peak]:.2f} dB |",
        f"| input P1dB | {input_p1db:.1f} dBm |",
        f"| input IP3 of the same run (two tones on the model) | {printed['iip3_dbm']:.1f} dBm |",
        f"| input IP3 from the transistors' single-tone fit | {printed['iip3_tone_dbm']:.1f} dBm |",
        "",
        *shape(small_signal, gains[peak], input_p1db, printed['iip3_dbm']),
        "",
        f"## Calibration error over {SAMPLES} mismatch samples",
        "",
        "Each sample draws the replica's density error, the comparator's trip error and a uniform",
        "rounding offset, moves the replica's balance by them, rounds it to a code, and reads the model's",
        "gain at 1.6 GHz at that code. The stage side adds M1's density error against M3's through",
        "stage 1's share of the gain. The sigmas are those of the 8 mismatch samples at tt on the",
        "extracted core in \"Mismatch of the calibration\" (section \"Spreads\"); the slope of the gain on",
        "M1's density against M3's is that of 24 schematic samples of an earlier cut of the same stages,",
        "not run again. The error is taken about the model's gain at the nominal code.",
        "",
        "| input | value |",
        "|---|---|",
        f"| M3's density at the searched code, rounding of {100 * ROUNDING_SIGMA:.2f} % taken out "
        f"| {100 * REPLICA_DENSITY_SIGMA:.2f} % sigma |",
        f"| comparator trip | {COMPARATOR_SIGMA_LSB:.2f} LSB sigma |",
        f"| M1's density against M3's | {100 * STAGE_DENSITY_SIGMA:.2f} % sigma, {STAGE_DB_PER_LN_DENSITY} dB a unit of ln density |",
        f"| model gain at 1.6 GHz, codes {code - 1}, {code}, {code + 1} | {code_gains[code - 1]:.2f}, "
        f"{code_gains[code]:.2f}, {code_gains[code + 1]:.2f} dB |",
        "",
        "| result | value |",
        "|---|---|",
        f"| error sigma | {np.std(errors):.2f} dB |",
        f"| error range | {errors.min():+.2f} to {errors.max():+.2f} dB |",
        f"| samples outside {LIMIT_DB:g} dB | {outside} of {SAMPLES} |",
        f"| codes | {codes.min()} to {codes.max()} |",
        "",
        f"Seed {SEED} of numpy's default generator. The PVT residual of each corner is not in these",
        "figures; the calibration rows of the extracted runs hold it.",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m design.model_records FOLDER", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(report(argv[1]))
    except (RunError, MeasurementError, model_fit.FitError, KeyError, OSError) as error:
        print(f"error: model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
