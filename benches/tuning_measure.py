"""Band coverage, overlap and tuning slope from the tuning bench."""

import os
import sys

DRIFT_LIMIT = 1e-3
RISE_LIMIT = 1e-4
SWEPT_CODES = (0, 7)
SWEEP = tuple(round(0.1 + 0.2 * i, 3) for i in range(8))
ENDS = (SWEEP[0], SWEEP[-1])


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
            key = (code, round(vtune, 3))
            if key in points:
                raise MeasureError(f"{path}:{number}: code {code} vtune {vtune} given twice")
            points[key] = second
    if not points:
        raise MeasureError(f"{path}: no tuning_point lines")
    return points


def bands(points):
    """Return {code: (low, high)} for codes 0 to 7 over all points of each code."""
    result = {}
    for code in range(8):
        voltages = {v for c, v in points if c == code}
        missing = [v for v in ENDS if v not in voltages]
        if missing:
            raise MeasureError(f"code {code} lacks VTUNE {missing}")
        values = [f for (c, _), f in points.items() if c == code]
        result[code] = (min(values), max(values))
    return result


def sweep(points, code):
    """Frequencies of one swept code in VTUNE order, every 0.2 V step present."""
    voltages = sorted(v for c, v in points if c == code)
    if tuple(voltages) != SWEEP:
        raise MeasureError(f"code {code} swept at {voltages}, expected {list(SWEEP)}")
    return [points[(code, v)] for v in SWEEP]


def slopes_mhz_per_v(frequencies):
    """K_VCO of each 0.2 V step in MHz/V, positive where the frequency rises."""
    step = SWEEP[1] - SWEEP[0]
    return [(upper - lower) / step / 1e6 for lower, upper in zip(frequencies, frequencies[1:])]


def rising_steps(frequencies):
    """Count the steps over which the frequency rises by more than RISE_LIMIT."""
    return sum(1 for lower, upper in zip(frequencies, frequencies[1:])
               if upper - lower > RISE_LIMIT * lower)


def band_order_faults(points):
    """Codes whose band centre, the mean of both VTUNE ends, does not fall below the code under it."""
    centres = [sum(points[(code, vtune)] for vtune in ENDS) / len(ENDS) for code in range(8)]
    return sum(1 for lower, upper in zip(centres, centres[1:]) if upper >= lower)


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
    result = {
        "f_min_ghz": min(low for low, _ in spans.values()) / 1e9,
        "f_max_ghz": max(high for _, high in spans.values()) / 1e9,
        "overlap_min_pct": min(overlaps),
        "bands": spans,
        "band_order_faults": band_order_faults(points),
        "rising_steps": 0,
        "kvco": {},
    }
    for code in SWEPT_CODES:
        frequencies = sweep(points, code)
        slopes = slopes_mhz_per_v(frequencies)
        result["rising_steps"] += rising_steps(frequencies)
        result["kvco"][code] = (min(slopes), max(slopes))
    return result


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
    for code, (least, largest) in sorted(result["kvco"].items()):
        print(f"kvco_min_code{code}_mhz_per_v = {least:.2f}")
        print(f"kvco_max_code{code}_mhz_per_v = {largest:.2f}")
    print(f"rising_steps = {result['rising_steps']}")
    print(f"band_order_faults = {result['band_order_faults']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
