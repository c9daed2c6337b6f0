"""Noise at the tank nodes by the linear time-variant method.

Charge impulses into TANKP across one settled cycle give the impulse
sensitivity function as a phase step per coulomb, h = Gamma / q_max
("9.3-10.4-GHz-Band Cross-Coupled Complementary Oscillator With Low
Phase-Noise Performance", Section III-B, equation 8). Each pair device's
channel noise is weighted by its noise modulation function over the cycle
(equation 11), and every other source at the tank by the differential
sensitivity, with its density from .noise at the differential zero crossing.
"""

import math

import numpy

from model import circuit, noise, spice, waveform

CHARGE = 50e-15
PULSE_WIDTH = 20e-12
PULSE_POINTS = 8
SETTLE = 30.37e-9
SLOT = 8.13e-9
BEFORE = 2e-9
DELAY = 4e-9
AFTER = 2e-9
PHASES = 32
DEVICE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8, 1e9)
THERMAL_FREQUENCY = 1e9


def impulse_times(count, runs, period):
    """Impulse times of each run: slot j of run r carries impulse k = r + j runs at k/count of a cycle.

    The slots lie a whole number of cycles apart. A slot of SLOT that is not
    one puts every slot of a run at a phase of its own, and where SLOT is close
    to k - runs/count cycles all the impulses of a run fall at one phase.
    """
    slot_time = round(SLOT / period) * period
    plan = []
    for run in range(runs):
        plan.append([SETTLE + slot * slot_time + (run + slot * runs) / count * period
                     for slot in range((count - run + runs - 1) // runs)])
    return plan


def impulse_deck(code, level, times, stop, charge=CHARGE, reference=False):
    """Deck of one oscillating run with a train of charge impulses into TANKP.

    Each impulse is a raised cosine, whose smooth edges the solver passes
    without the stalls that a sharp corner can cause.
    """
    peak = 2 * charge / PULSE_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time + PULSE_WIDTH * j / PULSE_POINTS:.6g} "
                   f"{peak * (1 - math.cos(2 * math.pi * j / PULSE_POINTS)) / 2:.6g}"
                   for j in range(PULSE_POINTS + 1)]
    lines = [f"satlo model impulses code {code}", circuit.header(),
             circuit.macro(code, level, loads=False),
             "* kick the tank off its balance point",
             "IKICK tankp tankn pulse(0 200u 0.1n 50p 50p 100p)"]
    if not reference:
        lines.append(f"IIMPULSE 0 tankp pwl({' '.join(points)})")
    saves = "tankp tankn vdd xcore.gaten1 xcore.gaten2 xcore.tail i(vddm)"
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"save {saves}", f"tran 5p {stop:.6g} 0 5p",
              "let vd = v(tankp) - v(tankn)",
              "let supply = -i(vddm)",
              "wrdata impulses.dat vd v(tankp) v(tankn) v(vdd) v(xcore.gaten1) v(xcore.tail) supply",
              spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_centre(time):
    return time + PULSE_WIDTH / 2


def steps(table, reference, times, charge=CHARGE):
    """Phase step per coulomb and the phase of each impulse in one run.

    The reference run, identical but without impulses, is fitted over the
    same windows, and its step (the drift of the settling oscillator and the
    solver) is taken off.
    """
    time = numpy.asarray(table["time"])
    diff = numpy.asarray(table["vd"])
    reference_time = numpy.asarray(reference["time"])
    reference_diff = numpy.asarray(reference["vd"])
    rises = waveform.crossings(time, diff, 1)
    found = []
    for moment in times:
        centre = pulse_centre(moment)
        step, period = waveform.phase_step(time, diff, centre, BEFORE, DELAY, AFTER)
        drift, _ = waveform.phase_step(reference_time, reference_diff, centre, BEFORE, DELAY, AFTER)
        last_rise = rises[rises <= centre][-1]
        phase = 2 * math.pi * ((centre - last_rise) / period % 1.0)
        found.append((phase, (step - drift) / charge))
    return found


def on_grid(phases, values, count=PHASES):
    """Values at equally spaced phases of one cycle, by periodic linear interpolation."""
    order = numpy.argsort(phases)
    phases = numpy.asarray(phases)[order]
    values = numpy.asarray(values)[order]
    grid = numpy.arange(count) * 2 * math.pi / count
    return grid, numpy.interp(grid, phases, values, period=2 * math.pi)


def shifted(values, count=PHASES):
    """The same function half a cycle later, which is the other tank node's by symmetry."""
    return numpy.roll(values, -count // 2)


def cycle_samples(table, start, count=PHASES):
    """Node voltages at equally spaced phases of the first settled cycle after start."""
    time = numpy.asarray(table["time"])
    rises = waveform.crossings(time, numpy.asarray(table["vd"]), 1)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise waveform.ModelError("no whole cycle in the reference run")
    moments = rises[0] + (rises[1] - rises[0]) * numpy.arange(count) / count
    return {name: numpy.interp(moments, time, numpy.asarray(values))
            for name, values in table.items() if name != "time"}


def pair_devices(netlist_text, side="tankp"):
    """Instance lines of the NMOS and PMOS pair devices whose drain is on one tank node."""
    other = "tankn" if side == "tankp" else "tankp"
    gates = {"nmos": ("nfet", "gaten1" if side == "tankp" else "gaten2"), "pmos": ("pfet", other)}
    found = {}
    for fields, nodes, model in circuit.core_devices(netlist_text):
        for kind, (device, gate) in gates.items():
            if device in model and nodes[1] == gate and side in (nodes[0], nodes[2]):
                found[kind] = fields
    if set(found) != {"nmos", "pmos"}:
        raise waveform.ModelError(f"pair devices on {side.upper()} not found, only {sorted(found)}")
    return found


def device_deck(devices, samples):
    """Deck of .noise runs of each pair device's drain current at every phase of the cycle.

    Every terminal sits on a source at the voltage it has at that phase, so
    the drain source carries the channel noise alone.
    """
    lines = ["satlo model device noise", circuit.header(),
             "VNOISEIN noisein 0 dc 0 ac 1", "RNOISEIN noisein 0 1k noisy=0"]
    bias = {"nmos": ("tankp", "gaten1", "tail", None), "pmos": ("tankp", "tankn", "vdd", "vdd")}
    for kind, fields in devices.items():
        lines += [f"V{kind}d {kind}dsrc 0 0", f"V{kind}sense {kind}dsrc {kind}d 0",
                  f"H{kind} {kind}h 0 V{kind}sense 1", f"R{kind}h {kind}h 0 1meg noisy=0",
                  f"V{kind}g {kind}g 0 0", f"V{kind}s {kind}s 0 0",
                  f"V{kind}b {kind}b 0 0",
                  " ".join([f"X{kind}copy", f"{kind}d", f"{kind}g", f"{kind}s", f"{kind}b"] + fields[5:])]
    control = [".control", "set num_threads=1"]
    columns = {"tankp": "v(tankp)", "tankn": "v(tankn)", "gaten1": "v(xcore.gaten1)",
               "tail": "v(xcore.tail)", "vdd": "v(vdd)"}
    plot = 1
    for index in range(len(samples["vd"])):
        for kind, (drain, gate, source, body) in bias.items():
            level = {name: samples[column][index] for name, column in columns.items()}
            control += [f"alter v{kind}d dc = {level[drain]:.6g}", f"alter v{kind}g dc = {level[gate]:.6g}",
                        f"alter v{kind}s dc = {level[source]:.6g}",
                        f"alter v{kind}b dc = {level[body] if body else 0:.6g}",
                        f"noise v({kind}h) VNOISEIN dec 1 {DEVICE_FREQUENCIES[0]:g} {DEVICE_FREQUENCIES[-1]:g}",
                        f"setplot noise{plot}"]
            for point, frequency in enumerate(DEVICE_FREQUENCIES):
                control += [f"let density = onoise_spectrum[{point}]",
                            f'echo "device {kind} {index} {frequency:g} $&density"']
            plot += 2
    control += [spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def device_densities(log_text):
    """Drain current density (A^2/Hz) of each device at each phase and frequency."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "device":
            value = float(fields[4])
            if not math.isfinite(value) or value < 0:
                raise waveform.ModelError(f"device density {fields[4]} is not a density")
            found.setdefault(fields[1], {}).setdefault(float(fields[3]), {})[int(fields[2])] = value ** 2
    if set(found) != {"nmos", "pmos"}:
        raise waveform.ModelError("device densities missing from the log")
    result = {}
    for kind, by_frequency in found.items():
        if set(by_frequency) != set(DEVICE_FREQUENCIES) or \
                any(set(by_phase) != set(range(PHASES)) for by_phase in by_frequency.values()):
            raise waveform.ModelError(f"{kind} device densities are incomplete")
        result[kind] = {frequency: numpy.array([by_phase[index] for index in range(PHASES)])
                        for frequency, by_phase in by_frequency.items()}
    return result


def tank_deck(code, level, carrier):
    """Deck of the .noise run at the differential zero crossing, referred to a current across the tank."""
    lines = [f"satlo model tank noise code {code}", circuit.header(),
             circuit.macro(code, level, loads=True), circuit.awake_hold(),
             "IAC tankp tankn dc 0 ac 1",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"] + circuit.awake_report() + [
             f"noise v(tankp, tankn) IAC lin 3 {0.98 * carrier:.6g} {1.02 * carrier:.6g} 1",
             "setplot noise1", "wrdata tank.dat all", spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def other_density(table, carrier, pair_names):
    """Density of every tank source but the pair devices, as a current across the tank (A^2/Hz)."""
    total_in = noise.density(table, "inoise_spectrum", carrier) ** 2
    total_out = noise.density(table, "onoise_spectrum", carrier) ** 2
    sources = noise.sources(table, carrier)
    pairs = [name for name in sources if any(f".xcore.{pair}." in f".{name}." for pair in pair_names)]
    if len(pairs) != 4:
        raise waveform.ModelError(f"found {len(pairs)} of the four pair devices among the tank's sources")
    share = 1 - sum(sources[name] for name in pairs) / total_out
    return total_in * share
