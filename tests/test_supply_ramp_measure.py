import math
import os
import shutil

import pytest

import supply_ramp_measure as srm
import wake_measure as wm

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 20e-12
FREQ = 2.4e9
VDD = 1.8
RAMP = 1e-6
HEADER = ("time", "vd", "v(ready)", "v(vddm)", "v(pd)")


def interpolate(points, t):
    """Linear interpolation through (time, value) points, held at both ends."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def ramp_wave(shares, ready_edges, end=1.3e-6, amplitude=1.0, ready_follows_supply=False):
    """Supply ramped from 0 V over RAMP, a sine whose amplitude follows shares.

    ready_edges is a list of (time, high) steps of READY, which starts low and
    is high at the supply's level.
    """
    time, diff, ready, supply, pd = [], [], [], [], []
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        rail = VDD * min(t / RAMP, 1.0)
        high = ready_follows_supply
        for moment, value in ready_edges:
            if t >= moment:
                high = value
        time.append(t)
        diff.append(amplitude * interpolate(shares, t) * math.sin(2 * math.pi * FREQ * t))
        ready.append(rail if high else 0.0)
        supply.append(rail)
        pd.append(0.0)
    return time, diff, ready, supply, pd


START = [(0.0, 0.0), (1.05e-6, 0.0), (1.10e-6, 1.0)]


def test_known_power_up():
    print("known power-up: swing full at 1.10 us, READY at 1.12 us, ramp ends at 1.00 us")
    result = srm.measure(*ramp_wave(START, [(1.12e-6, True)]), settled=2.0)
    assert result["ramp_end_ns"] == pytest.approx(999.0, abs=0.1)
    assert result["t_powerup_ns"] == pytest.approx(121.0, abs=0.5)
    assert result["swing_at_ready_vpp"] == pytest.approx(2.0, abs=0.03)
    assert result["ready_rises"] == 1


def test_swing_governs_when_ready_is_early():
    print("READY at 1.08 us, swing within 10% only at 1.095 us")
    result = srm.measure(*ramp_wave(START, [(1.08e-6, True)]), settled=2.0)
    assert result["t_powerup_ns"] == pytest.approx(96.0, abs=0.5)
    assert result["swing_at_ready_vpp"] == pytest.approx(1.2, abs=0.05)


def test_least_swing_first_rise_lower():
    print("two READY rises, the lower swing first")
    edges = [(1.06e-6, True), (1.07e-6, False), (1.12e-6, True)]
    result = srm.measure(*ramp_wave(START, edges), settled=2.0)
    assert result["ready_rises"] == 2
    assert result["swing_at_ready_vpp"] == pytest.approx(0.4, abs=0.05)


def test_least_swing_second_rise_lower():
    print("two READY rises, the lower swing second")
    shares = START + [(1.15e-6, 1.0), (1.152e-6, 0.3), (1.16e-6, 0.3), (1.17e-6, 1.0)]
    edges = [(1.12e-6, True), (1.14e-6, False), (1.158e-6, True)]
    result = srm.measure(*ramp_wave(shares, edges), settled=2.0)
    assert result["ready_rises"] == 2
    assert result["swing_at_ready_vpp"] == pytest.approx(0.6, abs=0.05)
    assert result["t_powerup_ns"] > 169.0


def test_ready_high_from_low_supply():
    print("READY follows the supply from 0 V: its first rise is judged at the logic floor")
    result = srm.measure(*ramp_wave(START, [], ready_follows_supply=True), settled=2.0)
    assert result["ready_rises"] == 1
    assert result["swing_at_ready_vpp"] == pytest.approx(0.0, abs=1e-3)


def test_swing_short_of_settled_fails():
    print("swing 2.0 Vpp against 2.5 Vpp settled must fail")
    with pytest.raises(wm.MeasureError, match="not established"):
        srm.measure(*ramp_wave(START, [(1.12e-6, True)]), settled=2.5)


def test_ready_never_high_fails():
    print("READY low throughout must fail")
    with pytest.raises(wm.MeasureError, match="not established"):
        srm.measure(*ramp_wave(START, []), settled=2.0)


def test_pd_high_fails():
    print("PD high during the ramp must fail")
    time, diff, ready, supply, pd = ramp_wave(START, [(1.12e-6, True)])
    pd = list(supply)
    with pytest.raises(wm.MeasureError, match="PD"):
        srm.measure(time, diff, ready, supply, pd, settled=2.0)


def test_supply_already_up_fails():
    print("a supply that starts up is no power-up and must fail")
    time, diff, ready, supply, pd = ramp_wave(START, [(1.12e-6, True)])
    supply = [VDD for _ in supply]
    with pytest.raises(wm.MeasureError, match="not from 0 V"):
        srm.measure(time, diff, ready, supply, pd, settled=2.0)


def test_short_run_fails():
    print("a run that stops 150 ns after the ramp must fail")
    with pytest.raises(wm.MeasureError, match="after the ramp"):
        srm.measure(*ramp_wave(START, [(1.12e-6, True)], end=1.15e-6), settled=2.0)


def write_table(path, columns, header=HEADER):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def wake_columns():
    """A wake from sleep at 10 ns that holds 2.0 Vpp from 110 ns to 300 ns."""
    time, diff, ready, supply, pd = [], [], [], [], []
    for index in range(int(round(300e-9 / STEP)) + 1):
        t = index * STEP
        time.append(t)
        diff.append(interpolate([(10e-9, 0.0), (110e-9, 1.0)], t) * math.sin(2 * math.pi * FREQ * t))
        ready.append(VDD if t >= 80e-9 else 0.0)
        supply.append(VDD)
        pd.append(VDD if t < 10e-9 else 0.0)
    return time, diff, ready, supply, pd


def test_folder_known_answer(tmp_path):
    print("wake.dat and ramp.dat in one folder")
    write_table(tmp_path / "wake.dat", wake_columns())
    write_table(tmp_path / "ramp.dat", ramp_wave(START, [(1.12e-6, True)]))
    result = srm.measure_folder(str(tmp_path))
    assert result["settled_swing_vpp"] == pytest.approx(2.0, abs=0.01)
    assert result["t_powerup_ns"] == pytest.approx(121.0, abs=0.5)


def test_missing_ramp_file_fails(tmp_path):
    print("a folder without ramp.dat must fail")
    write_table(tmp_path / "wake.dat", wake_columns())
    assert srm.main(["supply_ramp_measure.py", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["wake_garbled.dat", "wake_nan.dat", "wake_short_row.dat", "wake_no_header.dat"])
def test_garbled_ramp_file_fails(tmp_path, case):
    print(f"ramp.dat from {case} must fail")
    write_table(tmp_path / "wake.dat", wake_columns())
    shutil.copy(os.path.join(CASES, case), tmp_path / "ramp.dat")
    assert srm.main(["supply_ramp_measure.py", str(tmp_path)]) == 1


def test_garbled_wake_file_fails(tmp_path):
    print("a garbled wake.dat must fail")
    shutil.copy(os.path.join(CASES, "wake_garbled.dat"), tmp_path / "wake.dat")
    write_table(tmp_path / "ramp.dat", ramp_wave(START, [(1.12e-6, True)]))
    assert srm.main(["supply_ramp_measure.py", str(tmp_path)]) == 1
