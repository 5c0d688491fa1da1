"""Merges the parallel fingers of an extracted netlist: python3 -m design.merge_fingers IN STRESS OUT."""

import json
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


def transistor(line, required, refused, net=lambda node: node):
    """(name, drain gate source body nets, parameters, group key) of a transistor line, or None for
    any other line; net maps a node to the net that it lies on."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    name, nodes, model, parameters = parse_device(line)
    if not is_transistor(model):
        return None
    if len(nodes) != 4 or any(key not in parameters for key in required):
        raise ValueError(f"cannot read transistor line: {line.strip()}")
    if any(key in parameters for key in refused):
        raise ValueError(f"transistor already multiplied or stressed: {line.strip()}")
    drain, gate, source, body = nets = tuple(net(node) for node in nodes)
    given = tuple(parameters.get(key) for key in ("sa", "sb", "sd"))
    key = (model, gate, body, tuple(sorted((drain, source))), parameters["w"], parameters["l"], given)
    return name, nets, parameters, key


def load_stress(path):
    """Each drawn transistor's fingers with their sa and sb, as the layout script wrote them."""
    table = {}
    for device in json.loads(Path(path).read_text())["devices"]:
        first, second = sorted(device["sides"])
        key = (device["kind"], device["gate"], first, second, float(device["w"]), float(device["l"]))
        if key in table:
            raise ValueError(f"two entries for one transistor in {path}: {key}")
        table[key] = [(float(sa), float(sb)) for sa, sb in device["fingers"]]
    return table


def equivalent_sa(fingers, length):
    """The sa = sb of one finger that carries the fingers' mean stress.

    BSIM4 takes stress from 1/(sa + l/2) + 1/(sb + l/2), averaged over an nf instance's fingers;
    the single finger with that mean gives every finger of the group its island's stress.
    """
    half = length / 2
    mean = sum(1 / (sa + half) + 1 / (sb + half) for sa, sb in fingers) / (2 * len(fingers))
    return 1 / mean - half


def merge(lines, stress=None):
    """The netlist with every group of transistors on the same nets, size and body as one instance.

    A group is one finger of the kit's device with m = mult = count and the group's junctions shared
    out per finger. It stays one finger because the kit scales each corner's threshold shift by the
    instance's total width, which moves an nf instance's current by several % at ss and ff. With a
    stress table from the layout, every group takes the sa and sb of its drawn fingers.
    """
    groups = defaultdict(list)
    order = []
    out = []
    for line in lines:
        device = transistor(line, ("w", "l") + JUNCTIONS, ("m", "mult", "nf"))
        if device is None:
            out.append(line)
            continue
        name, (drain, _, source, _), parameters, key = device
        if key not in groups:
            order.append(key)
            out.append(key)
        groups[key].append((name, drain, source, parameters))

    equivalents = {} if stress is None else stress_of_groups(groups, stress)
    text = []
    for item in out:
        if isinstance(item, tuple):
            text.append(write_group(item, groups[item], equivalents.get(item)))
        else:
            text.append(item.rstrip("\n"))
    return text, len(order), sum(len(group) for group in groups.values())


def stress_of_groups(groups, stress):
    """The equivalent sa of each group, from the drawn transistor on the same nets."""
    equivalents = {}
    used = set()
    for key, fingers in groups.items():
        model, gate, _, (first, second), width, length, _ = key
        kind = "n" if "__nfet_" in model else "p"
        drawn = (kind, gate, first, second, float(width), float(length))
        if drawn not in stress:
            raise ValueError(f"no drawn fingers for the extracted transistor on {gate}, {first}, {second}")
        if len(stress[drawn]) != len(fingers):
            raise ValueError(f"the transistor on {gate}, {first}, {second} has {len(fingers)} fingers "
                             f"extracted and {len(stress[drawn])} drawn")
        equivalents[key] = equivalent_sa(stress[drawn], float(length))
        used.add(drawn)
    missing = sorted(set(stress) - used)
    if missing:
        raise ValueError(f"drawn transistors missing from the extraction: {missing}")
    return equivalents


def keep_fingers(lines, stress):
    """The netlist with every transistor kept and given its drawn group's sa and sb.

    For an RC extraction, whose fingers sit on sub-nodes of their nets (Magic names them NET__...),
    so that nothing can be merged; the net of a node is its name before the first "__".
    """
    fingers = defaultdict(list)
    parsed = []
    for line in lines:
        device = transistor(line, ("w", "l"), ("m", "mult", "nf", "sa", "sb"), lambda node: node.split("__")[0])
        if device is not None:
            fingers[device[3]].append(device[0])
        parsed.append((line, device and device[3]))
    equivalents = stress_of_groups(fingers, stress)
    return [line.rstrip("\n") if key is None else f"{line.rstrip()} sa={equivalents[key]:.4f} sb={equivalents[key]:.4f}"
            for line, key in parsed]


def write_group(key, fingers, sa=None):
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
    if sa is not None:
        words += [f"sa={sa:.4f}", f"sb={sa:.4f}"]
    if count > 1:
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def main(argv):
    keep = argv[1:2] == ["--fingers"]
    if keep:
        argv = argv[:1] + argv[2:]
    if len(argv) != 4:
        sys.exit("usage: python3 -m design.merge_fingers [--fingers] EXTRACTED STRESS MERGED")
    source = Path(argv[1])
    lines = source.read_text().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"error: {source} does not start as Magic's extraction")
    if keep:
        text = keep_fingers(lines[1:], load_stress(argv[2]))
        header = f"{lines[0]}, every finger kept, sa and sb from the layout script by design/merge_fingers.py"
        Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[3]).write_text("\n".join([header] + text) + "\n")
        print(f"{argv[3]}: every finger with its group's sa and sb")
        return
    text, instances, fingers = merge(lines[1:], load_stress(argv[2]))
    header = (f"{lines[0]}, parallel fingers merged by design/merge_fingers.py ({fingers} fingers in "
              f"{instances} instances), sa and sb from the layout script")
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[3]).write_text("\n".join([header] + text) + "\n")
    print(f"{argv[3]}: {fingers} transistor fingers in {instances} instances")


if __name__ == "__main__":
    main(sys.argv)
