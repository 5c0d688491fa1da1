import subprocess
import sys

import pytest

from heron.data import MeasurementError, read_columns
from tests.conftest import ROOT


def run_post(module, folder):
    return subprocess.run([sys.executable, "-m", module, str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("module", ["heron.post_rf", "heron.post_calibration"])
def test_missing_file_fails_with_a_message(tmp_path, module):
    done = run_post(module, tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_file_fails_with_a_message(tmp_path):
    (tmp_path / "ac.txt").write_text("1e9 0.5 0.1\n2e9 0.4 ##garbled\n")
    done = run_post("heron.post_rf", tmp_path)
    assert done.returncode != 0
    assert "not a row of numbers" in done.stderr


def test_short_row_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("1e9 1e-9\n2e9\n")
    with pytest.raises(MeasurementError, match="expected 2"):
        read_columns(tmp_path / "noise.txt", 1)


def test_nan_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("1e9 1e-9\n2e9 nan\n")
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "noise.txt", 1)
