"""Output delay and duty cycle from the clock bench."""

import argparse
import os
import sys

import wake_measure
from wake_measure import MeasureError

CYCLES = 20
FILES = ("clock_code7.dat", "clock_code0.dat")
COLUMNS = ("time", "vd", "v(outp)", "v(outn)", "v(vddm)")


def read_table(path, required=COLUMNS):
    return wake_measure.read_table(path, required)


def crossings(time, signal, rising=True):
    """Times at which signal crosses zero in one direction, interpolated."""
    sign = 1.0 if rising else -1.0
    edges = []
    for index in range(1, len(time)):
        low, high = sign * signal[index - 1], sign * signal[index]
        if low < 0 <= high:
            fraction = -low / (high - low)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def first_after(edges, moment):
    for edge in edges:
        if edge > moment:
            return edge
    return None


def window(time, diff, settle):
    """First and last rising zero crossing of the tank over CYCLES cycles after settle."""
    edges = [t for t in crossings(time, diff) if t >= settle]
    if len(edges) < CYCLES + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} tank cycles follow {settle * 1e9:.1f} ns, "
                           f"and the window needs {CYCLES}")
    return edges[0], edges[CYCLES]


def output_edges(name, time, out, supply, start, end):
    """Rising and falling edges of one output at half the supply, and its first CYCLES rises from start.

    The rises are counted from the window's start rather than inside it, because
    an output whose edge lies near the window's ends would show 19 or 21.
    """
    offset = [value - level / 2 for value, level in zip(out, supply)]
    rises = crossings(time, offset, rising=True)
    falls = crossings(time, offset, rising=False)
    inside = [t for t in rises if t >= start][:CYCLES]
    period = (end - start) / CYCLES
    if len(inside) < CYCLES or inside[-1] >= end + period:
        raise MeasureError(f"{name} rises {len([t for t in rises if start <= t < end])} times "
                           f"over {CYCLES} tank cycles")
    return rises, falls, inside


def duty_cycles(name, rises, falls, inside):
    """Share of each cycle above half the supply, one per rise in the window."""
    duties = []
    for rise in inside:
        fall, following = first_after(falls, rise), first_after(rises, rise)
        if fall is None or following is None:
            raise MeasureError(f"the run ends inside the {name} cycle that starts at {rise * 1e9:.3f} ns")
        duties.append((fall - rise) / (following - rise))
    return duties


def measure(time, diff, outp, outn, supply, settle):
    start, end = window(time, diff, settle)
    period = (end - start) / CYCLES
    p_rises, p_falls, p_inside = output_edges("OUTP", time, outp, supply, start, end)
    n_rises, n_falls, n_inside = output_edges("OUTN", time, outn, supply, start, end)

    # OUTP rise to the next OUTN rise
    delays = []
    for rise in p_inside:
        following = first_after(n_rises, rise)
        if following is None:
            raise MeasureError(f"the run ends before OUTN rises after OUTP at {rise * 1e9:.3f} ns")
        delays.append(following - rise)
    half = period / 2
    delay_error = max(abs(delay - half) / half for delay in delays)

    # duty cycle of each output
    p_duty = duty_cycles("OUTP", p_rises, p_falls, p_inside)
    n_duty = duty_cycles("OUTN", n_rises, n_falls, n_inside)
    duty_error = max(abs(100 * duty - 50) for duty in p_duty + n_duty)
    return {
        "window_ns": (start * 1e9, end * 1e9),
        "period_ps": period * 1e12,
        "delay_ps": (min(delays) * 1e12, max(delays) * 1e12),
        "duty_outp_pct": (100 * min(p_duty), 100 * max(p_duty)),
        "duty_outn_pct": (100 * min(n_duty), 100 * max(n_duty)),
        "out_delay_err_pct": 100 * delay_error,
        "duty_err_pts": duty_error,
    }


def measure_file(path, settle):
    columns = read_table(path)
    return measure(columns["time"], columns["vd"], columns["v(outp)"], columns["v(outn)"],
                   columns["v(vddm)"], settle)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-after", type=float, required=True,
                        help="start of the read window, s")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv[1:])

    # measure every setting before printing a figure
    results = []
    try:
        for name in FILES:
            path = os.path.join(args.folder, name)
            print(f"clock_measure: reading {path}")
            result = measure_file(path, args.settle_after)
            print(f"clock_measure: {name} window {result['window_ns'][0]:.3f} to "
                  f"{result['window_ns'][1]:.3f} ns, period {result['period_ps']:.2f} ps")
            print(f"clock_measure: {name} OUTP to OUTN {result['delay_ps'][0]:.2f} to "
                  f"{result['delay_ps'][1]:.2f} ps, worst {result['out_delay_err_pct']:.3f}% off half a period")
            print(f"clock_measure: {name} duty OUTP {result['duty_outp_pct'][0]:.2f} to "
                  f"{result['duty_outp_pct'][1]:.2f}%, OUTN {result['duty_outn_pct'][0]:.2f} to "
                  f"{result['duty_outn_pct'][1]:.2f}%, worst {result['duty_err_pts']:.3f} points off 50")
            results.append(result)
    except (OSError, MeasureError) as error:
        print(f"clock_measure: failed: {error}", file=sys.stderr)
        return 1
    print(f"out_delay_err_pct = {max(r['out_delay_err_pct'] for r in results):.3f}")
    print(f"duty_err_pts = {max(r['duty_err_pts'] for r in results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
