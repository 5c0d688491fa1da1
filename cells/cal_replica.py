#!/usr/bin/env python3
"""Types out cells/cal_replica.spice."""
from pathlib import Path

from junctions import group, island_sa

HALF_FINGERS = 60      # 5 um fingers in each half, five islands of 12 drawn as M3's
ISLAND = 12
THRESHOLD_UNITS = 134  # mirror units in I_t
STEP_UNITS = 8         # mirror units in I_v, on each side of the gate string
STRING_STRIPS = 2      # unit strips on each side of the gate string
LOAD_STRIPS = 1        # unit strips in series in each load
STRIP = "sky130_fd_pr__res_high_po w=5.73 l=1.62"

# A 5 um finger in a shared row keeps a seventh of a seven-finger device's junctions
FINGER_AREA = 4 * 5 * 0.29 / 7
FINGER_PERIMETER = 2 * 4 * (5 + 0.29) / 7


def fingers(name, d, g, s, count, note=""):
    return group(name, d, g, s, "nfet", 5, 0.15, count, FINGER_AREA, FINGER_PERIMETER, note)


def half(name, d, g):
    """A replica half, with the stress of the islands of 12 that it will be drawn in."""
    line = fingers(name, d, g, "vss", HALF_FINGERS)
    sa = island_sa(ISLAND, 0.15)
    return line + f" sa={sa:.4f} sb={sa:.4f}"


def units(name, drain, count, note=""):
    return group(name, drain, "nr", "sx", "nfet", 4, 2, count, note=note)


def series(prefix, start, end, count, strip=STRIP):
    nodes = [start] + [f"{prefix}{i}" for i in range(1, count)] + [end]
    return [f"x{prefix}_{i} {nodes[i]} {nodes[i + 1]} vss {strip}" for i in range(count)]


L = []
a = L.append
a("* Calibration replica, gm R sense of stage 2's input device")
a("* Typed out by cells/cal_replica.py; edit the script, not this file.")
a(".subckt cal_replica vb2 vref cal_on inp inn vdd vss")
a("")
a("* reference current into the mirrors")
a("* Only I_t/I_v enters the balance, so the reference needs no precision.")
L += series("rv", "vref", "nr", 5, "sky130_fd_pr__res_high_po w=1.41 l=4")
a(units("xnr", "nr", 4, "reference diode, 15.6 uA a unit"))
a(group("xsw", "sx", "cal_on", "vss", "nfet", 5, 0.15, 40, 5 * 0.29 / 2, 5 + 0.29,
        "cal_on switch, about 15 mV at 2.7 mA"))
a("")
a("* gate string")
a("* I_o R_o puts c 2.5 mV, about half an LSB, below vb2, so the search rounds.")
a(units("xno", "c", 1, "I_o"))
a(f"xro c vb2 vss {STRIP}  $ R_o")
L += series("rdu", "g2", "c", STRING_STRIPS)
L += series("rdl", "c", "g1", STRING_STRIPS)
a(units("xnv", "g1", STEP_UNITS, "I_v out of g1"))
a(units("xnp", "pv", STEP_UNITS, "I_v into the pfet diode"))
a(group("xpv", "pv", "pv", "vdd", "pfet", 8, 1, STEP_UNITS, note="pfet diode"))
a(group("xpg", "g2", "pv", "vdd", "pfet", 8, 1, STEP_UNITS, note="I_v into g2"))
a("")
a("* replica halves, M1's finger and island")
a(half("xh1", "h1", "g1"))
a(half("xh2", "h2", "g2"))
a("")
a("* cascodes, off with cal_on")
a("* Their finger counts set the halves' Vds, worth about 0.7 % of current each 10 mV at L 0.15 um.")
a("* At 10 and 30 both halves sit within a few mV of M3's Vds at tt.")
a(fingers("xc1", "inp", "cal_on", "h1", 10))
a(fingers("xc1d", "inp", "vss", "vss", 20, "off, so that inp carries inn's 30 fingers"))
a(fingers("xc2", "inn", "cal_on", "h2", 30))
a("")
a("* loads and I_t")
a("* The balance inp = inn holds I2 - I1 = I_t, that is gm R_d = I_t/I_v of a half.")
L += series("rl1", "vdd", "inp", LOAD_STRIPS)
L += series("rl2", "vdd", "inn", LOAD_STRIPS)
a(units("xnt", "inp", THRESHOLD_UNITS, "I_t"))
a(group("xntd", "inn", "vss", "vss", "nfet", 4, 2, THRESHOLD_UNITS,
        note="off, equal drain capacitance and kickback on both inputs"))
a("")
a("* wire estimates")
for node, cap in [("nr", "20f"), ("sx", "20f"), ("g1", "10f"), ("g2", "10f"), ("c", "5f"), ("pv", "10f"),
                  ("h1", "20f"), ("h2", "20f"), ("inp", "30f"), ("inn", "30f")]:
    a(f"cw_{node} {node} vss {cap}")
a(".ends cal_replica")
Path(__file__).with_suffix(".spice").write_text("\n".join(L) + "\n")
