#!/usr/bin/env python3
"""Command bench model: fits the Verilog-A model of heron_lna at the corner being run, then runs the model.

Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heron import model_fit, rf, tone  # noqa: E402
from heron.data import MeasurementError, read_columns  # noqa: E402
from heron.model_fit import FitError  # noqa: E402

CODES = (0, 8, 16, 24, 31)
SPOT = 2.4e9
SPACING = 1e6
FIT_BAND = (1.6e9, 3.6e9)
AC_SWEEP = "lin 65 0.8e9 4e9"
NOISE_SWEEP = "lin 18 0.8e9 2.5e9"

# Tone sweep on the transistors: four levels for the cubic, one near compression for the saturation
CUBIC_LEVELS_DBM = (-40, -35, -30, -26)
TOP_LEVEL_DBM = -16
TONE_STOP = 8e-9
TONE_WINDOW = (4e-9, 8e-9)

# Two tones on the model, this far below the intercept that the single tone predicts
TWO_TONE_BACKOFF_DB = (50, 44)
TWO_TONE_WINDOW = (10e-9, 1.01e-6)

SOLVER_FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "no such")


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run this through signoff") from None


def simulate(folder, name, text, minutes=10):
    """Run one deck in the folder; any failure of ngspice raises."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.lower().splitlines() if any(word in line for word in SOLVER_FAILURES)]
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed on {name}.sp ({failed[0].strip() if failed else done.returncode}); "
                               f"see {folder / (name + '.log')}")
    return log


def transistor_deck(header, netlist):
    lines = [(ROOT / "benches" / "model.sp").read_text().rstrip(),
             f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'heron_lna.spice'}",
             ".options sparse", ".control", "set num_threads=1"]

    # replica search, as the rf bench
    lines += ["let code = 0", "let weight = 16", "while weight > 0.5", "  let trial = code + weight",
              "  alterparam code = $&trial", "  reset", "  op", "  if v(xdut.inp) < v(xdut.inn)",
              "    let code = trial", "  end", "  let weight = weight/2", "end", "echo \"code = $&code\"",
              "alterparam searching = 0", "alterparam code = $&code", "reset"]

    # calibrated code: AC, noise and the tone sweep
    lines += [f"ac {AC_SWEEP}", "wrdata ac_calibrated.txt v(rf_out) v(rf_in)", "destroy all",
              f"noise v(rf_out) vsource {NOISE_SWEEP}", "setplot previous",
              "wrdata noise.txt onoise_spectrum inoise_spectrum", "destroy all"]
    for level in (*CUBIC_LEVELS_DBM, TOP_LEVEL_DBM):
        lines += [f"alterparam amplitude = {float(model_fit.emf_amplitude(level)):.6g}", "reset",
                  f"tran 2p {TONE_STOP:g} 0 10p", f"wrdata tone_{-level}.txt v(rf_out)", "destroy all"]
    lines += ["alterparam amplitude = 0"]

    # gain against code
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", f"ac {AC_SWEEP}", f"wrdata ac_{code}.txt v(rf_out)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def model_deck(corner, parameters, levels_dbm):
    words = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    lines = [f"Heron model bench: the Verilog-A model of heron_lna at {corner}",
             ".model lna heron_lna", ".param amplitude=0",
             f"vsource emf tone 0 ac 1 sin(0 {{amplitude}} {SPOT:g})",
             f"vtone tone 0 0 sin(0 {{amplitude}} {SPOT + SPACING:g})",
             "rsource emf rf_in 50 noisy=0", f"nlna rf_in rf_out lna {words}",
             # IM3 lies 100 dB under the tones, so the solver's tolerances must lie well under that
             ".options reltol=1e-8 abstol=1e-17 vntol=1e-12",
             ".control", "pre_osdi heron_lna.osdi", "set num_threads=1",
             f"ac lin 3 {SPOT - 1e8:g} {SPOT + 1e8:g}", "wrdata model_ac.txt v(rf_out)", "destroy all",
             f"noise v(rf_out) vsource lin 3 {SPOT - 1e8:g} {SPOT + 1e8:g}", "setplot previous",
             "wrdata model_noise.txt onoise_spectrum inoise_spectrum", "destroy all"]
    for index, level in enumerate(levels_dbm):
        lines += [f"alterparam amplitude = {float(model_fit.emf_amplitude(level)):.8g}", "reset",
                  f"tran 5p {TWO_TONE_WINDOW[1]:g} 0 5p", f"wrdata two_tone_{index}.txt v(rf_out)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_code(log):
    codes = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("code =")]
    if len(codes) != 1:
        raise MeasurementError("the replica search printed no code")
    try:
        code = float(codes[0])
    except ValueError:
        raise MeasurementError(f"the replica search printed code {codes[0].strip()!r}") from None
    if not code.is_integer() or not 0 <= code <= 31:
        raise MeasurementError(f"the replica search gave code {code}")
    return int(code)


def spot(frequency, values, where=SPOT):
    index = int(np.argmin(np.abs(frequency - where)))
    if abs(frequency[index] - where) > 1e-6 * where:
        raise MeasurementError(f"the sweep has no point at {where:g} Hz")
    return values[index]


def tone_amplitude(path, frequency, window):
    time, (signal,) = read_columns(path, 1)
    return tone.amplitude(time, signal, frequency, *window)


def fit(folder, code):
    """Model parameters and the transistor figures they come from."""
    frequency, (output, inner) = read_columns(folder / "ac_calibrated.txt", 2, complex_values=True)
    gain = 2 * np.abs(output)
    impedance = model_fit.SOURCE_OHMS * spot(frequency, inner) / (1 - spot(frequency, inner))
    rin = float(impedance.real)
    if rin <= 0:
        raise FitError(f"the input resistance at {SPOT:g} Hz is {rin:.3g} ohm")
    divider = rin / (rin + model_fit.SOURCE_OHMS)

    # gain and pole pair against code
    fits = []
    for each in CODES:
        code_frequency, (code_output,) = read_columns(folder / f"ac_{each}.txt", 1, complex_values=True)
        fits.append(model_fit.two_pole_fit(code_frequency, 2 * np.abs(code_output), *FIT_BAND))
    emf_gain, fpole, qpole = (np.array(column) for column in zip(*fits))
    gain_db = model_fit.code_fit(CODES, 20 * np.log10(emf_gain / (2 * divider)), 3)
    fpole_poly = model_fit.code_fit(CODES, fpole, 3)
    qpole_poly = model_fit.code_fit(CODES, qpole, 3)

    # cubic from the low levels, saturation from the top one, both on the source EMF first
    amplitudes = model_fit.emf_amplitude(CUBIC_LEVELS_DBM)
    fundamentals = np.array([tone_amplitude(folder / f"tone_{-level}.txt", SPOT, TONE_WINDOW)
                             for level in CUBIC_LEVELS_DBM])
    emf_a1, emf_c3, _ = model_fit.cubic_fit(amplitudes, fundamentals)
    top = float(model_fit.emf_amplitude(TOP_LEVEL_DBM))
    top_ratio = tone_amplitude(folder / f"tone_{-TOP_LEVEL_DBM}.txt", SPOT, TONE_WINDOW) / (top * emf_a1)
    c3 = emf_c3 / divider**2
    vsat = model_fit.saturation_fit(top * divider, top_ratio, c3)

    # noise ahead of the poles, from the output noise at the spot frequency
    noise_frequency, (output_noise, input_noise) = read_columns(folder / "noise.txt", 2)
    pole_gain = abs(model_fit.two_pole(SPOT, 1.0, model_fit.code_value(fpole_poly, code),
                                       model_fit.code_value(qpole_poly, code)))
    noise = spot(noise_frequency, output_noise) / pole_gain

    parameters = {"code": code, "rin": rin, "rout": 1.0,
                  **{f"gain{k}": float(value) for k, value in enumerate(gain_db)},
                  **{f"fpole{k}": float(value) for k, value in enumerate(fpole_poly)},
                  **{f"qpole{k}": float(value) for k, value in enumerate(qpole_poly)},
                  "c3": c3, "vsat": vsat, "noise": noise}
    figures = {
        "gain_2g4_db": float(20 * np.log10(spot(frequency, gain))),
        "nf_2g4_db": float(rf.noise_figure_db(spot(noise_frequency, input_noise))),
        "rin_ohm": rin,
        "fpole_ghz": float(model_fit.code_value(fpole_poly, code)) / 1e9,
        "qpole": float(model_fit.code_value(qpole_poly, code)),
        "c3_per_v2": c3,
        "vsat_v": vsat,
        "tone_compression_db": float(-20 * np.log10(top_ratio)),
        "model_compression_db": float(-20 * np.log10(model_fit.describing_gain(top * divider, c3, vsat))),
        "iip3_tone_dbm": model_fit.cubic_iip3_dbm(emf_c3),
    }
    return parameters, figures


def two_tone(folder, levels_dbm):
    """IIP3 of the model's two-tone runs, the worse of the two IM3 products."""
    low, high = SPOT, SPOT + SPACING
    fundamental, im3 = [], []
    for index in range(len(levels_dbm)):
        time, (signal,) = read_columns(folder / f"two_tone_{index}.txt", 1)
        tones = [tone.amplitude(time, signal, frequency, *TWO_TONE_WINDOW)
                 for frequency in (low, high, 2 * low - high, 2 * high - low)]
        fundamental.append(20 * math.log10(math.sqrt((tones[0] ** 2 + tones[1] ** 2) / 2)))
        im3.append(20 * math.log10(max(tones[2], tones[3])))
    return model_fit.intercept_dbm(levels_dbm, fundamental, im3)


def main():
    try:
        header, netlist, folder, corner = environment()
        log = simulate(folder, "transistors", transistor_deck(header, netlist))
        code = read_code(log)
        parameters, figures = fit(folder, code)
        model_fit.write_parameters(folder / "model_parameters.csv", {corner: parameters})

        compiled = subprocess.run(["openvaf", str(ROOT / "model" / "heron_lna.va"), "-o",
                                   str(folder / "heron_lna.osdi")], capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0 or not (folder / "heron_lna.osdi").is_file():
            raise MeasurementError(f"openvaf failed: {(compiled.stdout + compiled.stderr).strip()[:300]}")

        levels = [figures["iip3_tone_dbm"] - backoff for backoff in TWO_TONE_BACKOFF_DB]
        simulate(folder, "model", model_deck(corner, model_fit.read_parameters(folder / "model_parameters.csv",
                                                                               corner), levels))
        model_frequency, (model_output,) = read_columns(folder / "model_ac.txt", 1, complex_values=True)
        noise_frequency, (_, model_input_noise) = read_columns(folder / "model_noise.txt", 2)
        model_gain_db = float(20 * np.log10(2 * abs(spot(model_frequency, model_output))))
        figures["model_gain_2g4_db"] = model_gain_db
        figures["model_nf_2g4_db"] = float(rf.noise_figure_db(spot(noise_frequency, model_input_noise)))
        figures["gain_error_db"] = model_gain_db - figures["gain_2g4_db"]
        figures["iip3_dbm"] = two_tone(folder, levels)

        print(f"code = {code}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except (MeasurementError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
