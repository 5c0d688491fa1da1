import importlib.util
import json

import pytest

from tests.conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TIMING_LOG = """checks begin
checks end
worst slack max 28.8269
worst slack min 0.1002
Startpoint: rst_n (input port clocked by clk)
"""

VIOLATIONS = """violation type: Short
\tsrcs: net:_013_ net:cycle\\[3\\]
\tbbox = (31.9000, 50.0800) - (32.0400, 50.2200) on Layer met1
violation type: Short
\tsrcs: net:cycle\\[0\\] net:cycle\\[2\\]
\tbbox = (37.8800, 50.4200) - (38.0200, 50.5750) on Layer met1
"""


def routed(tmp_path, count, report):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    listing = tmp_path / "5_route_drc.rpt"
    listing.write_text(report)
    return metrics, listing


def test_slack_is_read_from_the_timing_log():
    assert flow.read_slack(TIMING_LOG) == (28.8269, 0.1002)


@pytest.mark.parametrize("garbled", ["28.8x269", "INF", "nan", "", "2.8.1"])
def test_a_garbled_slack_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.read_slack(TIMING_LOG.replace("worst slack max 28.8269", f"worst slack max {garbled}"))


def test_a_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="0 lines of worst min"):
        flow.read_slack(TIMING_LOG.replace("worst slack min 0.1002\n", ""))


def test_unchecked_paths_fail():
    warning = "checks begin\nWarning: There are 8 unconstrained endpoints.\n  done\nchecks end\n"
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.read_slack(TIMING_LOG.replace("checks begin\nchecks end\n", warning))
    with pytest.raises(flow.FlowError, match="no constraint check"):
        flow.read_slack(TIMING_LOG.replace("checks end\n", ""))


def test_violations_are_counted_from_metrics_and_report(tmp_path):
    assert flow.read_drc_count(*routed(tmp_path, 0, "")) == 0
    assert flow.read_drc_count(*routed(tmp_path, 2, VIOLATIONS)) == 2


def test_disagreeing_counts_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="report lists 2"):
        flow.read_drc_count(*routed(tmp_path, 0, VIOLATIONS))


@pytest.mark.parametrize("count", ["0", None, -1, 1.5, True])
def test_a_garbled_violation_count_fails(tmp_path, count):
    with pytest.raises(flow.FlowError, match="no count"):
        flow.read_drc_count(*routed(tmp_path, count, ""))


def test_missing_or_broken_routing_reports_fail(tmp_path):
    metrics, listing = routed(tmp_path, 0, "")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_drc_count(metrics, tmp_path / "absent.rpt")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_drc_count(tmp_path / "absent.json", listing)
    metrics.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_drc_count(metrics, listing)


def test_the_constraints_derate_five_percent():
    assert flow.read_derates(flow.CONSTRAINTS.read_text()) == {"early": 0.95, "late": 1.05}


def test_a_weaker_or_missing_derate_fails():
    text = flow.CONSTRAINTS.read_text()
    with pytest.raises(flow.FlowError, match="late derate is 1.02"):
        flow.read_derates(text.replace("-late -cell_delay -net_delay 1.05", "-late -cell_delay -net_delay 1.02"))
    with pytest.raises(flow.FlowError, match="no early derate"):
        flow.read_derates("\n".join(line for line in text.splitlines() if "-early" not in line))
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.read_derates(text.replace("-early -cell_delay -net_delay", "-early -cell_delay"))


@pytest.mark.parametrize("slack, worst", [
    ({"slow": (12.4, 0.31), "fast": (28.8, 0.10)}, (12.4, 0.10)),
    ({"slow": (28.8, 0.10), "fast": (12.4, 0.31)}, (12.4, 0.10)),
    ({"slow": (-0.5, 0.20), "fast": (3.0, -0.02)}, (-0.5, -0.02)),
    ({"slow": (3.0, -0.02), "fast": (-0.5, 0.20)}, (-0.5, -0.02)),
])
def test_worst_slack_is_the_least_of_each_kind(slack, worst):
    assert flow.worst_slack(slack) == worst


def test_no_timed_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slack({})
