import math
import os
import shutil

import pytest

import band_change_measure as bm

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-12
CHANGE = 300e-9
END = 600e-9
F7 = 2.24e9
F0 = 2.64e9


def chirp(frequency_at, end=END):
    """Sine whose frequency at time t is frequency_at(t)."""
    time, diff = [], []
    phase = 0.0
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        time.append(t)
        diff.append(math.sin(phase))
        phase += 2 * math.pi * frequency_at(t) * STEP
    return time, diff


def tone(before, after, end=END, change=CHANGE):
    """Sine at frequency before, then at after(x) for x seconds past the change."""
    return chirp(lambda t: before if t < change else after(t - change), end)


def decay(final, offset, tau):
    """Frequency that starts offset (relative) from final and decays with tau."""
    return lambda x: final * (1 + offset * math.exp(-x / tau))


def write(folder, name, wave):
    with open(os.path.join(folder, name), "w") as handle:
        for t, v in zip(*wave):
            handle.write(f" {t:.10e}  {v:.10e}\n")


def make_folder(tmp_path, down, up):
    """Runs 7 to 0 and 0 to 7, with the frequency law after each change."""
    write(tmp_path, "band_7to0.dat", tone(F7, down))
    write(tmp_path, "band_0to7.dat", tone(F0, up))
    return str(tmp_path)


def settle_of(offset, tau):
    """Exact time for offset * exp(-x / tau) to fall to the 0.1% band."""
    return tau * math.log(abs(offset) / bm.BAND)


def test_constant_tone_frequency():
    print("constant 2.4 GHz tone, windowed over 10 cycles")
    time, diff = tone(2.4e9, lambda x: 2.4e9, end=100e-9)
    windows = bm.windowed_frequency(bm.rising_zeros(time, diff))
    assert len(windows) > 200
    for _, frequency in windows:
        assert frequency == pytest.approx(2.4e9, rel=1e-5)


def test_known_settling_both_directions(tmp_path):
    print("7 to 0 decays from +1% with 20 ns, 0 to 7 from -0.5% with 40 ns")
    folder = make_folder(tmp_path, decay(F0, 0.01, 20e-9), decay(F7, -0.005, 40e-9))
    statics, settles = bm.measure(folder, CHANGE)
    assert statics[7] == pytest.approx(F7, rel=1e-5)
    assert statics[0] == pytest.approx(F0, rel=1e-5)
    # a window ends after its cycles, so it reads up to one window late
    window = bm.CYCLES / F0
    assert settle_of(0.01, 20e-9) <= settles[(7, 0)] <= settle_of(0.01, 20e-9) + window
    window = bm.CYCLES / F7
    assert settle_of(0.005, 40e-9) <= settles[(0, 7)] <= settle_of(0.005, 40e-9) + window


def printed_settles(folder, capsys):
    """Worse, 7 to 0 and 0 to 7 settling times as the script prints them."""
    assert bm.main(["band_change_measure", "--t-change", str(CHANGE), folder]) == 0
    printed = capsys.readouterr().out
    return [float(printed.split(f"{name} = ")[1].split()[0])
            for name in ("t_settle_ns", "t_settle_7to0_ns", "t_settle_0to7_ns")]


def test_worse_direction_in_both_orders(tmp_path, capsys):
    slow_down = make_folder(tmp_path, decay(F0, 0.02, 40e-9), decay(F7, -0.002, 10e-9))
    worst, down, up = printed_settles(slow_down, capsys)
    assert worst == down and down > 100 > up

    slow_up = make_folder(tmp_path, decay(F0, 0.002, 10e-9), decay(F7, -0.02, 40e-9))
    worst, down, up = printed_settles(slow_up, capsys)
    assert worst == up and up > 100 > down


def test_judged_against_the_other_run(tmp_path):
    print("0 to 7 ends 0.3% above the frequency that code 7 holds before its change")
    folder = make_folder(tmp_path, decay(F0, 0.01, 20e-9), lambda x: F7 * 1.003)
    with pytest.raises(bm.MeasureError, match="band_0to7"):
        bm.measure(folder, CHANGE)


def test_never_settles_fails(tmp_path):
    folder = make_folder(tmp_path, decay(F0, 0.01, 20e-9), decay(F7, -0.01, 1e-6))
    with pytest.raises(bm.MeasureError, match="not within"):
        bm.measure(folder, CHANGE)


def test_settling_at_the_very_end_fails(tmp_path):
    print("0 to 7 reaches the band only 20 ns before the run ends")
    tau = (END - CHANGE - 20e-9) / math.log(10)
    folder = make_folder(tmp_path, decay(F0, 0.01, 20e-9), decay(F7, -0.01, tau))
    with pytest.raises(bm.MeasureError, match="before the run ends"):
        bm.measure(folder, CHANGE)


def test_unsettled_static_fails(tmp_path):
    print("code 7 still drifts by 0.1% in the 50 ns before its change")
    drift = lambda t: F7 * (1 + 1e-3 * t / 50e-9)
    write(tmp_path, "band_7to0.dat", chirp(lambda t: drift(t) if t < CHANGE else F0))
    write(tmp_path, "band_0to7.dat", tone(F0, lambda x: F7))
    with pytest.raises(bm.MeasureError, match="still moves"):
        bm.measure(str(tmp_path), CHANGE)


def test_missing_run_fails(tmp_path, capsys):
    write(tmp_path, "band_7to0.dat", tone(F7, lambda x: F0))
    assert bm.main(["band_change_measure", "--t-change", str(CHANGE), str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["band_garbled.dat", "band_short_row.dat", "band_nan.dat"])
def test_garbled_run_fails(tmp_path, case, capsys):
    write(tmp_path, "band_0to7.dat", tone(F0, lambda x: F7))
    shutil.copy(os.path.join(CASES, case), os.path.join(tmp_path, "band_7to0.dat"))
    assert bm.main(["band_change_measure", "--t-change", str(CHANGE), str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().err


def test_run_ending_before_change_fails(tmp_path):
    write(tmp_path, "band_7to0.dat", tone(F7, lambda x: F0, end=200e-9))
    write(tmp_path, "band_0to7.dat", tone(F0, lambda x: F7))
    with pytest.raises(bm.MeasureError, match="does not span"):
        bm.measure(str(tmp_path), CHANGE)
