"""Band coverage and overlap from the tuning bench."""

import os
import sys

DRIFT_LIMIT = 1e-3


class MeasureError(Exception):
    pass


def read_points(path):
    """Read the deck's lines 'tuning_point code vtune first second' from its log."""
    points = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0] != "tuning_point":
                continue
            fields = fields[1:]
            if len(fields) != 4:
                raise MeasureError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
            try:
                code = int(round(float(fields[0])))
                vtune = float(fields[1])
                first, second = float(fields[2]), float(fields[3])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
            if first <= 0 or second <= 0:
                raise MeasureError(f"{path}:{number}: frequency not positive")
            drift = abs(second - first) / first
            if drift > DRIFT_LIMIT:
                raise MeasureError(
                    f"code {code} vtune {vtune}: frequency still moves by {100 * drift:.3f}%")
            points[(code, round(vtune, 3))] = second
    if not points:
        raise MeasureError(f"{path}: no tuning_point lines")
    return points


def bands(points):
    """Return {code: (low, high)} for codes 0 to 7, each from both tuning ends."""
    result = {}
    for code in range(8):
        values = [f for (c, _), f in points.items() if c == code]
        if len(values) != 2:
            raise MeasureError(f"code {code} has {len(values)} points, expected 2")
        result[code] = (min(values), max(values))
    return result


def overlap_pct(lower, upper):
    """Shared span of two bands over the narrower span, in percent."""
    shared = min(lower[1], upper[1]) - max(lower[0], upper[0])
    narrower = min(lower[1] - lower[0], upper[1] - upper[0])
    if narrower <= 0:
        raise MeasureError("a band has no span")
    return 100.0 * shared / narrower


def summarize(points):
    spans = bands(points)
    ordered = sorted(spans.values(), key=lambda band: (band[0] + band[1]) / 2)
    overlaps = [overlap_pct(a, b) for a, b in zip(ordered, ordered[1:])]
    return {
        "f_min_ghz": min(low for low, _ in spans.values()) / 1e9,
        "f_max_ghz": max(high for _, high in spans.values()) / 1e9,
        "overlap_min_pct": min(overlaps),
        "bands": spans,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    print(f"tuning_measure: reading {path}")
    try:
        result = summarize(read_points(path))
    except (OSError, MeasureError) as error:
        print(f"tuning_measure: failed: {error}", file=sys.stderr)
        return 1
    for code, (low, high) in sorted(result["bands"].items()):
        print(f"band{code}_low_ghz = {low / 1e9:.5f}")
        print(f"band{code}_high_ghz = {high / 1e9:.5f}")
    for name in ("f_min_ghz", "f_max_ghz"):
        print(f"{name} = {result[name]:.5f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
