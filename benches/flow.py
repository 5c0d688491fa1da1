#!/usr/bin/env python3
"""Command bench flow: heron_cal through the stock ORFS sky130hd flow, then its routing violations and
the worst setup and hold slack over the flow's slow and fast corners.

Run by signoff from the project's root with SIGNOFF_DIR set, or by hand into build/flow.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"

PLATFORM = "sky130hd"
DESIGN = "heron_cal"
VARIANT = "heron"
DERATES = {"early": 0.95, "late": 1.05}

FLOW_MINUTES = 20
TIMING_MINUTES = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    return float(text)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# Report parsing

def read_derates(sdc_text):
    """The early and late derates that the constraints set on cell and net delays."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in DERATES if f"-{side}" in words]
        if len(sides) != 1 or "-cell_delay" not in words or "-net_delay" not in words:
            raise FlowError(f"derate line not understood: {line.strip()!r}")
        found[sides[0]] = number(words[-1], f"{sides[0]} derate")
    for side, value in DERATES.items():
        if side not in found:
            raise FlowError(f"the constraints set no {side} derate")
        if abs(found[side] - value) > 1e-9:
            raise FlowError(f"the {side} derate is {found[side]}, not {value}")
    return found


def read_drc_count(metrics_path, report_path):
    """Violations left by detailed routing, from its metrics, checked against its report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{metrics_path} holds no count of routing violations")

    listed = sum(1 for line in read_text(report_path).splitlines() if line.strip().startswith("violation type:"))
    if listed != value:
        raise FlowError(f"the router counts {value} violations and its report lists {listed}")
    return value


def read_slack(log_text):
    """Worst setup and hold slack in ns from one timing session's log."""
    if "checks begin" not in log_text or "checks end" not in log_text:
        raise FlowError("the timing log has no constraint check")
    checks = log_text.split("checks begin", 1)[1].split("checks end", 1)[0].strip()
    if checks:
        raise FlowError(f"the constraints leave paths unchecked: {checks.splitlines()[0]}")

    slack = {}
    for kind in ("max", "min"):
        lines = [line for line in log_text.splitlines() if line.startswith(f"worst slack {kind}")]
        if len(lines) != 1:
            raise FlowError(f"the timing log has {len(lines)} lines of worst {kind} slack")
        slack[kind] = number(lines[0].split()[-1], f"worst {kind} slack")
    return slack["max"], slack["min"]


# Flow

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return Path(home)


def make(home, work, targets, log):
    """Run the stock flow's Makefile in the run folder, so that nothing lands under FLOW_HOME."""
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "NUM_CORES=2", *targets]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, text=True,
                              timeout=FLOW_MINUTES * 60)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed, see {log}")
    return read_text(log)


def corner_libraries(home, work, folder):
    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    text = make(home, work, [f"print-{name}" for name in names], folder / "corners.log")
    values = {}
    for name in names:
        found = re.search(rf"^{name}: (.+)$", text, re.M)
        if not found:
            raise FlowError(f"the flow sets no {name}")
        values[name] = found.group(1).split()
    if values["CORNERS"] != ["slow", "fast"]:
        raise FlowError(f"the flow's corners are {' '.join(values['CORNERS'])}, not slow and fast")

    libraries = {}
    for corner in values["CORNERS"]:
        libraries[corner] = values[f"{corner.upper()}_LIB_FILES"]
        for library in libraries[corner]:
            if not Path(library).is_file():
                raise FlowError(f"{library} is missing")
    return libraries


def timing_script(libraries, results):
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {CONSTRAINTS}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        'puts "checks begin"',
        "check_setup -verbose",
        'puts "checks end"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
    ]
    return "\n".join(lines) + "\n"


def retime(corner, libraries, results, folder):
    """Worst slack of the routed block with one corner's views alone. A session that holds both corners
    can mix their clock latencies."""
    script = folder / f"timing_{corner}.tcl"
    log = folder / f"timing_{corner}.log"
    script.write_text(timing_script(libraries, results))
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow wrote no {needed}")
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=TIMING_MINUTES * 60)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[ERROR", done.stdout + done.stderr, re.M):
        raise FlowError(f"timing at {corner} failed, see {log}")
    return read_slack(done.stdout)


def worst_slack(slack):
    """(setup, hold) in ns, each the least over the corners of {corner: (setup, hold)}."""
    if not slack:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


def main():
    try:
        read_derates(read_text(CONSTRAINTS))
        home = flow_home()
        folder = run_folder().resolve()
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        libraries = corner_libraries(home, work, folder)
        make(home, work, ["finish"], folder / "flow.log")

        results = work / "results" / PLATFORM / DESIGN / VARIANT
        drc = read_drc_count(work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.json",
                             work / "reports" / PLATFORM / DESIGN / VARIANT / "5_route_drc.rpt")
        slack = {corner: retime(corner, views, results, folder) for corner, views in libraries.items()}
        worst_setup, worst_hold = worst_slack(slack)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
