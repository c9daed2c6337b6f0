"""Frequency model against the oscillating macro."""

import argparse
import os
import pathlib
import resource

from model import circuit, frequency, spice, waveform
from model.waveform import ModelError

CODES = range(8)
VTUNES = (0.1, 1.5)
STEP = 5e-12

# read windows
# At slow the frequency still creeps by a few hundredths of a percent per ns after SETTLE, while
# the bias filters settle. The drive pass reads the middle of the same span, so
# both figures carry the creep alike.
SETTLE = 12e-9
WINDOW = 8
DRIVE_CYCLES = 4
DRIFT_LIMIT = 0.001
LOWEST_FREQUENCY = 2.0e9


def say(text):
    """Progress for the log, kept free of '=' because signoff reads "name = value" lines as figures."""
    print(text.replace("=", ":"), flush=True)


def oscillator_deck(code, vtune, step):
    """Macro on its coil, kicked off its balance point."""
    stop = SETTLE + (2 * WINDOW + 2) / LOWEST_FREQUENCY
    return ("satlo model_freq oscillator\n"
            + circuit.header()
            + circuit.macro(code, vtune, loads=True)
            + "* kick the tank off its balance point\n"
              "IKICK tankp tankn pulse(0 200u 0.1n 50p 50p 100p)\n"
              ".control\n"
              "set num_threads=1\n"
              "set wr_vecnames\n"
              "set wr_singlescale\n"
              "save tankp tankn pd_int\n"
              f"tran {step / 2.5:.4g} {stop:.6g} 0 {step:.4g}\n"
              "let vd = v(tankp) - v(tankn)\n"
              "wrdata osc.dat vd v(pd_int)\n"
            + spice.end_marker()
            + ".endc\n.end\n")


def oscillator_frequency(time, vd):
    """Frequency over both windows after SETTLE, the drift between them, and |V1|."""
    rises = waveform.crossings(time, vd, +1)
    rises = rises[rises >= SETTLE]
    if len(rises) < 2 * WINDOW + 1:
        raise ModelError(f"{len(rises)} rising crossings after {SETTLE:.3g} s, {2 * WINDOW + 1} needed")
    first = WINDOW / (rises[WINDOW] - rises[0])
    second = WINDOW / (rises[2 * WINDOW] - rises[WINDOW])
    drift = second / first - 1
    if abs(drift) > DRIFT_LIMIT:
        raise ModelError(f"frequency still moves {100 * drift:+.3f}% between windows")
    found = 2 * WINDOW / (rises[2 * WINDOW] - rises[0])
    swing = abs(waveform.fundamental(time, vd, found, rises[0], 2 * WINDOW))
    return found, drift, swing


def read_oscillator(path):
    table = spice.read_table(path, required=("time", "vd", "v(pd_int)"))
    try:
        frequency.awake(table["time"], table["v(pd_int)"])
        return oscillator_frequency(table["time"], table["vd"])
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def drive_job(work, point, passes, amplitude, scale):
    """Deck, folder and read window of the next drive pass of one point, or None once settled.

    A full pass reads DRIVE_CYCLES centred on the oscillator's read windows.
    """
    drive_frequency = frequency.next_frequency(passes)
    if drive_frequency is None:
        return None
    if passes:
        start = SETTLE + (WINDOW - DRIVE_CYCLES / 2) / drive_frequency
        cycles, step = DRIVE_CYCLES, STEP * scale
    else:
        start, cycles = frequency.FIRST_SETTLE, frequency.FIRST_CYCLES
        step = frequency.FIRST_STEP * scale
    code, vtune = point
    folder = work / f"drive_{code}_{vtune:g}_{len(passes) + 1}"
    deck = frequency.drive_deck(code, vtune, amplitude, drive_frequency, start, cycles, step)
    return (deck, folder, "drive"), (drive_frequency, start, cycles)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--half-step", action="store_true", help="run every deck at half its step")
    options = parser.parse_args()
    scale = 0.5 if options.half_step else 1.0
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    points = [(code, vtune) for code in CODES for vtune in VTUNES]
    say(f"frequency model against the oscillating macro at corner {corner}, {len(points)} points")

    # oscillating macro
    folders = {point: work / f"osc_{point[0]}_{point[1]:g}" for point in points}
    say(f"running {len(points)} oscillator decks")
    spice.run_all([(oscillator_deck(code, vtune, STEP * scale), folders[(code, vtune)], "osc")
                   for code, vtune in points], options.workers)
    oscillators = {point: read_oscillator(folders[point] / "osc.dat") for point in points}

    # drive passes at the settled swing until each lands within 1% of its result
    passes = {point: [] for point in points}
    while True:
        planned = {}
        for point in points:
            job = drive_job(work, point, passes[point], oscillators[point][2], scale)
            if job:
                planned[point] = job
        if not planned:
            break
        say(f"running {len(planned)} drive decks")
        spice.run_all([job for job, _ in planned.values()], options.workers)
        for point, ((_, folder, _), (drive_frequency, start, cycles)) in planned.items():
            capacitance, conductance, amplitude = frequency.read_drive(folder / "drive.dat", drive_frequency,
                                                                       start, cycles)
            passes[point].append(frequency.Drive(amplitude, drive_frequency, capacitance, conductance))

    # compare
    errors = []
    for point in points:
        found, drift, swing = oscillators[point]
        last = passes[point][-1]
        error = 100 * (last.result - found) / found
        errors.append(abs(error))
        say(f"code {point[0]} VTUNE {point[1]:.1f} V: model {last.result / 1e9:.5f} GHz, "
            f"transient {found / 1e9:.5f} GHz, error {error:+.3f}%; "
            f"C {last.capacitance * 1e12:.4f} pF, G {last.conductance * 1e3:.4f} mS, "
            f"coil loss {last.loss * 1e3:.4f} mS, balance {last.balance():.3f} at {swing:.4f} V, "
            f"{len(passes[point])} passes, drift {100 * drift:+.3f}%")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"err_max_pct = {max(errors):.4f}", flush=True)


if __name__ == "__main__":
    main()
