import numpy as np
import pytest

from heron import tone


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_amplitude_of_a_tone_on_uneven_points():
    time = uneven_time(40e-9, 20000)
    signal = 0.3 + 2e-3 * np.sin(2 * np.pi * 1.6e9 * time + 0.7) + 1e-3 * np.sin(2 * np.pi * 3.2e9 * time)
    assert tone.amplitude(time, signal, 1.6e9, 20e-9, 40e-9) == pytest.approx(2e-3, rel=2e-3)


def test_amplitude_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        tone.amplitude(time, np.zeros(1000), 1.6e9, 5e-9, 20e-9)


def test_last_change_of_logic_levels():
    time = np.arange(10.0)
    first = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    second = np.array([1.8, 1.8, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0])
    assert tone.last_change(time, [first, second], 0.9) == 5.0
    assert tone.last_change(time, [second, first], 0.9) == 5.0
    assert tone.last_change(time, [np.zeros(10)], 0.9) is None
