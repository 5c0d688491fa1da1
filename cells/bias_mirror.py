#!/usr/bin/env python3
"""Types out cells/bias_mirror.spice, whose mirrors and stage copies are counts of repeated units."""
from pathlib import Path

from junctions import junctions

PFET_UNIT = 4        # um a finger, l 0.5, the unit of every I_B mirror
COPY_UNITS = 45      # pfet units into each stage copy, 45/8 I_B
COMPENSATION_UNITS = 4  # capacitors at each copy's drain


def mos(name, d, g, s, kind, finger, length, fingers, note=""):
    body = "vdd" if kind == "pfet" else "vss"
    width = finger * fingers
    line = (f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"nf={fingers} {junctions(width, fingers)}")
    return line + (f"  $ {note}" if note else "")


def res(name, a, b, width, length, note=""):
    line = f"{name} {a} {b} vss sky130_fd_pr__res_high_po w={width:g} l={length:g}"
    return line + (f"  $ {note}" if note else "")


def mirror(name, out, units, note):
    return [
        mos(f"xp{name}", f"p{name}", "vgp", "vdd", "pfet", PFET_UNIT, 0.5, units, note),
        mos(f"xp{name}c", out, "vcp", f"p{name}", "pfet", PFET_UNIT, 0.5, units),
    ]


def stage_copy(tag, gate, input_fingers, cascode_fingers, target, cascode_note, strips=0, loaded=False,
               shared_source=None):
    """A scaled stage whose gate the local loop drives until it takes the pfet copy's current."""
    x, mid, tail, fold = f"x{tag}", f"m{tag}", f"t{tag}", f"a{tag}"
    source = f"s{tag}" if strips else shared_source or "vss"
    shared = [f"* The copy's source is {target}'s own, above the coil, so both take the coil's DC drop."] if shared_source else []
    degeneration = []
    if strips:
        degeneration = [f"* {strips} unit strips in parallel and the copy's own source wiring give it about 16 times the 0.76 ohm of Ls and the drawn s1 path, M1's 4 mV of source drop."]
        degeneration += [res(f"xg{tag}_{i}", source, "vss", 5.73, 1.62) for i in range(strips)]
    side, note = 45, f"{4 * COMPENSATION_UNITS} pF in all, dominant pole of the loop"
    if loaded:
        side, note = 100, f"{20 * COMPENSATION_UNITS} pF in all, dominant pole of the loop with its stronger driver"
    compensation = [f"xk{tag}_{i} {x} vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}" + (f"  $ {note}" if i == 0 else "")
                    for i in range(COMPENSATION_UNITS)]
    if loaded:
        driver = [
            res(f"xt{tag}", tail, "vss", 0.35, 15, "tail, about 40 uA"),
            mos(f"xf{tag}", fold, fold, "vdd", "pfet", 4, 0.5, 2, "wide, so that the fold node stays above the tail at ss_cold"),
            mos(f"xo{tag}", gate, fold, "vdd", "pfet", 4, 0.5, 8, "four times xf" + tag),
            mos(f"xd{tag}", gate, gate, "vss", "nfet", 5, 0.15, 1,
                "gate diode, low impedance for the replica's gates during the search"),
        ]
    else:
        driver = [
            res(f"xt{tag}", tail, "vss", 0.35, 30, "tail, about 20 uA"),
            mos(f"xf{tag}", fold, fold, "vdd", "pfet", 4, 0.5, 2, "wide, so that the fold node stays above the tail at ss_cold"),
            mos(f"xo{tag}", gate, fold, "vdd", "pfet", 4, 0.5, 2),
            mos(f"xd{tag}", gate, gate, "vss", "nfet", 1, 1, 1, "gate diode, sets the loop's second pole"),
        ]
    return [
        "",
        f"* {target} copy, its cascode drain x{tag} held at vr by the loop",
        *mirror(tag, x, COPY_UNITS, f"{COPY_UNITS} units, {COPY_UNITS}/8 I_B"),
        mos(f"xc{tag}", x, "vdd", mid, "nfet", 5, 0.15, cascode_fingers, cascode_note),
        *shared,
        mos(f"xi{tag}", mid, gate, source, "nfet", 5, 0.15, input_fingers, f"input copy in 5 um fingers, same Vds as {target}"),
        *degeneration,
        "* loop amplifier: x rises, the pair steers more current into the gate diode",
        mos(f"xr{tag}", "vdd", "vr", tail, "nfet", 2, 1, 1),
        mos(f"xs{tag}", fold, x, tail, "nfet", 2, 1, 1, "long pair, whose large Vgs keeps the tail below the fold node at ss_cold"),
        *driver,
        *compensation,
    ]


L = [
    "* Cascode pfet mirrors from the DAC outputs to the stage copies and the follower",
    "* Typed out by cells/bias_mirror.py; edit the script, not this file.",
    ".subckt bias_mirror ib ihalf vb1 vb2 s2 vbsf isf vdd vss",
    "",
    "* I_B input, level-shifted diode",
    "* The diode is closed through the xnf follower so that ib sits one nfet Vgs above the",
    "* pfet gate, which keeps the DAC cascodes in saturation at 1.62 V. xcc is the dominant",
    "* pole of that local loop.",
    mos("xpa", "ib", "vgp", "vdd", "pfet", PFET_UNIT, 0.5, 8, "8 units, I_B"),
    mos("xnf", "vdd", "ib", "vgp", "nfet", 5, 0.15, 4, "weak inversion for a small Vgs"),
    res("xrt", "vgp", "vcp", 0.35, 6, "cascode gates at 0.6 of vgp"),
    res("xrb", "vcp", "vss", 0.35, 9.5),
    "xcc ib vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF",
    "",
    "* loop reference, 0.76 vdd, near stage 1's drain",
    res("xvt", "vdd", "vr", 0.35, 21),
    res("xvb", "vr", "vss", 0.35, 66.5),
    *stage_copy("1", "vb1", 12, 4, "M1", "M2 copy, gate at vdd, 4 fingers against 3 at M2's density to make up for its stress as a short island", strips=16),
    *stage_copy("3", "vb2", 12, 6, "M3", "M4 copy, gate at vdd, 6 fingers against 3 at M4's density to make up for its lower Vds", loaded=True,
               shared_source="s2"),
    "",
    "* I_half input, level-shifted diode",
    mos("xpha", "ihalf", "vgh", "vdd", "pfet", 2.8, 0.5, 2, "a pair at the middle of its row, low density for a small Vdsat in xp6"),
    mos("xnfh", "vdd", "ihalf", "vgh", "nfet", 4, 0.15, 2, "about 5 uA, matches the ib level"),
    res("xrht", "vgh", "vch", 0.35, 86, "90 kohm"),
    res("xrhb", "vch", "vss", 0.35, 29, "30 kohm"),
    "xcch ihalf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF",
    "",
    "* vbsf, 40 I_half into the follower sink's diode, the same at every code",
    mos("xpf", "pf", "vgh", "vdd", "pfet", 2.8, 0.5, 80, "40 times xpha, 62.5 uA"),
    mos("xpfc", "vbsf", "vch", "pf", "pfet", 2.8, 0.5, 80),
    mos("xn3", "vbsf", "vbsf", "vss", "nfet", 2, 0.5, 1, "one finger of the sink"),
    "",
    "* isf, 12 I_half. No cascode because the replica gate sits within 0.2 V of vdd at ss.",
    mos("xp6", "isf", "vgh", "vdd", "pfet", 2.8, 0.5, 24, "12 times xpha, 18.75 uA"),
    ".ends bias_mirror",
]
Path(__file__).with_suffix(".spice").write_text("\n".join(L) + "\n")
