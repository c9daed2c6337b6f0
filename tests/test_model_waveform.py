import math

import numpy
import pytest

from model import waveform

PERIOD = 400e-12
OMEGA = 2 * math.pi / PERIOD


def solver_times(end, seed=1):
    """Uneven steps of 2 to 5 ps from 0 to end, as a simulator leaves them."""
    steps = numpy.random.default_rng(seed).uniform(2e-12, 5e-12, int(end / 2e-12) + 1)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= end]


def shifted_tone(time, t_event, shift, offset=0.0):
    """Sine with a DC offset, moved later by shift from t_event on."""
    moved = numpy.where(time > t_event, time - shift, time)
    return offset + numpy.sin(OMEGA * moved)


def test_crossings_of_uneven_sinusoid():
    print("400 ps sine at a 0.3 rad phase, sampled every 2 to 5 ps")
    time = solver_times(20e-9)
    values = numpy.sin(OMEGA * time + 0.3)
    lead = 0.3 / OMEGA
    rises = waveform.crossings(time, values, +1)
    falls = waveform.crossings(time, values, -1)
    both = waveform.crossings(time, values, 0)
    expected_rises = numpy.arange(1, len(rises) + 1) * PERIOD - lead
    expected_falls = numpy.arange(len(falls)) * PERIOD + PERIOD / 2 - lead
    assert len(rises) == 50 and len(falls) == 50
    assert numpy.max(numpy.abs(rises - expected_rises)) < 10e-15
    assert numpy.max(numpy.abs(falls - expected_falls)) < 10e-15
    assert numpy.array_equal(both, numpy.sort(numpy.concatenate([rises, falls])))


def test_crossings_of_distorted_tone():
    print("sine with 20% third harmonic, crossings from a fine bisection")
    time = solver_times(4e-9, seed=2)

    def tone(t):
        return numpy.sin(OMEGA * t) + 0.2 * numpy.sin(3 * OMEGA * t + 0.5)

    found = waveform.crossings(time, tone(time), 0)
    for moment in found:
        low, high = moment - 0.2e-12, moment + 0.2e-12
        rising = tone(high) > tone(low)
        for _ in range(60):
            middle = (low + high) / 2
            if (tone(middle) >= 0) == rising:
                high = middle
            else:
                low = middle
        # a straight line between samples would miss by up to 14 fs here
        assert abs(moment - low) < 1e-15


def test_zero_sample_is_one_crossing():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 0.0, 1.0, 0.0, -1.0]
    assert list(waveform.crossings(time, values, +1)) == pytest.approx([1.0])
    assert list(waveform.crossings(time, values, -1)) == pytest.approx([3.0])


def test_frequency_over_whole_cycles():
    time = solver_times(10e-9)
    values = numpy.sin(OMEGA * time) + 0.3 * numpy.sin(2 * OMEGA * time + 1.0)
    assert waveform.frequency(time, values, 1e-9, 20) == pytest.approx(2.5e9, rel=1e-7)


def test_frequency_too_few_crossings_fails():
    time = solver_times(3e-9)
    with pytest.raises(waveform.ModelError, match="cycles need 21"):
        waveform.frequency(time, numpy.sin(OMEGA * time), 0.5e-9, 20)


def test_phase_step_of_a_small_delay():
    print("0.1 ps delay after the event, duty cycle moved off one half")
    time = solver_times(6e-9)
    t_event = 2.03e-9
    time = numpy.union1d(time, [t_event])
    values = shifted_tone(time, t_event, 0.1e-12, offset=0.4)
    step, period = waveform.phase_step(time, values, t_event, 1.6e-9, 0.4e-9, 1.6e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert step == pytest.approx(-2 * math.pi * 0.1e-12 / PERIOD, rel=0.01)


def test_phase_step_of_an_advance_is_positive():
    time = solver_times(6e-9, seed=4)
    values = shifted_tone(time, 2.17e-9, -0.5e-12)
    step, _ = waveform.phase_step(time, values, 2.17e-9, 1.6e-9, 0.4e-9, 1.6e-9)
    assert step == pytest.approx(2 * math.pi * 0.5e-12 / PERIOD, rel=0.01)


def test_phase_step_of_truncated_record_fails():
    print("record ends 100 ps before the after window is full")
    time = solver_times(3.9e-9)
    values = shifted_tone(time, 2e-9, 0.1e-12)
    with pytest.raises(waveform.ModelError, match="does not cover"):
        waveform.phase_step(time, values, 2e-9, 1.6e-9, 0.4e-9, 1.6e-9)


def test_phase_step_short_window_fails():
    time = solver_times(6e-9)
    values = shifted_tone(time, 2e-9, 0.1e-12)
    with pytest.raises(waveform.ModelError, match="each window needs 4"):
        waveform.phase_step(time, values, 2e-9, 1.6e-9, 0.4e-9, 0.5e-9)


def test_fundamental_of_sinusoid():
    time = solver_times(6e-9)
    values = 0.7 * numpy.cos(OMEGA * time + 0.3)
    found = waveform.fundamental(time, values, 1 / PERIOD, 1e-9, 10)
    assert abs(found) == pytest.approx(0.7, abs=1e-5)
    assert numpy.angle(found) == pytest.approx(0.3, abs=1e-5)


def test_fundamental_ignores_offset_and_harmonics():
    time = solver_times(6e-9, seed=3)
    values = (0.5 + 0.7 * numpy.cos(OMEGA * time - 1.2) + 0.2 * numpy.cos(2 * OMEGA * time + 1.0)
              + 0.1 * numpy.sin(3 * OMEGA * time))
    found = waveform.fundamental(time, values, 1 / PERIOD, 1.1e-9, 8)
    assert abs(found - 0.7 * numpy.exp(-1.2j)) < 1e-5


def test_fundamental_short_record_fails():
    time = solver_times(4e-9)
    with pytest.raises(waveform.ModelError, match="too short"):
        waveform.fundamental(time, numpy.sin(OMEGA * time), 1 / PERIOD, 1e-9, 8)
