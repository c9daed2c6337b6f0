import math

import numpy
import pytest

from model import isf, waveform

PERIOD = 400e-12
OMEGA = 2 * math.pi / PERIOD
CAPACITANCE = 1e-12
AMPLITUDE = 1.0
Q_MAX = CAPACITANCE * AMPLITUDE
EVENT_CYCLE = 5
BEFORE, DELAY, AFTER = 4 * PERIOD, PERIOD, 4 * PERIOD


def lc_record(phase, charge, seed=3, pulse_end=None):
    """Lossless LC tank, v = cos(wt), given charge at phase, sampled every 2 to 5 ps.

    The state (v, -v'/w) turns at w. The charge adds charge / C to v, which
    sets the new amplitude and phase. The event is a time point of its own,
    and so is the end of the charge pulse when pulse_end is given.
    """
    t_event = (EVENT_CYCLE + phase / (2 * math.pi)) * PERIOD
    end = t_event + DELAY + AFTER + 0.2 * PERIOD
    steps = numpy.random.default_rng(seed).uniform(2e-12, 5e-12, int(end / 2e-12) + 1)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    marks = [t_event] if pulse_end is None else [t_event, t_event + pulse_end]
    time = numpy.union1d(time[time <= end], marks)

    x = AMPLITUDE * math.cos(phase) + charge / CAPACITANCE
    y = AMPLITUDE * math.sin(phase)
    values = numpy.where(time <= t_event, AMPLITUDE * numpy.cos(OMEGA * time),
                         math.hypot(x, y) * numpy.cos(math.atan2(y, x) + OMEGA * (time - t_event)))
    return time, values, t_event


def lc_isf(count, charge):
    phases = 2 * math.pi * numpy.arange(count) / count
    steps = []
    for index, phase in enumerate(phases):
        time, values, t_event = lc_record(phase, charge, seed=index)
        step, _ = waveform.phase_step(time, values, t_event, BEFORE, DELAY, AFTER)
        steps.append(step)
    return phases, isf.isf(steps, charge, Q_MAX)


def test_lc_tank_rms_isf():
    print("lossless LC tank, 32 phases, 1 fC against q_max 1 pC")
    phases, gamma = lc_isf(32, 1e-15)
    assert isf.rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(isf.mean(gamma)) < 0.01
    # charge added while v falls through zero delays the crossing
    assert numpy.max(numpy.abs(gamma + numpy.sin(phases))) < 0.02


def test_doubled_charge_gives_same_isf():
    print("16 phases at 1 fC and at 2 fC")
    _, single = lc_isf(16, 1e-15)
    _, double = lc_isf(16, 2e-15)
    assert isf.rms(double) == pytest.approx(isf.rms(single), rel=0.02)
    assert numpy.max(numpy.abs(double - single)) < 0.02


def test_charge_just_after_a_crossing():
    print("1 fC given 0.1 mrad after a falling crossing pulls the tank back above zero")
    phase = math.pi / 2 + 1e-4
    time, values, t_event = lc_record(phase, 1e-15, pulse_end=10e-15)
    index = numpy.searchsorted(time, t_event)
    changes, _ = waveform.sign_changes(values[index - 1:index + 3])
    assert len(changes) == 3
    step, _ = waveform.phase_step(time, values, t_event, BEFORE, DELAY, AFTER)
    assert isf.isf([step], 1e-15, Q_MAX) == pytest.approx([-1.0], abs=0.01)


def test_isf_from_hand_steps():
    # 1 mrad from 1 fC on a 1 pC swing
    assert isf.isf([1e-3, -0.5e-3], 1e-15, 1e-12) == pytest.approx([1.0, -0.5])
    assert isf.isf([1e-3], 2e-15, 1e-12) == pytest.approx([0.5])


def test_rms_and_mean_of_known_isf():
    phases = 2 * math.pi * numpy.arange(16) / 16
    gamma = numpy.cos(phases) + 0.3
    assert isf.rms(gamma) == pytest.approx(math.sqrt(0.5 + 0.09))
    assert isf.mean(gamma) == pytest.approx(0.3)


def test_effective_isf():
    assert isf.effective([1.0, -0.5, 0.2], [0.5, 1.0, 0.0]) == pytest.approx([0.5, -0.5, 0.0])


def test_settled_count():
    print("rms 0.60, 0.68, 0.70, 0.705 at 8 to 64 impulses")
    assert isf.settled({64: 0.705, 8: 0.60, 32: 0.70, 16: 0.68}) == 64
    assert isf.settled({8: 0.60, 16: 0.68, 32: 0.70}, tolerance=0.05) == 32


def test_unsettled_count_fails():
    with pytest.raises(waveform.ModelError, match="does not settle"):
        isf.settled({8: 0.60, 16: 0.68, 32: 0.75})
    with pytest.raises(waveform.ModelError):
        isf.settled({8: 0.60})
