"""Datasheet curves from a signoff run: band coverage and wake-up.

Writes doc/tuning.png and doc/wake.png from build/signoff/satlo/spec, which
`signoff run signoff/satlo.toml` leaves behind.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tuning_measure  # noqa: E402
import wake_measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = ("tab:blue", "tab:orange", "tab:green")


def finish(figure, axes, xlabel, ylabel, output, **legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(frameon=False, fontsize=8, **legend)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"plot_curves: wrote {output}")


def plot_tuning(spec, output):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner, colour in zip(CORNERS, COLOURS):
        path = os.path.join(spec, "tuning", corner, "run.log")
        print(f"plot_curves: reading {path}")
        points = tuning_measure.read_points(path)
        for code, style in zip(tuning_measure.SWEPT_CODES, ("-", "--")):
            frequencies = [f / 1e9 for f in tuning_measure.sweep(points, code)]
            axes.plot(tuning_measure.SWEEP, frequencies, style, marker=".", color=colour,
                      label=f"code {code}, {corner}")
    axes.axhline(2.38, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(2.52, color="grey", linestyle=":", linewidth=0.8)

    # leave room for the legend below the curves
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.12, high)
    finish(figure, axes, "VTUNE (V)", "frequency (GHz)", output, loc="lower left", ncol=3)


def plot_wake(spec, output):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        path = os.path.join(spec, "wake", f"{corner}_sample_1", "wake.dat")
        print(f"plot_curves: reading {path}")
        time, diff, ready, supply = wake_measure.read_wave(path)
        swing = wake_measure.windowed_swing(time, diff)
        step = max(1, len(time) // 2000)
        times_ns = [t * 1e9 for t in time[::step]]
        line, = axes.plot(times_ns, swing[::step], label=f"swing, {corner}")
        ready_vpp = [level / supply[-1] for level in ready[::step]]
        axes.plot(times_ns, ready_vpp, color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.axvline(10, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, "time (ns), PD falls at 10 ns", "swing (Vpp), READY/VDD dotted", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/satlo/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_tuning(args.spec, os.path.join(args.out, "tuning.png"))
    plot_wake(args.spec, os.path.join(args.out, "wake.png"))


if __name__ == "__main__":
    main()
