import numpy as np
import pytest

from heron import post_calibration

SUPPLY = 1.8
PERIOD = 50e-9


def write_run(folder, gains_db=(15.0, 17.0), last_change_edge=9, final_code=11, bursts=((100e-9, 130e-9), (900e-9, 930e-9)), stuck_code=None):
    time = np.arange(0, 1000e-9, 20e-12)
    emf = np.zeros(time.size)
    load = np.zeros(time.size)
    for (start, stop), gain in zip(bursts, gains_db):
        on = (time >= start) & (time <= stop)
        emf[on] = 10e-3 * np.sin(2 * np.pi * 1.6e9 * time[on])
        load[on] = 0.5 * 10 ** (gain / 20) * 10e-3 * np.sin(2 * np.pi * 1.6e9 * time[on] + 1.0)
    load += 0.52
    enable = np.where(time > 150e-9, SUPPLY, 0.0)
    clock = np.where(((time - 175e-9) % PERIOD < PERIOD / 2) & (time >= 175e-9), SUPPLY, 0.0)
    first_edge = 175e-9 + 10e-12
    code = np.full(time.size, 16)
    code[time > first_edge + (last_change_edge - 1) * PERIOD + 3e-9] = final_code
    code[(time > first_edge + 3e-9) & (time < first_edge + (last_change_edge - 1) * PERIOD + 3e-9)] = 8
    if stuck_code is not None:
        code[:] = stuck_code
    bits = [np.where((code >> bit) & 1, SUPPLY, 0.0) for bit in (4, 3, 2, 1, 0)]
    columns = []
    for vector in [emf, load, clock, enable, *bits]:
        columns += [time, vector]
    np.savetxt(folder / "tran.txt", np.column_stack(columns))


def test_calibration_figures(tmp_path):
    write_run(tmp_path)
    values = post_calibration.figures(tmp_path)
    assert values["gain_uncal_db"] == pytest.approx(15.0, abs=0.02)
    assert values["gain_1g6_db"] == pytest.approx(17.0, abs=0.02)
    assert values["gain_error_db"] == pytest.approx(17.0 - post_calibration.G_TYP_DB, abs=0.02)
    assert values["settle_cycles"] == 9
    assert values["code"] == 11


@pytest.mark.parametrize("edge", [4, 11])
def test_settle_counts_clock_edges_after_enable(tmp_path, edge):
    write_run(tmp_path, last_change_edge=edge, final_code=21)
    values = post_calibration.figures(tmp_path)
    assert values["settle_cycles"] == edge
    assert values["code"] == 21


def test_one_burst_fails(tmp_path):
    write_run(tmp_path, bursts=((100e-9, 130e-9),))
    with pytest.raises(post_calibration.MeasurementError, match="two tone bursts"):
        post_calibration.figures(tmp_path)


@pytest.mark.parametrize("stuck_code", [16, 0, 31])
def test_code_that_never_moves_fails(tmp_path, stuck_code):
    write_run(tmp_path, stuck_code=stuck_code)
    with pytest.raises(post_calibration.MeasurementError, match="never moved"):
        post_calibration.figures(tmp_path)

