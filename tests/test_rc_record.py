import shutil

import pytest

from design import rc_record
from design.runlog import RunError
from tests.conftest import CASES

FIXTURES = CASES / "rc_record"

# Known figures of the two runs: at tt every difference lies inside its tolerance, at ss_hot the noise
# figure, the gain and M3's density miss and M1's density holds
C_ONLY = {
    "tt": {"code": 11, "nf_max_db": 3.4825, "gain_min_db": 17.0047, "m1_density_error_pct": 1.2822,
           "m3_density_error_pct": -1.0127},
    "ss_hot": {"code": 11, "nf_max_db": 4.75, "gain_min_db": 15.8377, "m1_density_error_pct": 2.1309,
               "m3_density_error_pct": -0.1252},
}
RC = {
    "tt": {"code": 11, "nf_max_db": 3.55, "gain_min_db": 16.9, "m1_density_error_pct": 1.9,
           "m3_density_error_pct": -1.5},
    "ss_hot": {"code": 9, "nf_max_db": 8.08, "gain_min_db": 14.0, "m1_density_error_pct": 2.5,
               "m3_density_error_pct": -3.0},
}


def write_run(folder, corner, printed, netlist):
    """One rf run folder as signoff sim leaves it: the netlist, the deck's log with the code, the post's log."""
    run = folder / "spec" / "rf" / corner
    run.mkdir(parents=True)
    shutil.copy(FIXTURES / netlist, run / "cells.spice")
    log = ["Note: Simulation executed from .control section"]
    if "code" in printed:
        log.insert(0, f"code = {printed['code']:g}")
    (run / "run.log").write_text("\n".join(log) + "\n")
    post = [f"{name} = {value:.4f}\n" for name, value in printed.items() if name != "code"]
    (run / "post.log").write_text("".join(post))
    return run


def write_runs(folder, figures, netlist):
    for corner, printed in figures.items():
        write_run(folder, corner, printed, netlist)
    return folder


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """The --out folders of the C-only and the RC run, with the known figures."""
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    c_only = write_runs(tmp_path / "c", C_ONLY, "cells_merged.spice")
    rc = write_runs(tmp_path / "rc", RC, "cells_rc.spice")
    return c_only, rc


def run_main(c_only, rc, capsys):
    status = rc_record.main(["rc_record", str(c_only), str(rc)])
    out, err = capsys.readouterr()
    return status, out, err


def test_known_runs_give_the_known_table(runs, capsys):
    status, out, err = run_main(*runs, capsys)
    assert status == 0, err
    expected = (FIXTURES / "record_table.md").read_text()
    assert expected in out
    assert "at commit abc1234" in out
    assert "sheet and contact resistances (3 resistors)" in out


def test_record_names_both_commands(runs, capsys):
    _, out, _ = run_main(*runs, capsys)
    text = " ".join(out.split())
    assert f"`{rc_record.COMMAND}`" in text
    assert f"the same command with `{rc_record.RC_DEFINES}`" in text
    assert "-D core_paths=design/rc_paths.spice" in rc_record.RC_DEFINES
    assert "outside CI" in text


def test_misses_are_listed_after_the_tables(runs, capsys):
    _, out, _ = run_main(*runs, capsys)
    closing = out.split("| ss_hot | 11 | 9 |\n", 1)[1].strip().splitlines()
    assert closing == [
        "3 of 8 comparisons miss:",
        "",
        "- `rf.nf_max_db` at ss_hot: +3.3300 dB against a tolerance of 0.1 dB",
        "- `rf.gain_min_db` at ss_hot: -1.8377 dB against a tolerance of 0.2 dB",
        "- `rf.m3_density_error_pct` at ss_hot: -2.8748 pp against a tolerance of 1 pp",
        "",
        "The C-only netlist that CI simulates does not stand for the RC extraction of this layout.",
    ]


def test_agreement_everywhere_is_said_so(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("RECORD_COMMIT", "abc1234")
    c_only = write_runs(tmp_path / "c", C_ONLY, "cells_merged.spice")
    rc = write_runs(tmp_path / "rc", C_ONLY, "cells_rc.spice")
    status, out, _ = run_main(c_only, rc, capsys)
    assert status == 0
    assert "missed" not in out
    assert out.strip().splitlines()[-1].startswith("All 8 comparisons hold")


@pytest.mark.parametrize("name, tolerance", [("nf_max_db", 0.1), ("gain_min_db", 0.2),
                                             ("m1_density_error_pct", 1.0), ("m3_density_error_pct", 1.0)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_difference_over_tolerance_is_a_miss_of_either_sign(name, tolerance, sign):
    rc = {corner: dict(printed) for corner, printed in C_ONLY.items()}
    rc["tt"][name] += sign * 1.05 * tolerance
    rc["ss_hot"][name] += sign * 0.95 * tolerance
    rows = {(corner, figure): row for corner, figure, *row in rc_record.compare(C_ONLY, rc)}
    *_, difference, limit, holds = rows[("tt", name)]
    assert difference == pytest.approx(sign * 1.05 * tolerance)
    assert limit == tolerance
    assert not holds
    assert rows[("ss_hot", name)][-1]
    line = next(line for line in rc_record.table(rc_record.compare(C_ONLY, rc)) if "| tt | " in line and name in line)
    assert line.endswith("| missed |")
    assert f"{sign * 1.05 * tolerance:+.4f}" in line


def test_missing_run_fails(runs, capsys):
    c_only, rc = runs
    shutil.rmtree(rc / "spec" / "rf" / "ss_hot")
    status, out, err = run_main(c_only, rc, capsys)
    assert status == 1
    assert out == ""
    assert f"{rc / 'spec' / 'rf' / 'ss_hot' / 'cells.spice'}: no such file" in err


def test_run_without_logs_fails(runs, capsys):
    c_only, rc = runs
    (c_only / "spec" / "rf" / "tt" / "run.log").unlink()
    status, out, err = run_main(c_only, rc, capsys)
    assert (status, out) == (1, "")
    assert "no run.log or command.log" in err


@pytest.mark.parametrize("name", ["code", "nf_max_db", "gain_min_db", "m1_density_error_pct", "m3_density_error_pct"])
def test_missing_figure_fails(runs, capsys, name):
    c_only, rc = runs
    printed = {key: value for key, value in RC["ss_hot"].items() if key != name}
    shutil.rmtree(rc / "spec" / "rf" / "ss_hot")
    write_run(rc, "ss_hot", printed, "cells_rc.spice")
    status, out, err = run_main(c_only, rc, capsys)
    assert (status, out) == (1, "")
    assert f"{rc / 'spec' / 'rf' / 'ss_hot'}: {name} not printed" in err


def test_garbled_figures_fail(runs, capsys):
    c_only, rc = runs
    shutil.copy(FIXTURES / "post_garbled.log", c_only / "spec" / "rf" / "tt" / "post.log")
    status, out, err = run_main(c_only, rc, capsys)
    assert (status, out) == (1, "")
    assert "nf_max_db, m1_density_error_pct not printed" in err


@pytest.mark.parametrize("side, netlist, message", [
    ("c", "cells_rc.spice", "is not the merged C-only netlist (extracted by the project, 6 sub-nodes, 0 transistors without sa)"),
    ("rc", "cells_merged.spice", "is not the RC netlist with stress (extracted by the project, 1 resistors, 0 sub-nodes"),
    ("rc", "cells_magic_c.spice", "is not the RC netlist with stress (extracted by Magic, 0 resistors, 0 sub-nodes"),
    ("rc", "cells_rc_unstressed.spice", "is not the RC netlist with stress (extracted by Magic, 3 resistors, 6 sub-nodes, 2 transistors without sa)"),
    ("rc", "cells_no_ends.spice", "heron_core has no .ends"),
])
def test_run_on_the_wrong_netlist_fails(runs, capsys, side, netlist, message):
    c_only, rc = runs
    folder = c_only if side == "c" else rc
    shutil.copy(FIXTURES / netlist, folder / "spec" / "rf" / "ss_hot" / "cells.spice")
    status, out, err = run_main(c_only, rc, capsys)
    assert (status, out) == (1, "")
    assert message in err


@pytest.mark.parametrize("netlist, expected", [
    ("cells_merged.spice", ("extracted by the project", 1, 0, 0)),
    ("cells_rc.spice", ("extracted by the project", 3, 6, 0)),
    ("cells_rc_unstressed.spice", ("extracted by Magic", 3, 6, 2)),
    ("cells_magic_c.spice", ("extracted by Magic", 0, 0, 2)),
])
def test_only_the_resistors_of_heron_core_count(tmp_path, netlist, expected):
    # Every fixture holds a coil with a resistor after heron_core
    shutil.copy(FIXTURES / netlist, tmp_path / "cells.spice")
    assert rc_record.core_netlist(tmp_path) == expected


def test_record_without_its_commit_fails(runs, capsys, monkeypatch):
    monkeypatch.delenv("RECORD_COMMIT", raising=False)
    status, out, err = run_main(*runs, capsys)
    assert (status, out) == (1, "")
    assert "RECORD_COMMIT is not set" in err


def test_wrong_arguments_give_usage(capsys):
    assert rc_record.main(["rc_record", "one"]) == 2
    assert "python3 -m design.rc_record C_ONLY RC" in capsys.readouterr().err
