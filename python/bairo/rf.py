from pathlib import Path

import numpy as np
import skrf

from bairo import BAND_HZ, BAND_STEP_HZ, F0_HZ, F0_TOLERANCE_HZ, Z0, MeasurementError
from bairo.ngspice_data import parse_number, read_lines

FREQUENCY_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
DATA_FORMATS = ("RI", "MA", "DB")


def check_option_line(line, path, line_number):
    tokens = line[1:].upper().split()
    unit = [token for token in tokens if token in FREQUENCY_UNITS]
    form = [token for token in tokens if token in DATA_FORMATS]
    if "S" not in tokens or len(unit) > 1 or len(form) > 1:
        raise MeasurementError(f"{path}:{line_number}: option line '{line}' is not an S-parameter line")
    if "R" in tokens:
        position = tokens.index("R")
        if position + 1 >= len(tokens):
            raise MeasurementError(f"{path}:{line_number}: option line has R without a value")
        reference = parse_number(tokens[position + 1], path, line_number)
    else:
        reference = 50.0
    if reference != Z0:
        raise MeasurementError(f"{path}:{line_number}: reference impedance {reference:g} ohm, expected {Z0:g} ohm")
    return FREQUENCY_UNITS[unit[0]] if unit else 1e9


def scan_touchstone(path):
    """Check a 2-port Touchstone file line by line and return its frequencies in Hz.

    skrf takes NaN without complaint and names no line on other faults, so
    the text is checked first: one option line before the data, then one
    line of nine finite numbers per frequency (the single-line 2-port layout
    of ngspice wrs2p), with the frequencies strictly increasing.  Text after
    '!' is a comment.
    """
    scale = None
    frequencies = []
    for line_number, raw in enumerate(read_lines(path), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if scale is not None or frequencies:
                raise MeasurementError(f"{path}:{line_number}: second or late option line")
            scale = check_option_line(line, path, line_number)
            continue
        if line.startswith("["):
            raise MeasurementError(f"{path}:{line_number}: Touchstone 2.0 keywords are not supported")
        if scale is None:
            raise MeasurementError(f"{path}:{line_number}: data before the option line")
        tokens = line.split()
        if len(tokens) != 9:
            raise MeasurementError(f"{path}:{line_number}: expected 9 numbers, found {len(tokens)}")
        values = [parse_number(token, path, line_number) for token in tokens]
        frequencies.append(values[0] * scale)
    if not frequencies:
        raise MeasurementError(f"{path}: no data lines")
    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"{path}: frequencies are not strictly increasing")
    return frequencies


def read_touchstone(path):
    path = Path(path)
    frequencies = scan_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: skrf cannot read the file ({error})") from error
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port network, expected 2 ports")
    if network.f.shape != frequencies.shape or not np.allclose(network.f, frequencies, rtol=1e-12, atol=0):
        raise MeasurementError(f"{path}: skrf read a different frequency list than the file holds")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters are not finite")
    return network


def grid_index(frequencies, target=F0_HZ, tolerance=F0_TOLERANCE_HZ):
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.argmin(np.abs(frequencies - target)))
    if abs(frequencies[index] - target) > tolerance:
        raise MeasurementError(
            f"{target / 1e6:.6f} MHz is not on the frequency grid "
            f"(nearest point {frequencies[index] / 1e6:.6f} MHz)")
    return index


def check_band_grid(frequencies, band=BAND_HZ, step=BAND_STEP_HZ, tolerance=F0_TOLERANCE_HZ, name="band"):
    """A band sweep must start and end on the band's edges, with no step over `step`."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2:
        raise MeasurementError(f"{name} sweep has {frequencies.size} point, expected both edges")
    low, high = frequencies[0], frequencies[-1]
    if abs(low - band[0]) > tolerance or abs(high - band[1]) > tolerance:
        raise MeasurementError(
            f"{name} sweep runs from {low / 1e6:.6f} to {high / 1e6:.6f} MHz, "
            f"expected {band[0] / 1e6:.6f} to {band[1] / 1e6:.6f} MHz")
    widest = float(np.max(np.diff(frequencies)))
    if widest > step + tolerance:
        raise MeasurementError(f"{name} sweep steps {widest / 1e6:.3f} MHz, more than {step / 1e6:g} MHz")
    return frequencies


def worst_point(frequencies, values, pick):
    """Value and frequency of the least (pick = np.argmin) or largest (np.argmax) point."""
    index = int(pick(values))
    return float(values[index]), float(frequencies[index])


def db20(value):
    return 20 * np.log10(np.abs(value))


# STABILITY

def determinant(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    delta = determinant(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def least_k_point(network):
    """Least Rollett K and its frequency in Hz."""
    worst, frequency = worst_point(network.f, rollett_k(network.s), np.argmin)
    if not np.isfinite(worst):
        raise MeasurementError("Rollett K is not finite over the band (S12 S21 = 0)")
    return worst, frequency


def least_k(network):
    return least_k_point(network)[0]


def largest_delta(network):
    return float(np.max(np.abs(determinant(network.s))))


def s_db_at(network, row, column, frequency=F0_HZ):
    index = grid_index(network.f, frequency)
    return float(db20(network.s[index, row, column]))
