"""Wake time and the swing at every READY rise, from the wake benches."""

import argparse
import os
import sys

WINDOW = 0.5e-9


class MeasureError(Exception):
    pass


def read_wave(path):
    """Read wrdata columns: time, vd, time, ready, time, vdd."""
    time, diff, ready, supply = [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6:
                raise MeasureError(f"{path}:{number}: expected 6 fields, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            time.append(values[0])
            diff.append(values[1])
            ready.append(values[3])
            supply.append(values[5])
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, diff, ready, supply


def windowed_swing(time, diff, window=WINDOW):
    """Peak-to-peak of diff over the window that ends at each sample."""
    swing = []
    start = 0
    for index, now in enumerate(time):
        while time[start] < now - window:
            start += 1
        part = diff[start:index + 1]
        swing.append(max(part) - min(part))
    return swing


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, interpolated."""
    edges = []
    for index in range(1, len(time)):
        low, high = signal[index - 1], signal[index]
        if low < level <= high:
            fraction = (level - low) / (high - low)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, moment):
    for index, now in enumerate(time):
        if now >= moment:
            return values[index]
    return values[-1]


def measure(time, diff, ready, supply, pd_fall, settle_from, settle_to):
    if time[-1] < settle_to:
        raise MeasureError(f"waveform ends at {time[-1]:.3e} s, before {settle_to:.3e} s")
    swing = windowed_swing(time, diff)

    # settled swing and the time after which it stays within 10%
    settled_part = [s for t, s in zip(time, swing) if settle_from <= t <= settle_to]
    if not settled_part:
        raise MeasureError("no samples in the settling window")
    settled = sum(settled_part) / len(settled_part)
    if settled <= 0:
        raise MeasureError("no swing in the settling window")
    t_settle = None
    for t, s in zip(reversed(time), reversed(swing)):
        if abs(s - settled) > 0.1 * settled:
            break
        t_settle = t
    if t_settle is None:
        raise MeasureError("swing is not within 10% of settled at the end")

    # READY rises, and where it stands at the end
    threshold = supply[-1] / 2
    rises = rising_edges(time, ready, threshold)
    if not rises:
        raise MeasureError("READY never rises")
    if ready[-1] < threshold:
        raise MeasureError("READY is low at the end")
    swing_at_ready = min(value_at(time, swing, moment) for moment in rises)
    t_wake = max(rises[-1], t_settle) - pd_fall
    return {
        "t_wake_ns": t_wake * 1e9,
        "swing_at_ready_vpp": swing_at_ready,
        "settled_swing_vpp": settled,
        "ready_rises": len(rises),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pd-fall", type=float, required=True, help="last falling edge of PD, s")
    parser.add_argument("--settle-from", type=float, required=True)
    parser.add_argument("--settle-to", type=float, required=True)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    path = os.path.join(args.folder, "wake.dat")
    print(f"wake_measure: reading {path}")
    try:
        result = measure(*read_wave(path), args.pd_fall, args.settle_from, args.settle_to)
    except (OSError, MeasureError) as error:
        print(f"wake_measure: failed: {error}", file=sys.stderr)
        return 1
    print(f"settled_swing_vpp = {result['settled_swing_vpp']:.4f}")
    print(f"ready_rises = {result['ready_rises']}")
    print(f"t_wake_ns = {result['t_wake_ns']:.2f}")
    print(f"swing_at_ready_vpp = {result['swing_at_ready_vpp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
