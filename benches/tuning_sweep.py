"""Frequency and K_VCO of every band code over VTUNE from the tuning sweep."""

import argparse
import csv
import glob
import os
import re
import sys

CODES = tuple(range(8))
VOLTAGES = tuple(round(0.1 * step, 1) for step in range(17))
STEP = 0.1
DRIFT_LIMIT = 1e-3
WINDOW_RATIO = 3.0
TABLE_VOLTAGES = (0.0, 0.8, 1.6)
FOLDER = re.compile(r"_code_(\d+)(\.0+)?$")


class SweepError(Exception):
    pass


def read_log(path):
    """Return {(code, vtune): (f_first, f_second) or reason} from one run's log."""
    points = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0] not in ("sweep_point", "sweep_missed"):
                continue
            where = f"{path}:{number}"
            expected = 5 if fields[0] == "sweep_point" else 4
            if len(fields) != expected:
                raise SweepError(f"{where}: expected {expected} fields, got {len(fields)}")
            try:
                code = float(fields[1])
                vtune = float(fields[2])
                values = tuple(float(field) for field in fields[3:]) if expected == 5 else None
            except ValueError as error:
                raise SweepError(f"{where}: {error}") from error
            if code != int(code) or int(code) not in CODES:
                raise SweepError(f"{where}: code {fields[1]} is not a band code")
            key = (int(code), round(vtune, 1))
            if abs(vtune - key[1]) > 1e-6 or key[1] not in VOLTAGES:
                raise SweepError(f"{where}: VTUNE {fields[2]} is off the sweep's grid")
            if key in points:
                raise SweepError(f"{where}: code {key[0]} at {key[1]} V given twice")
            if values is None:
                points[key] = fields[3]
            elif not all(value > 0 and value < 1e11 for value in values):
                raise SweepError(f"{where}: frequency {fields[3]} {fields[4]} out of range")
            else:
                points[key] = values
    return points


def judge(measured):
    """Return the frequency in Hz of a measured point, or the reason it failed."""
    if isinstance(measured, str):
        return None, measured.replace("_", " ")
    first, second = measured
    drift = abs(second - first) / first
    if drift > DRIFT_LIMIT:
        return None, f"drift {100 * drift:.3f}% between the windows"
    return second, ""


def slopes(frequencies):
    """K_VCO in MHz/V at each point from its measured neighbours, None where it has none."""
    result = []
    last = len(frequencies) - 1
    for index, frequency in enumerate(frequencies):
        lower = frequencies[index - 1] if index > 0 else None
        upper = frequencies[index + 1] if index < last else None
        if frequency is None:
            result.append(None)
        elif lower is not None and upper is not None:
            result.append((upper - lower) / (2 * STEP) / 1e6)
        elif upper is not None:
            result.append((upper - frequency) / STEP / 1e6)
        elif lower is not None:
            result.append((frequency - lower) / STEP / 1e6)
        else:
            result.append(None)
    return result


def window(kvco):
    """Return the largest K_VCO and the VTUNE span about it where |K_VCO| is within 3:1 of it."""
    known = [index for index, value in enumerate(kvco) if value is not None]
    if not known:
        return None, None
    peak = max(known, key=lambda index: abs(kvco[index]))
    floor = abs(kvco[peak]) / WINDOW_RATIO

    def inside(index):
        return 0 <= index < len(kvco) and kvco[index] is not None and abs(kvco[index]) >= floor

    low = high = peak
    while inside(low - 1):
        low -= 1
    while inside(high + 1):
        high += 1
    return kvco[peak], (VOLTAGES[low], VOLTAGES[high])


def run_logs(folder):
    """Return {code: path of run.log} for the runs that signoff sim left in folder."""
    logs = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "tuning_sweep", "*", "run.log"))):
        match = FOLDER.search(os.path.basename(os.path.dirname(path)))
        if not match:
            raise SweepError(f"{path}: run folder names no code")
        code = int(match.group(1))
        if code in logs:
            raise SweepError(f"{path}: code {code} run twice")
        logs[code] = path
    return logs


def sweep(folder):
    """Return the rows of every code and VTUNE, failures included, in sweep order."""
    logs = run_logs(folder)
    rows = []
    for code in CODES:
        if code in logs:
            print(f"tuning_sweep: reading {logs[code]}")
            points = read_log(logs[code])
            strays = sorted({other for other, _ in points if other != code})
            if strays:
                raise SweepError(f"{logs[code]}: lines of code {strays} in the run of code {code}")
        else:
            print(f"tuning_sweep: no run log of code {code}")
            points = {}
        frequencies, reasons = [], []
        for vtune in VOLTAGES:
            if (code, vtune) in points:
                frequency, reason = judge(points[(code, vtune)])
            else:
                frequency, reason = None, "no run log" if code not in logs else "not in the run log"
            frequencies.append(frequency)
            reasons.append(reason)
        for vtune, frequency, kvco, reason in zip(VOLTAGES, frequencies, slopes(frequencies), reasons):
            rows.append({"code": code, "vtune": vtune, "frequency": frequency, "kvco": kvco, "reason": reason})
    return rows


def write_csv(rows, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "f_ghz", "kvco_mhz_per_v", "status", "reason"])
        for row in rows:
            writer.writerow([
                row["code"],
                f"{row['vtune']:.1f}",
                "" if row["frequency"] is None else f"{row['frequency'] / 1e9:.6f}",
                "" if row["kvco"] is None else f"{row['kvco']:.2f}",
                "failed" if row["frequency"] is None else "ok",
                row["reason"],
            ])


def summarize(rows):
    """Return one line of figures for each code."""
    lines = []
    for code in CODES:
        own = [row for row in rows if row["code"] == code]
        by_vtune = {row["vtune"]: row["frequency"] for row in own}
        largest, span = window([row["kvco"] for row in own])
        failed = sum(1 for row in own if row["frequency"] is None)
        lines.append({
            "code": code,
            "frequencies": [by_vtune[vtune] for vtune in TABLE_VOLTAGES],
            "largest": largest,
            "window": span,
            "failed": failed,
        })
    return lines


def table(lines):
    def ghz(value):
        return "failed" if value is None else f"{value / 1e9:.4f}"

    text = ["| Code | f at 0 V (GHz) | f at 0.8 V (GHz) | f at 1.6 V (GHz) | largest K_VCO (MHz/V) "
            "| 3:1 window (V) | failed points |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        largest = "none" if line["largest"] is None else f"{line['largest']:.1f}"
        span = "none" if line["window"] is None else "%.1f to %.1f" % line["window"]
        text.append(f"| {line['code']} | " + " | ".join(ghz(value) for value in line["frequencies"])
                    + f" | {largest} | {span} | {line['failed']} |")
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of the sweep's signoff sim")
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv[1:])
    try:
        rows = sweep(args.folder)
    except (OSError, SweepError) as error:
        print(f"tuning_sweep: failed: {error}", file=sys.stderr)
        return 1
    write_csv(rows, args.csv)
    failed = [row for row in rows if row["frequency"] is None]
    print(f"tuning_sweep: wrote {args.csv}, {len(rows)} points, {len(failed)} failed")
    for row in failed:
        print(f"tuning_sweep: code {row['code']} at {row['vtune']:.1f} V failed, {row['reason']}")
    print(table(summarize(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
