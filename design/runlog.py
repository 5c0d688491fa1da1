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


def commit():
    """The commit that a record's runs were made from, which make passes in RECORD_COMMIT."""
    value = os.environ.get("RECORD_COMMIT", "").strip()
    if not value:
        raise RunError("RECORD_COMMIT is not set: a record names the commit of its runs (make sets it)")
    return value
