import shutil

import pytest

from design import mismatch
from tests.conftest import CASES

NETLIST = CASES / "crossings" / "cells_merged.spice"


def write_runs(folder, gain_error=lambda corner, sample: 0.1 * sample, skip=None):
    """A folder of make mismatch: calibration and rf runs at every corner, nominal and samples."""
    for corner in mismatch.CORNERS:
        for sample in range(mismatch.SAMPLES + 1):
            run = corner if sample == 0 else f"{corner}_sample_{sample}"
            for bench in ("calibration", "rf"):
                path = folder / "spec" / bench / run
                path.mkdir(parents=True)
                shutil.copy(NETLIST, path / "cells.spice")
                if bench == "calibration":
                    lines = [f"code = {10 + sample % 3}", f"gain_error_db = {gain_error(corner, sample)}",
                             "power_mw = 16.0", "settle_cycles = 12"]
                    (path / "run.log").write_text("power_mw = 16.0\n")
                    (path / "post.log").write_text("\n".join(lines) + "\n")
                else:
                    lines = [f"code = {10 + sample % 2}", "nf_max_db = 4.9", "s11_max_db = -8.5",
                             f"m1_density_error_pct = {sample - 4}", f"m3_density_error_pct = {(sample * 7) % 5}",
                             f"m3_density_ua_um = {5 + 0.1 * sample}"]
                    (path / "run.log").write_text("\n".join(lines) + "\n")
                if (bench, run) == skip:
                    (path / ("post.log" if bench == "calibration" else "run.log")).write_text("code = 11\n")
    for sample in range(1, mismatch.COMPARATOR_SAMPLES + 1):
        path = folder / "comparator" / "spec" / "comparator" / f"tt_sample_{sample}"
        path.mkdir(parents=True)
        if ("comparator", sample) != skip:
            (path / "run.log").write_text(f"trip_error_lsb = {0.01 * sample}\n")
        else:
            (path / "run.log").write_text("hold_ok = 1\n")


def main(folder):
    return mismatch.main(["mismatch", str(folder), str(folder / "comparator")])


def test_record_names_commit_core_and_misses(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    write_runs(tmp_path, gain_error=lambda corner, sample: 1.2 if (corner, sample) == ("ss_cold", 4) else 0.1)
    assert main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "at commit abc1234" in out
    assert "the extracted layout" in out
    assert out.count("(missed)") == 1
    assert "| 4 | 11 | 10 | +1.200 (missed) |" in out
    assert "1 of 8 lie outside 1 dB" in out
    assert "## Contributors" in out
    assert "spreads 0.071 LSB sigma" in out


def test_comparator_sample_without_trip_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    write_runs(tmp_path, skip=("comparator", 5))
    assert main(tmp_path) == 1
    assert "printed no trip_error_lsb" in capsys.readouterr().err


@pytest.mark.parametrize("skip", [("calibration", "tt_sample_3"), ("rf", "ff_cold")])
def test_missing_figure_fails(tmp_path, capsys, monkeypatch, skip):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    write_runs(tmp_path, skip=skip)
    assert main(tmp_path) == 1
    assert "not printed" in capsys.readouterr().err


def test_record_without_its_commit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("RECORD_COMMIT", raising=False)
    write_runs(tmp_path)
    assert main(tmp_path) == 1
    assert "RECORD_COMMIT is not set" in capsys.readouterr().err
