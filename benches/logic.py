#!/usr/bin/env python3
"""Command bench logic: the self-checking bench of heron_cal and its reset test, both in Icarus.

Run by signoff from the project's root with SIGNOFF_DIR set, or by hand (make logic) in build/logic.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "heron_cal.sv"

# Each bench with the summary lines that end its output
BENCHES = [
    ("heron_cal_tb", ["failures", "codes_checked"]),
    ("heron_cal_reset_tb", ["reset_checks", "reset_unknowns"]),
]

LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"[0-9]+")


class BenchError(Exception):
    """A bench that did not build, did not run or did not report."""


def summary(text, names):
    """The whole, non-negative numbers that the output gives under each name, each once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not COUNT.fullmatch(word):
            raise BenchError(f"{name} is not a count: {word!r}")
        found[name] = int(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    return found


def run(command, folder, log):
    """Run one step, keep its output in the folder, and return its standard output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} did not finish in 600 s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def bench(name, names, folder):
    program = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "rtl" / f"{name}.sv"), str(DESIGN)],
        folder, f"{name}_build.log")
    output = run(["vvp", "-n", str(program)], folder, f"{name}.log")
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return summary(output, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = {}
        for name, names in BENCHES:
            figures.update(bench(name, names, folder))
        if figures["reset_checks"] == 0:
            raise BenchError("the reset test looked at no output")
    except (BenchError, OSError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "codes_checked", "reset_unknowns"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
