import shutil

import pytest

from design import crossings
from design.runlog import RunError
from tests.conftest import CASES

NETLISTS = CASES / "crossings"


def run_folder(folder, bench, crossing, netlist):
    run = folder / "spec" / bench / crossing
    run.mkdir(parents=True)
    shutil.copy(NETLISTS / netlist, run / "cells.spice")
    (run / "run.log").write_text("code = 11\n")
    return run


def crossings_folder(folder, netlists):
    """A run folder of make crossings with the runs that hold heron_core on these netlists."""
    (folder / "spec").mkdir()
    shutil.copy(NETLISTS / "table.md", folder / "spec" / "table.md")
    for (bench, crossing), netlist in netlists.items():
        run_folder(folder, bench, crossing, netlist)
    return folder


@pytest.mark.parametrize("netlist, source", [
    ("cells_extracted.spice", "extracted"),
    ("cells_merged.spice", "extracted"),
    ("cells_schematic.spice", "schematic"),
])
def test_core_source_from_the_netlist(tmp_path, netlist, source):
    assert crossings.core_source(run_folder(tmp_path, "rf", "tt_cold_highv", netlist)) == source


@pytest.mark.parametrize("netlist, message", [
    ("cells_no_core.spice", "0 subcircuits heron_core"),
    ("cells_unnamed_extraction.spice", "says neither 'extracted by Magic' nor 'extracted by the project'"),
])
def test_netlist_without_a_named_core_fails(tmp_path, netlist, message):
    with pytest.raises(RunError, match=message):
        crossings.core_source(run_folder(tmp_path, "rf", "tt_cold_highv", netlist))


def test_run_without_a_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="no such file"):
        crossings.core_source(tmp_path)


def every_run(netlist):
    return {(bench, crossing): netlist for bench in crossings.CORE_BENCHES for crossing in crossings.CROSSINGS}


@pytest.mark.parametrize("netlist, core, other", [
    ("cells_extracted.spice", "the extracted layout", "its schematic"),
    ("cells_schematic.spice", "its schematic", "the extracted layout"),
])
def test_record_states_the_core_of_its_runs(tmp_path, capsys, monkeypatch, netlist, core, other):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    crossings_folder(tmp_path, every_run(netlist))
    assert crossings.main(["crossings", str(tmp_path)]) == 0
    header = " ".join(capsys.readouterr().out.split("## Rows at the crossings")[0].split())
    assert f"heron_core in the startup, bias_loop, rf and calibration runs is {core}" in header
    assert other not in header
    assert "at commit abc1234" in header


def test_record_without_its_commit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("RECORD_COMMIT", raising=False)
    crossings_folder(tmp_path, every_run("cells_extracted.spice"))
    assert crossings.main(["crossings", str(tmp_path)]) == 1
    assert "RECORD_COMMIT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("odd", [("startup", "ss_cold_reslow"), ("calibration", "ss_hot_reslow")])
def test_mixed_runs_fail(tmp_path, capsys, monkeypatch, odd):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    netlists = every_run("cells_extracted.spice")
    netlists[odd] = "cells_schematic.spice"
    crossings_folder(tmp_path, netlists)
    assert crossings.main(["crossings", str(tmp_path)]) == 1
    assert f"schematic in {tmp_path / 'spec' / odd[0] / odd[1]}" in capsys.readouterr().err


@pytest.mark.parametrize("netlist", ["cells_no_core.spice", "cells_unnamed_extraction.spice"])
def test_record_without_a_named_core_fails(tmp_path, capsys, monkeypatch, netlist):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    netlists = every_run("cells_extracted.spice")
    netlists[("rf", "tt_cold_highv")] = netlist
    crossings_folder(tmp_path, netlists)
    assert crossings.main(["crossings", str(tmp_path)]) == 1
    assert "error: crossings:" in capsys.readouterr().err


def test_record_without_core_runs_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    crossings_folder(tmp_path, {("comparator", "tt_cold_highv"): "cells_no_core.spice"})
    assert crossings.main(["crossings", str(tmp_path)]) == 1
    assert "no run of startup, bias_loop, rf, calibration" in capsys.readouterr().err
