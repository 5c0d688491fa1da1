#!/usr/bin/env python3
"""Types out cells/cal_replica.spice, whose halves, loads and mirrors are repeated unit instances."""
from pathlib import Path

HALF_DEVICES = 8       # devices of 7 fingers of 5 um in each half
THRESHOLD_UNITS = 124  # mirror units in I_t
STEP_UNITS = 8         # mirror units in I_v, on each side of the gate string
STRING_STRIPS = 2      # unit strips on each side of the gate string
LOAD_STRIPS = 1        # unit strips in series in each load
STRIP = "sky130_fd_pr__res_high_po w=5.73 l=1.62"


def mos(name, d, g, s, kind, finger, length, fingers, note=""):
    body = "vdd" if kind == "pfet" else "vss"
    width = finger * fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    f = lambda x: f"{x:.4f}".rstrip("0").rstrip(".")
    line = (f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}_01v8 w={f(width)} l={f(length)} nf={fingers} "
            f"ad={f(drains * finger * 0.29)} as={f(sources * finger * 0.29)} "
            f"pd={f(2 * drains * (finger + 0.29))} ps={f(2 * sources * (finger + 0.29))}")
    return line + (f"  $ {note}" if note else "")


def fingers(prefix, start, d, g, s, count, note=""):
    """count single 5 um fingers, each as its own device, named from prefix_start on.

    The drawn core extracts every finger as a device of its own, and the kit's ff and ss models give
    a single finger about 5 % more or less current than a finger of a seven-finger device at the same
    bias, so the replica is written the way the stages it copies are extracted. Each finger keeps a
    seventh of a seven-finger device's junctions, as it would in a shared row.
    """
    f = lambda x: f"{x:.4f}".rstrip("0").rstrip(".")
    area, perimeter = 4 * 5 * 0.29 / 7, 2 * 4 * (5 + 0.29) / 7
    lines = []
    for k in range(count):
        line = (f"{prefix}_{start + k} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 "
                f"ad={f(area)} as={f(area)} pd={f(perimeter)} ps={f(perimeter)}")
        lines.append(line + (f"  $ {note}" if note and k == 0 else ""))
    return lines


def series(prefix, start, end, count, strip=STRIP):
    nodes = [start] + [f"{prefix}{i}" for i in range(1, count)] + [end]
    return [f"x{prefix}_{i} {nodes[i]} {nodes[i + 1]} vss {strip}" for i in range(count)]


def units(prefix, drain, count, note=""):
    return [mos(f"{prefix}_{i}", drain, "nr", "sx", "nfet", 4, 2, 1, note if i == 0 else "") for i in range(count)]


L = []
a = L.append
a("* Calibration replica, gm R sense of stage 2's input device")
a("* Typed out by cells/cal_replica.py; edit the script, not this file.")
a(".subckt cal_replica vb2 vref cal_on inp inn vdd vss")
a("")
a("* reference current from vref, mirrored into I_t and I_v")
a("* Only the ratio I_t/I_v enters the balance, so the reference needs no precision. One switch")
a("* under the common source node turns every mirror off with cal_on and leaves the ratio alone.")
L += series("rv", "vref", "nr", 5, "sky130_fd_pr__res_high_po w=1.41 l=4")
L += units("xnr", "nr", 4, "reference diode, 4 units of 15.6 uA")
a(mos("xsw", "sx", "cal_on", "vss", "nfet", 5, 0.15, 40, "common source switch, about 15 mV at 2.7 mA"))
a("")
a("* gate string: g2 and g1 sit I_v R_d/2 above and below c, and c sits I_o R_o below vb2")
a("* The 2.5 mV of I_o R_o puts the replica about half an LSB below stage 2, so the search rounds.")
L += units("xno", "c", 1, "I_o, one unit")
a(f"xro c vb2 vss {STRIP}  $ R_o")
L += series("rdu", "g2", "c", STRING_STRIPS)
L += series("rdl", "c", "g1", STRING_STRIPS)
L += units("xnv", "g1", STEP_UNITS, "I_v out of g1")
L += units("xnp", "pv", STEP_UNITS, "I_v into the pfet diode")
for i in range(STEP_UNITS):
    a(mos(f"xpv_{i}", "pv", "pv", "vdd", "pfet", 8, 1, 1, "pfet diode of I_v" if i == 0 else ""))
for i in range(STEP_UNITS):
    a(mos(f"xpg_{i}", "g2", "pv", "vdd", "pfet", 8, 1, 1, "I_v into g2" if i == 0 else ""))
a("")
a("* replica halves in M1's finger with sources at vss, groups of 7 fingers in ABBA order")
count = {"1": 0, "2": 0}
for i, half in enumerate("ABBA" * (HALF_DEVICES // 2)):
    n = "1" if half == "A" else "2"
    L += fingers(f"xh{n}", count[n], f"h{n}", f"g{n}", "vss", 7,
                 f"{7 * HALF_DEVICES} fingers of 5 um a half" if i == 0 else "")
    count[n] += 7
a("")
a("* cascodes, gate on cal_on, which is vdd during the search and turns the halves off after it")
a("* The cascode fingers set the halves' Vds, which L 0.15 um makes worth about 0.7 % of current for")
a("* each 10 mV. At 10 and 30 fingers both halves sit within a few mV of M3's Vds at tt (14 and 42")
a("* put them 21 mV over it, 7 and 21 put them 26 mV under it). Half 2 carries two to four times")
a("* half 1's current, so its cascode has three times the fingers.")
L += fingers("xc1", 0, "inp", "cal_on", "h1", 10, "10 fingers")
L += fingers("xc1d", 0, "inp", "vss", "vss", 20, "off dummies, so that inp carries inn's 30 cascode fingers")
L += fingers("xc2", 0, "inn", "cal_on", "h2", 30, "30 fingers")
a("")
a("* unit-strip loads and I_t")
a("* The balance inp = inn holds I2 - I1 = I_t, that is gm R_d = I_t/I_v of a half.")
L += series("rl1", "vdd", "inp", LOAD_STRIPS)
L += series("rl2", "vdd", "inn", LOAD_STRIPS)
L += units("xnt", "inp", THRESHOLD_UNITS, "I_t out of dp1")
a("* Off dummies of the I_t units on inn, so that both comparator inputs carry the same drain")
a("* capacitance and take the same kickback.")
for i in range(THRESHOLD_UNITS):
    a(mos(f"xntd_{i}", "inn", "vss", "vss", "nfet", 4, 2, 1, "dummy of xnt" if i == 0 else ""))
a("")
for node, cap in [("nr", "20f"), ("sx", "20f"), ("g1", "10f"), ("g2", "10f"), ("c", "5f"), ("pv", "10f"),
                  ("h1", "20f"), ("h2", "20f"), ("inp", "30f"), ("inn", "30f")]:
    a(f"cw_{node} {node} vss {cap}  $ wire estimate")
a(".ends cal_replica")
Path(__file__).with_suffix(".spice").write_text("\n".join(L) + "\n")
