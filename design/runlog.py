"""Figures that a bench printed as name = number, read back from its run folder for the records in doc/."""

import math
import os
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    """A run that is missing, failed or printed something that cannot be read."""


def figures(folder):
    """{name: value} from run.log (command.log for a command bench) and, where the bench has a post
    script, post.log of one run folder."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder}: no run.log or command.log")
    found = {}
    for path in (*logs, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            if math.isfinite(value):
                found[match[1]] = value
    return found


def printed(folder, names):
    """The named figures of one run folder, each of which must have been printed."""
    found = figures(folder)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{folder}: {', '.join(missing)} not printed")
    return {name: found[name] for name in names}


def core_netlist(run):
    """(path, lines, index of .subckt heron_core, comment lines directly above it) of the
    cells.spice of one run folder, which must hold heron_core once."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "heron_core"]]
    if len(starts) != 1:
        raise RunError(f"{path}: {len(starts)} subcircuits heron_core, expected one")
    above = []
    for line in reversed(lines[:starts[0]]):
        if not line.lstrip().startswith("*"):
            break
        above.append(line)
    return path, lines, starts[0], above


def commit():
    """The commit that a record's runs were made from, which make passes in RECORD_COMMIT."""
    value = os.environ.get("RECORD_COMMIT", "").strip()
    if not value:
        raise RunError("RECORD_COMMIT is not set: a record names the commit of its runs (make sets it)")
    return value
