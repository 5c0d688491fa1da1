import shutil
import subprocess

import numpy as np
import pytest

from heron import model_fit, tone
from heron.data import read_columns
from tests.conftest import ROOT


@pytest.fixture
def compiled(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "heron_lna.va"), "-o", str(tmp_path / "heron_lna.osdi")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("code, gain_db, fpole", [(16, 20.0, 2.7e9), (0, 13.0, 2.5e9)])
def test_model_gain_poles_and_noise(compiled, run_case, code, gain_db, fpole):
    folder = run_case("model_spot.cir", CODE=code)
    pole_pair = abs(model_fit.two_pole(2.4e9, 1.0, fpole, 1.1))

    # 50 ohm into rin of 50 ohm halves the EMF, and the rf bench's gain is twice the output over the EMF
    frequency, (output,) = read_columns(folder / "ac.txt", 1, complex_values=True)
    assert 20 * np.log10(2 * abs(output[1])) == pytest.approx(gain_db + 20 * np.log10(pole_pair), abs=1e-3)

    frequency, (noise,) = read_columns(folder / "noise.txt", 1)
    assert noise[1] == pytest.approx(2e-9 * pole_pair, rel=1e-3)


def test_model_cubic_term(compiled, run_case):
    folder = run_case("model_spot.cir", CODE=16)
    amplitudes, fundamentals = [], []
    for index in (1, 2, 3):
        time, (inner, output) = read_columns(folder / f"tone_{index}.txt", 2)
        amplitudes.append(tone.amplitude(time, inner, 2.4e9, 5e-9, 10e-9))
        fundamentals.append(tone.amplitude(time, output, 2.4e9, 5e-9, 10e-9))
    assert model_fit.cubic_fit(amplitudes, fundamentals)[1] == pytest.approx(40, rel=0.02)
