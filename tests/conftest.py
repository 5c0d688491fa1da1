import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_case(tmp_path):
    """Run a deck of tests/cases in a folder of its own, with words replaced, and return the folder."""

    def run(name, **words):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        text = (CASES / name).read_text().replace("CELLS", str(ROOT / "cells"))
        for word, value in words.items():
            text = text.replace(word, str(value))
        deck = tmp_path / name
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run
