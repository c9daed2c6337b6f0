"""Phase-noise terms, all from single-sided densities."""

import math

import numpy

from model.waveform import ModelError


def thermal(gamma_rms_over_q, density, offset):
    """L = (Gamma_rms / q_max)^2 S_i / (2 (2 pi f_m)^2), as a power ratio.

    "9.3-10.4-GHz-Band Cross-Coupled Complementary Oscillator With Low
    Phase-Noise Performance", Section III, equation (9). Gamma_rms / q_max is
    given in rad/C, the phase step over the injected charge, and S_i in A^2/Hz.
    """
    return gamma_rms_over_q ** 2 * density / (2 * (2 * math.pi * offset) ** 2)


def flicker(gamma_mean_over_q, flicker_density, offset):
    """L = (c0 / 2 / q_max)^2 S_fl(f_m) / (2 (2 pi f_m)^2), as a power ratio.

    Equation (10) of the same Section III, for Gamma = c0/2 + sum c_n cos(n x + theta_n),
    reads L = c0^2 / q_max^2 S_i / (8 dw^2) w_1/f / dw. Since the flicker density
    at the offset is S_fl(f_m) = S_i w_1/f / dw and c0^2 / 8 = (c0/2)^2 / 2, that
    is the form used here, with S_fl(f_m) read from the device's own spectrum.
    """
    return gamma_mean_over_q ** 2 * flicker_density / (2 * (2 * math.pi * offset) ** 2)


def frequency_modulation(frequency_density, offset):
    """L = S_f / (2 f_m^2), with S_f in Hz^2/Hz."""
    return frequency_density / (2 * offset ** 2)


def frequency_density(slope, voltage_density):
    """S_f = (K v)^2 of one source of v V/rtHz on a node of slope K Hz/V."""
    return (slope * voltage_density) ** 2


def dbc(ratio):
    """10 log10 of a power ratio."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise ModelError(f"phase noise {ratio} is not a positive power ratio")
    return 10 * math.log10(ratio)


def total(terms):
    """Sum of power ratios, given as a list or as a dict of named terms."""
    values = list(terms.values()) if isinstance(terms, dict) else list(terms)
    for value in values:
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"term {value} is not a power ratio")
    return sum(values)


def figure_of_merit(l_dbc, carrier, offset, power_mw):
    """FoM = -L + 20 log10(f0 / f_m) - 10 log10(P / 1 mW).

    "9.3-10.4-GHz-Band Cross-Coupled Complementary Oscillator With Low
    Phase-Noise Performance", Section IV, equation (12).
    """
    if power_mw <= 0:
        raise ModelError(f"supply power {power_mw} mW is not positive")
    return -l_dbc + 20 * math.log10(carrier / offset) - 10 * math.log10(power_mw)


def noise_modulation(density_over_cycle, density_at_zero_crossing):
    """alpha(x) = sqrt(S(x) / S(zero crossing)), the noise modulation function."""
    density = numpy.asarray(density_over_cycle, dtype=float)
    if not density_at_zero_crossing > 0:
        raise ModelError(f"density {density_at_zero_crossing} at the zero crossing is not positive")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise ModelError("a density over the cycle is negative or not finite")
    return numpy.sqrt(density / density_at_zero_crossing)


def worst(points, key):
    """Point with the largest key, the first of equals: the worst of phase noises in dBc/Hz."""
    if not points:
        raise ModelError("no points")
    for point in points:
        if key not in point or not math.isfinite(point[key]):
            raise ModelError(f"point {point} has no finite {key}")
    return max(points, key=lambda point: point[key])
