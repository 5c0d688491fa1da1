"""Noise figure, gain and stability of a two-port."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise_density, source_ohms=50.0):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a noiseless source.

    The source resistor is noiseless in the bench, so its own 4 k T0 R is added here at exactly 290 K
    whatever the simulation temperature.
    """
    density = np.asarray(input_noise_density, dtype=float)
    if np.any(density < 0) or source_ohms <= 0:
        raise ValueError("noise density and source resistance must be positive")
    return 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * T0 * source_ohms))


def gain_db(load_voltage, emf=1.0):
    """Twice the load voltage over the source EMF, in dB."""
    return 20 * np.log10(2 * np.abs(load_voltage) / abs(emf))


def rollett(s11, s12, s21, s22):
    """Rollett's K and |Delta| of a two-port from its S-parameters."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)
