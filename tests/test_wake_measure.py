import math
import os

import pytest

import wake_measure as wm

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-12
FREQ = 2.4e9
VDD = 1.8


def ramp_wave(ready_edges, end=300e-9, start=10e-9, full=110e-9, amplitude=1.0):
    """Sine whose amplitude ramps linearly from start to full, then holds.

    ready_edges is a list of (time, level) steps of READY, which starts low.
    """
    time, diff, ready, supply = [], [], [], []
    count = int(round(end / STEP))
    for index in range(count + 1):
        t = index * STEP
        share = min(max((t - start) / (full - start), 0.0), 1.0)
        time.append(t)
        diff.append(amplitude * share * math.sin(2 * math.pi * FREQ * t))
        level = 0.0
        for moment, value in ready_edges:
            if t >= moment:
                level = value
        ready.append(level)
        supply.append(VDD)
    return time, diff, ready, supply


def run(wave):
    return wm.measure(*wave, pd_fall=10e-9, settle_from=250e-9, settle_to=300e-9)


def test_known_ramp():
    print("known ramp: READY at 80 ns, swing full at 110 ns")
    result = run(ramp_wave([(80e-9, VDD)]))
    # peak-to-peak, not amplitude: 2 x 0.7 at 80 ns
    assert result["swing_at_ready_vpp"] == pytest.approx(1.4, abs=0.03)
    assert result["settled_swing_vpp"] == pytest.approx(2.0, abs=0.01)
    # swing reaches 90% of 2.0 Vpp at 100 ns, after READY
    assert result["t_wake_ns"] == pytest.approx(90.0, abs=1.0)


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


def test_ready_never_rises_fails():
    with pytest.raises(wm.MeasureError, match="never rises"):
        run(ramp_wave([]))


def test_ready_low_at_end_fails():
    with pytest.raises(wm.MeasureError, match="low at the end"):
        run(ramp_wave([(80e-9, VDD), (200e-9, 0.0)]))


def test_slow_ramp_wakes_late():
    result = run(ramp_wave([(80e-9, VDD)], full=295e-9))
    assert result["t_wake_ns"] > 200


def test_swing_lost_at_end_fails():
    time, diff, ready, supply = ramp_wave([(80e-9, VDD)])
    for index, t in enumerate(time):
        if t >= 298e-9:
            diff[index] = 0.0
    with pytest.raises(wm.MeasureError, match="not within 10%"):
        wm.measure(time, diff, ready, supply, 10e-9, 250e-9, 300e-9)


def test_short_waveform_fails():
    with pytest.raises(wm.MeasureError, match="ends at"):
        run(ramp_wave([(80e-9, VDD)], end=200e-9))


def test_garbled_file_fails():
    with pytest.raises(wm.MeasureError):
        wm.read_wave(os.path.join(CASES, "wake_garbled.dat"))


def test_short_row_fails():
    with pytest.raises(wm.MeasureError, match="expected 6 fields"):
        wm.read_wave(os.path.join(CASES, "wake_short_row.dat"))


def test_missing_file_exits_nonzero(tmp_path, capsys):
    code = wm.main(["wake_measure", "--pd-fall", "10e-9", "--settle-from", "250e-9",
                    "--settle-to", "300e-9", str(tmp_path)])
    assert code == 1
    assert "t_wake_ns" not in capsys.readouterr().out
