"""Datasheet tables from the tuning and phase-noise sweeps.

Reads build/sweeps/tuning_CORNER.csv (make tuning-sweep) and
build/sweeps/pn_CORNER.csv (make pn-sweep), and writes
doc/sweep_tables_tuning.rst and doc/sweep_tables_pn.rst.
"""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tuning_sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def read(path):
    print(f"sweep_tables: reading {path}")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def tuning_table(rows):
    table = []
    for code in range(8):
        own = [row for row in rows if int(row["code"]) == code]
        failed = [row for row in own if row["status"] != "ok"]
        by_vtune = {float(row["vtune_v"]): row for row in own}
        kvco = [float(row["kvco_mhz_per_v"]) if row["kvco_mhz_per_v"] else None for row in own]
        largest, span = tuning_sweep.window(kvco)
        frequencies = [by_vtune[level]["f_ghz"] for level in (0.0, 0.8, 1.6)]
        table.append([str(code)] + [f"{float(value):.4f}" if value else "failed" for value in frequencies]
                     + ["none" if largest is None else f"{largest:.0f}",
                        "none" if span is None else "%.1f to %.1f" % span,
                        str(len(failed))])
    return list_table(["Code", "f at 0 V (GHz)", "f at 0.8 V (GHz)", "f at 1.6 V (GHz)",
                       "largest K_VCO (MHz/V)", "3:1 window (V)", "failed points"], table)


def pn_table(rows):
    table = []
    for code in range(8):
        own = [row for row in rows if int(row["code"]) == code]
        worst = [row for row in own if row["impulse_part"] == "run here"]
        modulation = ", ".join(f"{row['modulation_1m_dbc']} at {row['vtune_set_v']}" for row in own)
        if worst:
            row = worst[0]
            table.append([str(code), row["vtune_set_v"], f"{float(row['carrier_ghz']):.4f}", row["kvco_mhz_per_v"],
                          row["pn_100k_dbc"], row["pn_1m_dbc"], row["pn_10m_dbc"], modulation])
        else:
            table.append([str(code), "failed" if own else "not run", "", "", "", "", "", modulation])
    return list_table(["Code", "worst VTUNE (V)", "carrier (GHz)", "K_VCO (MHz/V)", "100 kHz", "1 MHz",
                       "10 MHz", "modulation terms at 1 MHz (dBc/Hz at VTUNE, V)"], table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweeps", default="build/sweeps")
    parser.add_argument("--tuning-run", required=True, help="the run that made build/sweeps/tuning_*.csv")
    parser.add_argument("--pn-run", help="the run that made build/sweeps/pn_*.csv; without it no phase-noise table is written")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    tuning = [f".. Written by doc/sweep_tables.py from make tuning-sweep on {options.tuning_run}.", ""]
    pn = [f".. Written by doc/sweep_tables.py from make pn-sweep on {options.pn_run}.", ""]
    for corner in CORNERS:
        tuning += [f"Frequency and K_VCO at {corner}:", ""]
        tuning += tuning_table(read(os.path.join(options.sweeps, f"tuning_{corner}.csv")))
        if options.pn_run:
            pn += [f"Phase noise at {corner} (dBc/Hz, LTV model estimate):", ""]
            pn += pn_table(read(os.path.join(options.sweeps, f"pn_{corner}.csv")))
    outputs = [("sweep_tables_tuning.rst", tuning)] + ([("sweep_tables_pn.rst", pn)] if options.pn_run else [])
    for name, lines in outputs:
        path = os.path.join(options.out, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
        print(f"sweep_tables: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
