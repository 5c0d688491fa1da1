import json

import pytest

from design import path_resistance
from tests.conftest import CASES

KNOWN = CASES / "path_resistance" / "known.spice"


def network(text):
    return path_resistance.read(text.splitlines())


def test_known_network():
    resistors, transistors = network(KNOWN.read_text())
    ohm = {name: path_resistance.path(resistors, transistors, port, terminal)
           for name, (port, terminal) in path_resistance.PATHS.items()}
    assert ohm["g1"] == (pytest.approx(1.5), 2)
    assert ohm["s1"] == (pytest.approx(0.3), 2)
    assert ohm["s2"] == (0.0, 1)
    assert ohm["cascode_gate"] == (pytest.approx(3.0), 1)


def test_command_prints_a_line_a_path_with_the_estimates(tmp_path, capsys):
    estimates = tmp_path / "paths.json"
    estimates.write_text(json.dumps({"g1_ohm": 1.4, "as_magic_lumps": {"g1_ohm": 2.8}}))
    path_resistance.main(["path_resistance", str(KNOWN), str(estimates)])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines] == [
        ["g1", "1.500"], ["s1", "0.300"], ["s2", "0.000"], ["cascode_gate", "3.000"]]
    assert "layout estimate 1.400 ohm (2.800 as Magic lumps" in lines[0]


def test_missing_net_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("X3 "))
    resistors, transistors = network(text)
    with pytest.raises(ValueError, match="no transistor channel on net s2"):
        path_resistance.path(resistors, transistors, "s2", "channel")
    netlist = tmp_path / "no_s2.spice"
    netlist.write_text(text)
    with pytest.raises(SystemExit, match="s2"):
        path_resistance.main(["path_resistance", str(netlist)])


def test_terminal_not_joined_by_resistors_fails():
    text = KNOWN.read_text().replace("R10 vdd vdd__t3 3\n", "")
    resistors, transistors = network(text)
    with pytest.raises(ValueError, match="not joined to vdd"):
        path_resistance.path(resistors, transistors, "vdd", "gate")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="cannot read netlist line: R0 g1 g1__t1"):
        network((CASES / "path_resistance" / "garbled.spice").read_text())
    with pytest.raises(ValueError, match="cannot read"):
        network("X0 mid g1 sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")
    with pytest.raises(ValueError, match="no transistors"):
        network("* empty\n.subckt heron_core g1\n.ends\n")
    with pytest.raises(SystemExit, match="garbled.spice"):
        path_resistance.main(["path_resistance", str(CASES / "path_resistance" / "garbled.spice")])
