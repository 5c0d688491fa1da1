#!/usr/bin/env python3
"""Noise parameters of the first stage and the source reflection of the input network.

Runs ngspice once: .noise of lna_stage1 (with its degeneration coil, cascode and a stage-2
load) at several source impedances per frequency, then fits Fmin, Rn, Gn and Zopt with the
noisy two-port relations of "A Broadband Low-Noise-Amplifier", section 2.2. The same run
measures the source impedance that input_network presents to g1, and the input match, gain
and noise figure of network plus stage 1. Writes doc/zopt_table.csv and doc/zopt_smith.png.
"""

import argparse
import os
import re
import struct
import subprocess
import sys
import tempfile
import zlib

import numpy as np

from design.runlog import RunError, commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# Degeneration coil between s1 and vss and the coil beside R1, both placed at the top level
LS_DEFAULT = 1.0e-9
LR1 = 5e-9

# Source impedance grid, as fractions of the reactance of a 680 fF gate
GRID_R = (0.15, 0.4, 1.0)
GRID_X = (0.3, 0.7, 1.1)
GATE_CAP_GUESS = 680e-15


class DesignError(Exception):
    pass


def frequencies(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


def stage_copy(tag, ls, m1_width):
    """One stage 1 with its degeneration, its load coil, its bias diode and a stage-2 load on d1."""
    diode = m1_width / 32
    fingers = max(1, int(round(diode / 5)))
    return f"""
* stage copy {tag}
xs{tag} g{tag} s{tag} d{tag} pk{tag} vb{tag} vdd 0 lna_stage1
xls{tag} s{tag} 0 coil l={ls}
xlr{tag} vdd pk{tag} coil l={LR1}
xmb{tag} vb{tag} vb{tag} 0 0 sky130_fd_pr__nfet_01v8 w={diode:g} l=0.15 nf={fingers} ad={diode * 0.29:g} as={diode * 0.29:g} pd=1.74 ps=1.74
ib{tag} vdd vb{tag} dc 196.9u
xcl{tag} d{tag} l{tag} sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xml{tag} vdd l{tag} 0 0 sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02
rl{tag} l{tag} lb 20k
"""


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    lib = os.path.join(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not os.path.isfile(lib):
        raise DesignError(f"model library not found: {lib}")
    return lib


def build_deck(freqs, ls, corner, temp, cells, m1_width):
    lib = model_library()
    lines = [
        "zopt extraction of lna_stage1",
        f".lib {lib} {corner}",
        f".include {cells}/coil.spice",
        f".include {cells}/lna_stage1.spice",
        f".include {cells}/input_network.spice",
        f".temp {temp}",
        ".options sparse",
        "vdd vdd 0 1.8",
        "vlb lb 0 0.75",
    ]

    # source-pull copy: noiseless Rg, ideal reactance, DC block
    lines.append(stage_copy("n", ls, m1_width))
    lines += [
        "vsn srcn 0 dc 0 ac 1",
        "rgn srcn xn 50 noisy=0",
        "lxn xn yn 1e-15",
        "cxn yn gn 1",
    ]

    # input impedance of the stage at g1
    lines.append(stage_copy("z", ls, m1_width))
    lines.append("iz 0 gz dc 0 ac 1")

    # source impedance that the network shows to g1
    lines += [
        "xnet netin gnet 0 input_network",
        "rnet netin 0 50",
        "inet 0 gnet dc 0 ac 1",
    ]

    # network plus stage, driven from a noiseless 50 ohm source
    lines.append(stage_copy("a", ls, m1_width))
    lines += [
        "xneta rfa ga 0 input_network",
        "vsa srca 0 dc 0 ac 1",
        "rga srca rfa 50 noisy=0",
    ]

    # network plus stage, input impedance at rf_in
    lines.append(stage_copy("b", ls, m1_width))
    lines += [
        "xnetb rfb gb 0 input_network",
        "ib1 0 rfb dc 0 ac 1",
        "rdcb rfb 0 1e9",
        "rdcnet gnet 0 1e9",
    ]

    control = [".control", "set num_threads=1", "op", "let d1op = v(dn)", "let vb1op = v(vbn)",
               "echo \"OP $&d1op $&vb1op\""]

    # one .noise point per frequency and source impedance
    for f in freqs:
        w = 2 * np.pi * f
        xscale = 1.0 / (w * GATE_CAP_GUESS)
        for rfrac in GRID_R:
            for xfrac in GRID_X:
                rg = rfrac * xscale
                xg = xfrac * xscale
                control += [
                    f"alter rgn {rg:.6g}",
                    f"alter lxn {xg / w:.6g}",
                    f"noise v(dn) vsn lin 1 {f:.6g} {f:.6g}",
                    "let nin = inoise_spectrum",
                    f"echo \"PULL {f:.6g} {rg:.6g} {xg:.6g} $&nin\"",
                    "destroy all",
                ]

    # network plus stage noise from 50 ohm
    for f in freqs:
        control += [
            f"noise v(da) vsa lin 1 {f:.6g} {f:.6g}",
            "let nin = inoise_spectrum",
            f"echo \"NF50 {f:.6g} $&nin\"",
            "destroy all",
        ]

    # impedances and gain
    fstart, fstop = freqs[0], freqs[-1]
    points = len(freqs)
    control += [
        f"ac lin {points} {fstart:.6g} {fstop:.6g}",
        "let zinr = real(v(gz))",
        "let zini = imag(v(gz))",
        "let zsr = real(v(gnet))",
        "let zsi = imag(v(gnet))",
        "let ztr = real(v(rfb))",
        "let zti = imag(v(rfb))",
        "let gain = 2*mag(v(da))",
        "set wr_singlescale",
        "wrdata ac.txt zinr zini zsr zsi ztr zti gain",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def run_ngspice(deck, workdir):
    path = os.path.join(workdir, "zopt.sp")

    # The kit's models need the HSPICE compatibility mode, read from .spiceinit in the run folder
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                                text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DesignError(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "zopt.log"), "w") as handle:
        handle.write(log)
    fatal = re.search(r"^(Error|.*fatal|.*singular matrix|.*Timestep too small).*$", log,
                      re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or fatal:
        detail = fatal.group(0) if fatal else f"exit code {result.returncode}"
        raise DesignError(f"ngspice failed ({detail}); log in {workdir}/zopt.log")
    return log


def parse_log(log, workdir, freqs):
    pulls = {}
    nf50 = {}
    op = None
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "PULL" and len(fields) == 5:
            f, rg, xg, nin = (float(v) for v in fields[1:])
            pulls.setdefault(round(f), []).append((rg, xg, nin))
        elif fields[0] == "NF50" and len(fields) == 3:
            nf50[round(float(fields[1]))] = float(fields[2])
        elif fields[0] == "OP" and len(fields) == 3:
            op = tuple(float(v) for v in fields[1:])

    for f in freqs:
        if len(pulls.get(round(f), [])) < 4 or round(f) not in nf50:
            raise DesignError(f"ngspice gave no noise result at {f / 1e9:.2f} GHz")

    ac_path = os.path.join(workdir, "ac.txt")
    if not os.path.isfile(ac_path):
        raise DesignError("ngspice wrote no ac results")
    rows = []
    with open(ac_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 8:
                rows.append([float(v) for v in fields])
    ac = np.array(rows)
    if ac.shape[0] != len(freqs):
        raise DesignError(f"expected {len(freqs)} ac points, read {ac.shape[0]}")
    return pulls, nf50, ac, op


def fit_noise(points):
    """Least-squares fit of F Rg = a Rg + Gn |Zg|^2 - 2 Gn Xopt Xg + Gn |Zopt|^2."""
    rg = np.array([p[0] for p in points])
    xg = np.array([p[1] for p in points])
    noise_factor = 1 + np.array([p[2] for p in points]) ** 2 / (4 * BOLTZMANN * T0 * rg)
    matrix = np.column_stack([rg, rg ** 2 + xg ** 2, -2 * xg, np.ones_like(rg)])
    if np.linalg.matrix_rank(matrix) < 4 or np.linalg.cond(matrix) > 1e12:
        raise DesignError("noise fit is singular: source impedances do not span the unknowns")
    (a, gn, gx, gz2), *_ = np.linalg.lstsq(matrix, noise_factor * rg, rcond=None)
    if gn <= 0:
        raise DesignError(f"noise fit gave Gn = {gn:.3g} S, not positive")
    xopt = gx / gn
    ropt2 = gz2 / gn - xopt ** 2
    if ropt2 <= 0:
        raise DesignError("noise fit gave no positive Ropt")
    ropt = np.sqrt(ropt2)
    fmin = a + 2 * gn * ropt
    rcor = (fmin - 1) / (2 * gn) - ropt
    rn = gn * (ropt ** 2 - rcor ** 2)
    model = (a * rg + gn * (rg ** 2 + xg ** 2) - 2 * gx * xg + gz2) / rg
    residual = np.max(np.abs(model - noise_factor) / noise_factor)
    return fmin, rn, gn, complex(ropt, xopt), residual


def gamma(z):
    return (z - Z0) / (z + Z0)


def db10(x):
    return 10 * np.log10(x)


# Smith chart raster, drawn with numpy and written by zlib so that no plotting package is needed

GLYPHS = {
    "0": ["111", "101", "101", "101", "111"], "1": ["010", "110", "010", "010", "111"],
    "2": ["111", "001", "111", "100", "111"], "3": ["111", "001", "111", "001", "111"],
    "4": ["101", "101", "111", "001", "001"], "5": ["111", "100", "111", "001", "111"],
    "6": ["111", "100", "111", "101", "111"], "7": ["111", "001", "010", "010", "010"],
    "8": ["111", "101", "111", "101", "111"], "9": ["111", "101", "111", "001", "111"],
    ".": ["000", "000", "000", "000", "010"], "G": ["111", "100", "101", "101", "111"],
    "H": ["101", "101", "111", "101", "101"], "z": ["000", "111", "001", "010", "111"],
    "o": ["000", "111", "101", "101", "111"], "p": ["000", "111", "101", "111", "100"],
    "t": ["010", "111", "010", "010", "011"], "s": ["000", "011", "110", "011", "110"],
    "n": ["000", "110", "101", "101", "101"], "e": ["000", "111", "111", "100", "111"],
    " ": ["000", "000", "000", "000", "000"], "_": ["000", "000", "000", "000", "111"],
    "-": ["000", "000", "111", "000", "000"], "c": ["000", "111", "100", "100", "111"],
    "j": ["001", "000", "001", "101", "111"], "i": ["010", "000", "010", "010", "010"], "k": ["100", "101", "110", "101", "101"],
    "w": ["000", "101", "101", "111", "111"], "r": ["000", "111", "100", "100", "100"],
    "m": ["000", "111", "111", "101", "101"], "a": ["000", "111", "011", "101", "111"],
}


class Canvas:
    def __init__(self, size):
        self.size = size
        self.pixels = np.full((size, size, 3), 255, dtype=np.uint8)

    def to_pixel(self, point):
        half = self.size / 2
        radius = 0.45 * self.size
        return half + radius * point.real, half - radius * point.imag

    def dot(self, x, y, color, width=1):
        for dx in range(-width + 1, width):
            for dy in range(-width + 1, width):
                col, row = int(round(x)) + dx, int(round(y)) + dy
                if 0 <= row < self.size and 0 <= col < self.size:
                    self.pixels[row, col] = color

    def line(self, start, end, color, width=1):
        x0, y0 = self.to_pixel(start)
        x1, y1 = self.to_pixel(end)
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for t in np.linspace(0, 1, steps + 1):
            self.dot(x0 + t * (x1 - x0), y0 + t * (y1 - y0), color, width)

    def curve(self, points, color, width=1):
        for start, end in zip(points[:-1], points[1:]):
            self.line(start, end, color, width)

    def arrow(self, start, end, color):
        self.line(start, end, color, 2)
        direction = end - start
        if abs(direction) == 0:
            return
        direction /= abs(direction)
        for turn in (np.exp(2.6j), np.exp(-2.6j)):
            self.line(end, end + 0.05 * direction * turn, color, 2)

    def text(self, point, label, color, scale=3):
        x, y = self.to_pixel(point)
        for index, char in enumerate(label):
            glyph = GLYPHS.get(char, GLYPHS[" "])
            for row, bits in enumerate(glyph):
                for col, bit in enumerate(bits):
                    if bit == "1":
                        for sx in range(scale):
                            for sy in range(scale):
                                self.dot(x + (index * 4 + col) * scale + sx, y + row * scale + sy,
                                         color)

    def write_png(self, path):
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(self.size))

        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))

        header = struct.pack(">IIBBBBB", self.size, self.size, 8, 2, 0, 0, 0)
        with open(path, "wb") as handle:
            handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                         + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def smith_chart(path, freqs, gamma_opt, gamma_s, gamma_in):
    canvas = Canvas(720)
    grid = (190, 190, 190)
    theta = np.linspace(0, 2 * np.pi, 721)

    # constant-resistance circles and reactance arcs
    canvas.curve(np.exp(1j * theta), (0, 0, 0), 2)
    for r in (0.2, 0.5, 1, 2, 5):
        canvas.curve(r / (1 + r) + np.exp(1j * theta) / (1 + r), grid)
    for x in (0.2, 0.5, 1, 2, 5):
        for sign in (1, -1):
            z = np.concatenate([[0], np.logspace(-2, 3, 400)]) + 1j * sign * x
            canvas.curve(gamma(z * Z0), grid)
    canvas.line(-1 + 0j, 1 + 0j, grid)

    colors = {"opt": (200, 30, 30), "s": (30, 60, 200), "in": (30, 150, 60)}
    for key, trace in (("opt", gamma_opt), ("s", gamma_s), ("in", gamma_in)):
        canvas.curve(trace, colors[key], 2)
        for index in range(0, len(freqs) - 2, 4):
            canvas.arrow(trace[index], trace[index + 1], colors[key])
        for target in (0.8e9, 1.6e9, 2.5e9):
            index = int(np.argmin(abs(freqs - target)))
            canvas.dot(*canvas.to_pixel(trace[index]), colors[key], 4)
            canvas.text(trace[index] + 0.02 + 0.02j, f"{target / 1e9:.1f}", colors[key])

    # legend
    canvas.text(-0.98 + 0.98j, "Gopt", colors["opt"])
    canvas.text(-0.98 + 0.92j, "Gs network", colors["s"])
    canvas.text(-0.98 + 0.86j, "Gin conj", colors["in"])
    canvas.text(0.55 + 0.98j, "0.5-3 GHz", (0, 0, 0))
    canvas.write_png(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ls", type=float, default=LS_DEFAULT, help="degeneration coil, H")
    parser.add_argument("--corner", default="tt", help="section of sky130.lib.spice")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), type=os.path.abspath)
    parser.add_argument("--m1-width", type=float, default=960.0,
                        help="M1 width in um; the bias diode of the testbench is 1/32 of it")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--keep", help="directory to keep the deck and log in")
    args = parser.parse_args()

    freqs = frequencies(0.5e9, 3.0e9, 0.1e9)
    workdir = os.path.abspath(args.keep or tempfile.mkdtemp(prefix="zopt_"))
    os.makedirs(workdir, exist_ok=True)

    try:
        deck = build_deck(freqs, args.ls, args.corner, args.temp, args.cells, args.m1_width)
        record_commit = commit()
        log = run_ngspice(deck, workdir)
        pulls, nf50, ac, op = parse_log(log, workdir, freqs)
        results = []
        for index, f in enumerate(freqs):
            fmin, rn, gn, zopt, residual = fit_noise(pulls[round(f)])
            if residual > 0.01:
                raise DesignError(f"noise fit misses a point by {residual:.1%} at {f / 1e9:.2f} GHz")
            zin = complex(ac[index, 1], ac[index, 2])
            zs = complex(ac[index, 3], ac[index, 4])
            ztot = complex(ac[index, 5], ac[index, 6])
            factor_s = fmin + gn / zs.real * abs(zs - zopt) ** 2
            nf_total = 1 + nf50[round(f)] ** 2 / (4 * BOLTZMANN * T0 * Z0)
            results.append(dict(f=f, fmin=fmin, rn=rn, gn=gn, zopt=zopt, zs=zs, zin=zin, ztot=ztot,
                                penalty=db10(factor_s / fmin), nf=db10(nf_total),
                                s11=20 * np.log10(abs(gamma(ztot))), gain=20 * np.log10(ac[index, 7])))
    except (DesignError, RunError) as error:
        print(f"zopt: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    table = os.path.join(args.out, "zopt_table.csv")
    with open(table, "w") as handle:
        handle.write(f"# generated by design/zopt.py from make zopt at commit {record_commit} (corner {args.corner}, "
                     f"{args.temp:g} C, Ls {args.ls * 1e9:.3g} nH); do not edit\n")
        handle.write("freq_ghz,nfmin_db,rn_ohm,gn_ms,zopt_re,zopt_im,gopt_mag,gopt_deg,"
                     "zs_re,zs_im,gs_mag,gs_deg,nf_penalty_db,zin_re,zin_im,nf_db,s11_db,gain_db\n")
        for r in results:
            gopt, gs = gamma(r["zopt"]), gamma(r["zs"])
            handle.write(
                f"{r['f'] / 1e9:.2f},{db10(r['fmin']):.3f},{r['rn']:.2f},{r['gn'] * 1e3:.4f},"
                f"{r['zopt'].real:.2f},{r['zopt'].imag:.2f},{abs(gopt):.4f},"
                f"{np.degrees(np.angle(gopt)):.2f},{r['zs'].real:.2f},{r['zs'].imag:.2f},"
                f"{abs(gs):.4f},{np.degrees(np.angle(gs)):.2f},{r['penalty']:.3f},"
                f"{r['zin'].real:.2f},{r['zin'].imag:.2f},"
                f"{r['nf']:.3f},{r['s11']:.2f},{r['gain']:.2f}\n")

    smith_chart(os.path.join(args.out, "zopt_smith.png"), freqs,
                np.array([gamma(r["zopt"]) for r in results]),
                np.array([gamma(r["zs"]) for r in results]),
                np.conj(np.array([gamma(r["zin"]) for r in results])))

    if op:
        print(f"op: d1 {op[0]:.3f} V, vb1 {op[1]:.3f} V")
    print(" f/GHz  NFmin  Rn     Gn/mS  Zopt            Zs              pen   NF    S11    gain")
    for r in results:
        print(f" {r['f'] / 1e9:4.2f}  {db10(r['fmin']):5.2f}  {r['rn']:6.1f} {r['gn'] * 1e3:6.3f} "
              f"{r['zopt'].real:6.1f}{r['zopt'].imag:+7.1f}j {r['zs'].real:6.1f}{r['zs'].imag:+7.1f}j "
              f"{r['penalty']:5.2f} {r['nf']:5.2f} {r['s11']:6.2f} {r['gain']:5.2f}")
    print(f"wrote {table} and zopt_smith.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
