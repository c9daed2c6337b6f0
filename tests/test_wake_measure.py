import math
import os
import shutil

import pytest

import wake_measure as wm

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-12
FREQ = 2.4e9
VDD = 1.8
HEADER = ("time", "vd", "v(ready)", "v(vddm)", "v(pd)")


def ramp_wave(ready_edges, end=300e-9, start=10e-9, full=110e-9, amplitude=1.0, creep=0.0):
    """Sine whose amplitude ramps linearly from start to full, then holds.

    After full the amplitude moves by the share creep every 100 ns. ready_edges
    is a list of (time, level) steps of READY, which starts low.
    """
    time, diff, ready, supply = [], [], [], []
    count = int(round(end / STEP))
    for index in range(count + 1):
        t = index * STEP
        share = min(max((t - start) / (full - start), 0.0), 1.0)
        share *= 1.0 + creep * max(t - full, 0.0) / 100e-9
        time.append(t)
        diff.append(amplitude * share * math.sin(2 * math.pi * FREQ * t))
        level = 0.0
        for moment, value in ready_edges:
            if t >= moment:
                level = value
        ready.append(level)
        supply.append(VDD)
    return time, diff, ready, supply


def stepped_wave(ready_at, step_at, before, after, end=300e-9, chirp=0.0):
    """Full-swing sine at the frequency before up to step_at and after beyond it, phase continuous.

    chirp adds a frequency ramp, as a share of after per 100 ns from step_at on.
    READY starts low and rises at ready_at.
    """
    time, diff, ready, supply = [], [], [], []
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        late = max(t - step_at, 0.0)
        cycles = before * min(t, step_at) + after * (late + chirp * late ** 2 / 2 / 100e-9)
        time.append(t)
        diff.append(math.sin(2 * math.pi * cycles))
        ready.append(VDD if t >= ready_at else 0.0)
        supply.append(VDD)
    return time, diff, ready, supply


def pd_wave(time, falls_at=10e-9):
    return [VDD if t < falls_at else 0.0 for t in time]


def run(wave):
    return wm.measure(*wave, pd_fall=10e-9, settle_from=250e-9, settle_to=300e-9)


def write_wave(path, wave, pd, header=HEADER):
    time, diff, ready, supply = wave
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in header) + "\n")
        for row in zip(time, diff, ready, supply, pd):
            handle.write(" ".join(f"{value: .8e}" for value in row[:len(header)]) + "\n")


def test_known_ramp():
    print("known ramp: READY at 80 ns, swing full at 110 ns")
    result = run(ramp_wave([(80e-9, VDD)]))
    # peak-to-peak, not amplitude: 2 x 0.7 at 80 ns
    assert result["swing_at_ready_vpp"] == pytest.approx(1.4, abs=0.03)
    assert result["settled_swing_vpp"] == pytest.approx(2.0, abs=0.01)
    # swing reaches 90% of 2.0 Vpp at 100 ns, after READY
    assert result["t_wake_ns"] == pytest.approx(90.0, abs=1.0)
    assert abs(result["settle_drift_pct"]) < 0.05


def test_ready_later_than_settle():
    result = run(ramp_wave([(150e-9, VDD)]))
    assert result["t_wake_ns"] == pytest.approx(140.0, abs=0.1)


def test_falling_edge_is_not_a_rise():
    print("READY high at start, falls at 30 ns, rises at 90 ns")
    wave = ramp_wave([(0.0, VDD), (30e-9, 0.0), (90e-9, VDD)])
    wave[2][0] = VDD
    result = run(wave)
    assert result["ready_rises"] == 1
    assert result["swing_at_ready_vpp"] == pytest.approx(1.6, abs=0.03)


def test_least_swing_in_both_orders():
    early_low = run(ramp_wave([(30e-9, VDD), (40e-9, 0.0), (100e-9, VDD)]))
    assert early_low["swing_at_ready_vpp"] == pytest.approx(0.4, abs=0.03)

    # same rises with the low-swing one last: a collapsed tank at 200 ns
    time, diff, ready, supply = ramp_wave([(100e-9, VDD), (190e-9, 0.0), (202e-9, VDD)])
    for index, t in enumerate(time):
        if 195e-9 <= t < 205e-9:
            diff[index] *= 0.2
    late_low = wm.measure(time, diff, ready, supply, 10e-9, 250e-9, 300e-9)
    assert late_low["swing_at_ready_vpp"] == pytest.approx(0.4, abs=0.03)
    assert late_low["ready_rises"] == 2


def test_swing_does_not_depend_on_sample_phase():
    print("2.4 GHz sine of 2 Vpp sampled every 20 ps, off its peaks")
    time = [5e-12 + index * 20e-12 for index in range(2000)]
    diff = [math.sin(2 * math.pi * FREQ * t) for t in time]
    swing = wm.windowed_swing(time, diff)
    # bare samples would fall up to 1.1% short
    assert min(swing[100:]) == pytest.approx(2.0, abs=0.004)
    assert max(swing[100:]) == pytest.approx(2.0, abs=0.004)


def test_ready_never_rises_fails():
    with pytest.raises(wm.MeasureError, match="never rises"):
        run(ramp_wave([]))


def test_ready_low_at_end_fails():
    with pytest.raises(wm.MeasureError, match="low at the end"):
        run(ramp_wave([(80e-9, VDD), (200e-9, 0.0)]))


def test_ready_before_last_pd_fall_fails():
    wave = ramp_wave([(80e-9, VDD)])
    with pytest.raises(wm.MeasureError, match="after the last fall of PD"):
        wm.measure(*wave, pd_fall=90e-9, settle_from=250e-9, settle_to=300e-9)


def test_slow_ramp_wakes_late():
    print("swing full at 240 ns: 90% at 217 ns")
    result = run(ramp_wave([(80e-9, VDD)], full=240e-9))
    assert result["t_wake_ns"] == pytest.approx(207.0, abs=1.0)


def test_small_creep_is_measured():
    print("swing creeps 0.5% per 100 ns after 110 ns")
    result = run(ramp_wave([(80e-9, VDD)], creep=0.005))
    # 0.5% of the full swing over a mean 0.8% above it
    assert result["settle_drift_pct"] == pytest.approx(0.5 / 1.00825, abs=0.02)


def test_still_rising_swing_fails():
    print("swing still grows 0.016 Vpp per 25 ns at 1.39 Vpp, 4.6% per 100 ns")
    # 4.6% of the full swing over a mean 7.6% above it
    with pytest.raises(wm.MeasureError, match=r"still moves by \+4\.2\d% per 100 ns"):
        run(ramp_wave([(80e-9, VDD)], creep=0.046))


def test_still_falling_swing_fails():
    with pytest.raises(wm.MeasureError, match=r"still moves by -2\.0\d% per 100 ns"):
        run(ramp_wave([(80e-9, VDD)], creep=-0.02))


def test_dip_inside_window_fails():
    print("swing dips by a fifth for 1 ns in the middle of the settling window")
    time, diff, ready, supply = ramp_wave([(80e-9, VDD)])
    for index, t in enumerate(time):
        if 275e-9 <= t < 276e-9:
            diff[index] *= 0.8
    with pytest.raises(wm.MeasureError, match="inside its settling window"):
        wm.measure(time, diff, ready, supply, 10e-9, 250e-9, 300e-9)


def test_swing_lost_at_end_fails():
    time, diff, ready, supply = ramp_wave([(80e-9, VDD)])
    for index, t in enumerate(time):
        if t >= 298e-9:
            diff[index] = 0.0
    with pytest.raises(wm.MeasureError, match="not within 10%"):
        wm.measure(time, diff, ready, supply, 10e-9, 250e-9, 290e-9)


def test_short_waveform_fails():
    with pytest.raises(wm.MeasureError, match="ends at"):
        run(ramp_wave([(80e-9, VDD)], end=200e-9))


def test_file_finds_last_pd_fall(tmp_path):
    print("PD falls at 20 ns, settling window from 160 ns")
    wave = ramp_wave([(100e-9, VDD)], start=20e-9, full=120e-9, end=250e-9)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0], 20e-9))
    result = wm.measure_file(str(tmp_path / "wake.dat"), 140e-9)
    # 90% of the swing at 110 ns, READY at 100 ns
    assert result["t_wake_ns"] == pytest.approx(90.0, abs=1.0)
    assert result["settled_swing_vpp"] == pytest.approx(2.0, abs=0.01)


def test_file_pulsed_pd_takes_last_fall(tmp_path):
    wave = ramp_wave([(30e-9, VDD), (60e-9, 0.0), (100e-9, VDD)], end=300e-9)
    pd = [VDD if t < 10e-9 or 60e-9 <= t < 70e-9 else 0.0 for t in wave[0]]
    write_wave(tmp_path / "wake.dat", wave, pd)
    result = wm.measure_file(str(tmp_path / "wake.dat"), 140e-9)
    assert result["t_wake_ns"] == pytest.approx(100.0 - 70.0, abs=1.0)
    assert result["ready_rises"] == 2


def test_file_awake_at_start_fails(tmp_path):
    wave = ramp_wave([(80e-9, VDD)])
    write_wave(tmp_path / "wake.dat", wave, [0.0] * len(wave[0]))
    with pytest.raises(wm.MeasureError, match="does not start in sleep"):
        wm.measure_file(str(tmp_path / "wake.dat"), 140e-9)


def test_file_pd_never_falls_fails(tmp_path):
    wave = ramp_wave([(80e-9, VDD)])
    write_wave(tmp_path / "wake.dat", wave, [VDD] * len(wave[0]))
    with pytest.raises(wm.MeasureError, match="PD never falls"):
        wm.measure_file(str(tmp_path / "wake.dat"), 140e-9)


def test_file_short_settling_window_fails(tmp_path):
    wave = ramp_wave([(80e-9, VDD)], end=180e-9)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0]))
    with pytest.raises(wm.MeasureError, match="needs 40 ns"):
        wm.measure_file(str(tmp_path / "wake.dat"), 140e-9)


def test_file_missing_column_fails(tmp_path):
    wave = ramp_wave([(80e-9, VDD)], end=20e-9)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0]), header=HEADER[:4])
    with pytest.raises(wm.MeasureError, match=r"header lacks v\(pd\)"):
        wm.read_table(str(tmp_path / "wake.dat"))


def test_garbled_file_fails():
    with pytest.raises(wm.MeasureError, match="could not convert"):
        wm.read_wave(os.path.join(CASES, "wake_garbled.dat"))


def test_nan_value_fails():
    with pytest.raises(wm.MeasureError, match="not finite"):
        wm.read_wave(os.path.join(CASES, "wake_nan.dat"))


def test_short_row_fails():
    with pytest.raises(wm.MeasureError, match="expected 5 fields, got 4"):
        wm.read_wave(os.path.join(CASES, "wake_short_row.dat"))


def test_file_without_header_fails():
    with pytest.raises(wm.MeasureError, match="header lacks"):
        wm.read_wave(os.path.join(CASES, "wake_no_header.dat"))


def test_main_prints_figures(tmp_path, capsys):
    wave = ramp_wave([(80e-9, VDD)], end=250e-9)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0]))
    code = wm.main(["wake_measure", "--settle-after", "140e-9", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "t_wake_ns = 90." in out
    assert "settled_swing_vpp = 2.00" in out


def test_missing_file_exits_nonzero(tmp_path, capsys):
    code = wm.main(["wake_measure", "--settle-after", "140e-9", str(tmp_path)])
    assert code == 1
    assert "t_wake_ns" not in capsys.readouterr().out


def test_rising_swing_exits_nonzero(tmp_path, capsys):
    wave = ramp_wave([(80e-9, VDD)], end=250e-9, creep=0.03)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0]))
    code = wm.main(["wake_measure", "--settle-after", "140e-9", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "still moves" in captured.err
    assert "t_wake_ns" not in captured.out


def test_frequency_high_at_ready():
    print("2.4072 GHz after READY at 80 ns, 2.4 GHz from 150 ns")
    result = run(stepped_wave(80e-9, 150e-9, FREQ * 1.003, FREQ))
    assert result["freq_err_ready_pct"] == pytest.approx(0.3, abs=0.002)
    assert abs(result["freq_drift_ppm_per_100ns"]) < 5


def test_frequency_low_at_ready():
    print("2.3952 GHz after READY at 80 ns, 2.4 GHz from 150 ns")
    result = run(stepped_wave(80e-9, 150e-9, FREQ * 0.998, FREQ))
    assert result["freq_err_ready_pct"] == pytest.approx(-0.2, abs=0.002)


def test_frequency_step_after_window_moves_only_the_end():
    print("READY at 80 ns, 20 cycles end near 88 ns, step at 95 ns")
    result = run(stepped_wave(80e-9, 95e-9, FREQ, FREQ * 1.001))
    assert result["freq_err_ready_pct"] == pytest.approx(-100 * 0.001 / 1.001, abs=0.002)


def test_frequency_drift_is_measured():
    print("frequency rises 200 ppm per 100 ns from 200 ns")
    result = run(stepped_wave(80e-9, 200e-9, FREQ, FREQ, chirp=200e-6))
    # the settling window sees 100 to 200 ppm of the ramp, a mean 150 ppm above 2.4 GHz
    assert result["freq_drift_ppm_per_100ns"] == pytest.approx(200 / 1.00015, abs=2)


def test_too_few_cycles_after_ready_fails():
    print("READY at 290 ns leaves 23 cycles before the end at 300 ns")
    with pytest.raises(wm.MeasureError, match="cycles follow READY"):
        run(stepped_wave(290e-9, 150e-9, FREQ, FREQ))


def test_main_prints_frequency_figures(tmp_path, capsys):
    wave = stepped_wave(80e-9, 150e-9, FREQ * 1.003, FREQ, end=250e-9)
    write_wave(tmp_path / "wake.dat", wave, pd_wave(wave[0]))
    code = wm.main(["wake_measure", "--settle-after", "140e-9", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["freq_err_ready_pct"]) == pytest.approx(0.3, abs=0.002)
    assert abs(float(printed["freq_drift_ppm_per_100ns"])) < 5


def test_garbled_wave_prints_no_frequency(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "wake_freq_garbled.dat"), tmp_path / "wake.dat")
    code = wm.main(["wake_measure", "--settle-after", "140e-9", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "could not convert" in captured.err
    assert "freq_err_ready_pct" not in captured.out
