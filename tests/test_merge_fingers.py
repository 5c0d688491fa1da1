import pytest

from tests.conftest import CASES
from design import merge_fingers

NETLIST = CASES / "extracted_fingers.spice"


def merged(lines):
    text, instances, fingers = merge_fingers.merge(lines)
    return text, instances, fingers


def device(text, name):
    line = next(line for line in text if line.split()[0] == name)
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_group():
    lines = NETLIST.read_text().splitlines()[1:]
    text, instances, fingers = merged(lines)
    assert (instances, fingers) == (3, 5)
    nodes, parameters = device(text, "X0")
    assert nodes == ["a", "b", "c", "vss"]
    assert parameters["m"] == parameters["mult"] == "3"
    assert parameters["w"] == "5" and parameters["l"] == "0.15"
    # X1 has drain and source the other way round: its 0.3 of source area sits on a
    assert float(parameters["ad"]) == pytest.approx((1.8 + 0.3 + 0.9) / 3)
    assert float(parameters["as"]) == pytest.approx((0.9 + 0.9 + 0.9) / 3)
    assert float(parameters["pd"]) == pytest.approx((10.72 + 2.5 + 5.36) / 3)
    assert float(parameters["ps"]) == pytest.approx((5.36 + 5.36 + 5.36) / 3)


def test_other_size_and_other_parts_stay_apart():
    lines = NETLIST.read_text().splitlines()[1:]
    text, _, _ = merged(lines)
    _, narrow = device(text, "X3")
    assert narrow["w"] == "4" and "m" not in narrow
    _, pfet = device(text, "X4")
    assert "m" not in pfet
    assert "X5 a vss vss sky130_fd_pr__res_high_po_5p73 l=1.62" in text
    assert "C0 a vss 1.5e-15" in text
    assert text[0].startswith(".subckt") and text[-1].startswith(".ends")


def test_unreadable_transistor_fails():
    with pytest.raises(ValueError):
        merged(["X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=5 l=0.15"])


def test_multiplied_transistor_fails():
    with pytest.raises(ValueError):
        merged(["X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 m=2"])


def test_netlist_not_from_magic_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text("* heron_core\n.subckt heron_core a\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice")])


def test_written_netlist_names_its_origin(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(["merge_fingers", str(NETLIST), str(target)])
    first = target.read_text().splitlines()[0]
    assert "extracted by Magic" in first and "5 fingers in 3 instances" in first
