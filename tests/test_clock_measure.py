import math
import os

import pytest

import clock_measure as cm

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 5e-12
FREQ = 2.4e9
PERIOD = 1 / FREQ
VDD = 1.8
SETTLE = 30e-9
DELAY_LIMIT = 5.0
DUTY_LIMIT = 5.0


def clock(t, shift, duty):
    """Rail-to-rail clock with finite edges, rising at shift for a duty of one half."""
    level = math.cos(math.pi * duty)
    phase = math.sin(2 * math.pi * FREQ * (t - shift))
    return VDD / 2 * (1 + math.tanh(4 * (phase - level)))


def pair(p_shift=40e-12, n_shift=40e-12 + PERIOD / 2, p_duty=0.5, n_duty=0.5, end=42e-9):
    """Tank, OUTP and OUTN, and the supply, as the clock bench writes them."""
    time, diff, outp, outn, supply = [], [], [], [], []
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        time.append(t)
        diff.append(math.sin(2 * math.pi * FREQ * t))
        outp.append(clock(t, p_shift, p_duty))
        outn.append(clock(t, n_shift, n_duty))
        supply.append(VDD)
    return time, diff, outp, outn, supply


def run(wave):
    return cm.measure(*wave, settle=SETTLE)


def write_wave(path, wave):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17}" for name in cm.COLUMNS) + "\n")
        for row in zip(*wave):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def test_correct_pair_passes():
    print("OUTN half a period after OUTP, both at 50% duty")
    result = run(pair())
    assert result["period_ps"] == pytest.approx(1e12 * PERIOD, rel=1e-4)
    assert result["out_delay_err_pct"] < 0.05
    assert result["duty_err_pts"] < 0.05


def test_small_skew_is_measured():
    print("OUTN 4 ps late: 1.92% of half a period")
    result = run(pair(n_shift=44e-12 + PERIOD / 2))
    assert result["out_delay_err_pct"] == pytest.approx(100 * 4e-12 / (PERIOD / 2), abs=0.05)
    assert result["out_delay_err_pct"] < DELAY_LIMIT


def test_outputs_in_phase_fail():
    print("OUTN on the same phase as OUTP")
    result = run(pair(n_shift=40e-12))
    assert result["out_delay_err_pct"] == pytest.approx(100.0, abs=0.1)
    assert result["out_delay_err_pct"] > DELAY_LIMIT


def test_outn_just_after_outp_fails():
    result = run(pair(n_shift=45e-12))
    assert result["out_delay_err_pct"] == pytest.approx(100 * (1 - 5e-12 / (PERIOD / 2)), abs=0.1)
    assert result["out_delay_err_pct"] > DELAY_LIMIT


def test_swapped_edge_fails():
    print("OUTN leads OUTP by a quarter period, so the next OUTN rise comes 3/4 period later")
    result = run(pair(n_shift=40e-12 - PERIOD / 4))
    assert result["out_delay_err_pct"] == pytest.approx(50.0, abs=0.1)
    assert result["out_delay_err_pct"] > DELAY_LIMIT
    assert result["duty_err_pts"] < 0.05


def test_quarter_duty_fails():
    print("OUTP high for a quarter of each period")
    result = run(pair(p_duty=0.25))
    assert result["duty_outp_pct"][0] == pytest.approx(25.0, abs=0.05)
    assert result["duty_outn_pct"][1] == pytest.approx(50.0, abs=0.05)
    assert result["duty_err_pts"] == pytest.approx(25.0, abs=0.05)
    assert result["duty_err_pts"] > DUTY_LIMIT


def test_high_duty_on_outn_fails():
    result = run(pair(n_duty=0.6))
    assert result["duty_err_pts"] == pytest.approx(10.0, abs=0.05)


def test_outn_stuck_low_fails():
    time, diff, outp, _, supply = pair()
    with pytest.raises(cm.MeasureError, match="OUTN rises 0 times"):
        run((time, diff, outp, [0.0] * len(time), supply))


def test_outp_at_half_rate_fails():
    print("OUTP at 1.2 GHz rises 10 times over the window")
    time, diff, _, outn, supply = pair()
    outp = [clock(t / 2, 20e-12, 0.5) for t in time]
    with pytest.raises(cm.MeasureError, match="OUTP rises 10 times"):
        run((time, diff, outp, outn, supply))


def test_run_short_of_window_fails():
    with pytest.raises(cm.MeasureError, match="tank cycles follow"):
        run(pair(end=36e-9))


def test_run_ending_inside_last_cycle_fails():
    print("run ends 1/4 period after the window")
    wave = pair()
    end = cm.window(wave[0], wave[1], SETTLE)[1] + PERIOD / 4
    with pytest.raises(cm.MeasureError, match="the run ends"):
        run(pair(end=end))


def test_worse_setting_is_printed(tmp_path, capsys):
    write_wave(tmp_path / cm.FILES[0], pair())
    write_wave(tmp_path / cm.FILES[1], pair(n_shift=40e-12 - PERIOD / 4, p_duty=0.45))
    assert cm.main(["clock_measure", "--settle-after", "30e-9", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(printed) == {"out_delay_err_pct", "duty_err_pts"}
    assert float(printed["duty_err_pts"]) == pytest.approx(5.0, abs=0.01)
    # OUTP rises later at 45% duty, by 5% of a half period
    assert float(printed["out_delay_err_pct"]) == pytest.approx(45.0, abs=0.1)
    assert "clock_measure: clock_code0.dat" in out


def test_missing_setting_exits_nonzero(tmp_path, capsys):
    write_wave(tmp_path / cm.FILES[0], pair())
    assert cm.main(["clock_measure", "--settle-after", "30e-9", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert cm.FILES[1] in captured.err
    assert "out_delay_err_pct" not in captured.out


def test_garbled_file_fails():
    with pytest.raises(cm.MeasureError, match="could not convert"):
        cm.read_table(os.path.join(CASES, "clock_garbled.dat"))


def test_nan_value_fails():
    with pytest.raises(cm.MeasureError, match="not finite"):
        cm.read_table(os.path.join(CASES, "clock_nan.dat"))


def test_short_row_fails():
    with pytest.raises(cm.MeasureError, match="expected 5 fields, got 4"):
        cm.read_table(os.path.join(CASES, "clock_short_row.dat"))


def test_cut_short_file_fails():
    with pytest.raises(cm.MeasureError, match="tank cycles follow"):
        cm.measure_file(os.path.join(CASES, "clock_cut_short.dat"), SETTLE)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "clock.dat"
    path.write_text("time vd v(outp) v(vddm)\n0 0 0 1.8\n1e-12 0 0 1.8\n")
    with pytest.raises(cm.MeasureError, match=r"header lacks v\(outn\)"):
        cm.read_table(str(path))


def test_edge_at_window_start_passes():
    print("OUTN rising a hair before the tank's first crossing of the window")
    wave = pair(p_shift=PERIOD / 2 + 1e-15, n_shift=-1e-15)
    result = run(wave)
    assert result["out_delay_err_pct"] < 0.05
    assert result["duty_err_pts"] < 0.05
