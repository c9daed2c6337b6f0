"""Phase noise of satlo at every code, an LTV model estimate at one corner.

Run by signoff as a command bench of benches/sweeps.toml, outside CI. The
modulation terms run at every code at VTUNE 0.1, 0.8 and 1.5 V and at the
steepest VTUNE; the impulse part runs once per code, at that code's point whose
modulation terms are worst, and the two add up there.
"""

import argparse
import csv
import os
import pathlib
import sys

from model import phase_noise, terms, waveform
from model.phase_noise import say

CODES = tuple(range(8))
LEVELS = (0.1, 0.8, 1.5)


def sweep_levels(centre):
    """The fixed levels and the steepest VTUNE, once each."""
    return sorted(set(LEVELS) | {round(centre, 3)})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=32, help="impulses across the cycle")
    parser.add_argument("--runs", type=int, default=4, help="ngspice runs that share the impulses")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES))
    options = parser.parse_args()
    options.converge = False
    codes = tuple(int(code) for code in options.codes.split(","))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    work = folder / "pn_sweep"
    netlist_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    say(f"phase-noise sweep at corner {corner}, codes {options.codes}, an LTV model estimate")

    # modulation part at every point
    # The pin's cycle mean reads below the set level at high VTUNE (1.477 V for
    # 1.5 V at tt), so both are written.
    points = phase_noise.fm_points(work, options.workers, codes, sweep_levels)
    for point in points:
        point["level"] = round(point["vtune"], 3)
    phase_noise.fm_noise(work, points, netlist_text, options.workers)
    for point in points:
        point["fm_1m_dbc"] = terms.dbc(phase_noise.fm_terms(point, 1e6)[1])

    # impulse part at each code's worst point
    rows, estimates, failures = [], {}, []
    for code in codes:
        worst = terms.worst([point for point in points if point["code"] == code], "fm_1m_dbc")
        say(f"code {code}: impulses at VTUNE {worst['vtune']:.3f} V")
        try:
            estimates[code] = phase_noise.estimate(work / f"code_{code}", worst, options, netlist_text)
        except waveform.ModelError as error:
            failures.append(code)
            say(f"code {code}: the impulse part failed: {error}")

    # write every point
    for point in sorted(points, key=lambda point: (point["code"], point["vtune_set"])):
        figures = estimates.get(point["code"], {})
        at_worst = figures.get("worst_vtune_v") == point["vtune"]
        rows.append({"code": point["code"], "vtune_set_v": f"{point['vtune_set']:.3f}",
                     "vtune_pin_v": f"{point['vtune']:.3f}",
                     "carrier_ghz": f"{point['frequency'] / 1e9:.5f}",
                     "kvco_mhz_per_v": f"{point['kvco'] / 1e6:.2f}",
                     "modulation_1m_dbc": f"{point['fm_1m_dbc']:.2f}",
                     "pn_100k_dbc": f"{figures['pn_100k_dbc']:.2f}" if at_worst else "",
                     "pn_1m_dbc": f"{figures['pn_1m_dbc']:.2f}" if at_worst else "",
                     "pn_10m_dbc": f"{figures['pn_10m_dbc']:.2f}" if at_worst else "",
                     "impulse_part": "run here" if at_worst else
                     ("failed" if point["code"] in failures else "not run at this point")})
    path = folder / "pn_sweep.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {path}")
    for row in rows:
        say(" ".join(f"{key} {value}" for key, value in row.items() if value != ""))

    say("every phase-noise figure below is an LTV model estimate, since ngspice has no periodic noise analysis")
    if estimates:
        print(f"pn_1m_worst_dbc = {max(figures['pn_1m_dbc'] for figures in estimates.values()):.6g}")
    print(f"modulation_1m_worst_dbc = {max(point['fm_1m_dbc'] for point in points):.6g}")
    print(f"failed_codes = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
