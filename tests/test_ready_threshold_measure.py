import math
import os

import pytest

import ready_threshold_measure as rtm
from wake_measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 20e-12
FREQ = 2.45e9
VDD = 1.8


def swing_ramp(t):
    """0.3 Vpp until 50 ns, then 5 mVpp more each ns."""
    return 0.3 + 5e6 * max(t - 50e-9, 0.0)


def threshold_wave(ready_edges, swing=swing_ramp, end=200e-9, cross=150e-9, bias_ok=40e-9):
    """Columns of a run: PD falls at 10 ns, BIAS_OK rises at bias_ok.

    HOLD - REF climbs 1 mV per ns through zero at cross, with a 5 mV ripple at
    twice the tank frequency. ready_edges is a list of (time, level) steps of
    READY, which starts low.
    """
    columns = {name: [] for name in rtm.COLUMNS}
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        level = 0.0
        for moment, value in ready_edges:
            if t >= moment:
                level = value
        columns["time"].append(t)
        columns["vd"].append(swing(t) / 2 * math.sin(2 * math.pi * FREQ * t))
        columns["vc"].append(1e6 * (t - cross) + 5e-3 * math.sin(4 * math.pi * FREQ * t))
        columns["v(ready)"].append(level)
        columns["v(vdd)"].append(VDD)
        columns["v(pd)"].append(VDD if t < 10e-9 else 0.0)
        columns["v(bias_ok)"].append(VDD if t >= bias_ok else 0.0)
    return columns


def write_columns(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in rtm.COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in rtm.COLUMNS)):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def test_known_ramp():
    print("READY at 160 ns on a swing of 0.85 Vpp, crossing at 150 ns")
    result = rtm.measure(threshold_wave([(160e-9, VDD)]))
    # peak-to-peak of the differential, not its amplitude
    assert result["ready_threshold_vpp"] == pytest.approx(0.85, abs=0.005)
    assert result["swing_at_crossing_vpp"] == pytest.approx(0.80, abs=0.005)
    # the ripple alone would cross 5 ns early and give 15 ns
    assert result["ready_delay_ns"] == pytest.approx(10.0, abs=0.5)
    assert result["swing_at_bias_ok_vpp"] == pytest.approx(0.30, abs=0.005)
    assert result["t_bias_ok_ns"] == pytest.approx(30.0, abs=0.05)
    assert result["t_ready_ns"] == pytest.approx(150.0, abs=0.05)
    assert result["swing_slope_mvpp_per_ns"] == pytest.approx(5.0, abs=0.1)
    assert result["hold_over_ref_at_ready_mv"] == pytest.approx(10.0, abs=0.5)


def test_ready_before_crossing_gives_negative_delay():
    print("READY at 140 ns, 10 ns ahead of the crossing")
    result = rtm.measure(threshold_wave([(140e-9, VDD)]))
    assert result["ready_delay_ns"] == pytest.approx(-10.0, abs=0.5)
    assert result["hold_over_ref_at_ready_mv"] == pytest.approx(-10.0, abs=0.5)
    assert result["ready_threshold_vpp"] == pytest.approx(0.75, abs=0.005)


def test_first_rise_when_the_low_swing_comes_first():
    print("READY glitches at 70 ns on 0.40 Vpp, rises again at 160 ns")
    result = rtm.measure(threshold_wave([(70e-9, VDD), (75e-9, 0.0), (160e-9, VDD)]))
    assert result["ready_threshold_vpp"] == pytest.approx(0.40, abs=0.005)


def test_first_rise_when_the_high_swing_comes_first():
    print("swing falls from 1.2 Vpp, READY rises at 70 ns and again at 160 ns")
    def falling(t):
        return 1.2 - 5e6 * max(t - 50e-9, 0.0)
    result = rtm.measure(threshold_wave([(70e-9, VDD), (75e-9, 0.0), (160e-9, VDD)], swing=falling))
    assert result["ready_threshold_vpp"] == pytest.approx(1.10, abs=0.005)


def test_ready_at_bias_ok_reads_the_low_swing():
    print("a threshold under the held swing: READY with BIAS_OK at 40 ns")
    result = rtm.measure(threshold_wave([(40.1e-9, VDD)], cross=30e-9))
    assert result["ready_threshold_vpp"] == pytest.approx(0.30, abs=0.005)
    assert result["ready_delay_ns"] == pytest.approx(0.1, abs=0.05)


def test_no_crossing_leaves_out_the_crossing_figures():
    result = rtm.measure(threshold_wave([(160e-9, VDD)], cross=400e-9))
    assert "ready_delay_ns" not in result
    assert result["hold_over_ref_at_ready_mv"] == pytest.approx(-240.0, abs=0.5)
    assert result["ready_threshold_vpp"] == pytest.approx(0.85, abs=0.005)


def test_ready_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        rtm.measure(threshold_wave([]))


def test_ready_high_in_sleep_fails():
    with pytest.raises(MeasureError, match="high at the start"):
        rtm.measure(threshold_wave([(0.0, VDD)]))


def test_ready_before_pd_falls_fails():
    with pytest.raises(MeasureError, match="before PD falls"):
        rtm.measure(threshold_wave([(5e-9, VDD)]))


def test_bias_ok_never_rises_fails():
    with pytest.raises(MeasureError, match="BIAS_OK never rises"):
        rtm.measure(threshold_wave([(160e-9, VDD)], bias_ok=1.0))


def test_file_round_trip(tmp_path):
    write_columns(tmp_path / "ready_threshold.dat", threshold_wave([(160e-9, VDD)]))
    assert rtm.main(["measure", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert rtm.main(["measure", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    columns = threshold_wave([(160e-9, VDD)])
    with open(tmp_path / "ready_threshold.dat", "w") as handle:
        handle.write("time vd v(ready) v(vdd) v(pd) v(bias_ok)\n")
        for row in zip(*(columns[name] for name in ("time", "vd", "v(ready)", "v(vdd)", "v(pd)", "v(bias_ok)"))):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    with pytest.raises(MeasureError, match="header lacks vc"):
        rtm.read_table(str(tmp_path / "ready_threshold.dat"))


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match=":3:"):
        rtm.read_table(os.path.join(CASES, "threshold_garbled.dat"))


def test_nan_fails():
    with pytest.raises(MeasureError, match="not finite"):
        rtm.read_table(os.path.join(CASES, "threshold_nan.dat"))


def test_waveform_cut_short_before_ready_fails():
    columns = rtm.read_table(os.path.join(CASES, "threshold_cut_short.dat"))
    with pytest.raises(MeasureError, match="never rises, and the waveform ends at 20.0 ns"):
        rtm.measure(columns)


def test_cut_short_file_makes_main_fail(tmp_path):
    with open(os.path.join(CASES, "threshold_cut_short.dat")) as source:
        (tmp_path / "ready_threshold.dat").write_text(source.read())
    assert rtm.main(["measure", str(tmp_path)]) == 1
