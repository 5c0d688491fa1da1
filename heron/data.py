"""Reading what ngspice's wrdata writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench result that cannot be read or makes no sense."""


def read_columns(path, vectors, complex_values=False):
    """The columns of a wrdata file as (scale, [vector, ...]).

    wrdata writes the scale before every vector, and a complex vector as its real and imaginary parts.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the bench did not write it")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(row) != width * vectors or not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number}: expected {width * vectors} finite numbers, found {line.strip()[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    if complex_values:
        columns = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    else:
        columns = [table[:, 2 * k + 1] for k in range(vectors)]
    return scale, columns


def report(figures, bench, argv):
    """Print a bench's figures as name = value for signoff, or a message and exit status 1."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except (MeasurementError, ValueError) as error:
        print(f"error: {bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0
