"""Swing at the detector input when READY first rises on a slowly ramped swing."""

import argparse
import os
import sys

import wake_measure
from wake_measure import MeasureError, crossings, last_pd_fall, line_fit, rising_edges, value_at, windowed_swing

COLUMNS = ("time", "vd", "vc", "v(ready)", "v(vdd)", "v(pd)", "v(bias_ok)")
AVERAGE_WINDOW = 2 / 2.45e9
SLOPE_SPAN = 50e-9


def read_table(path):
    return wake_measure.read_table(path, COLUMNS)


def running_mean(time, signal, window=AVERAGE_WINDOW):
    """Mean of signal over the window that ends at each sample, by trapezoids."""
    area = [0.0]
    for i in range(1, len(time)):
        area.append(area[-1] + (signal[i] + signal[i - 1]) / 2 * (time[i] - time[i - 1]))
    means, start = [], 0
    for i, now in enumerate(time):
        while time[start] < now - window:
            start += 1
        span = now - time[start]
        means.append((area[i] - area[start]) / span if span > 0 else signal[i])
    return means


def first_at_or_above(time, signal, level, after):
    """First moment from after on at which signal stands at or above level."""
    start = next((index for index, now in enumerate(time) if now >= after), None)
    if start is None:
        return None
    if signal[start] >= level:
        return time[start]
    edges = crossings(time[start:], signal[start:], level)
    return edges[0] if edges else None


def slope_before(time, swing, start, end):
    """Least-squares slope of the swing over [start, end], in Vpp per second."""
    points = [(t, s) for t, s in zip(time, swing) if start <= t <= end]
    fit = line_fit(points) if len(points) >= 3 else None
    if fit is None:
        raise MeasureError("too few samples before READY for the swing slope")
    return fit[0]


def measure(columns):
    time, supply = columns["time"], columns["v(vdd)"]
    half = supply[0] / 2
    pd_fall = last_pd_fall(time, columns["v(pd)"], supply)
    ready = columns["v(ready)"]
    if ready[0] >= half:
        raise MeasureError("READY is high at the start, in sleep")

    # first rises of READY and BIAS_OK
    rises = rising_edges(time, ready, half)
    if not rises:
        raise MeasureError(f"READY never rises, and the waveform ends at {time[-1] * 1e9:.1f} ns")
    t_ready = rises[0]
    if t_ready < pd_fall:
        raise MeasureError(f"READY rises at {t_ready * 1e9:.2f} ns, before PD falls")
    oks = rising_edges(time, columns["v(bias_ok)"], half)
    if not oks:
        raise MeasureError("BIAS_OK never rises")
    t_bias_ok = oks[0]

    # swing on the tank nodes at BIAS_OK and at READY
    swing = windowed_swing(time, columns["vd"])
    result = {
        "ready_threshold_vpp": value_at(time, swing, t_ready),
        "swing_at_bias_ok_vpp": value_at(time, swing, t_bias_ok),
        "t_bias_ok_ns": (t_bias_ok - pd_fall) * 1e9,
        "t_ready_ns": (t_ready - pd_fall) * 1e9,
    }
    start = max(t_ready - SLOPE_SPAN, t_bias_ok)
    result["swing_slope_mvpp_per_ns"] = slope_before(time, swing, start, t_ready) * 1e-6

    # comparator crossing on the cycle mean of HOLD - REF
    # The hold node ripples at twice the tank frequency, so its crossing is
    # taken on the mean over two tank periods.
    mean_difference = running_mean(time, columns["vc"])
    result["hold_over_ref_at_ready_mv"] = value_at(time, mean_difference, t_ready) * 1e3
    t_cross = first_at_or_above(time, mean_difference, 0.0, t_bias_ok)
    if t_cross is not None:
        result["swing_at_crossing_vpp"] = value_at(time, swing, t_cross)
        result["ready_delay_ns"] = (t_ready - t_cross) * 1e9
    return result


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    path = os.path.join(args.folder, "ready_threshold.dat")
    print(f"ready_threshold_measure: reading {path}")
    try:
        result = measure(read_table(path))
    except (OSError, MeasureError) as error:
        print(f"ready_threshold_measure: failed: {error}", file=sys.stderr)
        return 1
    print(f"t_bias_ok_ns = {result['t_bias_ok_ns']:.2f}")
    print(f"swing_at_bias_ok_vpp = {result['swing_at_bias_ok_vpp']:.4f}")
    print(f"t_ready_ns = {result['t_ready_ns']:.2f}")
    print(f"swing_slope_mvpp_per_ns = {result['swing_slope_mvpp_per_ns']:.4f}")
    print(f"hold_over_ref_at_ready_mv = {result['hold_over_ref_at_ready_mv']:.3f}")
    if "ready_delay_ns" in result:
        print(f"swing_at_crossing_vpp = {result['swing_at_crossing_vpp']:.4f}")
        print(f"ready_delay_ns = {result['ready_delay_ns']:.2f}")
    else:
        print("ready_threshold_measure: the mean of HOLD - REF stays below zero to the end, so no crossing figures")
    print(f"ready_threshold_vpp = {result['ready_threshold_vpp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
