#!/usr/bin/env python3
"""Command bench bias_loop: phase margin of each local loop of the bias network at the corner being run.

Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heron.data import MeasurementError, read_columns  # noqa: E402
from heron.loop_probe import insert, loop_gain, phase_margin  # noqa: E402

# Each loop is broken at the gate of the device that its amplifier drives. The M3 copy shares its
# source with M3, whose gate follows vb2 too, so that loop is broken at its driver's drain instead.
LOOPS = [
    ("ib", "xnf", "gate"),
    ("ihalf", "xnfh", "gate"),
    ("m1copy", "xi1", "gate"),
    ("m3copy", "xo3", "drain"),
]

# Codes at the ends and the reset code, the replica on where its gates load vb2
CONDITIONS = [("code0", 0, 1), ("code16", 16, 0), ("code31", 31, 1)]

SWEEP = "dec 20 1e3 10e9"


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run this through signoff") from None


def deck(header, netlist_text):
    """The deck text and the netlist with every loop's probe in place."""
    schematic = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("heron_core", "bias_mirror"))
    probes = []
    for probe, device, terminal in LOOPS:
        netlist_text, holder, forward, _, source = insert(
            netlist_text, probe, "heron_core", "bias_mirror", "xmirror", device, terminal, schematic)
        path = "xdut.xcore.xmirror" if holder == "bias_mirror" else "xdut.xcore"
        probes.append((probe, f"{path}.{forward}", f"v.{path}.{source}"))

    params = " ".join(f"vac_{probe}=0 iac_{probe}=0" for probe, _, _ in LOOPS)
    control = [".control", "set num_threads=1"]
    for condition, code, searching in CONDITIONS:
        for probe, forward, source in probes:
            stem = f"{probe}_{condition}"
            control += [
                f"alterparam code={code}", f"alterparam searching={searching}",
                f"alterparam vac_{probe}=1", f"alterparam iac_{probe}=0", "reset",
                f"ac {SWEEP}", f"wrdata {stem}_v.txt v({forward})", "destroy all",
                f"alterparam vac_{probe}=0", f"alterparam iac_{probe}=1", "reset",
                f"ac {SWEEP}", f"wrdata {stem}_i.txt i({source})", "destroy all",
                f"alterparam iac_{probe}=0",
            ]
    control += [".endc"]
    bench = (ROOT / "benches" / "bias_loop.sp").read_text()
    text = "\n".join([
        bench.rstrip(),
        f".param {params}",
        f".include {header}",
        ".include netlist.spice",
        f".include {ROOT / 'cells' / 'heron_lna.spice'}",
        ".options sparse",
        *control,
        ".end",
    ]) + "\n"
    return text, netlist_text


def margins(folder):
    """Phase margin and crossover of every loop in every condition, by run name, and the least margin."""
    found = {}
    for condition, _, _ in CONDITIONS:
        for probe, _, terminal in LOOPS:
            stem = f"{probe}_{condition}"
            # the series source holds the driving side 1 V below the device side
            frequency, (forward,) = read_columns(folder / f"{stem}_v.txt", 1, complex_values=True)
            back = forward - 1
            current_frequency, (current,) = read_columns(folder / f"{stem}_i.txt", 1, complex_values=True)
            if len(current_frequency) != len(frequency):
                raise MeasurementError(f"{stem}: the two runs have different sweeps")
            found[stem] = phase_margin(frequency, loop_gain(back, forward, current, terminal == "drain"))
    return found, min(margin for margin, _ in found.values())


def main():
    try:
        header, netlist, folder = environment()
        text, netlist_text = deck(header, netlist.read_text())
        (folder / "netlist.spice").write_text(netlist_text)
        (folder / "bias_loop.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "bias_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1500)
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "Error" in done.stdout + done.stderr:
            raise MeasurementError(f"ngspice failed, see {folder / 'ngspice.log'}")

        found, least = margins(folder)
        for stem, (margin, crossover) in found.items():
            print(f"{stem}_phase_margin_deg = {margin:.2f}")
            print(f"{stem}_crossover_mhz = {crossover / 1e6:.4g}")
        print(f"phase_margin_deg = {least:.2f}")
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: bias_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
