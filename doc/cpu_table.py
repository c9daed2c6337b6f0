"""Run time of every simulation in a signoff run folder, by bench."""

import argparse
import os
import sys


def run_seconds(folder):
    """Seconds from the deck being written to the log's last write."""
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        return None
    return os.path.getmtime(log) - os.path.getmtime(deck)


def model_seconds(path, files):
    """CPU seconds of each ngspice run of the model in one folder, from the .cpu files it keeps."""
    seconds = []
    for name in files:
        if name.endswith(".cpu"):
            with open(os.path.join(path, name)) as handle:
                seconds.append(float(handle.read()))
    return seconds


def collect(root):
    """{group: [seconds of each run]} for every run folder below root.

    A model bench's ngspice runs sit in folders of their own below the bench
    and its corner, and count under the bench with "(model)" added.
    """
    groups = {}
    for path, folders, files in os.walk(root):
        relative = os.path.relpath(path, root).split(os.sep)
        seconds = model_seconds(path, files)
        if seconds:
            bench = relative.index("spec") + 2 if "spec" in relative else 2
            groups.setdefault("/".join(relative[:bench]) + " (model)", []).extend(seconds)
            continue
        if "run.sp" not in files:
            continue
        seconds = run_seconds(path)
        if seconds is None:
            raise SystemExit(f"cpu_table: {path} has no run.log")
        relative = os.path.relpath(path, root).split(os.sep)
        group = "/".join(relative[:-1]) or relative[0]
        groups.setdefault(group, []).append(seconds)
    if not groups:
        raise SystemExit(f"cpu_table: no run folders under {root}")
    return groups


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff/satlo")
    args = parser.parse_args()
    print(f"cpu_table: reading {args.root}", file=sys.stderr)
    groups = collect(args.root)
    total = 0.0
    rows = [("Bench", "Runs", "Longest run (s)", "All runs (min)")]
    for group in sorted(groups):
        times = groups[group]
        total += sum(times)
        rows.append((group, str(len(times)), f"{max(times):.0f}", f"{sum(times) / 60:.1f}"))
    model = sum(sum(times) for group, times in groups.items() if group.endswith("(model)"))
    rows.append(("model benches", str(sum(len(t) for g, t in groups.items() if g.endswith("(model)"))),
                 "", f"{model / 60:.1f}"))
    rows.append(("total", str(sum(len(t) for t in groups.values())), "", f"{total / 60:.1f}"))

    # print an rst list-table
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for row in rows:
        print(f"   * - {row[0]}")
        for cell in row[1:]:
            print(f"     - {cell}".rstrip())

if __name__ == "__main__":
    main()
