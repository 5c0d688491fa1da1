"""Amplitude of a tone in a transient."""

import numpy as np


def amplitude(time, signal, frequency, start, stop, points_per_period=64):
    """Peak amplitude of the component at frequency over [start, stop], on a whole number of periods.

    The simulator's time points are uneven, so the window is resampled before the single-bin transform.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise ValueError("the window holds less than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise ValueError("the window lies outside the transient")
    grid = start + np.arange(periods * points_per_period) / (points_per_period * frequency)
    samples = np.interp(grid, time, signal)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * np.abs(np.mean(samples * phase)))


def last_change(time, levels, threshold):
    """The last time at which any of the logic levels crosses the threshold, or None."""
    time = np.asarray(time, dtype=float)
    last = None
    for level in levels:
        above = np.asarray(level) > threshold
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if changes.size:
            moment = time[changes[-1] + 1]
            last = moment if last is None else max(last, moment)
    return last
