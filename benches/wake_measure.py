"""Wake time, the swing at every READY rise and the frequency at READY, from the wake benches."""

import argparse
import collections
import math
import os
import sys

WINDOW = 0.5e-9
LEAST_SETTLE_WINDOW = 40e-9
DRIFT_SPAN = 100e-9
DRIFT_LIMIT_PCT = 1.0
FREQ_CYCLES = 20
COLUMNS = ("time", "vd", "v(ready)", "v(vddm)", "v(pd)")


class MeasureError(Exception):
    pass


def read_table(path, required=COLUMNS):
    """Read wrdata columns under their header line, one shared time scale."""
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def read_wave(path):
    """Time, differential tank voltage, READY and supply."""
    columns = read_table(path)
    return columns["time"], columns["vd"], columns["v(ready)"], columns["v(vddm)"]


def vertex(t0, t1, t2, a, b, c):
    """Value at the vertex of the parabola through three samples."""
    first = (b - a) / (t1 - t0)
    second = ((c - b) / (t2 - t1) - first) / (t2 - t0)
    if second == 0:
        return b
    moment = min(max((t0 + t1) / 2 - first / (2 * second), t0), t2)
    return a + first * (moment - t0) + second * (moment - t0) * (moment - t1)


def refined_extremes(time, diff):
    """Upper and lower sample lists with each local peak replaced by its parabola vertex.

    The peaks are interpolated so that the swing does not depend on where the
    solver's time points fall within a cycle.
    """
    upper, lower = list(diff), list(diff)
    for i in range(1, len(diff) - 1):
        a, b, c = diff[i - 1], diff[i], diff[i + 1]
        if a <= b > c or a < b >= c:
            upper[i] = max(b, vertex(time[i - 1], time[i], time[i + 1], a, b, c))
        if a >= b < c or a > b <= c:
            lower[i] = min(b, vertex(time[i - 1], time[i], time[i + 1], a, b, c))
    return upper, lower


def windowed_swing(time, diff, window=WINDOW):
    """Peak-to-peak of diff over the window that ends at each sample."""
    upper, lower = refined_extremes(time, diff)
    highs, lows = collections.deque(), collections.deque()
    swing = []
    for index, now in enumerate(time):
        while highs and upper[highs[-1]] <= upper[index]:
            highs.pop()
        highs.append(index)
        while lows and lower[lows[-1]] >= lower[index]:
            lows.pop()
        lows.append(index)
        while time[highs[0]] < now - window:
            highs.popleft()
        while time[lows[0]] < now - window:
            lows.popleft()
        swing.append(upper[highs[0]] - lower[lows[0]])
    return swing


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    sign = 1.0 if rising else -1.0
    edges = []
    for index in range(1, len(time)):
        low, high, mark = sign * signal[index - 1], sign * signal[index], sign * level
        if low < mark <= high:
            fraction = (mark - low) / (high - low)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def rising_edges(time, signal, level):
    return crossings(time, signal, level, rising=True)


def value_at(time, values, moment):
    for index, now in enumerate(time):
        if now >= moment:
            return values[index]
    return values[-1]


def line_fit(points):
    """Least-squares slope and mean value of (time, value) points, or None for one time."""
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread == 0:
        return None
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / spread, mean_v


def drift_pct(time, swing, start, end, span=DRIFT_SPAN):
    """Least-squares slope of the swing over [start, end], in percent of its mean per span."""
    points = [(t, s) for t, s in zip(time, swing) if start <= t <= end]
    if len(points) < 3:
        raise MeasureError("too few samples in the settling window")
    fit = line_fit(points)
    if fit is None or fit[1] <= 0:
        raise MeasureError("no swing in the settling window")
    slope, mean_s = fit
    return 100.0 * slope * span / mean_s


def cycle_edges(time, diff):
    """Rising zero crossings of the differential tank voltage."""
    return crossings(time, diff, 0.0, rising=True)


def frequency_error_pct(edges, ready_rise, cycles=FREQ_CYCLES):
    """Frequency over the cycles after READY against the last cycles of the run, in percent."""
    after = [t for t in edges if t >= ready_rise]
    if len(after) < 2 * cycles + 1:
        raise MeasureError(f"only {max(len(after) - 1, 0)} cycles follow READY's last rise at "
                           f"{ready_rise * 1e9:.1f} ns, and the frequency there needs {2 * cycles}")
    at_ready = cycles / (after[cycles] - after[0])
    at_end = cycles / (edges[-1] - edges[-1 - cycles])
    return 100.0 * (at_ready - at_end) / at_end


def frequency_drift_ppm(edges, start, end, span=DRIFT_SPAN):
    """Least-squares slope of the cycle frequency over [start, end], in ppm of its mean per span."""
    points = [((a + b) / 2, 1.0 / (b - a)) for a, b in zip(edges, edges[1:]) if start <= a and b <= end]
    if len(points) < 3:
        raise MeasureError("too few cycles in the settling window")
    fit = line_fit(points)
    if fit is None:
        raise MeasureError("no cycles in the settling window")
    slope, mean_f = fit
    return 1e6 * slope * span / mean_f


def last_pd_fall(time, pd, supply):
    """Last falling edge of PD, after a start in sleep."""
    threshold = supply[0] / 2
    if pd[0] < threshold:
        raise MeasureError("the run does not start in sleep (PD low at the start)")
    falls = crossings(time, pd, threshold, rising=False)
    if not falls:
        raise MeasureError("PD never falls")
    if pd[-1] >= threshold:
        raise MeasureError("PD is high at the end")
    return falls[-1]


def measure(time, diff, ready, supply, pd_fall, settle_from, settle_to):
    if time[-1] < settle_to:
        raise MeasureError(f"waveform ends at {time[-1]:.3e} s, before {settle_to:.3e} s")
    swing = windowed_swing(time, diff)

    # settled swing, its drift, and the time after which it stays within 10%
    settled_part = [s for t, s in zip(time, swing) if settle_from <= t <= settle_to]
    if not settled_part:
        raise MeasureError("no samples in the settling window")
    settled = sum(settled_part) / len(settled_part)
    if settled <= 0:
        raise MeasureError("no swing in the settling window")
    drift = drift_pct(time, swing, settle_from, settle_to)
    if abs(drift) > DRIFT_LIMIT_PCT:
        raise MeasureError(
            f"swing still moves by {drift:+.2f}% per {DRIFT_SPAN * 1e9:.0f} ns in its settling window "
            f"{settle_from * 1e9:.0f} to {settle_to * 1e9:.0f} ns (limit {DRIFT_LIMIT_PCT:g}%), so it has not settled")
    t_settle = None
    for t, s in zip(reversed(time), reversed(swing)):
        if abs(s - settled) > 0.1 * settled:
            break
        t_settle = t
    if t_settle is None:
        raise MeasureError("swing is not within 10% of settled at the end")
    if t_settle > settle_from:
        raise MeasureError(f"swing comes within 10% of settled only at {t_settle * 1e9:.1f} ns, "
                           f"inside its settling window")

    # READY rises, and where it stands at the end
    threshold = supply[-1] / 2
    rises = rising_edges(time, ready, threshold)
    if not rises:
        raise MeasureError("READY never rises")
    if ready[-1] < threshold:
        raise MeasureError("READY is low at the end")
    if rises[-1] < pd_fall:
        raise MeasureError("READY does not rise after the last fall of PD")
    swing_at_ready = min(value_at(time, swing, moment) for moment in rises)
    t_wake = max(rises[-1], t_settle) - pd_fall

    # frequency at READY against the end of the run, and its drift while settled
    edges = cycle_edges(time, diff)
    freq_error = frequency_error_pct(edges, rises[-1])
    freq_drift = frequency_drift_ppm(edges, settle_from, settle_to)
    return {
        "t_wake_ns": t_wake * 1e9,
        "swing_at_ready_vpp": swing_at_ready,
        "settled_swing_vpp": settled,
        "settle_drift_pct": drift,
        "ready_rises": len(rises),
        "freq_err_ready_pct": freq_error,
        "freq_drift_ppm_per_100ns": freq_drift,
    }


def measure_file(path, settle_after):
    columns = read_table(path)
    time, supply = columns["time"], columns["v(vddm)"]
    pd_fall = last_pd_fall(time, columns["v(pd)"], supply)
    settle_from = pd_fall + settle_after
    if time[-1] - settle_from < LEAST_SETTLE_WINDOW:
        raise MeasureError(f"the run ends {(time[-1] - settle_from) * 1e9:.1f} ns into its settling window, "
                           f"which needs {LEAST_SETTLE_WINDOW * 1e9:.0f} ns")
    print(f"wake_measure: PD falls last at {pd_fall * 1e9:.2f} ns, "
          f"settling window {settle_from * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
    return measure(time, columns["vd"], columns["v(ready)"], supply, pd_fall, settle_from, time[-1])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-after", type=float, required=True,
                        help="start of the settling window after the last fall of PD, s")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])
    path = os.path.join(args.folder, "wake.dat")
    print(f"wake_measure: reading {path}")
    try:
        result = measure_file(path, args.settle_after)
    except (OSError, MeasureError) as error:
        print(f"wake_measure: failed: {error}", file=sys.stderr)
        return 1
    print(f"settled_swing_vpp = {result['settled_swing_vpp']:.4f}")
    print(f"settle_drift_pct = {result['settle_drift_pct']:.3f}")
    print(f"ready_rises = {result['ready_rises']}")
    print(f"t_wake_ns = {result['t_wake_ns']:.2f}")
    print(f"swing_at_ready_vpp = {result['swing_at_ready_vpp']:.4f}")
    print(f"freq_err_ready_pct = {result['freq_err_ready_pct']:.4f}")
    print(f"freq_drift_ppm_per_100ns = {result['freq_drift_ppm_per_100ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
