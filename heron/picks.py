"""Worst cases over frequency and over corners."""

import numpy as np


def in_band(frequency, values, low, high):
    """The values whose frequency lies in [low, high]."""
    frequency, values = np.asarray(frequency), np.asarray(values)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    return frequency[inside], values[inside]


def worst(frequency, values, sense, low, high):
    """(frequency, value) of the least ("min") or largest ("max") value in the band."""
    frequency, values = in_band(frequency, values, low, high)
    pick = {"min": np.argmin, "max": np.argmax}[sense](values)
    return float(frequency[pick]), float(values[pick])


def at(frequency, values, where):
    """The value at one frequency, interpolated on a log axis."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if not frequency[0] <= where <= frequency[-1]:
        raise ValueError(f"{where:g} Hz lies outside the sweep")
    return float(np.interp(np.log(where), np.log(frequency), values))


def worst_corner(by_corner, sense):
    """(corner, value) of the worst corner, given {corner: value}; "min" picks the least."""
    if not by_corner:
        raise ValueError("no corner to pick from")
    choose = min if sense == "min" else max
    corner = choose(by_corner, key=by_corner.get)
    return corner, by_corner[corner]
