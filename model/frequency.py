"""Tank frequency from the large-signal capacitance of the core."""

import math

import numpy

from model import circuit, spice, waveform
from model.waveform import ModelError

# coil with its wiring, the two end capacitors in series across the tank
INDUCTANCE = circuit.COIL_HENRY
SERIES_RESISTANCE = circuit.COIL_SERIES_OHM + 2 * circuit.TANK_WIRING_OHM
END_CAPACITANCE = circuit.COIL_END_FARAD / 2

# drive
DRIVE_RAMP = 2e-9
PD_INT_LIMIT = 0.5

# The first pass only aims the next one, so it is short and taken at a coarse step.
FIRST_FREQUENCY = 2.4e9
FIRST_SETTLE = 3e-9
FIRST_CYCLES = 3
FIRST_STEP = 20e-12

# passes
FREQUENCY_TOLERANCE = 0.01
MOST_PASSES = 4


def resonance(capacitance, inductance=INDUCTANCE, resistance=SERIES_RESISTANCE):
    """Resonance of a series R-L coil across C.

    Im(1 / (R + jwL) + jwC) = 0 gives w^2 = 1 / (L C) - R^2 / L^2.
    """
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if capacitance <= 0 or square <= 0:
        raise ModelError(f"no resonance with {capacitance:.4e} F across the coil")
    return math.sqrt(square) / (2 * math.pi)


def loss_conductance(capacitance, inductance=INDUCTANCE, resistance=SERIES_RESISTANCE):
    """Coil loss as a conductance across the tank at resonance.

    Re(1 / (R + jwL)) = R / (R^2 + w^2 L^2), and R^2 + w^2 L^2 = L / C there, so G = R C / L.
    """
    return resistance * capacitance / inductance


def large_signal(time, voltage, current, frequency, start, cycles):
    """Fundamental admittance of the core, Y1 = I1 / V1 = G + j w C.

    The current is the drive's, into TANKP. C = Im(I1 / V1) / w is the part
    in quadrature with the swing. Returns (C, G, |V1|).
    """
    v1 = waveform.fundamental(time, voltage, frequency, start, cycles)
    i1 = waveform.fundamental(time, current, frequency, start, cycles)
    if abs(v1) == 0:
        raise ModelError("the drive voltage has no fundamental")
    admittance = i1 / v1
    return admittance.imag / (2 * math.pi * frequency), admittance.real, abs(v1)


def drive_deck(code, vtune, amplitude, frequency, start, cycles, step, data="drive.dat"):
    """Core, bias and loads with a sinusoid across the tank in place of the coil.

    The drive rises over DRIVE_RAMP, about as fast as the oscillation grows,
    because a full swing from t = 0 tripped the bias reset (PD_INT) at fast.
    VDRV senses the drive current.
    """
    stop = start + (cycles + 0.5) / frequency
    drive = (f"BDRV tankp sense V = {amplitude:.6g} * min(time / {DRIVE_RAMP:.3g}, 1)"
             f" * sin({2 * math.pi * frequency:.10g} * time)\n"
             "VDRV sense tankn 0")
    return ("satlo frequency drive\n"
            + circuit.header()
            + circuit.macro(code, vtune, drive=drive, loads=True)
            + ".control\n"
              "set num_threads=1\n"
              "set wr_vecnames\n"
              "set wr_singlescale\n"
              "save tankp tankn pd_int i(vdrv)\n"
              f"tran {step / 2.5:.4g} {stop:.6g} 0 {step:.4g}\n"
              "let vd = v(tankp) - v(tankn)\n"
              "let icore = -i(vdrv)\n"
              f"wrdata {data} vd icore v(pd_int)\n"
            + spice.end_marker()
            + ".endc\n.end\n")


def awake(time, pd_int):
    """Fail a run in which the bias reset (PD_INT) rose."""
    index = int(numpy.argmax(pd_int))
    if pd_int[index] > PD_INT_LIMIT:
        raise ModelError(f"PD_INT rose to {pd_int[index]:.3f} V at {time[index]:.4e} s")


def read_drive(path, frequency, start, cycles):
    """Large-signal C, G and |V1| from a drive run's table."""
    table = spice.read_table(path, required=("time", "vd", "icore", "v(pd_int)"))
    awake(table["time"], table["v(pd_int)"])
    return large_signal(table["time"], table["vd"], table["icore"], frequency, start, cycles)


class Drive:
    """One drive pass of a point and the resonance that it predicts."""

    def __init__(self, amplitude, frequency, capacitance, conductance):
        self.amplitude = amplitude
        self.frequency = frequency
        self.capacitance = capacitance
        self.conductance = conductance
        self.tank = capacitance + END_CAPACITANCE
        self.result = resonance(self.tank)
        self.loss = loss_conductance(self.tank)
        if conductance >= 0:
            raise ModelError(f"the core gives no negative conductance at {amplitude:.3f} V")

    def balance(self):
        """-G over the coil loss, 1 where the swing is settled."""
        return -self.conductance / self.loss


def next_frequency(passes):
    """Drive frequency of the next pass, or None once a full pass lands within 1% of its result."""
    if not passes:
        return FIRST_FREQUENCY
    last = passes[-1]
    if len(passes) > 1 and abs(last.result / last.frequency - 1) <= FREQUENCY_TOLERANCE:
        return None
    if len(passes) >= MOST_PASSES:
        raise ModelError(f"{len(passes)} passes left the drive at {last.frequency:.5e} Hz "
                         f"against a result of {last.result:.5e} Hz")
    return last.result
