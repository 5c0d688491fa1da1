"""Junction areas and perimeters of a fingered MOS, for the netlist generators in this folder."""


def junctions(width, fingers):
    """ad, as, pd and ps of a device of total width um in fingers, 0.29 um of diffusion a side."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    fmt = lambda x: f"{x:.4f}".rstrip("0").rstrip(".")
    return (f"ad={fmt(drains * finger * 0.29)} as={fmt(sources * finger * 0.29)} "
            f"pd={fmt(2 * drains * (finger + 0.29))} ps={fmt(2 * sources * (finger + 0.29))}")


def group(name, d, g, s, kind, finger, length, count, area=None, perimeter=None, note=""):
    """count identical fingers on the same nets as one kit instance of one finger, m = mult = count.

    The kit scales each corner's threshold shift by the instance's total width, so an nf instance
    of seven 5 um fingers carries 3 to 6 % more current than its fingers at ss and 4 % less at ff.
    mult gives the group the mismatch sigma of count units; m alone would give it one unit's.
    """
    body = "vdd" if kind == "pfet" else "vss"
    fmt = lambda x: f"{x:.4f}".rstrip("0").rstrip(".")
    area = finger * 0.29 if area is None else area
    perimeter = 2 * (finger + 0.29) if perimeter is None else perimeter
    line = (f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}_01v8 w={fmt(finger)} l={fmt(length)} "
            f"ad={fmt(area)} as={fmt(area)} pd={fmt(perimeter)} ps={fmt(perimeter)}")
    if count > 1:
        line += f" m={count} mult={count}"
    return line + (f"  $ {note}" if note else "")


def island_sa(fingers, length, end=0.36, space=0.36):
    """sa = sb of one finger that carries the mean stress of an island of fingers, um.

    BSIM4 takes stress from 1/(sa + l/2) + 1/(sb + l/2) averaged over the fingers; end is the
    diffusion beyond the outer gates and space the diffusion between two gates, as drawn in
    layout/heron_core.py.
    """
    pitch = space + length
    total = 0.0
    for k in range(fingers):
        sa = end + k * pitch
        sb = end + (fingers - 1 - k) * pitch
        total += 1 / (sa + length / 2) + 1 / (sb + length / 2)
    return 2 * fingers / total - length / 2
