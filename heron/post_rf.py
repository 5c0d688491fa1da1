"""Figures of the rf bench from the files its deck wrote: python3 -m heron.post_rf [FOLDER]."""

import math
import sys
from pathlib import Path

import numpy as np

from heron import contributions, picks, rf
from heron.data import MeasurementError, read_columns, report

BAND = (0.8e9, 2.5e9)
STABILITY_BAND = (10e6, 20e9)
SPOT_FREQUENCIES = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}
NOISE_BREAKDOWN = {"0g8": 0.8e9, "2g5": 2.5e9}

# Widths of the gain devices, for their current density from the currents of the coils
M1_UM = 960.0
M3_UM = 180.0


def read_row(path, count):
    """The values of a one-row wrdata file of an operating point, each written after its scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the bench did not write it")
    rows = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        words = [float(word) for word in rows[0].split()] if len(rows) == 1 else []
    except ValueError:
        words = []
    if len(words) != 2 * count or not all(map(math.isfinite, words)):
        raise MeasurementError(f"{path}: expected one row of {2 * count} finite numbers")
    return words[1::2]


def stability(folder):
    """(frequency, K, abs(Delta)) on the linear and the log grid together."""
    grids = [read_columns(Path(folder) / name, 4, complex_values=True) for name in ("sp.txt", "sp_log.txt")]
    frequency = np.concatenate([grid[0] for grid in grids])
    s11, s21, s12, s22 = (np.concatenate([grid[1][k] for grid in grids]) for k in range(4))
    k, delta = rf.rollett(s11, s12, s21, s22)
    order = np.argsort(frequency, kind="stable")
    return frequency[order], k[order], delta[order]


def bias(folder):
    """Current density (uA/um) and Vds of M1, M3 and the replica, and the density errors.

    M3's gate bias vb2 is the replica's own gate node, and the halves sit a gate step either side of
    it. The replica's density at vb2 is read from the bench's replica fingers, whose gates are on
    vb2, sources at vss and drains at the halves' mean Vds. The square-root interpolation between
    the halves is printed beside it; it is straight in the gate voltage only for a square-law
    device and reads high in moderate inversion. M1 is held to M3, since both follow copies of
    identical units.
    """
    m1_ua, m1_vds, m3_ua, m3_vds = read_row(Path(folder) / "stages.txt", 4)
    (half1_ua, half1_um, half1_vds, half2_ua, half2_um, half2_vds,
     gate1, gate2, stage_gate, probe_ua, probe_um, probe_vds) = read_row(Path(folder) / "replica.txt", 12)
    if min(m1_ua, m3_ua, half1_ua, half2_ua, half1_um, half2_um, probe_ua, probe_um) <= 0:
        raise MeasurementError("a stage or replica current is not positive")
    if not gate1 < stage_gate < gate2:
        raise MeasurementError("vb2 does not lie between the replica's gates")
    share = (stage_gate - gate1) / (gate2 - gate1)
    low, high = math.sqrt(half1_ua / half1_um), math.sqrt(half2_ua / half2_um)
    interpolated = (low + share * (high - low)) ** 2
    replica = probe_ua / probe_um
    m1, m3 = m1_ua / M1_UM, m3_ua / M3_UM
    return {
        "m1_density_ua_um": m1,
        "m1_vds": m1_vds,
        "m3_density_ua_um": m3,
        "m3_vds": m3_vds,
        "replica_density_ua_um": replica,
        "replica_vds": probe_vds,
        "replica_interpolated_ua_um": interpolated,
        "replica_half1_vds": half1_vds,
        "replica_half2_vds": half2_vds,
        "m1_density_error_pct": 100 * (m1 / m3 - 1),
        "m3_density_error_pct": 100 * (m3 / replica - 1),
        "m3_interpolated_error_pct": 100 * (m3 / interpolated - 1),
    }


def figures(folder):
    folder = Path(folder)
    frequency, (load,) = read_columns(folder / "ac.txt", 1, complex_values=True)
    gain = rf.gain_db(load)
    noise_frequency, (input_noise,) = read_columns(folder / "noise.txt", 1)
    noise_figure = rf.noise_figure_db(input_noise)
    sp_frequency, (s11, _, _, _) = read_columns(folder / "sp.txt", 4, complex_values=True)
    stability_frequency, k, delta = stability(folder)

    _, band_gain = picks.in_band(frequency, gain, *BAND)
    values = {
        "gain_min_db": band_gain.min(),
        "flatness_db": band_gain.max() - band_gain.min(),
        "nf_max_db": picks.worst(noise_frequency, noise_figure, "max", *BAND)[1],
        "s11_max_db": picks.worst(sp_frequency, 20 * np.log10(np.abs(s11)), "max", *BAND)[1],
        "k_min": picks.worst(stability_frequency, k, "min", *STABILITY_BAND)[1],
        "delta_max": picks.worst(stability_frequency, delta, "max", *STABILITY_BAND)[1],
    }
    for name, where in SPOT_FREQUENCIES.items():
        values[f"gain_{name}_db"] = picks.at(frequency, gain, where)
        values[f"nf_{name}_db"] = picks.at(noise_frequency, noise_figure, where)
    for name, where in NOISE_BREAKDOWN.items():
        for group, share in contributions.shares(folder / "contributions.raw", where).items():
            values[f"noise_{name}_{group}_pct"] = share
    values.update(bias(folder))
    return values


if __name__ == "__main__":
    sys.exit(report(figures, "rf", sys.argv))
