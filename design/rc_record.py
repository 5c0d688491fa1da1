#!/usr/bin/env python3
"""Writes doc/rc_record.md from the runs of make rc-record: the rf bench on the C-only merged
extraction of heron_core, which CI simulates, against the same bench on Magic's RC extraction with
the same stress.

python3 -m design.rc_record C_ONLY RC > doc/rc_record.md, where C_ONLY and RC are the --out folders
of the two signoff sim runs of the rf bench (build/rc_record/c and build/rc_record/rc); RECORD_COMMIT
names the commit that the runs were made from.

A comparison outside its tolerance is written down as missed; a missing run, corner or figure, or a
run whose heron_core is not the netlist that it should be, is an error and no record is written.
"""

import sys
from pathlib import Path

from design import runlog
from design.runlog import RunError, commit, printed

CORNERS = ["tt", "ss_hot"]

# (figure of the rf bench, what it is, unit of the value, unit of the difference, tolerance)
COMPARED = [
    ("nf_max_db", "largest noise figure, 0.8 to 2.5 GHz", "dB", "dB", 0.1),
    ("gain_min_db", "least gain, 0.8 to 2.5 GHz", "dB", "dB", 0.2),
    ("m1_density_error_pct", "M1's density against M3's", "%", "pp", 1.0),
    ("m3_density_error_pct", "M3's density against the replica's", "%", "pp", 1.0),
]
CODE = "code"

# The words that signoff writes above an extracted heron_core. Both runs simulate the project's own
# netlists with the layout's stress: the merged C-only one, and Magic's RC extraction with every finger
# kept, whose nodes are sub-nodes of their nets (NET__...).
MERGED = "extracted by the project"
MAGIC = "extracted by Magic"

COMMAND = "signoff sim signoff/heron.toml rf --corner tt,ss_hot --samples 0 -j 2"
RC_DEFINES = ("-D parasitics=rc -D merged=build/rc_record/heron_core_rc.spice "
              "-D core_paths=design/rc_paths.spice")


def core_netlist(run):
    """(words above .subckt heron_core, resistors, transistor nodes that are sub-nodes, transistors
    without sa) of heron_core in the cells.spice of one run folder."""
    path, lines, start, above = runlog.core_netlist(run)
    sources = [words for words in (MERGED, MAGIC) if any(words in line for line in above)]
    if len(sources) != 1:
        raise RunError(f"{path}: heron_core says neither {MERGED!r} nor {MAGIC!r} above it")
    resistors = subnodes = unstressed = 0
    for line in lines[start + 1:]:
        words = line.lower().split()
        if words[:1] == [".ends"]:
            break
        if words and words[0].startswith("r"):
            resistors += 1
        if words and words[0].startswith("x") and ("__nfet_" in line or "__pfet_" in line):
            subnodes += sum("__" in node for node in words[1:5])
            unstressed += not any(word.startswith("sa=") for word in words)
    else:
        raise RunError(f"{path}: heron_core has no .ends")
    return sources[0], resistors, subnodes, unstressed


def check_netlists(c_only, rc):
    """The resistors of the RC run's heron_core at each corner, after checking that the C-only runs
    simulate the project's merged netlist and the RC runs the RC extraction, both with stress.

    The merged netlist may hold resistors of its own (ties of floating nodes), so the C-only side is
    told by its nodes, which are whole nets.
    """
    counts = {}
    for corner in CORNERS:
        source, resistors, subnodes, unstressed = core_netlist(c_only / "spec" / "rf" / corner)
        if source != MERGED or subnodes or unstressed:
            raise RunError(f"{c_only / 'spec' / 'rf' / corner}: heron_core is not the merged C-only netlist "
                           f"({source}, {subnodes} sub-nodes, {unstressed} transistors without sa)")
        source, resistors, subnodes, unstressed = core_netlist(rc / "spec" / "rf" / corner)
        if source != MERGED or not resistors or not subnodes or unstressed:
            raise RunError(f"{rc / 'spec' / 'rf' / corner}: heron_core is not the RC netlist with stress "
                           f"({source}, {resistors} resistors, {subnodes} sub-nodes, "
                           f"{unstressed} transistors without sa)")
        counts[corner] = resistors
    return counts


def read(folder, corner):
    """The code and the compared figures of the rf bench's run at one corner, each of which must be printed."""
    return printed(Path(folder) / "spec" / "rf" / corner, [CODE] + [name for name, *_ in COMPARED])


def compare(c_only, rc):
    """[(corner, name, about, C-only, RC, RC less C-only, tolerance, holds)] over the corners and figures."""
    rows = []
    for corner in CORNERS:
        first, second = c_only[corner], rc[corner]
        for name, about, _, _, tolerance in COMPARED:
            difference = second[name] - first[name]
            rows.append((corner, name, about, first[name], second[name], difference, tolerance,
                         abs(difference) <= tolerance))
    return rows


def value(number, unit):
    """A figure as the bench prints it, to four places."""
    return f"{number:+.4f} %" if unit == "%" else f"{number:.4f} {unit}"


def table(rows):
    units = {name: (unit, difference) for name, _, unit, difference, _ in COMPARED}
    lines = ["| corner | figure | C-only | RC | RC less C-only | tolerance | agreement |",
             "|---|---|---|---|---|---|---|"]
    for corner, name, about, first, second, difference, tolerance, holds in rows:
        unit, step = units[name]
        lines.append(f"| {corner} | {about} (`rf.{name}`) | {value(first, unit)} | {value(second, unit)} "
                     f"| {difference:+.4f} {step} | {tolerance:g} {step} | {'holds' if holds else 'missed'} |")
    return lines


def code_table(c_only, rc):
    lines = ["| corner | code, C-only | code, RC |", "|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {c_only[corner][CODE]:.0f} | {rc[corner][CODE]:.0f} |")
    return lines


def verdict(rows):
    """The closing sentences: every comparison holds, or each miss by name, size and tolerance."""
    missed = [row for row in rows if not row[7]]
    if not missed:
        return [f"All {len(rows)} comparisons hold: the RC extraction agrees with the C-only run within every "
                "tolerance at both corners."]
    units = {name: step for name, _, _, step, _ in COMPARED}
    lines = [f"{len(missed)} of {len(rows)} comparisons miss:", ""]
    for corner, name, _, _, _, difference, tolerance, _ in missed:
        step = units[name]
        lines.append(f"- `rf.{name}` at {corner}: {difference:+.4f} {step} against a tolerance of {tolerance:g} {step}")
    lines += ["", "The C-only netlist that CI simulates does not stand for the RC extraction of this layout."]
    return lines


def record(c_only, rc):
    c_only, rc = Path(c_only), Path(rc)
    made_at = commit()
    resistors = check_netlists(c_only, rc)
    first = {corner: read(c_only, corner) for corner in CORNERS}
    second = {corner: read(rc, corner) for corner in CORNERS}
    rows = compare(first, second)
    counts = sorted(set(resistors.values()))
    count = " and ".join(str(number) for number in counts)
    out = [
        "# RC extraction of the drawn core against the C-only run",
        "",
        f"Generated by `python3 -m design.rc_record` from `make rc-record` at commit {made_at}; do not",
        "edit by hand. Two runs of the rf bench at tt and ss_hot, without mismatch, on the same layout of",
        "heron_core:",
        "",
        f"- C-only, `{COMMAND}`: heron_core is the netlist",
        "  that CI simulates, Magic's capacitance-only extraction with its parallel fingers merged",
        "  (`build/merged/heron_core.spice`, from `make merged`).",
        f"- RC, the same command with `{RC_DEFINES}`: heron_core is Magic's",
        f"  extraction with the kit's sheet and contact resistances ({count} resistors), every finger",
        "  kept and given the same stress as in the merged netlist (`design/merge_fingers.py --fingers`),",
        "  and the benches' estimates of the g1 and s1 paths set to none, since the extraction carries",
        "  them. This run is outside CI, which keeps the C-only netlist.",
        "",
        "Each figure is the rf bench's at the code that its own replica search found. The difference is the",
        "RC run's value less the C-only run's; for the two density errors it is in percentage points (pp).",
        "A comparison holds when the size of its difference is at most its tolerance.",
        "",
        *table(rows),
        "",
        "The codes that the replica search of each run found:",
        "",
        *code_table(first, second),
        "",
        *verdict(rows),
    ]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = record(argv[1], argv[2])
    except RunError as error:
        print(f"error: rc record: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
