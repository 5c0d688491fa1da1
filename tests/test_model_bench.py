import importlib.util
import shutil

import numpy as np
import pytest

from heron import model_fit, rf
from heron.data import MeasurementError, read_columns
from heron.model_fit import FitError
from tests.conftest import CASES, ROOT
from tests.test_model_osdi import compiled  # noqa: F401

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)

# Parameters of tests/cases/model_fit.cir, at code 11
CODE = 11
RIN = 60.0
GAINS = (20.0, 4.0, -2.0, 1.0)
FPOLES = (2.7e9, 0.2e9, 0.0, 0.0)
QPOLES = (1.1, -0.1, 0.0, 0.0)
C3 = 40.0
VSAT = 0.05
NOISE = 2e-9


@pytest.fixture
def fitted_run(compiled, run_case):  # noqa: F811
    return run_case("model_fit.cir")


def test_fit_recovers_the_model(fitted_run):
    parameters, _ = model.fit(fitted_run, CODE)
    assert parameters["code"] == CODE
    assert parameters["rin"] == pytest.approx(RIN, rel=1e-6)
    for name, values in (("gain", GAINS), ("fpole", FPOLES), ("qpole", QPOLES)):
        fitted = [parameters[f"{name}{k}"] for k in range(4)]
        scale = max(abs(value) for value in values)
        assert fitted == pytest.approx(values, abs=1e-6 * scale)

    # the tanh's seventh order reaches c3, about 0.2 %
    assert parameters["c3"] == pytest.approx(C3, rel=0.005)
    assert parameters["vsat"] == pytest.approx(VSAT, rel=1e-3)
    assert parameters["noise"] == pytest.approx(NOISE, rel=1e-6)


def test_fit_figures_at_the_calibrated_code(fitted_run):
    _, figures = model.fit(fitted_run, CODE)
    u = (CODE - 16) / 16
    gain = 10 ** (np.polynomial.polynomial.polyval(u, GAINS) / 20)
    fpole = np.polynomial.polynomial.polyval(u, FPOLES)
    qpole = np.polynomial.polynomial.polyval(u, QPOLES)
    divider = RIN / (RIN + 50)
    pole_pair = abs(model_fit.two_pole(model.SPOT, 1.0, fpole, qpole))

    assert figures["gain_2g4_db"] == pytest.approx(20 * np.log10(2 * divider * gain * pole_pair), abs=1e-4)
    assert figures["nf_2g4_db"] == pytest.approx(float(rf.noise_figure_db(NOISE / (gain * divider))), abs=1e-4)
    assert figures["fpole_ghz"] == pytest.approx(fpole / 1e9, rel=1e-6)
    assert figures["qpole"] == pytest.approx(qpole, rel=1e-6)
    assert figures["iip3_tone_dbm"] == pytest.approx(model_fit.cubic_iip3_dbm(C3 * divider**2), abs=0.02)
    assert figures["tone_compression_db"] > 0.5
    assert figures["model_compression_db"] == pytest.approx(figures["tone_compression_db"], abs=0.01)


def test_fitted_parameters_read_back(fitted_run, tmp_path):
    parameters, _ = model.fit(fitted_run, CODE)
    path = tmp_path / "model_parameters.csv"
    model_fit.write_parameters(path, {"tt": parameters})
    assert model_fit.read_parameters(path, "tt") == pytest.approx(parameters, rel=1e-12)


@pytest.mark.parametrize("name", ["noise.txt", "ac_24.txt", "tone_16.txt"])
def test_fit_with_a_missing_file_fails(fitted_run, name):
    (fitted_run / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        model.fit(fitted_run, CODE)


def test_fit_with_a_garbled_file_fails(fitted_run):
    shutil.copy(CASES / "wrdata_cut_short.txt", fitted_run / "tone_30.txt")
    with pytest.raises(MeasurementError, match="expected 2 finite numbers"):
        model.fit(fitted_run, CODE)


def test_fit_without_compression_fails(fitted_run):
    # the -40 dBm run scaled to the top level, 5 % above the small-signal gain
    time, (signal,) = read_columns(fitted_run / "tone_40.txt", 1)
    scale = 1.05 * model_fit.emf_amplitude(model.TOP_LEVEL_DBM) / model_fit.emf_amplitude(-40)
    np.savetxt(fitted_run / "tone_16.txt", np.column_stack([time, scale * signal]))
    with pytest.raises(FitError, match="no compression"):
        model.fit(fitted_run, CODE)


# Spot frequency

def test_spot_takes_the_point_at_the_frequency():
    frequency = np.linspace(0.8e9, 4e9, 65)
    values = frequency / 1e9
    assert model.spot(frequency, values) == pytest.approx(2.4)
    assert model.spot(frequency, values, where=1.6e9) == pytest.approx(1.6)
    assert model.spot(frequency + 1e3, values) == pytest.approx(2.4)


@pytest.mark.parametrize("frequency", [np.linspace(0.8e9, 4e9, 64), np.linspace(0.8e9, 4e9, 65) + 1e5])
def test_spot_off_the_grid_fails(frequency):
    with pytest.raises(MeasurementError, match="no point at"):
        model.spot(frequency, frequency)


# Code of the replica search

def test_code_from_an_ngspice_search(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    log = model.simulate(tmp_path, "code_search", (CASES / "code_search.cir").read_text(), minutes=1)
    assert model.read_code(log) == 11


@pytest.mark.parametrize("log", [
    "Note: Simulation executed from .control section\n",
    "code = 11\ncode = 12\n",
    "code = 11.5\n",
    "code = 32\n",
    "code = -1\n",
    "code = nan\n",
    "code = eleven\n",
])
def test_missing_or_garbled_code_fails(log):
    with pytest.raises(MeasurementError):
        model.read_code(log)


# Two tones on the model

def write_two_tone(folder, levels_dbm, output):
    """A two_tone_N.txt file for each level, from output(time, EMF amplitude)."""
    time = np.arange(0, model.TWO_TONE_WINDOW[1] + 5e-12, 5e-12)
    for index, level in enumerate(levels_dbm):
        signal = output(time, float(model_fit.emf_amplitude(level)))
        np.savetxt(folder / f"two_tone_{index}.txt", np.column_stack([time, signal]), fmt="%.15e")


def tone(time, frequency):
    return np.sin(2 * np.pi * frequency * time)


def test_two_tones_through_a_known_cubic(tmp_path):
    a1, c3 = 4.0, 60.0
    expected = model_fit.cubic_iip3_dbm(c3)
    levels = [expected - backoff for backoff in model.TWO_TONE_BACKOFF_DB]

    def cubic(time, amplitude):
        x = amplitude * (tone(time, model.SPOT) + tone(time, model.SPOT + model.SPACING))
        return a1 * (x - c3 * x**3)

    write_two_tone(tmp_path, levels, cubic)
    assert model.two_tone(tmp_path, levels) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(2.0, 1.0), (1.0, 2.0)])
def test_two_tone_takes_the_larger_product(tmp_path, lower, upper):
    # IM3 products of r a1 3/4 c3 A^3 meet the fundamentals at the intercept of a cubic r c3
    a1, c3 = 4.0, 60.0
    levels = [model_fit.cubic_iip3_dbm(c3) - backoff for backoff in model.TWO_TONE_BACKOFF_DB]
    low, high = model.SPOT, model.SPOT + model.SPACING

    def products(time, amplitude):
        im3 = a1 * 0.75 * c3 * amplitude**3
        return (a1 * amplitude * (tone(time, low) + tone(time, high))
                + lower * im3 * tone(time, 2 * low - high) + upper * im3 * tone(time, 2 * high - low))

    write_two_tone(tmp_path, levels, products)
    assert model.two_tone(tmp_path, levels) == pytest.approx(model_fit.cubic_iip3_dbm(2 * c3), abs=0.02)


def test_two_tone_with_a_missing_or_garbled_run_fails(tmp_path):
    levels = [-50.0, -44.0]
    write_two_tone(tmp_path, levels, lambda time, amplitude: amplitude * tone(time, model.SPOT))
    (tmp_path / "two_tone_1.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        model.two_tone(tmp_path, levels)
    shutil.copy(CASES / "wrdata_cut_short.txt", tmp_path / "two_tone_1.txt")
    with pytest.raises(MeasurementError, match="expected 2 finite numbers"):
        model.two_tone(tmp_path, levels)


def test_two_tone_with_a_flat_product_fails(tmp_path):
    levels = [-50.0, -44.0]
    low, high = model.SPOT, model.SPOT + model.SPACING

    def floor(time, amplitude):
        return amplitude * (tone(time, low) + tone(time, high)) + 1e-9 * tone(time, 2 * low - high)

    write_two_tone(tmp_path, levels, floor)
    with pytest.raises(FitError, match="not 1 and 3"):
        model.two_tone(tmp_path, levels)
