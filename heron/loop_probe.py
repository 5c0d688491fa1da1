"""Loop gain of a local loop from Middlebrook's double injection, and the probe that breaks it.

The probe is a zero-volt source in series with one device terminal and a current source into the
driving side: one .ac run with the voltage source on gives Tv, one with the current source on gives
Ti, and T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on either side of the break.
"""

import math

import numpy as np

from heron.data import MeasurementError

MOS_TERMINALS = {"drain": 0, "gate": 1, "source": 2, "body": 3}


def loop_gain(v_return, v_forward, i_probe, at_driver=False):
    """T from the voltage run (v_return on the driving side, v_forward on the device side) and the
    current of the series source in the current run (1 A injected into the driving side).

    With at_driver the probe sits at the output of the loop's driver, whose terminal is then the
    device side: the loop runs from the other side round to it, so both ratios turn over.
    """
    v_return, v_forward, i_probe = (np.asarray(x, dtype=complex) for x in (v_return, v_forward, i_probe))
    if np.any(v_forward == 0) or np.any(i_probe == 0):
        raise MeasurementError("the probe saw no signal; is it in the loop?")
    tv = -v_return / v_forward
    ti = -(1 + i_probe) / i_probe
    if at_driver:
        if np.any(tv == 0) or np.any(ti == 0):
            raise MeasurementError("no return voltage, or the whole injected current went round: "
                                   "the ratios at the driver cannot be turned over")
        tv, ti = 1 / tv, 1 / ti
    if np.any(tv + ti + 2 == 0):
        raise MeasurementError("the two probe runs cancel: tv + ti + 2 is zero")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover frequency) of a loop gain that falls through 1 once.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop starts near 0.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError("the loop gain needs a rising frequency sweep")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz: the loop does not regulate")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.0f} degrees at {frequency[0]:g} Hz: positive feedback or a reversed probe")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("the loop gain does not fall to 1 within the sweep")
    upper = below[0]
    lower = upper - 1
    # crossover on a log-log interpolation
    weight = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower]) + weight * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase_at = phase[lower] + weight * (phase[upper] - phase[lower])
    return 180.0 + phase_at, crossing


def subckt_span(lines, name):
    """(first, last) line indices of .subckt name ... .ends, or None."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    return None


def ports(lines, name):
    span = subckt_span(lines, name)
    if span is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return [word for word in lines[span[0]].split()[2:] if "=" not in word]


def instance(lines, subckt, name):
    """The words of one instance line inside a subcircuit."""
    span = subckt_span(lines, subckt)
    if span is None:
        raise MeasurementError(f"no subcircuit {subckt} in the netlist")
    for line in lines[span[0] + 1:span[1]]:
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words
    raise MeasurementError(f"no instance {name} in {subckt}")


def insert(text, probe, top, block, block_instance, device, terminal, schematic):
    """The netlist with a probe named probe at device's terminal, and the node names it adds.

    device is an instance of subcircuit block, which top instantiates as block_instance. Where the
    netlist still holds block, the probe goes there. Where top was flattened by extraction, every
    device of the same model on the same nets (drain and source either way) takes the probe, with the
    block's inner nets named block_instance_net as the extraction names them.
    schematic is the text of the committed schematics of top and block, which names the device's nets
    when the netlist no longer does. Returns (text, holder, forward node, return node, probe source),
    the nodes and the source relative to holder, the subcircuit that takes the probe.
    """
    lines = text.splitlines()
    position = MOS_TERMINALS[terminal]
    top_span = subckt_span(lines, top)
    if top_span is None:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    top_lines = lines[top_span[0] + 1:top_span[1]]
    hierarchical = any(line.split()[:1] == [block_instance] for line in top_lines if line.split())

    if hierarchical:
        words = instance(lines, block, device)
        net = words[1 + position]
        span = subckt_span(lines, block)
        holder = block
        targets = [index for index in range(span[0] + 1, span[1])
                   if lines[index].split()[:1] and lines[index].split()[0].lower() == device.lower()]
    else:
        schematic = schematic.splitlines()
        words = instance(schematic, block, device)
        outer = dict(zip(ports(schematic, block), instance(schematic, top, block_instance)[1:]))
        rename = lambda node: outer.get(node, f"{block_instance}_{node}")
        drain, gate, source, body = (rename(node) for node in words[1:5])
        model = words[5]
        net = (drain, gate, source, body)[position]
        span = top_span
        holder = top
        targets = []
        for index in range(span[0] + 1, span[1]):
            found = lines[index].split()
            if len(found) < 6 or found[5] != model:
                continue
            if found[2] == gate and found[4] == body and {found[1], found[3]} == {drain, source}:
                targets.append(index)
    if not targets:
        raise MeasurementError(f"{device} of {block} not found in {holder}")

    forward = f"{net}_{probe}"
    for index in targets:
        found = lines[index].split()
        if hierarchical or position in (1, 3):
            found[1 + position] = forward
        else:
            # drain and source may be swapped by the extraction
            found[found.index(net, 1)] = forward
        lines[index] = " ".join(found)
    source = f"v{probe}"
    added = [f"{source} {forward} {net} dc 0 ac {{vac_{probe}}}",
             f"i{probe} 0 {net} dc 0 ac {{iac_{probe}}}"]
    end = subckt_span(lines, holder)[1]
    lines[end:end] = added
    return "\n".join(lines) + "\n", holder, forward, net, source
