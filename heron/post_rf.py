"""Figures of the rf bench from the files its deck wrote: python3 -m heron.post_rf [FOLDER]."""

import sys
from pathlib import Path

import numpy as np

from heron import picks, rf
from heron.data import read_columns, report

BAND = (0.8e9, 2.5e9)
STABILITY_BAND = (10e6, 20e9)
SPOT_FREQUENCIES = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}


def figures(folder):
    folder = Path(folder)
    frequency, (load,) = read_columns(folder / "ac.txt", 1, complex_values=True)
    gain = rf.gain_db(load)
    noise_frequency, (input_noise,) = read_columns(folder / "noise.txt", 1)
    noise_figure = rf.noise_figure_db(input_noise)
    sp_frequency, (s11, s21, s12, s22) = read_columns(folder / "sp.txt", 4, complex_values=True)
    k, delta = rf.rollett(s11, s12, s21, s22)

    _, band_gain = picks.in_band(frequency, gain, *BAND)
    values = {
        "gain_min_db": band_gain.min(),
        "flatness_db": band_gain.max() - band_gain.min(),
        "nf_max_db": picks.worst(noise_frequency, noise_figure, "max", *BAND)[1],
        "s11_max_db": picks.worst(sp_frequency, 20 * np.log10(np.abs(s11)), "max", *BAND)[1],
        "k_min": picks.worst(sp_frequency, k, "min", *STABILITY_BAND)[1],
        "delta_max": picks.worst(sp_frequency, delta, "max", *STABILITY_BAND)[1],
    }
    for name, where in SPOT_FREQUENCIES.items():
        values[f"gain_{name}_db"] = picks.at(frequency, gain, where)
        values[f"nf_{name}_db"] = picks.at(noise_frequency, noise_figure, where)
    return values


if __name__ == "__main__":
    sys.exit(report(figures, "rf", sys.argv))
