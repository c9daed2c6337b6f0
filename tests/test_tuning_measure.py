import os

import pytest

import tuning_measure as tm

CASES = os.path.join(os.path.dirname(__file__), "cases")


def plan(spans):
    """Points {(code, vtune): f} from {code: (low, high)}, falling in a line with VTUNE."""
    points = {}
    for code, (low, high) in spans.items():
        voltages = tm.SWEEP if code in tm.SWEPT_CODES else tm.ENDS
        for vtune in voltages:
            share = (vtune - tm.SWEEP[0]) / (tm.SWEEP[-1] - tm.SWEEP[0])
            points[(code, vtune)] = high - share * (high - low)
    return points


def ladder(step=0.05e9, span=0.08e9, top=2.66e9):
    return {code: (top - code * step - span, top - code * step) for code in range(8)}


def write_log(folder, points):
    lines = [f"tuning_point {c} {v} {f!r} {f!r}" for (c, v), f in sorted(points.items())]
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_ladder():
    print("eight bands of 80 MHz, 50 MHz apart: overlap 30 MHz over 80 MHz")
    result = tm.summarize(plan(ladder()))
    assert result["f_max_ghz"] == pytest.approx(2.66)
    assert result["f_min_ghz"] == pytest.approx(2.66 - 0.35 - 0.08)
    assert result["overlap_min_pct"] == pytest.approx(37.5)


def test_known_slope_is_negative():
    print("80 MHz over 1.4 V falling: K_VCO -57.14 MHz/V at every step")
    result = tm.summarize(plan(ladder()))
    for code in tm.SWEPT_CODES:
        least, largest = result["kvco"][code]
        assert least == pytest.approx(-80 / 1.4)
        assert largest == pytest.approx(-80 / 1.4)
    assert result["rising_steps"] == 0


def test_rising_step_counted_with_its_sign():
    print("code 0 rises 1 MHz from 0.5 to 0.7 V: one rising step, K_VCO +5 MHz/V")
    points = plan(ladder())
    points[(0, 0.7)] = points[(0, 0.5)] + 1e6
    result = tm.summarize(points)
    assert result["rising_steps"] == 1
    assert result["kvco"][0][1] == pytest.approx(5.0)
    assert result["kvco"][7][1] < 0


def test_rising_steps_of_both_codes_add():
    points = plan(ladder())
    points[(0, 1.5)] = points[(0, 1.3)] * 1.001
    points[(7, 0.3)] = points[(7, 0.1)] * 1.001
    assert tm.summarize(points)["rising_steps"] == 2


def test_rise_below_limit_not_counted():
    points = plan(ladder())
    points[(7, 0.9)] = points[(7, 0.7)] * (1 + 0.5 * tm.RISE_LIMIT)
    assert tm.summarize(points)["rising_steps"] == 0


def test_flat_stretch_and_band_from_inner_point():
    print("code 0 flat to 0.7 V, then a peak at 1.1 V sets the band top")
    points = plan(ladder())
    for vtune in (0.3, 0.5, 0.7):
        points[(0, vtune)] = points[(0, 0.1)]
    points[(0, 1.1)] = 2.70e9
    result = tm.summarize(points)
    assert result["kvco"][0][1] == pytest.approx((2.70e9 - points[(0, 0.9)]) / 0.2 / 1e6)
    assert result["bands"][0][1] == 2.70e9
    assert result["f_max_ghz"] == pytest.approx(2.70)


def test_slope_extremes_in_both_orders():
    first = plan(ladder())
    first[(0, 0.5)] = first[(0, 0.3)] - 40e6
    second = plan(ladder())
    second[(0, 1.3)] = second[(0, 1.1)] - 40e6
    for points in (first, second):
        least = tm.summarize(points)["kvco"][0][0]
        assert least == pytest.approx(-200.0)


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


def test_ladder_in_order():
    assert tm.summarize(plan(ladder()))["band_order_faults"] == 0


def test_adjacent_codes_exchanged_fail():
    print("codes 3 and 4 exchanged: code 4 centre above code 3")
    spans = ladder()
    spans[3], spans[4] = spans[4], spans[3]
    result = tm.summarize(plan(spans))
    assert result["band_order_faults"] == 1
    assert result["overlap_min_pct"] == pytest.approx(37.5)


def test_b0_and_b2_swapped_fail():
    print("B0 and B2 swapped at the core: codes 1 and 4, 3 and 6 exchanged")
    spans = ladder()
    swapped = dict(spans)
    for first, second in ((1, 4), (3, 6)):
        swapped[first], swapped[second] = spans[second], spans[first]
    result = tm.summarize(plan(swapped))
    # code 2 over 1, code 4 over 3 and code 5 over 4 rise
    assert result["band_order_faults"] == 3
    assert result["overlap_min_pct"] == pytest.approx(37.5)
    assert result["f_min_ghz"] == tm.summarize(plan(spans))["f_min_ghz"]


def test_equal_centres_fail():
    spans = ladder()
    spans[6] = spans[5]
    assert tm.summarize(plan(spans))["band_order_faults"] == 1


def test_centre_from_vtune_ends_only():
    print("code 7 peaks at 0.9 V above code 6, its ends still below")
    points = plan(ladder())
    points[(7, 0.9)] = 2.70e9
    assert tm.summarize(points)["band_order_faults"] == 0


def test_swapped_log_case_fails():
    print("tt tuning log with B0 and B2 swapped")
    result = tm.summarize(tm.read_points(os.path.join(CASES, "tuning_b0_b2_swapped.log")))
    assert result["band_order_faults"] > 0
    assert result["rising_steps"] == 0
    assert result["overlap_min_pct"] > 10


def test_drift_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("tuning_point 0 0.1 2.500e9 2.503e9\n")
    with pytest.raises(tm.MeasureError, match="still moves"):
        tm.read_points(str(path))


def test_drift_within_limit_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("No. of Data Rows : 10021\ntuning_point 0 0.1 2.500e9 2.502e9\nta = 3e-08\n")
    assert tm.read_points(str(path)) == {(0, 0.1): 2.502e9}


def test_repeated_point_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("tuning_point 3 1.5 2.4e9 2.4e9\ntuning_point 3 1.5 2.4e9 2.4e9\n")
    with pytest.raises(tm.MeasureError, match="twice"):
        tm.read_points(str(path))


def test_missing_code_fails():
    points = plan(ladder())
    del points[(5, 0.1)]
    with pytest.raises(tm.MeasureError, match="code 5"):
        tm.summarize(points)


def test_missing_sweep_point_fails():
    points = plan(ladder())
    del points[(7, 0.9)]
    with pytest.raises(tm.MeasureError, match="code 7 swept"):
        tm.summarize(points)


def test_garbled_file_fails():
    with pytest.raises(tm.MeasureError):
        tm.read_points(os.path.join(CASES, "tuning_garbled.log"))


def test_cut_short_log_fails():
    points = tm.read_points(os.path.join(CASES, "tuning_cut_short.log"))
    with pytest.raises(tm.MeasureError, match="code 7"):
        tm.summarize(points)


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert tm.main(["tuning_measure", str(tmp_path)]) == 1
    assert "f_min_ghz" not in capsys.readouterr().out


def test_main_prints_every_figure(tmp_path, capsys):
    write_log(tmp_path, plan(ladder()))
    assert tm.main(["tuning_measure", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "rising_steps = 0" in out
    assert "band_order_faults = 0" in out
    assert "kvco_min_code0_mhz_per_v = -57.14" in out
    assert "kvco_max_code7_mhz_per_v = -57.14" in out
    assert "band7_low_ghz = 2.23000" in out
    assert "overlap_min_pct = 37.50" in out


def test_log_without_points_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Error: simulation aborted\n")
    with pytest.raises(tm.MeasureError, match="no tuning_point"):
        tm.read_points(str(path))
