import os

import pytest

import tuning_measure as tm

CASES = os.path.join(os.path.dirname(__file__), "cases")


def plan(spans):
    """Points {(code, vtune): f} from {code: (low, high)}; low at VTUNE 1.5 V."""
    points = {}
    for code, (low, high) in spans.items():
        points[(code, 1.5)] = low
        points[(code, 0.1)] = high
    return points


def ladder(step=0.05e9, span=0.08e9, top=2.66e9):
    return {code: (top - code * step - span, top - code * step) for code in range(8)}


def test_known_ladder():
    print("eight bands of 80 MHz, 50 MHz apart: overlap 30 MHz over 80 MHz")
    result = tm.summarize(plan(ladder()))
    assert result["f_max_ghz"] == pytest.approx(2.66)
    assert result["f_min_ghz"] == pytest.approx(2.66 - 0.35 - 0.08)
    assert result["overlap_min_pct"] == pytest.approx(37.5)


def test_overlap_uses_narrower_span():
    wide, narrow = (2.00e9, 2.10e9), (2.08e9, 2.12e9)
    assert tm.overlap_pct(wide, narrow) == pytest.approx(50.0)
    assert tm.overlap_pct(narrow, wide) == pytest.approx(50.0)


def test_least_overlap_in_both_orders():
    spans = ladder()
    spans[1] = (spans[1][0], spans[1][1] - 0.02e9)
    first = tm.summarize(plan(spans))["overlap_min_pct"]
    spans = ladder()
    spans[6] = (spans[6][0], spans[6][1] - 0.02e9)
    second = tm.summarize(plan(spans))["overlap_min_pct"]
    assert first == pytest.approx(second)
    assert first == pytest.approx(100 * 0.01e9 / 0.06e9)


def test_extremes_in_both_orders():
    spans = ladder()
    swapped = {code: spans[7 - code] for code in range(8)}
    assert tm.summarize(plan(spans))["f_min_ghz"] == tm.summarize(plan(swapped))["f_min_ghz"]
    assert tm.summarize(plan(spans))["f_max_ghz"] == tm.summarize(plan(swapped))["f_max_ghz"]


def test_gap_gives_negative_overlap():
    spans = ladder(step=0.1e9)
    assert tm.summarize(plan(spans))["overlap_min_pct"] < 0


def test_drift_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("tuning_point 0 0.1 2.500e9 2.503e9\n")
    with pytest.raises(tm.MeasureError, match="still moves"):
        tm.read_points(str(path))


def test_drift_within_limit_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("No. of Data Rows : 10021\ntuning_point 0 0.1 2.500e9 2.502e9\nta = 3e-08\n")
    assert tm.read_points(str(path)) == {(0, 0.1): 2.502e9}


def test_missing_code_fails():
    points = plan(ladder())
    del points[(5, 0.1)]
    with pytest.raises(tm.MeasureError, match="code 5"):
        tm.summarize(points)


def test_garbled_file_fails():
    with pytest.raises(tm.MeasureError):
        tm.read_points(os.path.join(CASES, "tuning_garbled.log"))


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert tm.main(["tuning_measure", str(tmp_path)]) == 1
    assert "f_min_ghz" not in capsys.readouterr().out


def test_log_without_points_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Error: simulation aborted\n")
    with pytest.raises(tm.MeasureError, match="no tuning_point"):
        tm.read_points(str(path))
