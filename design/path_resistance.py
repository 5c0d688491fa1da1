"""Resistance of the drawn paths in an RC extraction: python3 -m design.path_resistance NETLIST [ESTIMATES].

Keeps the netlist's resistors only, shorts the terminals that a path feeds into one node and solves the
resistor network from the port's node (Magic's extresist names a net's nodes NET__..., and the port's own
node is the label). With ESTIMATES, the layout script's paths.json, each line also gives its estimate.
"""

import json
import sys

import numpy as np

# path: port, and the transistor terminals that it feeds on the port's net
PATHS = {
    "g1": ("g1", "gate"),                # M1's gates
    "s1": ("s1", "channel"),             # M1's sources
    "s2": ("s2", "channel"),             # M3's and i3's sources
    "cascode_gate": ("vdd", "gate"),     # the gates of M2, M4, cas1 and cas3
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    word = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if word.endswith(suffix):
            return float(word[: -len(suffix)]) * SCALE[suffix]
    return float(word)


def read(lines):
    """(resistors as (a, b, ohm), transistors as (drain, gate, source)) of a flat SPICE netlist."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    resistors, transistors = [], []
    for line in joined:
        words = line.split()
        kind = words[0][0].lower()
        try:
            if kind == "r":
                resistors.append((words[1], words[2], value(words[3])))
            elif kind == "x" and ("__nfet_" in line or "__pfet_" in line):
                positional = [word for word in words if "=" not in word]
                if len(positional) != 6:
                    raise ValueError
                transistors.append(tuple(positional[1:4]))
        except (IndexError, ValueError):
            raise ValueError(f"cannot read netlist line: {line.strip()[:100]}") from None
    if not transistors:
        raise ValueError("no transistors in the netlist")
    return resistors, transistors


def net(node):
    return node.split("__")[0]


def effective(resistors, port, terminals):
    """Ohm from the node port to the set of nodes terminals shorted together."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    # zero-ohm resistors join their nodes, the others are conductances
    edges = []
    for a, b, ohm in resistors:
        if ohm <= 0:
            parent[root(a)] = root(b)
        else:
            edges.append((a, b, 1 / ohm))
    ground = {root(node) for node in terminals}
    start = root(port)
    if start in ground:
        return 0.0
    neighbours = {}
    for a, b, g in edges:
        a, b = root(a), root(b)
        if a != b:
            neighbours.setdefault(a, []).append((b, g))
            neighbours.setdefault(b, []).append((a, g))
    reached, stack = {start}, [start]
    while stack:
        for other, _ in neighbours.get(stack.pop(), []):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if not ground <= reached:
        raise ValueError(f"{len(ground - reached)} terminals are not joined to {port} by resistors")
    index = {node: i for i, node in enumerate(sorted(reached - ground))}
    matrix = np.zeros((len(index), len(index)))
    for node, i in index.items():
        for other, g in neighbours[node]:
            matrix[i, i] += g
            if other in index:
                matrix[i, index[other]] -= g
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[start]])


def path(resistors, transistors, port, terminal):
    """Ohm from the port to its transistors' terminals of one kind, and how many there are."""
    picks = {"gate": [1], "channel": [0, 2]}[terminal]
    nodes = [device[i] for device in transistors for i in picks if net(device[i]) == port]
    if not nodes:
        raise ValueError(f"no transistor {terminal} on net {port}")
    return effective(resistors, port, nodes), len(nodes)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.splitlines()[0])
    try:
        with open(argv[1]) as source:
            resistors, transistors = read(source.read().splitlines())
        estimates = json.load(open(argv[2])) if len(argv) == 3 else {}
        for name, (port, terminal) in PATHS.items():
            ohm, count = path(resistors, transistors, port, terminal)
            line = f"{name:13s} {ohm:8.3f} ohm from {port} to {count} {terminal} terminals"
            if name + "_ohm" in estimates:
                line += f", layout estimate {estimates[name + '_ohm']:.3f} ohm"
                lumped = estimates.get("as_magic_lumps", {}).get(name + "_ohm")
                if lumped is not None:
                    line += f" ({lumped:.3f} as Magic lumps the fingers' poly)"
            print(line)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
