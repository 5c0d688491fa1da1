import json
import re
import subprocess
import sys

import pytest

from design.merge_fingers import equivalent_sa
from tests.conftest import ROOT


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """The folder of a fresh run of the layout script."""
    folder = tmp_path_factory.mktemp("layout")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "heron_core.py"), str(folder / "heron_core.gds")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def drawn(layout):
    """sa of each drawn transistor's group, keyed by gate and sides."""
    table = json.loads((layout / "heron_core.stress.json").read_text())["devices"]
    return {(entry["gate"], *sorted(entry["sides"])): (len(entry["fingers"]), equivalent_sa(entry["fingers"], entry["l"]))
            for entry in table}


def typed_sa(path, pattern):
    line = next(line for line in (ROOT / path).read_text().splitlines() if re.match(pattern, line))
    sa = re.search(r"\bsa=([0-9.]+)", line)
    sb = re.search(r"\bsb=([0-9.]+)", line)
    assert sa and sb, line
    assert sa.group(1) == sb.group(1), line
    return float(sa.group(1))


def test_stage_devices_and_copies_share_their_islands(drawn):
    m1 = drawn["g1", "s1", "xstage1_mid"]
    i1 = drawn["vb1", "xmirror_m1", "xmirror_s1"]
    m3 = drawn["xstage2_g3", "s2", "xstage2_n3"]
    i3 = drawn["vb2", "s2", "xmirror_m3"]
    assert [count for count, _ in (m1, i1, m3, i3)] == [192, 12, 36, 12]
    assert i1[1] == pytest.approx(m1[1], abs=1e-6)
    assert m3[1] == pytest.approx(m1[1], abs=1e-6)
    assert i3[1] == pytest.approx(m1[1], abs=1e-6)


def test_replica_halves_and_probe_carry_the_stage_islands(drawn):
    stage = drawn["g1", "s1", "xstage1_mid"][1]
    assert typed_sa("cells/cal_replica.spice", r"xh1 ") == pytest.approx(stage, abs=1e-4)
    assert typed_sa("cells/cal_replica.spice", r"xh2 ") == pytest.approx(stage, abs=1e-4)
    assert typed_sa("benches/rf.sp", r"xprobe ") == pytest.approx(stage, abs=1e-4)


def test_follower_sink_carries_its_diode_island(drawn):
    count, diode = drawn["vbsf", "vbsf", "vss"]
    assert count == 1
    assert typed_sa("cells/source_follower.spice", r"xm6 ") == pytest.approx(diode, abs=1e-4)


def test_benches_carry_the_layout_path_estimates(layout):
    paths = json.loads((layout / "heron_core.paths.json").read_text())
    params = dict(re.findall(r"(path_\w+_ohm)=([0-9.]+)", (layout / "heron_core.paths.spice").read_text()))
    assert float(params["path_g1_ohm"]) == pytest.approx(paths["g1_ohm"])
    assert float(params["path_s1_ohm"]) == pytest.approx(paths["s1_ohm"])
    text = (ROOT / "cells" / "heron_lna.spice").read_text()
    assert re.search(r"^rpath_g1 gate g1 \{path_g1_ohm\}$", text, re.MULTILINE)
    assert re.search(r"^rpath_s1 s1 source \{path_s1_ohm\}$", text, re.MULTILINE)
    config = (ROOT / "signoff" / "heron.toml").read_text()
    assert 'core_paths = "build/gds/heron_core.paths.spice"' in config


def test_copy_source_strips_follow_the_s1_path(layout):
    paths = json.loads((layout / "heron_core.paths.json").read_text())
    text = (ROOT / "cells" / "bias_mirror.spice").read_text()
    strips = len(re.findall(r"^xg1_\d+ s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62$", text, re.MULTILINE))
    # Ls is 1 nH of the coil model, 0.503 ohm at DC, and one unit strip is about 169 ohm at tt. The
    # copy's own source wiring, about 4.4 ohm in Magic's RC extraction, is in no C-only netlist, so
    # the strips sit between the copy that CI simulates and the drawn one.
    wanted = 16 * (0.503 + paths["s1_ohm"])
    assert wanted - 4.4 < 169 / strips < wanted
