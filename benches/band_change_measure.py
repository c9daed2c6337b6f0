"""Frequency settling after a live band change, from the band_change bench."""

import argparse
import math
import os
import sys

CYCLES = 10
BAND = 1e-3
STATIC_SPREAD = 3e-4
STATIC_SPAN = 50e-9
HOLD = 50e-9
DIRECTIONS = ((7, 0), (0, 7))


class MeasureError(Exception):
    pass


def read_wave(path):
    """Read wrdata columns time and differential tank voltage."""
    time, diff = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 2 fields, got {len(fields)}")
            try:
                now, value = float(fields[0]), float(fields[1])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if not (math.isfinite(now) and math.isfinite(value)):
                raise MeasureError(f"{path}:{number}: value is not finite")
            time.append(now)
            diff.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, diff


def rising_zeros(time, diff):
    """Times at which diff crosses zero upwards, interpolated."""
    zeros = []
    for index in range(1, len(time)):
        low, high = diff[index - 1], diff[index]
        if low < 0 <= high:
            fraction = -low / (high - low)
            zeros.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return zeros


def windowed_frequency(zeros, start=0.0, cycles=CYCLES):
    """(end time, frequency) of every run of cycles whose first edge is at or after start."""
    edges = [t for t in zeros if t >= start]
    return [(edges[k + cycles], cycles / (edges[k + cycles] - edges[k]))
            for k in range(len(edges) - cycles)]


def static_frequency(time, diff, until, span=STATIC_SPAN):
    """Mean windowed frequency over the span that ends at until, where the run has settled."""
    windows = windowed_frequency([t for t in rising_zeros(time, diff) if t <= until])
    last = [f for end, f in windows if end >= until - span]
    if len(last) < 2:
        raise MeasureError("too few cycles before the change")
    mean = sum(last) / len(last)
    spread = (max(last) - min(last)) / mean
    if spread > STATIC_SPREAD:
        raise MeasureError(f"frequency still moves by {100 * spread:.4f}% in the "
                           f"{span * 1e9:.0f} ns before the change")
    return mean


def settle_time(time, diff, t_change, target, band=BAND, hold=HOLD):
    """Time after t_change from which the windowed frequency stays within band of target."""
    windows = windowed_frequency(rising_zeros(time, diff), start=t_change)
    if not windows:
        raise MeasureError("no cycles after the change")
    outside = [end for end, f in windows if abs(f - target) > band * target]
    if not outside:
        return windows[0][0] - t_change
    last_out = outside[-1]
    if time[-1] - last_out < hold:
        raise MeasureError(f"frequency is not within {100 * band:.2f}% for {hold * 1e9:.0f} ns "
                           f"before the run ends")
    return last_out - t_change


def measure(folder, t_change):
    """Settling of each direction against the other run's frequency before its change.

    Each run starts preset at its first code, so the part before the change is the
    static value of that code from its own start.
    """
    waves, statics = {}, {}
    for start, end in DIRECTIONS:
        path = os.path.join(folder, f"band_{start}to{end}.dat")
        time, diff = read_wave(path)
        if time[0] > 0 or time[-1] <= t_change:
            raise MeasureError(f"{path}: waveform does not span the change")
        try:
            statics[start] = static_frequency(time, diff, t_change)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from error
        waves[(start, end)] = (path, time, diff)
    settles = {}
    for (start, end), (path, time, diff) in waves.items():
        if end not in statics:
            raise MeasureError(f"no run starts at code {end}")
        try:
            settles[(start, end)] = settle_time(time, diff, t_change, statics[end])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from error
    return statics, settles


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t-change", type=float, required=True, help="time of the code step, s")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    print(f"band_change_measure: reading {args.folder}")
    try:
        statics, settles = measure(args.folder, args.t_change)
    except (OSError, MeasureError) as error:
        print(f"band_change_measure: failed: {error}", file=sys.stderr)
        return 1
    for code, frequency in sorted(statics.items()):
        print(f"f_static_code{code}_ghz = {frequency / 1e9:.5f}")
    for (start, end), settle in settles.items():
        print(f"t_settle_{start}to{end}_ns = {settle * 1e9:.2f}")
    print(f"t_settle_ns = {max(settles.values()) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
