import csv
import os
import shutil

import pytest

import tuning_sweep as ts

CASES = os.path.join(os.path.dirname(__file__), "cases")


def straight(code, top=2.6e9, kvco=-100.0):
    """Log lines of one code whose frequency falls by kvco MHz/V from top at 0 V."""
    return [f"sweep_point {code} {vtune:g} {top + kvco * 1e6 * vtune!r} {top + kvco * 1e6 * vtune!r}"
            for vtune in ts.VOLTAGES]


def write_run(folder, code, lines, corner="tt"):
    run = folder / "spec" / "tuning_sweep" / f"{corner}_code_{code}.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(lines) + "\n")
    return run / "run.log"


def full_sweep(folder, changes=None):
    """Write straight runs of every code, with some lines replaced or dropped."""
    changes = changes or {}
    for code in ts.CODES:
        lines = straight(code, top=2.7e9 - code * 0.05e9)
        for vtune, line in changes.get(code, {}).items():
            index = ts.VOLTAGES.index(vtune)
            lines[index] = line
        write_run(folder, code, [line for line in lines if line is not None])


def rows_of(rows, code):
    return {row["vtune"]: row for row in rows if row["code"] == code}


def test_straight_line_slope_everywhere(tmp_path):
    print("every code falls 100 MHz/V: K_VCO -100 at all 17 points, window 0.0 to 1.6 V")
    full_sweep(tmp_path)
    rows = ts.sweep(str(tmp_path))
    assert len(rows) == 8 * 17
    for row in rows:
        assert row["kvco"] == pytest.approx(-100.0)
        assert row["reason"] == ""
    for line in ts.summarize(rows):
        assert line["largest"] == pytest.approx(-100.0)
        assert line["window"] == (0.0, 1.6)
        assert line["failed"] == 0
    code = rows_of(rows, 3)
    assert code[0.8]["frequency"] == pytest.approx(2.55e9 - 80e6)


def test_slopes_centred_inside_and_one_sided_at_ends():
    print("f = 1e8 v^2: centred 2e8 v Hz/V inside, one-sided at both ends")
    frequencies = [1e8 * vtune ** 2 for vtune in ts.VOLTAGES]
    kvco = ts.slopes(frequencies)
    assert kvco[8] == pytest.approx(160.0)
    assert kvco[0] == pytest.approx(10.0)
    assert kvco[16] == pytest.approx(1e8 * (1.6 ** 2 - 1.5 ** 2) / 0.1 / 1e6)


def test_window_around_the_steepest_point():
    print("K_VCO peaks at -90 at 0.8 V: within 3:1 from 0.6 to 1.0 V")
    kvco = [-1.0] * 17
    for index, value in ((5, -20.0), (6, -40.0), (7, -60.0), (8, -90.0), (9, -50.0), (10, -30.0), (11, -29.0)):
        kvco[index] = value
    kvco[13] = -60.0
    largest, span = ts.window(kvco)
    assert largest == -90.0
    assert span == (0.6, 1.0)


def test_window_stops_at_a_failed_point():
    kvco = [-100.0] * 17
    kvco[4] = None
    kvco[10] = -120.0
    assert ts.window(kvco) == (-120.0, (0.5, 1.6))


def test_missed_point_kept_with_its_reason(tmp_path):
    print("code 3 has no edges at 0.5 V: a failed row, one-sided slopes beside it")
    full_sweep(tmp_path, {3: {0.5: "sweep_missed 3 0.5 no_edges"}})
    rows = ts.sweep(str(tmp_path))
    code = rows_of(rows, 3)
    assert code[0.5]["frequency"] is None
    assert code[0.5]["kvco"] is None
    assert code[0.5]["reason"] == "no edges"
    assert code[0.4]["kvco"] == pytest.approx(-100.0)
    assert code[0.6]["kvco"] == pytest.approx(-100.0)
    assert ts.summarize(rows)[3]["failed"] == 1


def test_drift_over_limit_fails_the_point(tmp_path):
    print("second window 0.2% above the first: failed for drift; 0.05% is kept")
    full_sweep(tmp_path, {
        5: {1.2: "sweep_point 5 1.2 2.0e9 2.004e9"},
        6: {1.2: "sweep_point 6 1.2 2.2e9 2.2011e9"},
    })
    rows = ts.sweep(str(tmp_path))
    drifted = rows_of(rows, 5)[1.2]
    assert drifted["frequency"] is None
    assert drifted["reason"] == "drift 0.200% between the windows"
    assert rows_of(rows, 6)[1.2]["frequency"] == pytest.approx(2.2011e9)


def test_missing_run_written_as_failures(tmp_path):
    full_sweep(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "tuning_sweep" / "tt_code_6.0")
    rows = ts.sweep(str(tmp_path))
    code = rows_of(rows, 6)
    assert len(code) == 17
    assert all(row["frequency"] is None and row["reason"] == "no run log" for row in code.values())
    assert ts.summarize(rows)[6]["window"] is None


def test_log_cut_short_keeps_the_lost_points(tmp_path):
    print("code 2 stops after 1.0 V: six points not in the run log")
    full_sweep(tmp_path, {2: {vtune: None for vtune in ts.VOLTAGES[11:]}})
    code = rows_of(ts.sweep(str(tmp_path)), 2)
    lost = [vtune for vtune, row in code.items() if row["reason"] == "not in the run log"]
    assert lost == list(ts.VOLTAGES[11:])
    assert code[1.0]["kvco"] == pytest.approx(-100.0)


def test_garbled_log_raises():
    with pytest.raises(ts.SweepError, match="could not convert"):
        ts.read_log(os.path.join(CASES, "tuning_sweep_garbled.log"))


@pytest.mark.parametrize("line, message", [
    ("sweep_point 1 0.3 2.5e9", "expected 5 fields"),
    ("sweep_missed 1 0.3", "expected 4 fields"),
    ("sweep_point 1 0.35 2.5e9 2.5e9", "off the sweep's grid"),
    ("sweep_point 1 1.7 2.5e9 2.5e9", "off the sweep's grid"),
    ("sweep_point 8 0.3 2.5e9 2.5e9", "not a band code"),
    ("sweep_point 1 0.3 -2.5e9 2.5e9", "out of range"),
])
def test_bad_line_raises(tmp_path, line, message):
    path = write_run(tmp_path, 1, [line])
    with pytest.raises(ts.SweepError, match=message):
        ts.read_log(str(path))


def test_repeated_point_raises(tmp_path):
    path = write_run(tmp_path, 1, straight(1) + ["sweep_missed 1 0.3 no_edges"])
    with pytest.raises(ts.SweepError, match="given twice"):
        ts.read_log(str(path))


def test_other_code_in_a_run_raises(tmp_path):
    full_sweep(tmp_path, {4: {0.0: "sweep_point 5 0 2.5e9 2.5e9"}})
    with pytest.raises(ts.SweepError, match="lines of code"):
        ts.sweep(str(tmp_path))


def test_logged_run_read_whole():
    print("a logged run of code 2 at tt: 17 points between ngspice's own lines")
    points = ts.read_log(os.path.join(CASES, "tuning_sweep_run.log"))
    assert sorted(points) == [(2, vtune) for vtune in ts.VOLTAGES]
    assert all(isinstance(value, tuple) for value in points.values())
    assert points[(2, 1.6)] == (2.4409e9, 2.44078e9)


def test_csv_holds_every_point(tmp_path, capsys):
    full_sweep(tmp_path / "run", {0: {1.6: "sweep_missed 0 1.6 window_overrun"}})
    path = tmp_path / "tuning_tt.csv"
    assert ts.main(["tuning_sweep.py", str(tmp_path / "run"), "--csv", str(path)]) == 0
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 8 * 17
    last = rows[16]
    assert (last["code"], last["vtune_v"], last["f_ghz"], last["status"], last["reason"]) == (
        "0", "1.6", "", "failed", "window overrun")
    assert rows[17]["f_ghz"] == "2.650000"
    assert rows[17]["kvco_mhz_per_v"] == "-100.00"
    out = capsys.readouterr().out
    assert "code 0 at 1.6 V failed, window overrun" in out
    assert "| 1 | 2.6500 | 2.5700 | 2.4900 | -100.0 | 0.0 to 1.6 | 0 |" in out
