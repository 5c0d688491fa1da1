import numpy as np
import pytest

from heron import picks

FREQUENCY = np.array([0.5e9, 0.8e9, 1.6e9, 2.5e9, 3.0e9])


def test_worst_minimum_in_band_ignores_points_outside():
    values = np.array([1.0, 12.5, 14.0, 13.0, 2.0])
    assert picks.worst(FREQUENCY, values, "min", 0.8e9, 2.5e9) == (0.8e9, 12.5)


@pytest.mark.parametrize("values, expected", [([13.0, 12.0], 12.0), ([12.0, 13.0], 12.0)])
def test_worst_minimum_in_both_orders(values, expected):
    frequency = np.array([1e9, 2e9])
    assert picks.worst(frequency, np.array(values), "min", 0.8e9, 2.5e9)[1] == expected


@pytest.mark.parametrize("values, expected", [([4.8, 3.1], 4.8), ([3.1, 4.8], 4.8)])
def test_worst_maximum_in_both_orders(values, expected):
    frequency = np.array([1e9, 2e9])
    assert picks.worst(frequency, np.array(values), "max", 0.8e9, 2.5e9)[1] == expected


def test_band_edges_are_inside():
    values = np.array([0.0, 5.0, 1.0, 6.0, 0.0])
    assert picks.worst(FREQUENCY, values, "max", 0.8e9, 2.5e9) == (2.5e9, 6.0)


def test_an_empty_band_fails():
    with pytest.raises(ValueError):
        picks.worst(FREQUENCY, np.zeros(5), "max", 4e9, 5e9)


def test_value_at_a_frequency_interpolates():
    assert picks.at(np.array([1e9, 4e9]), np.array([0.0, 2.0]), 2e9) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "by_corner, sense, expected",
    [
        ({"tt": 14.0, "ss_hot": 12.2}, "min", ("ss_hot", 12.2)),
        ({"ss_hot": 12.2, "tt": 14.0}, "min", ("ss_hot", 12.2)),
        ({"tt": 3.4, "ss_hot": 4.6}, "max", ("ss_hot", 4.6)),
        ({"ss_hot": 4.6, "tt": 3.4}, "max", ("ss_hot", 4.6)),
    ],
)
def test_worst_corner_in_both_orders(by_corner, sense, expected):
    assert picks.worst_corner(by_corner, sense) == expected


def test_no_corner_fails():
    with pytest.raises(ValueError):
        picks.worst_corner({}, "min")
