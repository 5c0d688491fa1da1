#!/usr/bin/env python3
"""Sizes input_network from the noise parameters and input impedance in doc/zopt_table.csv.

The network is evaluated as a cascade of lossy coils (the Q = 10 model of cells/coil.spice)
and MIM capacitors between a 50 ohm source and g1. For each candidate topology a Nelder-Mead
search minimises the worst noise figure of network plus stage over 0.8 to 2.5 GHz while it
holds S11 under a target. Results are printed; the chosen values go into input_network by hand.
"""

import argparse
import itertools
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
Z0 = 50.0
W0 = 2 * np.pi * 1.6e9
WEIGHT = 10.0

# Element kinds, from rf_in toward g1. Values are coils in nH and capacitors in pF.
KINDS = {
    "series_coil": ("L",), "series_cap": ("C",), "shunt_coil": ("L",), "shunt_cap": ("C",),
    "shunt_tank": ("L", "C"), "series_tank": ("L", "C"), "shunt_resonator": ("L", "C"),
}
BOUNDS = {"L": (0.3, 25.0), "C": (0.1, 12.0)}


def coil(l, w):
    return W0 * l / 20 + 1 / (1 / (1j * w * l) + 1 / (20 * W0 * l))


def network(topology, values, w):
    a, b, c, d = (np.ones_like(w, dtype=complex), np.zeros_like(w, dtype=complex),
                  np.zeros_like(w, dtype=complex), np.ones_like(w, dtype=complex))
    index = 0
    for kind in topology:
        count = len(KINDS[kind])
        part = values[index:index + count]
        index += count
        if kind == "series_coil":
            z, y = coil(part[0] * 1e-9, w), None
        elif kind == "series_cap":
            z, y = 1 / (1j * w * part[0] * 1e-12), None
        elif kind == "series_tank":
            z, y = 1 / (1 / coil(part[0] * 1e-9, w) + 1j * w * part[1] * 1e-12), None
        elif kind == "shunt_coil":
            z, y = None, 1 / coil(part[0] * 1e-9, w)
        elif kind == "shunt_cap":
            z, y = None, 1j * w * part[0] * 1e-12
        elif kind == "shunt_tank":
            z, y = None, 1 / coil(part[0] * 1e-9, w) + 1j * w * part[1] * 1e-12
        else:
            z, y = None, 1 / (coil(part[0] * 1e-9, w) + 1 / (1j * w * part[1] * 1e-12))
        if z is not None:
            a, b, c, d = a, a * z + b, c, c * z + d
        else:
            a, b, c, d = a + b * y, b, c + d * y, d
    return a, b, c, d


def evaluate(topology, values, data):
    w = 2 * np.pi * data["f"]
    a, b, c, d = network(topology, values, w)
    zs = (d * Z0 + b) / (c * Z0 + a)
    thevenin = 1 / (a + c * Z0)
    available_gain = Z0 * abs(thevenin) ** 2 / zs.real
    device = data["fmin"] + data["gn"] / zs.real * abs(zs - data["zopt"]) ** 2
    total = 1 / available_gain + (device - 1) / available_gain
    zt = (a * data["zin"] + b) / (c * data["zin"] + d)
    s11 = 20 * np.log10(abs((zt - Z0) / (zt + Z0)))
    return 10 * np.log10(total), s11, zs, 10 * np.log10(device / data["fmin"])


def cost(topology, logs, data, s11_target):
    values = np.exp(logs)
    nf, s11, _, _ = evaluate(topology, values, data)
    excess = np.maximum(s11 - s11_target, 0)
    return nf.max() + 0.3 * nf.mean() + WEIGHT * excess.max()


def nelder_mead(function, start, scale, iterations):
    simplex = [start] + [start + scale * np.eye(len(start))[i] for i in range(len(start))]
    scores = [function(p) for p in simplex]
    for _ in range(iterations):
        order = np.argsort(scores)
        simplex = [simplex[i] for i in order]
        scores = [scores[i] for i in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        score = function(reflected)
        if score < scores[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_score = function(expanded)
            simplex[-1], scores[-1] = ((expanded, expanded_score) if expanded_score < score
                                       else (reflected, score))
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_score = function(contracted)
            if contracted_score < scores[-1]:
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                simplex = [simplex[0] + 0.5 * (p - simplex[0]) for p in simplex]
                scores = [function(p) for p in simplex]
    best = int(np.argmin(scores))
    return simplex[best], scores[best]


def load(path):
    rows = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    band = (rows["freq_ghz"] >= 0.79) & (rows["freq_ghz"] <= 2.51)
    rows = rows[band]
    return dict(f=rows["freq_ghz"] * 1e9, fmin=10 ** (rows["nfmin_db"] / 10), gn=rows["gn_ms"] * 1e-3,
                zopt=rows["zopt_re"] + 1j * rows["zopt_im"], zin=rows["zin_re"] + 1j * rows["zin_im"],
                nfmin=rows["nfmin_db"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", default=os.path.join(ROOT, "doc", "zopt_table.csv"))
    parser.add_argument("--s11", type=float, default=-9.5, help="S11 target, dB")
    parser.add_argument("--starts", type=int, default=12)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    if not os.path.isfile(args.table):
        print(f"size_network: no table at {args.table}; run make zopt first", file=sys.stderr)
        return 1
    data = load(args.table)
    rng = np.random.default_rng(args.seed)

    # front sections, then Lg and the coupling MIM next to g1
    fronts = [()] + [(k,) for k in KINDS] + list(itertools.product(
        ["shunt_tank", "shunt_resonator", "shunt_coil", "shunt_cap", "series_tank"],
        ["series_coil", "shunt_cap", "shunt_coil"]))
    results = []
    for front in fronts:
        topology = tuple(front) + ("series_coil", "series_cap")
        names = [n for kind in topology for n in KINDS.get(kind, ("C",))]
        low = np.log([BOUNDS[n][0] for n in names])
        high = np.log([BOUNDS[n][1] for n in names])

        def bounded(logs, topology=topology, low=low, high=high):
            if np.any(logs < low) or np.any(logs > high):
                return 1e3
            return cost(topology, logs, data, args.s11)

        best = None
        for _ in range(args.starts):
            start = low + rng.random(len(low)) * (high - low)
            point, score = nelder_mead(bounded, start, 0.3, 400)
            if best is None or score < best[1]:
                best = (point, score)
        values = np.exp(best[0])
        nf, s11, _, penalty = evaluate(topology, values, data)
        results.append((best[1], topology, values, nf.max(), s11.max()))

    results.sort(key=lambda r: r[0])
    for score, topology, values, nf_max, s11_max in results[:8]:
        names = [n for kind in topology for n in KINDS.get(kind, ("C",))]
        text = " ".join(f"{n}={v:.3g}" for n, v in zip(names, values))
        print(f"{score:6.2f} NFmax {nf_max:5.2f} dB S11max {s11_max:6.2f} dB  {'/'.join(topology)}  {text}")

    score, topology, values, _, _ = results[0]
    nf, s11, zs, penalty = evaluate(topology, values, data)
    print(" f/GHz  NFmin  NF    penalty S11    Zs")
    for i in range(len(data["f"])):
        print(f" {data['f'][i] / 1e9:4.2f}  {data['nfmin'][i]:5.2f} {nf[i]:5.2f} {penalty[i]:6.2f}  "
              f"{s11[i]:6.2f} {zs[i].real:6.1f}{zs[i].imag:+7.1f}j")
    return 0


if __name__ == "__main__":
    sys.exit(main())
