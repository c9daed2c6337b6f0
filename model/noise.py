"""Noise spectra that ngspice writes from a noise1 plot."""

import math

import numpy

from model.spice import read_table
from model.waveform import ModelError

TOTALS = ("inoise_spectrum", "onoise_spectrum")
PREFIXES = ("onoise.", "onoise_")
SUM_TOLERANCE = 1e-3


def read(path):
    """Table of a noise1 plot written by wrdata with wr_vecnames and wr_singlescale."""
    return read_table(path, required=("frequency",) + TOTALS)


def scale(table):
    """The frequency column, positive and rising."""
    frequency = numpy.asarray(table["frequency"], dtype=float)
    rows = len(table["onoise_spectrum"])
    if len(frequency) != rows:
        raise ModelError(f"{len(frequency)} frequencies for {rows} rows of noise")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("frequencies are not positive and rising")
    return frequency


def density(table, name, frequency):
    """Column name at frequency, in its own unit (V/rtHz for ngspice's vectors).

    Values between listed frequencies follow a straight line in log-log, or in
    log frequency when a neighbour is zero.
    """
    name = name.lower()
    if name not in table:
        raise ModelError(f"noise table has no vector {name}")
    frequencies = scale(table)
    values = numpy.asarray(table[name], dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency:.4g} Hz is outside the table's "
                         f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")

    # take a listed point as it stands
    index = numpy.searchsorted(frequencies, frequency)
    if frequencies[index] == frequency:
        return float(values[index])

    # interpolate between the neighbours
    below, above = frequencies[index - 1], frequencies[index]
    share = math.log(frequency / below) / math.log(above / below)
    low, high = values[index - 1], values[index]
    if low > 0 and high > 0:
        return float(low * (high / low) ** share)
    return float(low + share * (high - low))


def parent(name):
    """Name less its last part, which for a generator is its device."""
    return name[:max(name.rfind("."), name.rfind("_"))]


def device_names(table):
    """Vectors of every device's total noise, leaving out each generator of a device.

    A generator is named after its device with one more part, ".id" or
    ".1overf" for a MOS and "_thermal" or "_1overf" for a resistor.
    """
    names = {name for name in table if name.startswith(PREFIXES) and name not in TOTALS}
    return sorted(name for name in names if parent(name) not in names)


def source_name(vector):
    return vector[len("onoise") + 1:]


def sources(table, frequency):
    """{device: V^2/Hz} of the output noise of every device at frequency.

    At every listed frequency the devices must add up to onoise_spectrum, so
    that a vector missing from the table, or a device taken for a generator,
    fails.
    """
    names = device_names(table)
    if not names:
        raise ModelError("noise table has no device vectors, pts_per_summary may be missing")
    squares = sum(numpy.square(numpy.asarray(table[name], dtype=float)) for name in names)
    spectrum = numpy.square(numpy.asarray(table["onoise_spectrum"], dtype=float))
    mismatch = abs(squares - spectrum) - SUM_TOLERANCE * spectrum
    row = int(numpy.argmax(mismatch))
    if mismatch[row] > 0:
        raise ModelError(f"devices add up to {squares[row]:.6g} V^2/Hz at "
                         f"{scale(table)[row]:.4g} Hz, onoise_spectrum is {spectrum[row]:.6g} V^2/Hz")
    return {source_name(name): density(table, name, frequency) ** 2 for name in names}


def generators(table, source, frequency):
    """{generator: V^2/Hz} of one device's own generators (id, 1overf, thermal and so on)."""
    vectors = [name for name in table if name.startswith(PREFIXES) and source_name(name) == source]
    if len(vectors) != 1:
        raise ModelError(f"noise table has no device {source}")
    device = vectors[0]
    return {name[len(device) + 1:]: density(table, name, frequency) ** 2
            for name in table if name.startswith(PREFIXES) and parent(name) == device}


def share(found, groups):
    """Sum of sources into named groups, each source going to the first group it matches.

    groups maps a group's name to a substring or a list of substrings of the
    source names. Sources that match no group are reported as "other", so the
    groups always add up to the total of the sources.
    """
    if "other" in groups:
        raise ModelError('"other" is kept for the sources that match no group')
    sums = {group: 0.0 for group in groups}
    sums["other"] = 0.0
    for source, value in found.items():
        for group, patterns in groups.items():
            patterns = [patterns] if isinstance(patterns, str) else patterns
            if any(pattern.lower() in source.lower() for pattern in patterns):
                sums[group] += value
                break
        else:
            sums["other"] += value
    return sums
