import importlib.util
import os
import subprocess
import sys

import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "benches" / "logic.py"
specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)

NAMES = ["failures", "codes_checked"]


def test_summary_reads_the_counts_among_failure_lines():
    text = "FAIL at 100 ns: code is 3, expected 2\nfailures = 1\ncodes_checked = 32\n"
    assert logic.summary(text, NAMES) == {"failures": 1, "codes_checked": 32}


def test_missing_summary_line_fails():
    with pytest.raises(logic.BenchError, match="no summary line for codes_checked"):
        logic.summary("failures = 0\n", NAMES)


@pytest.mark.parametrize("word", ["", "x", "-1", "3.5", "0x10", "nan"])
def test_garbled_count_fails(word):
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.summary(f"failures = {word}\ncodes_checked = 32\n", NAMES)


def test_repeated_summary_line_fails():
    with pytest.raises(logic.BenchError, match="printed twice"):
        logic.summary("failures = 0\nfailures = 0\ncodes_checked = 32\n", NAMES)


def fake_tools(folder, output, status=0):
    """An iverilog that builds nothing and a vvp that prints the given output."""
    tools = folder / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    return tools


def run_bench(folder, tools):
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("output, status", [
    ("failures = 0\\n", 0),
    ("failures = 0\\ncodes_checked = ??\\n", 0),
    ("failures = 0\\ncodes_checked = 32\\nreset_checks = 10\\nreset_unknowns = 0\\n", 1),
    ("", 0),
])
def test_bench_prints_no_figure_when_a_run_does_not_report(tmp_path, output, status):
    done = run_bench(tmp_path, fake_tools(tmp_path, output, status))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error: logic" in done.stderr


def test_reset_test_that_looked_at_nothing_fails(tmp_path):
    output = "failures = 0\\ncodes_checked = 32\\nreset_checks = 0\\nreset_unknowns = 0\\n"
    done = run_bench(tmp_path, fake_tools(tmp_path, output))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    done = run_bench(tmp_path, empty)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
