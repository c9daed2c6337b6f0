"""Impulse sensitivity function of the tank."""

import numpy

from model.waveform import ModelError


def isf(steps, charge, q_max):
    """Gamma = step q_max / charge.

    The phase step of a charge dq injected at phase x is Gamma(x) dq / q_max,
    from "9.3-10.4-GHz-Band Cross-Coupled Complementary Oscillator With Low
    Phase-Noise Performance", Section III, equation (8).
    """
    return numpy.asarray(steps, dtype=float) * q_max / charge


def rms(gamma):
    """Gamma_rms over equally spaced phases of one cycle."""
    return float(numpy.sqrt(numpy.mean(numpy.square(gamma))))


def mean(gamma):
    """c0 / 2, the mean of Gamma over equally spaced phases of one cycle."""
    return float(numpy.mean(gamma))


def effective(gamma, alpha):
    """Gamma_eff(x) = Gamma(x) alpha(x), equation (11) of the same Section III."""
    return numpy.asarray(gamma, dtype=float) * numpy.asarray(alpha, dtype=float)


def settled(rms_by_count, tolerance=0.02):
    """First impulse count whose rms moves by less than tolerance from the count before."""
    counts = sorted(rms_by_count)
    for previous, count in zip(counts, counts[1:]):
        change = abs(rms_by_count[count] - rms_by_count[previous])
        if change < tolerance * abs(rms_by_count[previous]):
            return count
    moves = ", ".join(f"{count}: {rms_by_count[count]:.4g}" for count in counts)
    raise ModelError(f"rms of the ISF does not settle within {tolerance:.0%} ({moves})")
