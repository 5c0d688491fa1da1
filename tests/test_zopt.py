import os
import subprocess
import sys

import pytest

from design import zopt
from tests.conftest import ROOT


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(zopt.DesignError, match="PDK_ROOT is not set"):
        zopt.build_deck(zopt.frequencies(1e9, 2e9, 0.5e9), zopt.LS_DEFAULT, "tt", 27, ROOT / "cells", 960.0)
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(zopt.DesignError, match="PDK_ROOT is not set"):
        zopt.model_library()


def test_kit_root_without_the_models_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(zopt.DesignError, match="model library not found"):
        zopt.model_library()


def run_zopt(tmp_path, environment):
    """zopt as make runs it, into a scratch folder; the table would go to tmp_path/doc."""
    return subprocess.run([sys.executable, "-m", "design.zopt", "--out", str(tmp_path / "doc"),
                           "--keep", str(tmp_path / "run")], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_the_command_fails_and_writes_nothing(tmp_path):
    done = run_zopt(tmp_path, {"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert not (tmp_path / "doc").exists()


def test_the_table_needs_the_commit_of_its_run(tmp_path):
    done = run_zopt(tmp_path, {"PATH": "/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"]})
    assert done.returncode == 1
    assert "RECORD_COMMIT is not set" in done.stderr
    assert not (tmp_path / "doc").exists()
