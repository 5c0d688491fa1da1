import math

import numpy as np
import pytest

from heron import model_fit, tone
from heron.model_fit import FitError


def test_available_power_of_an_emf():
    # 1 V peak into 50 ohm makes 2.5 mW available
    assert model_fit.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert model_fit.emf_amplitude(model_fit.available_dbm(0.3)) == pytest.approx(0.3)


def test_pole_pair_is_recovered():
    frequency = np.linspace(0.8e9, 4e9, 65)
    response = model_fit.two_pole(frequency, 7.0, 2.7e9, 1.1)
    gain, fpole, qpole = model_fit.two_pole_fit(frequency, np.abs(response), 1.6e9, 3.6e9)
    assert gain == pytest.approx(7.0, rel=1e-6)
    assert fpole == pytest.approx(2.7e9, rel=1e-6)
    assert qpole == pytest.approx(1.1, rel=1e-6)


def test_two_real_poles_are_recovered():
    frequency = np.linspace(0.1e9, 10e9, 200)
    response = 3.0 / ((1 + 1j * frequency / 2e9) * (1 + 1j * frequency / 8e9))
    gain, fpole, qpole = model_fit.two_pole_fit(frequency, np.abs(response), 0.5e9, 10e9)
    assert gain == pytest.approx(3.0, rel=1e-6)
    assert fpole == pytest.approx(4e9, rel=1e-6)
    assert qpole == pytest.approx(0.4, rel=1e-6)


def test_rising_response_has_no_pole_pair():
    frequency = np.linspace(1e9, 4e9, 20)
    with pytest.raises(FitError):
        model_fit.two_pole_fit(frequency, 1 + frequency / 1e9, 1e9, 4e9)


def test_gain_against_code():
    codes = [0, 8, 16, 24, 31]
    values = [2 + 0.5 * (code - 16) / 16 - 0.25 * ((code - 16) / 16) ** 3 for code in codes]
    coefficients = model_fit.code_fit(codes, values, 3)
    assert coefficients == pytest.approx([2, 0.5, 0, -0.25], abs=1e-9)
    assert model_fit.code_value(coefficients, 11) == pytest.approx(2 - 0.5 * 5 / 16 + 0.25 * (5 / 16) ** 3)
    with pytest.raises(FitError):
        model_fit.code_fit([0, 8, 8, 16], [1, 2, 2, 3], 3)


def test_known_cubic_gives_its_intercept():
    a1, c3, c5 = 6.9, 40.0, 2000.0
    amplitudes = model_fit.emf_amplitude([-40, -35, -30, -26])
    fundamentals = a1 * amplitudes * (1 - 0.75 * c3 * amplitudes**2 - 0.625 * c5 * amplitudes**4)
    fitted_a1, fitted_c3, fitted_c5 = model_fit.cubic_fit(amplitudes, fundamentals)
    assert fitted_a1 == pytest.approx(a1, rel=1e-6)
    assert fitted_c3 == pytest.approx(c3, rel=1e-4)
    assert fitted_c5 == pytest.approx(c5, rel=1e-3)
    expected = 10 * math.log10(4 / (3 * c3) / (8 * 50) / 1e-3)
    assert model_fit.cubic_iip3_dbm(fitted_c3) == pytest.approx(expected, abs=0.1)


def test_expanding_cubic_has_a_negative_c3():
    amplitudes = model_fit.emf_amplitude([-40, -34, -28])
    fundamentals = 5 * amplitudes * (1 + 0.75 * 30 * amplitudes**2)
    assert model_fit.cubic_fit(amplitudes, fundamentals)[1] == pytest.approx(-30, rel=1e-4)


def test_two_tones_through_a_known_cubic():
    a1, c3 = 4.0, 60.0
    time = np.linspace(0, 1.01e-6, 400001)
    expected = model_fit.cubic_iip3_dbm(c3)
    levels = [expected - 40, expected - 34]
    fundamental, im3 = [], []
    for level in levels:
        amplitude = float(model_fit.emf_amplitude(level))
        x = amplitude * (np.sin(2 * np.pi * 2.4e9 * time) + np.sin(2 * np.pi * 2.401e9 * time))
        y = a1 * (x - c3 * x**3)
        window = (10e-9, 1.01e-6)
        fundamental.append(20 * math.log10(tone.amplitude(time, y, 2.4e9, *window)))
        im3.append(20 * math.log10(tone.amplitude(time, y, 2.399e9, *window)))
    assert model_fit.intercept_dbm(levels, fundamental, im3) == pytest.approx(expected, abs=0.1)


def test_intercept_outside_the_cubic_region_fails():
    with pytest.raises(FitError):
        model_fit.intercept_dbm([-40, -30], [-20, -10], [-80, -70])
    with pytest.raises(FitError):
        model_fit.intercept_dbm([-40, -39], [-20, -19], [-80, -77])


def test_saturation_level_is_recovered():
    c3, vsat, amplitude = -250.0, 0.03, 0.046
    ratio = model_fit.describing_gain(amplitude, c3, vsat)
    assert ratio < 0.9
    assert model_fit.saturation_fit(amplitude, ratio, c3) == pytest.approx(vsat, rel=1e-6)
    with pytest.raises(FitError):
        model_fit.saturation_fit(amplitude, 1.02, c3)


def test_soft_compression_takes_the_plain_tanh():
    # a cubic of 1000 /V^2 alone folds over at 18 mV, and the measure at 46 mV compresses only to 0.75
    vsat = model_fit.saturation_fit(0.046, 0.75, 1000.0)
    assert vsat == pytest.approx(1 / math.sqrt(3000.0))
    assert model_fit.describing_gain(0.046, 1000.0, vsat) < 0.75


def test_curve_has_its_cubic_at_small_signal():
    x = np.array([1e-4, 2e-4])
    for c3 in (-250.0, 40.0):
        y = model_fit.saturating(x, c3, 0.05)
        assert (x - y) / x**3 == pytest.approx([c3, c3], rel=1e-3)


def test_compression_point():
    levels = np.arange(-40.0, 0.0, 1.0)
    gain = 17 - 0.02 * np.maximum(levels + 25, 0) ** 2
    # 0.02 (P + 25)^2 = 1 at P = -25 + sqrt(50)
    assert model_fit.compression_dbm(levels, gain, 17) == pytest.approx(-25 + math.sqrt(50), abs=0.05)
    with pytest.raises(FitError):
        model_fit.compression_dbm(levels, np.full(levels.shape, 17.0), 17)


def parameters(gain):
    return {"gain0": gain, "fpole0": 2.7e9, "c3": -200.0}


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_each_corner_reads_its_own_row(tmp_path, order):
    values = {"tt": 19.3, "ss_hot": 17.8}
    path = tmp_path / "model_parameters.csv"
    model_fit.write_parameters(path, {corner: parameters(values[corner]) for corner in order})
    assert model_fit.read_parameters(path, "tt")["gain0"] == 19.3
    assert model_fit.read_parameters(path, "ss_hot")["gain0"] == 17.8


def test_missing_or_garbled_table_fails(tmp_path):
    path = tmp_path / "model_parameters.csv"
    with pytest.raises(FitError):
        model_fit.read_parameters(path, "tt")
    model_fit.write_parameters(path, {"tt": parameters(19.3)})
    with pytest.raises(FitError):
        model_fit.read_parameters(path, "ff_cold")
    path.write_text("corner,c3,fpole0,gain0\ntt,-200,2.7e9,nineteen\n")
    with pytest.raises(FitError):
        model_fit.read_parameters(path, "tt")
    path.write_text("corner,c3,fpole0,gain0\ntt,-200,2.7e9\n")
    with pytest.raises(FitError):
        model_fit.read_parameters(path, "tt")
    path.write_text("")
    with pytest.raises(FitError):
        model_fit.read_parameters(path, "tt")


def test_tone_fit_rejects_bad_input():
    with pytest.raises(FitError):
        model_fit.cubic_fit([0.01, 0.02], [0.05, 0.1])
    with pytest.raises(FitError):
        model_fit.cubic_fit([0.01, 0.02, 0.03], [0.05, float("nan"), 0.15])
