import numpy as np
import pytest

from heron.data import read_columns


def test_coil_quality_factor(run_case):
    folder = run_case("coil_impedance.cir")
    frequency, (impedance,) = read_columns(folder / "coil.txt", 1, complex_values=True)
    quality = impedance.imag / impedance.real
    assert np.interp(1.6e9, frequency, quality) == pytest.approx(10, abs=0.05)
    # 8.0 at 0.8 GHz and 9.1 at 2.5 GHz, to the first decimal
    assert np.all(np.round(quality, 1) >= 8.0)
    assert np.all(np.round(quality, 1) <= 10.0)
    assert quality[0] == pytest.approx(8.0, abs=0.05)
    assert quality[-1] == pytest.approx(9.1, abs=0.05)
