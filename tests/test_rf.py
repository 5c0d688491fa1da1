import math

import numpy as np
import pytest

from heron import rf
from heron.data import read_columns

# Pad of tests/cases/attenuator.cir: 150.476 ohm shunts and a 37.352 ohm series arm between 50 ohm ports
PAD_LOSS_DB = 6.0


def pad_noise_figure(folder):
    _, (noise,) = read_columns(folder / "noise.txt", 1)
    return float(rf.noise_figure_db(noise[0]))


def pad_loss_db(folder):
    _, (load,) = read_columns(folder / "ac.txt", 1, complex_values=True)
    return -float(rf.gain_db(load[0]))


@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_attenuator_at_290_kelvin_has_noise_figure_equal_to_loss(run_case, celsius):
    folder = run_case("attenuator.cir", TEMPERATURE=celsius, PAD_DTEMP=16.85 - celsius)
    assert pad_loss_db(folder) == pytest.approx(PAD_LOSS_DB, abs=0.005)
    assert pad_noise_figure(folder) == pytest.approx(PAD_LOSS_DB, abs=0.005)


@pytest.mark.parametrize("celsius", [27, 85, -40])
def test_attenuator_noise_follows_its_own_temperature(run_case, celsius):
    folder = run_case("attenuator.cir", TEMPERATURE=celsius, PAD_DTEMP=0)
    loss = 10 ** (PAD_LOSS_DB / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    assert pad_noise_figure(folder) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("celsius", [85, -40])
def test_source_noise_is_taken_at_the_circuit_temperature(run_case, celsius):
    folder = run_case("source_noise.cir", TEMPERATURE=celsius)
    _, (noise,) = read_columns(folder / "noise.txt", 1)
    assert noise[0] ** 2 / (4 * rf.BOLTZMANN * (celsius + 273.15) * 50) == pytest.approx(1, rel=1e-4)


def test_noise_figure_of_a_noiseless_amplifier_is_zero():
    assert rf.noise_figure_db(0.0) == 0


def test_noise_figure_doubles_with_equal_noise():
    density = math.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_gain_is_twice_the_load_voltage_over_the_emf():
    assert rf.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert rf.gain_db(1.0, 0.5) == pytest.approx(20 * math.log10(4), abs=1e-12)


def test_rollett_of_a_known_two_port():
    k, delta = rf.rollett(0.5, 0.1, 2.0, 0.5)
    assert delta == pytest.approx(0.05, abs=1e-12)
    assert k == pytest.approx(0.5025 / 0.4, abs=1e-12)


def test_rollett_of_a_series_resistor_between_50_ohm_ports():
    resistance = 50.0
    s11 = resistance / (resistance + 100)
    s21 = 100 / (resistance + 100)
    k, delta = rf.rollett(s11, s21, s21, s11)
    # A series element between equal ports sits exactly on K = 1, whatever its value
    assert delta == pytest.approx(1 / 3, abs=1e-12)
    assert k == pytest.approx(1.0, abs=1e-12)


def test_rollett_takes_the_phase_of_delta():
    _, in_phase = rf.rollett(0.5, 0.1, 0.2, 0.5)
    _, opposed = rf.rollett(0.5, 0.1, -0.2, 0.5)
    assert in_phase == pytest.approx(0.23)
    assert opposed == pytest.approx(0.27)


def test_rf_post_reads_its_files(tmp_path):
    frequency = np.logspace(7, np.log10(20e9), 200)
    load = np.full(frequency.size, 2.5 + 0j)
    load[(frequency > 1e9) & (frequency < 1.2e9)] = 3.0
    np.savetxt(tmp_path / "ac.txt", np.column_stack([frequency, load.real, load.imag]))
    noise = np.full(frequency.size, math.sqrt(4 * rf.BOLTZMANN * 290 * 50))
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, noise]))
    columns = []
    for value in (0.3, 4.0, 0.01, 0.2):  # S11, S21, S12, S22, in the order the deck writes them
        columns += [frequency, np.full(frequency.size, value), np.zeros(frequency.size)]
    np.savetxt(tmp_path / "sp.txt", np.column_stack(columns))

    from heron import post_rf

    values = post_rf.figures(tmp_path)
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert values["flatness_db"] == pytest.approx(20 * math.log10(6 / 5), abs=1e-9)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert values["delta_max"] == pytest.approx(0.3 * 0.2 - 4.0 * 0.01, abs=1e-9)
