import json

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


def write_stress(path, devices):
    path.write_text(json.dumps({"devices": [
        {"kind": kind, "gate": gate, "sides": sides, "w": w, "l": l, "fingers": fingers}
        for kind, gate, sides, w, l, fingers in devices]}))
    return path


# The drawn fingers of extracted_fingers.spice: X0 to X2 in one island of three, X3 and X4 alone
DRAWN = [
    ("n", "b", ["c", "a"], 5.0, 0.15, [[0.36, 1.38], [0.87, 0.87], [1.38, 0.36]]),
    ("n", "b", ["a", "c"], 4.0, 0.15, [[0.36, 0.36]]),
    ("p", "b", ["vdd", "a"], 4.0, 0.5, [[0.36, 0.36]]),
]


def test_lone_finger_keeps_its_own_sa():
    assert merge_fingers.equivalent_sa([(0.36, 0.36)], 0.15) == pytest.approx(0.36)


def test_island_sa_is_the_mean_stress():
    fingers = [(0.36, 1.38), (0.87, 0.87), (1.38, 0.36)]
    mean = sum(1 / (a + 0.075) + 1 / (b + 0.075) for a, b in fingers) / 6
    sa = merge_fingers.equivalent_sa(fingers, 0.15)
    assert 1 / (sa + 0.075) == pytest.approx(mean)
    # the middle finger's 0.87 um either side lies between the ends' and the result
    assert 0.36 < sa < 0.87


def test_groups_take_their_drawn_stress(tmp_path):
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", DRAWN))
    text, _, _ = merge_fingers.merge(NETLIST.read_text().splitlines()[1:], stress)
    _, group = device(text, "X0")
    _, lone = device(text, "X3")
    assert float(group["sa"]) == float(group["sb"]) == pytest.approx(
        merge_fingers.equivalent_sa([(0.36, 1.38), (0.87, 0.87), (1.38, 0.36)], 0.15), abs=1e-4)
    assert float(lone["sa"]) == pytest.approx(0.36)


def test_extracted_transistor_without_drawn_fingers_fails(tmp_path):
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", DRAWN[:2]))
    with pytest.raises(ValueError, match="no drawn fingers"):
        merge_fingers.merge(NETLIST.read_text().splitlines()[1:], stress)


def test_finger_count_that_differs_fails(tmp_path):
    short = [("n", "b", ["c", "a"], 5.0, 0.15, [[0.36, 0.87], [0.87, 0.36]])] + DRAWN[1:]
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", short))
    with pytest.raises(ValueError, match="3 fingers extracted and 2 drawn"):
        merge_fingers.merge(NETLIST.read_text().splitlines()[1:], stress)


def test_drawn_transistor_missing_from_the_extraction_fails(tmp_path):
    extra = DRAWN + [("n", "z", ["a", "c"], 5.0, 0.15, [[0.36, 0.36]])]
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", extra))
    with pytest.raises(ValueError, match="missing from the extraction"):
        merge_fingers.merge(NETLIST.read_text().splitlines()[1:], stress)


def test_garbled_stress_file_fails(tmp_path):
    path = tmp_path / "stress.json"
    path.write_text('{"devices": [{"kind": "n"')
    with pytest.raises(ValueError):
        merge_fingers.load_stress(path)


def test_netlist_not_from_magic_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text("* heron_core\n.subckt heron_core a\n.ends\n")
    stress = write_stress(tmp_path / "stress.json", DRAWN)
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers", str(source), str(stress), str(tmp_path / "out.spice")])


def test_written_netlist_names_its_origin(tmp_path):
    target = tmp_path / "merged.spice"
    stress = write_stress(tmp_path / "stress.json", DRAWN)
    merge_fingers.main(["merge_fingers", str(NETLIST), str(stress), str(target)])
    first = target.read_text().splitlines()[0]
    assert "extracted by Magic" in first and "5 fingers in 3 instances" in first
    assert "sa and sb from the layout script" in first


RC_LINES = [
    ".subckt heron_core a b c vdd vss",
    "X0 a__n1 b__n2 c vss__n3 sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0.9 ps=5.36 w=5 l=0.15",
    "X1 c__n4 b__n5 a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.3 ps=2.5 w=5 l=0.15",
    "X2 a b__n6 c__n7 vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15",
    "X3 a b c vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.15",
    "X4 vdd b__n8 a vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5",
    "Rw0 b b__n2 12.5",
    ".ends heron_core",
]


def test_kept_fingers_on_sub_nodes_take_their_group_stress(tmp_path):
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", DRAWN))
    text = merge_fingers.keep_fingers(RC_LINES, stress)
    island = merge_fingers.equivalent_sa([(0.36, 1.38), (0.87, 0.87), (1.38, 0.36)], 0.15)
    for name in ("X0", "X1", "X2"):
        nodes, parameters = device(text, name)
        assert float(parameters["sa"]) == float(parameters["sb"]) == pytest.approx(island, abs=1e-4)
        assert "m" not in parameters
    assert device(text, "X0")[0] == ["a__n1", "b__n2", "c", "vss__n3"]
    assert float(device(text, "X3")[1]["sa"]) == pytest.approx(0.36)
    assert "Rw0 b b__n2 12.5" in text


def test_kept_fingers_that_no_drawn_transistor_has_fail(tmp_path):
    stress = merge_fingers.load_stress(write_stress(tmp_path / "stress.json", DRAWN[:1] + DRAWN[2:]))
    with pytest.raises(ValueError, match="no drawn fingers"):
        merge_fingers.keep_fingers(RC_LINES, stress)
