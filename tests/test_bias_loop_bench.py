import importlib.util
import shutil

import numpy as np
import pytest

from heron.data import MeasurementError
from tests.conftest import CASES, ROOT

specification = importlib.util.spec_from_file_location("bias_loop_bench", ROOT / "benches" / "bias_loop.py")
bias_loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bias_loop)

FREQUENCY = np.logspace(3, 10, 141)
RUNS = [(f"{probe}_{condition}", terminal == "drain")
        for condition, _, _ in bias_loop.CONDITIONS for probe, _, terminal in bias_loop.LOOPS]


def two_poles(second):
    s = 1j * FREQUENCY
    return 1000 / ((1 + s / 1e4) * (1 + s / second))


def write_probe(folder, stem, gain, at_driver):
    """Probe runs whose double injection gives the loop gain, with Tv = Ti = 2 T + 1."""
    ratio = 2 * gain + 1
    if at_driver:
        ratio = 1 / ratio
    forward = 1 / (1 + ratio)
    for suffix, vector in (("v", forward), ("i", -forward)):
        np.savetxt(folder / f"{stem}_{suffix}.txt", np.column_stack([FREQUENCY, vector.real, vector.imag]))


def write_loops(folder, weakest):
    # Second pole at the weak loop's unity-gain frequency gives 51.8 degrees, far above it about 90
    for stem, at_driver in RUNS:
        write_probe(folder, stem, two_poles(1e7 if stem == weakest else 1e15), at_driver)


@pytest.mark.parametrize("weakest", [RUNS[0][0], RUNS[-1][0]])
def test_least_margin_is_the_weakest_loop(tmp_path, weakest):
    write_loops(tmp_path, weakest)
    found, least = bias_loop.margins(tmp_path)
    assert list(found) == [stem for stem, _ in RUNS]
    assert least == pytest.approx(51.8, abs=0.3)
    assert found[weakest][0] == least
    assert found[weakest][1] == pytest.approx(0.786e7, rel=0.02)
    assert all(margin > 89 for stem, (margin, _) in found.items() if stem != weakest)


def test_a_missing_or_garbled_run_fails(tmp_path):
    write_loops(tmp_path, RUNS[0][0])
    stem = RUNS[-1][0]
    (tmp_path / f"{stem}_i.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        bias_loop.margins(tmp_path)
    shutil.copy(CASES / "wrdata_cut_short.txt", tmp_path / f"{stem}_i.txt")
    with pytest.raises(MeasurementError, match="expected 3 finite numbers"):
        bias_loop.margins(tmp_path)


def test_runs_with_different_sweeps_fail(tmp_path):
    write_loops(tmp_path, RUNS[0][0])
    stem = RUNS[1][0]
    rows = np.loadtxt(tmp_path / f"{stem}_i.txt")
    np.savetxt(tmp_path / f"{stem}_i.txt", rows[:-1])
    with pytest.raises(MeasurementError, match="different sweeps"):
        bias_loop.margins(tmp_path)
