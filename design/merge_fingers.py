"""Merges the parallel fingers of an extracted netlist: python3 -m design.merge_fingers IN OUT."""

import sys
from collections import defaultdict
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    return float(text)


def parse_device(line):
    """(name, nodes, model, parameters) of an X line, parameters in their order."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], parameters


def is_transistor(model):
    return "__nfet_" in model or "__pfet_" in model


def merge(lines):
    """The netlist with every group of transistors on the same nets, size and body as one instance.

    A group is one finger of the kit's device with m = mult = count and the group's junctions shared
    out per finger. It stays one finger because the kit scales each corner's threshold shift by the
    instance's total width, which moves an nf instance's current by several % at ss and ff.
    """
    groups = defaultdict(list)
    order = []
    out = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX":
            out.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if not is_transistor(model):
            out.append(line)
            continue
        if len(nodes) != 4 or any(key not in parameters for key in ("w", "l") + JUNCTIONS):
            raise ValueError(f"cannot read transistor line: {line.strip()}")
        if any(key in parameters for key in ("m", "mult", "nf")):
            raise ValueError(f"transistor already multiplied: {line.strip()}")
        drain, gate, source, body = nodes
        sides = tuple(sorted((drain, source)))
        stress = tuple(parameters.get(key) for key in ("sa", "sb", "sd"))
        key = (model, gate, body, sides, parameters["w"], parameters["l"], stress)
        if key not in groups:
            order.append(key)
            out.append(key)
        groups[key].append((name, drain, source, parameters))

    text = []
    for item in out:
        if isinstance(item, tuple):
            text.append(write_group(item, groups[item]))
        else:
            text.append(item.rstrip("\n"))
    return text, len(order), sum(len(group) for group in groups.values())


def write_group(key, fingers):
    model, gate, body, (first, second), width, length, stress = key
    name = fingers[0][0]
    # area and perimeter of each side, following each finger's own drain and source
    side = {first: defaultdict(float), second: defaultdict(float)}
    for _, drain, source, parameters in fingers:
        side[drain]["a"] += number(parameters["ad"])
        side[drain]["p"] += number(parameters["pd"])
        side[source]["a"] += number(parameters["as"])
        side[source]["p"] += number(parameters["ps"])
    count = len(fingers)
    share = lambda value: f"{value / count:.6g}"
    words = [name, first, gate, second, body, model, f"w={width}", f"l={length}",
             f"ad={share(side[first]['a'])}", f"pd={share(side[first]['p'])}",
             f"as={share(side[second]['a'])}", f"ps={share(side[second]['p'])}"]
    words += [f"{label}={value}" for label, value in zip(("sa", "sb", "sd"), stress) if value is not None]
    if count > 1:
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m design.merge_fingers EXTRACTED MERGED")
    source = Path(argv[1])
    lines = source.read_text().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"error: {source} does not start as Magic's extraction")
    text, instances, fingers = merge(lines[1:])
    header = f"{lines[0]}, parallel fingers merged by design/merge_fingers.py ({fingers} fingers in {instances} instances)"
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text("\n".join([header] + text) + "\n")
    print(f"{argv[2]}: {fingers} transistor fingers in {instances} instances")


if __name__ == "__main__":
    main(sys.argv)
