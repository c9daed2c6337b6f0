"""Datasheet curves from a signoff run and the tuning sweep.

Writes doc/tuning.png, doc/wake.png and doc/phase_noise.png from
build/signoff/satlo/spec, which `signoff run signoff/satlo.toml` leaves behind,
and doc/tuning_sweep.png from the tables of `make tuning-sweep` in build/sweeps.
"""

import argparse
import csv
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


def run_figures(path):
    """The "name = value" figures of a command bench's log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, sign, value = line.partition(" = ")
            if sign and name.strip().isidentifier():
                figures[name.strip()] = float(value)
    return figures


def plot_phase_noise(spec, output):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    offsets = (1e5, 1e6, 1e7)
    for corner, colour in zip(CORNERS, COLOURS):
        path = os.path.join(spec, "phase_noise", corner, "command.log")
        print(f"plot_curves: reading {path}")
        figures = run_figures(path)
        try:
            levels = [figures[f"pn_{label}_dbc"] for label in ("100k", "1m", "10m")]
        except KeyError as missing:
            sys.exit(f"plot_curves: {path} has no figure {missing}")
        axes.semilogx(offsets, levels, marker="o", color=colour,
                      label=f"{corner}, code {int(figures['worst_code'])} at {figures['worst_vtune_v']:.2f} V")
    axes.plot([1e6], [-108], marker="x", color="black", linestyle="none", label="limit at 1 MHz")
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, axes, "offset (Hz)", "L (dBc/Hz), LTV model estimate", output, loc="upper right")


def plot_sweep(sweeps, output):
    figure, grid = plt.subplots(2, 3, figsize=(9, 5), sharex=True, sharey="row")
    colours = plt.cm.viridis([code / 7 for code in range(8)])
    for column, corner in enumerate(CORNERS):
        path = os.path.join(sweeps, f"tuning_{corner}.csv")
        print(f"plot_curves: reading {path}")
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row["status"] == "ok"]
        for code in range(8):
            mine = [row for row in rows if int(row["code"]) == code]
            vtune = [float(row["vtune_v"]) for row in mine]
            grid[0][column].plot(vtune, [float(row["f_ghz"]) for row in mine], color=colours[code],
                                 label=f"code {code}")
            grid[1][column].plot(vtune, [float(row["kvco_mhz_per_v"]) for row in mine], color=colours[code])
        grid[0][column].set_title(corner, fontsize=9)
        for level in (2.38, 2.52):
            grid[0][column].axhline(level, color="grey", linestyle=":", linewidth=0.8)
        grid[1][column].set_xlabel("VTUNE (V)")
    grid[0][0].set_ylabel("frequency (GHz)")
    grid[1][0].set_ylabel("K_VCO (MHz/V)")
    handles, labels = grid[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, frameon=False, fontsize=8, loc="center right")
    figure.tight_layout(rect=(0, 0, 0.89, 1))
    figure.savefig(output, dpi=100)
    print(f"plot_curves: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/satlo/spec")
    parser.add_argument("--sweeps", default="build/sweeps")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_tuning(args.spec, os.path.join(args.out, "tuning.png"))
    plot_wake(args.spec, os.path.join(args.out, "wake.png"))
    plot_phase_noise(args.spec, os.path.join(args.out, "phase_noise.png"))
    plot_sweep(args.sweeps, os.path.join(args.out, "tuning_sweep.png"))


if __name__ == "__main__":
    main()
