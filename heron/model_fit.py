"""Fits of the behavioural model of heron_lna, and the intercept and compression of a tone sweep."""

import csv
import io
import math
from pathlib import Path

import numpy as np

SOURCE_OHMS = 50.0
CENTRE_CODE = 16.0


class FitError(ValueError):
    """A fit that has no answer, or an input it cannot use."""


def available_dbm(emf_amplitude, source_ohms=SOURCE_OHMS):
    """Available power of a source of this EMF amplitude (V peak), in dBm."""
    return 10 * np.log10(np.asarray(emf_amplitude, dtype=float) ** 2 / (8 * source_ohms) / 1e-3)


def emf_amplitude(dbm, source_ohms=SOURCE_OHMS):
    """EMF amplitude (V peak) of a source whose available power is dbm."""
    return np.sqrt(8 * source_ohms * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


# Gain and pole pair

def two_pole(frequency, gain, fpole, qpole):
    """Response gain / (1 + s / (q w0) + s^2 / w0^2) at each frequency."""
    ratio = np.asarray(frequency, dtype=float) / fpole
    return gain / (1 - ratio**2 + 1j * ratio / qpole)


def two_pole_fit(frequency, gain, low, high, tolerance_db=0.5):
    """(gain, fpole, qpole) of the pole pair whose magnitude fits |gain| between low and high.

    1/|H|^2 is a quadratic in f^2, so the fit is linear; each point is weighted by |H|^2, which makes
    the residual a relative one. A fit that misses a point by more than tolerance_db fails.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain))
    if frequency.shape != gain.shape or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise FitError("the response must be finite, positive and as long as its frequencies")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise FitError(f"fewer than four points between {low:g} and {high:g} Hz")
    square = (frequency[inside] / high) ** 2
    weight = gain[inside] ** 2
    basis = np.vstack([np.ones_like(square), square, square**2]).T
    (c0, c1, c2), *_ = np.linalg.lstsq(basis * weight[:, None], np.ones(inside.sum()), rcond=None)
    if c0 <= 0 or c2 <= 0:
        raise FitError("the magnitude does not fall like a pole pair")
    b2 = math.sqrt(c2 / c0)
    b1_squared = c1 / c0 + 2 * b2
    if b1_squared <= 0:
        raise FitError("the fitted pair has no damping")
    fpole = high / math.sqrt(b2)
    qpole = math.sqrt(b2 / b1_squared)
    fitted = np.abs(two_pole(frequency[inside], 1 / math.sqrt(c0), fpole, qpole))
    miss = float(np.max(np.abs(20 * np.log10(fitted / gain[inside]))))
    if miss > tolerance_db:
        raise FitError(f"the pole pair misses the response by {miss:.2f} dB")
    return 1 / math.sqrt(c0), fpole, qpole


def code_fit(codes, values, degree):
    """Coefficients (ascending) of a polynomial in (code - 16)/16 through the values."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if codes.shape != values.shape or len(set(codes)) <= degree:
        raise FitError(f"a polynomial of degree {degree} needs more than {degree} distinct codes")
    if not np.all(np.isfinite(values)):
        raise FitError("a value against code is not finite")
    return np.polynomial.polynomial.polyfit((codes - CENTRE_CODE) / CENTRE_CODE, values, degree)


def code_value(coefficients, code):
    """A polynomial of code_fit at code."""
    return np.polynomial.polynomial.polyval((np.asarray(code, dtype=float) - CENTRE_CODE) / CENTRE_CODE,
                                            coefficients)


# Cubic term and saturation

def cubic_fit(amplitudes, fundamentals):
    """(a1, c3, c5) of y = a1 (x - c3 x^3 - c5 x^5) from the fundamental's amplitude at each input amplitude.

    A single tone of amplitude A gives a1 A (1 - 3/4 c3 A^2 - 5/8 c5 A^4) at its own frequency, so the
    gain is a quadratic in A^2. The fifth-order term keeps the onset of compression out of c3.
    """
    amplitudes, fundamentals = np.asarray(amplitudes, dtype=float), np.asarray(fundamentals, dtype=float)
    if amplitudes.shape != fundamentals.shape or len(set(amplitudes)) < 3:
        raise FitError("the cubic needs at least three input levels")
    if np.any(amplitudes <= 0) or np.any(fundamentals <= 0) or not np.all(np.isfinite(fundamentals)):
        raise FitError("amplitudes must be finite and positive")
    curvature, slope, a1 = np.polyfit(amplitudes**2, fundamentals / amplitudes, 2)
    if a1 <= 0:
        raise FitError("the small-signal gain is not positive")
    return float(a1), float(-slope / (0.75 * a1)), float(-curvature / (0.625 * a1))


def cubic_iip3_dbm(c3, source_ohms=SOURCE_OHMS):
    """Input IP3 (dBm available) of a cubic c3 on the source's EMF."""
    if c3 == 0:
        raise FitError("a line has no intercept")
    return float(available_dbm(math.sqrt(4 / (3 * abs(c3))), source_ohms))


def saturating(x, c3, vsat):
    """The model's curve, normalised to unit gain: vsat tanh((x + k x^3) / vsat) with c3 at small signal."""
    k = 1 / (3 * vsat**2) - c3
    return vsat * np.tanh((x + k * x**3) / vsat)


def describing_gain(amplitude, c3, vsat, points=512):
    """Fundamental over input of the normalised curve for a single tone of this amplitude."""
    phase = 2 * np.pi * np.arange(points) / points
    return float(2 * np.mean(saturating(amplitude * np.cos(phase), c3, vsat) * np.cos(phase)) / amplitude)


def saturation_fit(amplitude, gain_ratio, c3, steps=80):
    """vsat at which the curve with cubic c3 gives the measured gain ratio at this amplitude.

    The ratio is the fundamental's gain over the small-signal gain, below one where the tone
    compresses. A log grid brackets the answer and bisection finishes it. A compressive c3 whose
    curves all compress harder than the measure (the circuit's fifth order expands) gets the plain
    tanh, vsat = 1 / sqrt(3 c3); the caller reports how far that misses.
    """
    if not 0 < gain_ratio < 1 or amplitude <= 0:
        raise FitError(f"the top level shows no compression (gain ratio {gain_ratio:.4f})")
    grid = amplitude * np.logspace(-2, 2, steps)
    errors = [describing_gain(amplitude, c3, vsat) - gain_ratio for vsat in grid]
    for index in range(steps - 1):
        if errors[index] <= 0 < errors[index + 1]:
            low, high = grid[index], grid[index + 1]
            break
    else:
        if c3 > 0 and max(errors) < 0:
            return 1 / math.sqrt(3 * c3)
        raise FitError("no saturation level gives the measured compression")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if describing_gain(amplitude, c3, middle) - gain_ratio <= 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Two-tone intercept and compression

def intercept_dbm(levels_dbm, fundamental_db, im3_db, slope_tolerance=0.15):
    """Input IP3 from lines of slope 1 and 3 through the fundamental and IM3 at each input level.

    All three are in dB; the output ones need only a common reference. Levels that do not show the
    slopes 1 and 3 lie outside the cubic region, and the intercept fails.
    """
    levels, fundamental, im3 = (np.asarray(values, dtype=float) for values in (levels_dbm, fundamental_db, im3_db))
    if not levels.shape == fundamental.shape == im3.shape or len(levels) < 2:
        raise FitError("the intercept needs at least two levels of each")
    if not np.all(np.isfinite(np.concatenate([fundamental, im3]))):
        raise FitError("a tone amplitude is not finite")
    if np.ptp(levels) < 3:
        raise FitError("the levels must span 3 dB or more")
    fundamental_slope = np.polyfit(levels, fundamental, 1)[0]
    im3_slope = np.polyfit(levels, im3, 1)[0]
    if abs(fundamental_slope - 1) > slope_tolerance or abs(im3_slope - 3) > 3 * slope_tolerance:
        raise FitError(f"slopes {fundamental_slope:.3f} and {im3_slope:.3f} are not 1 and 3")
    return float((np.mean(fundamental - levels) - np.mean(im3 - 3 * levels)) / 2)


def compression_dbm(levels_dbm, gain_db, small_signal_db, drop=1.0):
    """Input level at which the gain first falls drop dB below the small-signal gain, interpolated."""
    levels, gain = np.asarray(levels_dbm, dtype=float), np.asarray(gain_db, dtype=float)
    if levels.shape != gain.shape or not np.all(np.diff(levels) > 0):
        raise FitError("levels must rise, one gain each")
    below = small_signal_db - drop - gain
    crossed = np.nonzero(below >= 0)[0]
    if crossed.size == 0 or crossed[0] == 0:
        raise FitError(f"the sweep does not cross {drop:g} dB of compression")
    index = crossed[0]
    share = -below[index - 1] / (below[index] - below[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


# Parameter table, one row a corner

def write_parameters(path, table):
    """Write {corner: {parameter: value}} as a CSV file, one row a corner."""
    names = sorted({name for row in table.values() for name in row})
    if not table or any(set(row) != set(names) for row in table.values()):
        raise FitError("every corner needs the same parameters")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", *names])
        for corner, row in table.items():
            writer.writerow([corner, *(repr(float(row[name])) for name in names)])


def read_parameters(path, corner):
    """The parameters of one corner from a file of write_parameters, whatever the order of its rows."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    rows = list(csv.reader(io.StringIO(path.read_text())))
    if not rows or rows[0][:1] != ["corner"] or len(rows[0]) < 2:
        raise FitError(f"{path}: no header of corner and parameters")
    names = rows[0][1:]
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise FitError(f"{path}:{number}: expected {len(rows[0])} fields")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise FitError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise FitError(f"{path}:{number}: a value is not finite")
        if row[0] in found:
            raise FitError(f"{path}:{number}: corner {row[0]} appears twice")
        found[row[0]] = dict(zip(names, values))
    if corner not in found:
        raise FitError(f"{path}: no row for corner {corner}")
    return found[corner]
