import math

import numpy as np
import pytest

from heron import contributions, rf
from heron.data import read_columns
from tests.test_contributions import write_raw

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


def write_rf_folder(folder, m1_ua=6300.0, m3_ua=1180.0, halves=(150.0, 250.0), gates=(0.80, 0.84, 0.82),
                    probe_ua=200.0):
    frequency = np.linspace(10e6, 20e9, 2000)
    load = np.full(frequency.size, 2.5 + 0j)
    load[(frequency > 1e9) & (frequency < 1.2e9)] = 3.0
    np.savetxt(folder / "ac.txt", np.column_stack([frequency, load.real, load.imag]))
    noise = np.full(frequency.size, math.sqrt(4 * rf.BOLTZMANN * 290 * 50))
    np.savetxt(folder / "noise.txt", np.column_stack([frequency, noise]))
    for name, grid, s11 in (("sp.txt", frequency, 0.3), ("sp_log.txt", np.logspace(7, 10, 50), 0.5)):
        columns = []
        for value in (s11, 4.0, 0.01, 0.2):  # S11, S21, S12, S22, in the order the deck writes them
            columns += [grid, np.full(grid.size, value), np.zeros(grid.size)]
        np.savetxt(folder / name, np.column_stack(columns))
    write_raw(folder / "contributions.raw", frequencies=(0.8e9, 2.5e9), vectors={
        "inoise_spectrum": [1e-9, 1e-9],
        **{f"onoise.m.{head}msky130_fd_pr__nfet_01v8": [1.0, 1.0]
           for _, heads in contributions.GROUPS for head in heads[:1]},
        "onoise_spectrum": [math.sqrt(len(contributions.GROUPS))] * 2,
    })
    (folder / "stages.txt").write_text(f"1.8 {m1_ua} 1.8 0.84 1.8 {m3_ua} 1.8 0.86\n")
    (folder / "replica.txt").write_text(f"1.8 {halves[0]} 1.8 35 1.8 0.5 1.8 {halves[1]} 1.8 35 1.8 0.47 "
                                        f"1.8 {gates[0]} 1.8 {gates[1]} 1.8 {gates[2]} "
                                        f"1.8 {probe_ua} 1.8 35 1.8 0.49\n")


def test_rf_post_reads_its_files(tmp_path):
    write_rf_folder(tmp_path)

    from heron import post_rf

    values = post_rf.figures(tmp_path)
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert values["flatness_db"] == pytest.approx(20 * math.log10(6 / 5), abs=1e-9)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    # S11 comes from the linear grid alone, K and Delta from both: the log grid's S11 of 0.5 sets them
    assert values["delta_max"] == pytest.approx(0.5 * 0.2 - 4.0 * 0.01, abs=1e-9)
    assert values["k_min"] == pytest.approx(rf.rollett(0.5, 0.01, 4.0, 0.2)[0], rel=1e-9)
    share = 100 / len(contributions.GROUPS)
    assert values["noise_2g5_m1_pct"] == pytest.approx(share)
    assert values["noise_2g5_follower_pct"] == pytest.approx(share)
    assert values["noise_0g8_lg_pct"] == pytest.approx(share)


def test_rf_post_takes_the_replica_density_from_the_fingers_on_the_stage_gate(tmp_path):
    # replica fingers of 35 um at 8.1 uA/um; M3 at 9 uA/um is 10 % over them
    write_rf_folder(tmp_path, m1_ua=960 * 6.0, m3_ua=180 * 9.0, halves=(35 * 4.0, 35 * 16.0),
                    gates=(0.80, 0.84, 0.82), probe_ua=35 * 8.1)

    from heron import post_rf

    values = post_rf.figures(tmp_path)
    assert values["m1_density_ua_um"] == pytest.approx(6.0)
    assert values["replica_density_ua_um"] == pytest.approx(8.1)
    assert values["replica_vds"] == pytest.approx(0.49)
    assert values["m3_density_error_pct"] == pytest.approx(100 * (9.0 / 8.1 - 1))
    assert values["m1_density_error_pct"] == pytest.approx(100 * (6.0 / 9.0 - 1))
    assert values["m1_vds"] == pytest.approx(0.84)


def test_rf_post_interpolates_between_the_halves_on_the_square_root(tmp_path):
    # square roots 2 and 4 a um at 0.80 and 0.84 V: 3 at 0.82 V, so 9 uA/um; 3.5 at 0.83 V
    write_rf_folder(tmp_path, m3_ua=180 * 9.0, halves=(35 * 4.0, 35 * 16.0), gates=(0.80, 0.84, 0.82))

    from heron import post_rf

    values = post_rf.figures(tmp_path)
    assert values["replica_interpolated_ua_um"] == pytest.approx(9.0)
    assert values["m3_interpolated_error_pct"] == pytest.approx(0.0, abs=1e-9)

    write_rf_folder(tmp_path, m3_ua=180 * 9.0, halves=(35 * 16.0, 35 * 4.0), gates=(0.84, 0.80, 0.83))
    from heron.data import MeasurementError
    with pytest.raises(MeasurementError, match="between"):
        post_rf.figures(tmp_path)
    write_rf_folder(tmp_path, m3_ua=180 * 9.0, halves=(35 * 4.0, 35 * 16.0), gates=(0.80, 0.84, 0.83))
    assert post_rf.figures(tmp_path)["replica_interpolated_ua_um"] == pytest.approx(3.5 ** 2)


def test_rf_post_fails_without_the_replica_fingers(tmp_path):
    write_rf_folder(tmp_path)
    (tmp_path / "replica.txt").write_text("1.8 150 1.8 35 1.8 0.5 1.8 250 1.8 35 1.8 0.47 "
                                          "1.8 0.80 1.8 0.84 1.8 0.82\n")

    from heron import post_rf
    from heron.data import MeasurementError

    with pytest.raises(MeasurementError, match="replica.txt"):
        post_rf.figures(tmp_path)
    write_rf_folder(tmp_path, probe_ua=0.0)
    with pytest.raises(MeasurementError, match="not positive"):
        post_rf.figures(tmp_path)


def test_rf_post_fails_without_the_replica_operating_point(tmp_path):
    write_rf_folder(tmp_path)
    (tmp_path / "replica.txt").write_text("1.8 150 1.8 35 1.8 0.5 1.8 150 1.8 35 1.8 0.5\n")

    from heron import post_rf
    from heron.data import MeasurementError

    with pytest.raises(MeasurementError, match="replica.txt"):
        post_rf.figures(tmp_path)
