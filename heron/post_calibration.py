"""Figures of the calibration bench from the file its deck wrote: python3 -m heron.post_calibration [FOLDER]."""

import sys
from pathlib import Path

import numpy as np

from heron import rf, tone
from heron.data import MeasurementError, read_columns, report

# Typical calibrated gain at 1.6 GHz, from the tt run of the calibration bench on the extracted core
# (signoff sim signoff/heron.toml calibration --corner tt). Renew it whenever the circuit changes:
# the project's own row g_typ_current fails when the tt run drifts from it by more than 0.05 dB.
G_TYP_DB = 18.488

TONE_HZ = 1.6e9
# Only the last part of each burst is measured, after the input network and the coupling have settled
MEASURED_S = 15e-9


def bursts(time, emf, level):
    """(start, stop) of each stretch where the source tone is on."""
    on = np.abs(emf) > level
    found, start, last = [], None, None
    gap = 2 / TONE_HZ
    for moment in time[on]:
        if start is None:
            start = moment
        elif moment - last > gap:
            found.append((start, last))
            start = moment
        last = moment
    if start is not None:
        found.append((start, last))
    return found


def figures(folder):
    folder = Path(folder)
    time, (emf, load, clock, enable, *code_bits) = read_columns(folder / "tran.txt", 9)
    supply = np.max(clock)
    tone_peak = np.max(np.abs(emf))
    windows = bursts(time, emf, 0.5 * tone_peak)
    if len(windows) != 2:
        raise MeasurementError(f"expected two tone bursts, found {len(windows)}")

    gains = []
    for start, stop in windows:
        if stop - start < MEASURED_S:
            raise MeasurementError(f"a tone burst lasts only {(stop - start) * 1e9:.1f} ns")
        source = tone.amplitude(time, emf, TONE_HZ, stop - MEASURED_S, stop)
        output = tone.amplitude(time, load, TONE_HZ, stop - MEASURED_S, stop)
        gains.append(float(rf.gain_db(output, source)))

    rising = np.nonzero((enable[1:] > supply / 2) & (enable[:-1] <= supply / 2))[0]
    if rising.size != 1:
        raise MeasurementError(f"enable rose {rising.size} times, expected once")
    enabled_at = time[rising[0] + 1]
    edges = time[1:][(clock[1:] > supply / 2) & (clock[:-1] <= supply / 2)]
    edges = edges[edges > enabled_at]
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges after enable")
    period = edges[1] - edges[0]
    # Every search sets bit 3 at its first decision, so a code that never moves is a dead search
    final = tone.last_change(time[time > enabled_at], [bit[time > enabled_at] for bit in code_bits], supply / 2)
    if final is None:
        raise MeasurementError("the code never moved after enable; the search did not run")
    settle = int(np.floor((final - edges[0]) / period + 1e-6)) + 1
    code = sum(1 << (4 - index) for index, bit in enumerate(code_bits) if bit[-1] > supply / 2)

    return {
        "settle_cycles": settle,
        "code": code,
        "gain_uncal_db": gains[0],
        "gain_1g6_db": gains[1],
        "gain_error_db": gains[1] - G_TYP_DB,
        "gain_error_uncal_db": gains[0] - G_TYP_DB,
    }


if __name__ == "__main__":
    sys.exit(report(figures, "calibration", sys.argv))
