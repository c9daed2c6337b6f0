import math
import os

import numpy
import pytest

from model import frequency, model_freq
from model.spice import SimulationError
from model.waveform import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
# Written by numpy: a 1 V, 2.4 GHz sine across an ideal 2 pF capacitor,
# icore = C dv/dt, sampled at uneven 5 to 10 ps steps from 0 to 2.5 ns.
CAPACITOR = os.path.join(CASES, "model_freq_capacitor.dat")
L = 2e-9
R = 3.58


def solver_times(end, seed=1):
    """Uneven steps of 2 to 5 ps from 0 to end, as a simulator leaves them."""
    steps = numpy.random.default_rng(seed).uniform(2e-12, 5e-12, int(end / 2e-12) + 1)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= end]


def drive(capacitance, conductance, amplitude=1.1, drive_frequency=2.3e9, end=6e-9):
    """Voltage across and current into a linear G in parallel with C."""
    time = solver_times(end)
    omega = 2 * math.pi * drive_frequency
    voltage = amplitude * numpy.cos(omega * time + 0.4)
    current = conductance * voltage - capacitance * amplitude * omega * numpy.sin(omega * time + 0.4)
    return time, voltage, current


def test_ideal_capacitor_returns_its_capacitance():
    print("1.1 V at 2.3 GHz across 1.9 pF, no conductance")
    time, voltage, current = drive(1.9e-12, 0.0)
    capacitance, conductance, amplitude = frequency.large_signal(time, voltage, current, 2.3e9, 2e-9, 8)
    assert capacitance == pytest.approx(1.9e-12, rel=1e-6)
    assert abs(conductance) < 1e-6 * 2 * math.pi * 2.3e9 * 1.9e-12
    assert amplitude == pytest.approx(1.1, rel=1e-6)


def test_negative_conductance_keeps_its_sign():
    print("-4 mS in parallel with 2.5 pF, and the same with the current reversed")
    time, voltage, current = drive(2.5e-12, -4e-3)
    capacitance, conductance, _ = frequency.large_signal(time, voltage, current, 2.3e9, 2e-9, 8)
    assert capacitance == pytest.approx(2.5e-12, rel=1e-6)
    assert conductance == pytest.approx(-4e-3, rel=1e-6)
    capacitance, conductance, _ = frequency.large_signal(time, voltage, -current, 2.3e9, 2e-9, 8)
    assert capacitance == pytest.approx(-2.5e-12, rel=1e-6)
    assert conductance == pytest.approx(4e-3, rel=1e-6)


def test_capacitor_table_read_back():
    print("the 2 pF table, read over 4 cycles from 0.5 ns")
    capacitance, conductance, amplitude = frequency.read_drive(CAPACITOR, 2.4e9, 0.5e-9, 4)
    assert capacitance == pytest.approx(2e-12, rel=1e-5)
    assert abs(conductance) < 1e-5 * 2 * math.pi * 2.4e9 * 2e-12
    assert amplitude == pytest.approx(1.0, rel=1e-5)


def test_garbled_or_truncated_table_fails():
    print("a garbled number, a cut row and a record that ends before the window")
    with pytest.raises(SimulationError):
        frequency.read_drive(os.path.join(CASES, "model_freq_garbled.dat"), 2.4e9, 0.5e-9, 4)
    with pytest.raises(SimulationError, match="fields"):
        frequency.read_drive(os.path.join(CASES, "model_freq_short_row.dat"), 2.4e9, 0.5e-9, 4)
    with pytest.raises(ModelError, match="too short"):
        frequency.read_drive(os.path.join(CASES, "model_freq_truncated.dat"), 2.4e9, 0.5e-9, 4)
    with pytest.raises(SimulationError, match="missing"):
        frequency.read_drive(os.path.join(CASES, "model_freq_absent.dat"), 2.4e9, 0.5e-9, 4)


def test_resonance_without_loss():
    print("R = 0: 1 / (2 pi sqrt(L C))")
    assert frequency.resonance(2e-12, L, 0.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(L * 2e-12)), rel=1e-12)


def test_resonance_shift_with_series_loss():
    print("R = 3.58 Ohm: f0 sqrt(1 - R^2 C / L), 0.64% low, where the tank admittance is real")
    capacitance = 2e-12
    lossless = 1 / (2 * math.pi * math.sqrt(L * capacitance))
    found = frequency.resonance(capacitance, L, R)
    assert found == pytest.approx(lossless * math.sqrt(1 - R ** 2 * capacitance / L), rel=1e-12)
    assert found / lossless - 1 == pytest.approx(-0.006428, abs=1e-6)
    omega = 2 * math.pi * found
    admittance = 1 / (R + 1j * omega * L) + 1j * omega * capacitance
    assert abs(admittance.imag) < 1e-9 * omega * capacitance


def test_twice_the_capacitance_divides_frequency_by_root_two():
    print("C and 2 C, without loss")
    ratio = frequency.resonance(1.5e-12, L, 0.0) / frequency.resonance(3e-12, L, 0.0)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-12)


def test_no_resonance_fails():
    with pytest.raises(ModelError):
        frequency.resonance(-1e-12)
    with pytest.raises(ModelError):
        frequency.resonance(2e-12, L, 100.0)


def test_loss_conductance_at_resonance():
    print("R C / L is Re(1 / (R + j w L)) at the resonance")
    capacitance = 2e-12
    omega = 2 * math.pi * frequency.resonance(capacitance, L, R)
    assert frequency.loss_conductance(capacitance, L, R) == pytest.approx(3.58e-3, rel=1e-12)
    assert frequency.loss_conductance(capacitance, L, R) == pytest.approx(
        (1 / (R + 1j * omega * L)).real, rel=1e-12)


def settled_core(drive_frequency, capacitance=2.3e-12, amplitude=0.8):
    """A pass on a core whose conductance meets the coil loss."""
    loss = frequency.loss_conductance(capacitance + frequency.END_CAPACITANCE)
    return frequency.Drive(amplitude, drive_frequency, capacitance, -loss)


def test_passes_settle_or_fail():
    print("the first pass is never final, one within 1% of its result is, four 3% off fail")
    result = frequency.resonance(2.3e-12 + frequency.END_CAPACITANCE)
    assert frequency.next_frequency([]) == frequency.FIRST_FREQUENCY
    assert frequency.next_frequency([settled_core(result)]) == pytest.approx(result)
    assert frequency.next_frequency([settled_core(2.4e9), settled_core(result * 1.009)]) is None
    assert frequency.next_frequency([settled_core(2.4e9), settled_core(result * 0.985)]) == pytest.approx(result)
    assert settled_core(result).balance() == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ModelError, match="4 passes"):
        frequency.next_frequency([settled_core(result * 1.03)] * frequency.MOST_PASSES)


def test_bias_reset_fails_a_run():
    print("PD_INT at 10 mV passes, a rise to 1.2 V at 1 ns fails")
    time = numpy.linspace(0, 5e-9, 501)
    frequency.awake(time, numpy.full(len(time), 0.01))
    with pytest.raises(ModelError, match="PD_INT rose to 1.200 V at 1.0000e-09"):
        frequency.awake(time, numpy.where(time >= 1e-9, 1.2, 0.0))


def test_core_without_negative_conductance_fails():
    with pytest.raises(ModelError, match="negative conductance"):
        frequency.Drive(0.8, 2.4e9, 2.3e-12, 1e-4)


def test_drive_deck_replaces_the_coil(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = frequency.drive_deck(3, 1.5, 0.85, 2.3e9, 8e-9, 8, 5e-12)
    omega = 2 * math.pi * 2.3e9
    assert f"BDRV tankp sense V = 0.85 * min(time / 2e-09, 1) * sin({omega:.10g} * time)" in deck
    assert "VDRV sense tankn 0" in deck
    assert "satlo_ind" not in deck and "rwcp" not in deck
    assert "set num_threads=1" in deck
    assert deck.index('echo "model run done"') < deck.index(".endc")


def test_oscillator_frequency_of_steady_tone():
    print("2.2 GHz, 1.4 Vpp differential, read over two windows after the settle time")
    time = solver_times(20e-9, seed=3)
    vd = 0.7 * numpy.sin(2 * math.pi * 2.2e9 * time + 1.0)
    found, drift, swing = model_freq.oscillator_frequency(time, vd)
    assert found == pytest.approx(2.2e9, rel=1e-7)
    assert abs(drift) < 1e-7
    assert swing == pytest.approx(0.7, rel=1e-5)


def test_oscillator_drift_or_short_record_fails():
    print("a tone that rises 0.1% per ns, and a record that ends at 12 ns")
    time = solver_times(20e-9, seed=4)
    chirp = numpy.sin(2 * math.pi * 2.2e9 * (time + 0.5e-3 * time ** 2 / 1e-9))
    with pytest.raises(ModelError, match="still moves"):
        model_freq.oscillator_frequency(time, chirp)
    short = time <= 12e-9
    with pytest.raises(ModelError, match="crossings"):
        model_freq.oscillator_frequency(time[short], numpy.sin(2 * math.pi * 2.2e9 * time[short]))
