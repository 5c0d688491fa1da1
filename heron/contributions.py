"""Each device's share of the output noise, from the per-device vectors of an ngspice .noise run."""

from pathlib import Path

import numpy as np

from heron.data import MeasurementError

# Groups of the rf bench, each a list of instance-path prefixes; the first group that matches takes
# the device. A group that matches no device is an error, because a renamed device would otherwise
# drop out of the breakdown without a trace.
GROUPS = [
    ("m1", ["xdut.xcore.xstage1.xm1."]),
    ("m2", ["xdut.xcore.xstage1.xm2."]),
    ("r1", ["xdut.xcore.xstage1.xr1"]),
    ("r1_coil", ["xdut.xlr1."]),
    ("ls", ["xdut.xls."]),
    ("paths", ["xdut.rpath_"]),
    ("lg", ["xdut.xnetwork.xlg."]),
    ("network", ["xdut.xnetwork."]),
    ("m3", ["xdut.xcore.xstage2.xm3."]),
    ("m4", ["xdut.xcore.xstage2.xm4."]),
    ("r2", ["xdut.xcore.xstage2.xr2"]),
    ("lpk", ["xdut.xlpk."]),
    ("ls2", ["xdut.xls2."]),
    ("follower", ["xdut.xfollower."]),
    ("bias", ["xdut.xcore.xmirror.", "xdut.xcore.xstage1.xrb.", "xdut.xcore.xstage2.xr3.", "xdut.xdac.",
              "xdut.xreplica.", "xdut.xcomparator.", "xdut.xbuf"]),
    ("mixer_load", ["xload."]),
]

# Once the core is drawn its extracted devices carry new names, so its groups fold into one
CORE = "xdut.xcore."
CORE_GROUPS = {"m1", "m2", "r1", "m3", "m4", "r2"}

# ngspice names a device's output noise onoise.<mos> or onoise_<resistor>
PREFIXES = ("onoise.", "onoise_")


def read_raw(path):
    """The vectors of an ASCII raw file of real values as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the bench did not write it")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        numbers = []
        for line in lines[values_at:]:
            words = line.split()
            if words:
                numbers.append(float(words[-1]))
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ASCII raw file of real values") from None
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values where {count} vectors of {points} points were announced")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def device_noise(vectors, index):
    """{device: output noise power density} of every device, its parts (thermal, 1/f, id, ...) left out."""
    densities = {}
    for name, values in vectors.items():
        for prefix in PREFIXES:
            if name.startswith(prefix) and name != "onoise_spectrum":
                densities[name[len(prefix):]] = float(values[index]) ** 2
    devices = {}
    for name, power in densities.items():
        cuts = [k for k, letter in enumerate(name) if letter in "._"]
        if not any(name[:k] in densities for k in cuts):
            devices[name] = power
    return devices


def shares(path, frequency, groups=GROUPS):
    """{group: percent of the output noise} at one frequency of the file, with "other" for the rest."""
    vectors = read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasurementError(f"{path}: no frequency or onoise_spectrum vector")
    near = np.flatnonzero(np.isclose(vectors["frequency"], frequency, rtol=1e-9))
    if near.size == 0:
        raise MeasurementError(f"{path}: no point at {frequency:g} Hz")
    index = int(near[0])
    total = float(vectors["onoise_spectrum"][index]) ** 2
    devices = device_noise(vectors, index)
    if total <= 0 or not devices:
        raise MeasurementError(f"{path}: no output noise")

    paths = [device.split(".", 1)[1] if "." in device else device for device in devices]
    drawn = not any(path.startswith(head) for name, heads in groups if name in CORE_GROUPS
                    for head in heads for path in paths)
    if drawn:
        groups = [("core", [CORE])] + [(name, [head for head in heads if not head.startswith(CORE)])
                                        for name, heads in groups if name not in CORE_GROUPS]
        groups = [(name, heads) for name, heads in groups if heads]

    found = {name: 0.0 for name, _ in groups}
    matched = {name: 0 for name, _ in groups}
    other = 0.0
    for device, power in devices.items():
        path_only = device.split(".", 1)[1] if "." in device else device
        group = next((name for name, heads in groups if any(path_only.startswith(head) for head in heads)), None)
        if group is None:
            other += power
        else:
            found[group] += power
            matched[group] += 1
    missing = [name for name, count in matched.items() if count == 0]
    if missing:
        raise MeasurementError(f"{path}: no device found for {', '.join(missing)}; were the devices renamed?")
    if abs(sum(found.values()) + other - total) > 0.01 * total:
        raise MeasurementError(f"{path}: the devices' noise does not add up to the output noise")
    result = {name: 100 * power / total for name, power in found.items()}
    result["other"] = 100 * other / total
    return result
