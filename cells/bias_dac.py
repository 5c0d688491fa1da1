#!/usr/bin/env python3
"""Types out cells/bias_dac.spice, whose mirrors are repeated unit instances."""
from pathlib import Path

from junctions import group, junctions

# Mirror units are 1/1 um fingers written as groups, never as nf devices, because the kit's
# process corners shift a multi-finger device by its total width and would skew the binary weights.
UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
BITS = [(0, 1), (1, 2), (2, 4), (3, 8), (4, 16)]


def nfet(name, d, g, s, width, length, fingers=1):
    return (f"{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} "
            f"nf={fingers} {junctions(width, fingers)}")


def pfet(name, d, g, s, width, length, fingers=1):
    return (f"{name} {d} {g} {s} vdd sky130_fd_pr__pfet_01v8 w={width:g} l={length:g} "
            f"nf={fingers} {junctions(width, fingers)}")


def units(prefix, drain, count):
    return [group(prefix, drain, "x", "vss", "nfet", 1, 1, count)]


lines = [
    "* 5-bit current-steering bias DAC, I_B = Iref (8 + code)/32",
    "* Typed out by cells/bias_dac.py; edit the script, not this file.",
    ".subckt bias_dac iref code4 code3 code2 code1 code0 ib ihalf vdd vss",
    "",
    "* reference, 32 units at 100 uA",
    "* The resistor lifts the cascode gate by Iref R above the mirror gate,",
    "* so every mirror sits near 0.3 V of Vds and ib complies down to about 0.45 V.",
    "xrlv iref x vss sky130_fd_pr__res_high_po w=1.41 l=12",
    "* unit mirror 1/1 um at 3.125 uA, cascodes at half its length",
    nfet("xcr", "x", "iref", "ar", 32, 0.5, 32),
    *units("xmr", "ar", 32),
    "",
    "* fixed 8 units into ib",
    *units("xmf", "af", 8),
    nfet("xcf", "ib", "iref", "af", 8, 0.5, 8),
    "",
    "* half unit into ihalf",
    "* Two units in series make half a unit with the unit's own geometry.",
    f"xmh_0 ah x vss vss {UNIT}",
    f"xmh_1 ah2 x ah vss {UNIT}",
    nfet("xch", "ihalf", "iref", "ah2", 1, 0.5, 1),
]

for bit, weight in BITS:
    switch = max(0.5, 0.5 * weight)
    lines += [
        "",
        f"* bit {bit}, {weight} unit{'s' if weight > 1 else ''}, switches at 0.5 um a unit",
        pfet(f"xpi{bit}", f"code{bit}_b", f"code{bit}", "vdd", 1, 0.15),
        nfet(f"xni{bit}", f"code{bit}_b", f"code{bit}", "vss", 0.5, 0.15),
        *units(f"xm{bit}", f"a{bit}", weight),
        nfet(f"xc{bit}", f"s{bit}", "iref", f"a{bit}", weight, 0.5, weight),
        nfet(f"xs{bit}", "ib", f"code{bit}", f"s{bit}", switch, 0.15),
        nfet(f"xd{bit}", "vdd", f"code{bit}_b", f"s{bit}", switch, 0.15),
    ]

lines += [
    "",
    "* wire estimates",
    "cw_x x vss 30f",
    "cw_iref iref vss 30f",
    "cw_ib ib vss 20f",
    ".ends bias_dac",
]

Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
