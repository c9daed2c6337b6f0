"""Crossings, frequency and phase of simulated waveforms."""

import math

import numpy
from scipy.interpolate import CubicSpline

GRID_PER_CYCLE = 256
LEAST_WINDOW_CROSSINGS = 4


class ModelError(ValueError):
    pass


def sign_changes(values, direction=0):
    """Sample indices i whose interval [i, i+1] holds a zero crossing, with its direction.

    A sample at exactly zero counts as positive, so rising and falling
    crossings always alternate.
    """
    positive = numpy.asarray(values, dtype=float) >= 0
    rising = ~positive[:-1] & positive[1:]
    falling = positive[:-1] & ~positive[1:]
    if direction > 0:
        falling[:] = False
    elif direction < 0:
        rising[:] = False
    indices = numpy.flatnonzero(rising | falling)
    return indices, numpy.where(rising[indices], 1, -1)


def roots(time, values, indices, low=0, high=None):
    """Zero crossing inside each interval [i, i+1], from the cubic through four samples.

    The four samples are the two around the crossing and one either side,
    shifted inward to stay within samples low to high - 1.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    high = len(time) if high is None else high
    if high - low < 4:
        raise ModelError(f"{high - low} samples are too few to interpolate a crossing")
    indices = numpy.asarray(indices, dtype=int)
    if not len(indices):
        return numpy.empty(0)

    # fit each cubic in u, the fraction of its crossing interval
    first = numpy.clip(indices - 1, low, high - 4)
    stencil = first[:, None] + numpy.arange(4)
    width = time[indices + 1] - time[indices]
    if numpy.any(width <= 0):
        raise ModelError("time does not increase at a crossing")
    u = (time[stencil] - time[indices][:, None]) / width[:, None]
    powers = u[:, :, None] ** numpy.arange(4)
    coefficients = numpy.linalg.solve(powers, values[stencil][:, :, None])[:, :, 0]

    # solve by Newton's method, kept inside the interval by bisection
    start, end = values[indices], values[indices + 1]
    sign = numpy.where(end >= start, 1.0, -1.0)
    lower, upper = numpy.zeros(len(indices)), numpy.ones(len(indices))
    guess = numpy.clip(start / numpy.where(end != start, start - end, 1.0), 0.0, 1.0)
    for _ in range(40):
        level = sign * (coefficients * guess[:, None] ** numpy.arange(4)).sum(axis=1)
        slope = sign * (coefficients[:, 1:] * numpy.arange(1, 4) *
                        guess[:, None] ** numpy.arange(3)).sum(axis=1)
        lower = numpy.where(level < 0, guess, lower)
        upper = numpy.where(level >= 0, guess, upper)
        step = guess - level / numpy.where(slope > 0, slope, 1.0)
        inside = (slope > 0) & (step >= lower) & (step <= upper)
        guess = numpy.where(inside, step, (lower + upper) / 2)
    return time[indices] + guess * width


def crossings(time, values, direction=0):
    """Interpolated zero-crossing times: rising for +1, falling for -1, both for 0."""
    indices, _ = sign_changes(values, direction)
    return roots(time, values, indices)


def frequency(time, values, start, cycles):
    """Frequency over exactly cycles periods of rising crossings after start."""
    rises = crossings(time, values, +1)
    rises = rises[rises >= start]
    if len(rises) < cycles + 1:
        raise ModelError(f"{len(rises)} rising crossings after {start:.4e} s, "
                         f"{cycles} cycles need {cycles + 1}")
    return cycles / (rises[cycles] - rises[0])


def window_crossings(time, values, low, high, start, end):
    """Crossings in [start, end] and their directions, from samples low to high - 1 alone."""
    indices, directions = sign_changes(values[low:high])
    found = roots(time[low:high], values[low:high], indices)
    keep = (found >= start) & (found <= end)
    return found[keep], directions[keep]


def phase_step(time, values, t_event, before, delay, after):
    """Phase step, in radians and positive for an advance, of an event at t_event.

    Every rising and falling crossing in [t_event - before, t_event) and in
    [t_event + delay, t_event + delay + after] is fitted by least squares to
    t = t0 + n T/2 + d (falling) - (T / 2 pi) step (after), where n counts
    half cycles. The offset d absorbs a duty cycle that is not one half.
    Returns (step, T), with the step within half a cycle.
    """
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    resume, end = t_event + delay, t_event + delay + after
    if time[0] > t_event - before or time[-1] < end:
        raise ModelError(f"record {time[0]:.4e} to {time[-1]:.4e} s does not cover "
                         f"{t_event - before:.4e} to {end:.4e} s")

    # interpolate each window from its own samples, so no cubic reaches across the event
    first = max(numpy.searchsorted(time, t_event - before) - 2, 0)
    cut = numpy.searchsorted(time, t_event, side="right")
    early, early_directions = window_crossings(time, values, first, cut, t_event - before, t_event)
    early_directions = early_directions[early < t_event]
    early = early[early < t_event]
    late, late_directions = window_crossings(time, values, numpy.searchsorted(time, resume),
                                             len(time), resume, end)
    if len(early) < LEAST_WINDOW_CROSSINGS or len(late) < LEAST_WINDOW_CROSSINGS:
        raise ModelError(f"{len(early)} crossings before and {len(late)} after the event at "
                         f"{t_event:.4e} s, each window needs {LEAST_WINDOW_CROSSINGS}")

    # count half cycles across the gap from the early window's period alone, because
    # a charge given near a crossing can add a pair of crossings during the event
    early_design = numpy.column_stack([numpy.ones(len(early)), numpy.arange(len(early)),
                                       early_directions < 0])
    fit, *_ = numpy.linalg.lstsq(early_design, early - t_event, rcond=None)
    origin, half_period, offset = fit
    parity = int(late_directions[0] != early_directions[0])
    free = late[0] - t_event - origin - offset * (late_directions[0] < 0) - parity * half_period
    gap = 2 * round(free / (2 * half_period)) + parity

    # fit one period, the falling offset and the step
    design = numpy.column_stack([
        numpy.ones(len(early) + len(late)),
        numpy.concatenate([numpy.arange(len(early)), gap + numpy.arange(len(late))]),
        numpy.concatenate([early_directions, late_directions]) < 0,
        numpy.arange(len(early) + len(late)) >= len(early),
    ])
    crossing_times = numpy.concatenate([early, late]) - t_event
    (_, half_period, _, shift), *_ = numpy.linalg.lstsq(design, crossing_times, rcond=None)
    period = 2 * half_period
    return -2 * math.pi * shift / period, period


def fundamental(time, values, frequency, start, cycles):
    """Complex amplitude c of the fundamental, v = |c| cos(2 pi f t + arg c) + ...

    The samples are resampled by a cubic spline onto a uniform grid of
    GRID_PER_CYCLE points per cycle, over whole cycles from start, where the
    rectangle rule gives the Fourier integral of every harmonic below
    GRID_PER_CYCLE - 1 without error. Phase is taken against t = 0.
    """
    time = numpy.asarray(time, dtype=float)
    end = start + cycles / frequency
    if cycles < 1 or int(cycles) != cycles:
        raise ModelError(f"{cycles} is not a whole number of cycles")
    if time[0] > start or time[-1] < end:
        raise ModelError(f"record {time[0]:.4e} to {time[-1]:.4e} s is too short for "
                         f"{cycles} cycles from {start:.4e} s")

    # spline only the samples that the window needs
    first = max(numpy.searchsorted(time, start) - 3, 0)
    last = min(numpy.searchsorted(time, end) + 3, len(time))
    spline = CubicSpline(time[first:last], numpy.asarray(values, dtype=float)[first:last])

    grid = start + numpy.arange(int(cycles) * GRID_PER_CYCLE) / (GRID_PER_CYCLE * frequency)
    return 2 * numpy.mean(spline(grid) * numpy.exp(-2j * math.pi * frequency * grid))
