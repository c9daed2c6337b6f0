"""Tables by corner for the datasheet, from the values of a signoff run.

Reads each configuration's rows and the spec/values.csv that `signoff run`
leaves in its folder, and writes doc/datasheet_tables.rst. From the
phase_noise bench's log at each corner it writes the terms at the worst point
to doc/datasheet_pn_terms.rst.
"""

import argparse
import csv
import os
import re
import sys
import tomllib
from collections import defaultdict

CONFIGS = (("signoff/satlo.toml", "satlo"), ("signoff/satlo_crossing.toml", "satlo_crossing"))
CORNERS = ("tt", "slow", "fast")

# label, printed figure and its format, for the phase_noise bench's worst point
PN_TERMS = (
    ("carrier (GHz)", "carrier_ghz", "{:.3f}"),
    ("K_VCO there (MHz/V)", "kvco_mhz_per_v", "{:.0f}"),
    ("phase noise at 100 kHz", "pn_100k_dbc", "{:.1f}"),
    ("phase noise at 1 MHz", "pn_1m_dbc", "{:.1f}"),
    ("phase noise at 10 MHz", "pn_10m_dbc", "{:.1f}"),
    ("term: tank and every other source at the tank", "pn_term_tank_dbc", "{:.1f}"),
    ("term: pair channel noise", "pn_term_pair_thermal_dbc", "{:.1f}"),
    ("term: pair flicker", "pn_term_flicker_dbc", "{:.1f}"),
    ("term: tail (VTAIL pin and tail device)", "pn_term_tail_dbc", "{:.1f}"),
    ("of which VTAIL pin", "pn_term_tail_pin_dbc", "{:.1f}"),
    ("of which tail device", "pn_term_tail_device_dbc", "{:.1f}"),
    ("term: VGN and NMOS gates", "pn_term_vgn_gates_dbc", "{:.1f}"),
    ("term: varactor gates", "pn_term_varactor_gates_dbc", "{:.1f}"),
    ("term: bank unit nodes", "pn_term_bank_nodes_dbc", "{:.1f}"),
    ("figure of merit (dB)", "fom_dbc", "{:.1f}"),
    ("core and bias power (mW)", "core_power_mw", "{:.2f}"),
    ("rms ISF of TANKP", "isf_rms", "{:.3f}"),
    ("tank noise current (pA/rtHz)", "tank_noise_pa_rthz", "{:.2f}"),
)


def rows_of(path):
    """The configuration's rows with those of the files it includes, in order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, corners = [], [corner["name"] for corner in config.get("corner", [])]
    for included in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        more_rows, more_corners = rows_of(included)
        rows += more_rows
        corners += more_corners
    return rows + config.get("spec", []), corners


def values_of(folder):
    """Every printed value of each row, by corner."""
    path = os.path.join(folder, "spec", "values.csv")
    print(f"datasheet_tables: reading {path}")
    found = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # "tt sample 3", "tt, 3sigma of 10 samples" or "tt"
            corner = record["where"].split(",")[0].split()[0]
            try:
                found[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                sys.exit(f"datasheet_tables: {path}: row {record['row']} at {record['where']} has no number")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    if row.get("stretch"):
        text += ", goal"
    return text


def cell(row, values):
    if not values:
        return "not run"
    worst = min(values) if "min" in row else max(values)
    if row.get("statistic"):
        # a statistic prints mean less and mean plus its spread; the limit judges one side
        return f"{worst:.4g}"
    if len(values) > 1 and row.get("samples"):
        return f"{min(values):.4g} to {max(values):.4g}"
    return f"{worst:.4g}"


def text(value):
    """A row's words as reStructuredText, where | opens a substitution."""
    return value.replace("|", "\\|").replace("*", "\\*")


def table(rows, corners, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    for row in rows:
        lines += [f"   * - {text(row['about'])}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}"]
        lines += [f"     - {cell(row, values[row['name']].get(corner, [])) if corner in row.get('corners', corners) else ''}"
                  for corner in corners]
    return lines


def printed_figures(path):
    """The name = value lines that the phase_noise bench prints."""
    print(f"datasheet_tables: reading {path}")
    with open(path) as handle:
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)}


def pn_terms(folder):
    """The phase_noise bench's worst point and its terms at each corner, as a list-table."""
    figures = {corner: printed_figures(os.path.join(folder, "spec", "phase_noise", corner, "command.log"))
               for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure (dBc/Hz unless named)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["   * - worst point, code and VTUNE (V)"]
    try:
        lines += [f"     - {figures[corner]['worst_code']:.0f} at {figures[corner]['worst_vtune_v']:.2f}"
                  for corner in CORNERS]
        for label, name, form in PN_TERMS:
            lines += [f"   * - {label}"] + [f"     - {form.format(figures[corner][name])}" for corner in CORNERS]
    except KeyError as missing:
        sys.exit(f"datasheet_tables: the phase_noise log of {folder} prints no {missing}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder that holds each configuration's run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--out", default="doc/datasheet_tables.rst")
    parser.add_argument("--terms-out", default="doc/datasheet_pn_terms.rst")
    parser.add_argument("--only", help="one configuration's name, for a run that holds only it")
    options = parser.parse_args()
    lines = [f".. Written by doc/datasheet_tables.py from the signoff runs of commit {options.commit}.", ""]
    for path, name in CONFIGS:
        if options.only and name != options.only:
            continue
        rows, corners = rows_of(path)
        values = values_of(os.path.join(options.runs, name))
        lines += table(rows, corners, values) + [""]
    with open(options.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet_tables: wrote {options.out}")
    if not options.only or options.only == "satlo":
        terms = [f".. Written by doc/datasheet_tables.py from the phase_noise bench's logs in the signoff run of commit {options.commit}.", ""]
        terms += pn_terms(os.path.join(options.runs, "satlo"))
        with open(options.terms_out, "w") as handle:
            handle.write("\n".join(terms) + "\n")
        print(f"datasheet_tables: wrote {options.terms_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
