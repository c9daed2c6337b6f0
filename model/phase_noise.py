"""Phase noise of satlo at one corner, an LTV model estimate.

Run by signoff as a command bench. The frequency-modulation part runs at
codes 0, 4 and 7, each at VTUNE 0.1 V, at its steepest VTUNE and 0.2 V
either side; the impulse part runs once, at the point whose modulation
terms are worst, and the two add up there.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy

from model import circuit, fm, isf, ltv, noise, spice, terms, waveform

CODES = (0, 4, 7)
LOW_VTUNE = 0.1
SPREAD = 0.2
VTUNE_RANGE = (0.1, 1.5)
OFFSETS = (1e5, 1e6, 1e7)
GROUP_TERMS = {"gates": "vgn_gates", "varactors": "varactor_gates", "bank": "bank_nodes"}


def say(text):
    """Progress for the log; never a "name = value" line, which signoff would read as a figure."""
    print(text.replace("=", ":"), flush=True)


def levels_around(centre):
    """The steepest VTUNE and 0.2 V either side, kept inside the tuning range."""
    return [round(min(max(centre + shift, VTUNE_RANGE[0]), VTUNE_RANGE[1]), 3)
            for shift in (-SPREAD, 0.0, SPREAD)]


def staircase_runs(work, plans, workers):
    """Run one staircase deck per (folder, code, levels, ramp, only) plan; return each run's table, states and times."""
    jobs = [(lambda shift, plan=plan: fm.staircase_deck(*plan[1:], shift=shift)[0], work / plan[0], "staircase")
            for plan in plans]
    results = []
    for plan, (_, shift) in zip(plans, spice.run_all_shifted(jobs, workers)):
        _, sequence, times = fm.staircase_deck(*plan[1:], shift=shift)
        table = spice.read_table(work / plan[0] / "staircase.dat", required=("vd", "v(vtune)"))
        results.append((table, sequence, times))
    return results


def fm_points(work, workers, codes=CODES, levels=levels_around):
    """Slopes at every point, from two rounds of staircase runs per code."""
    points, centres, curves = [], {}, {}
    plans = [(f"fm_{code}_low", code, [LOW_VTUNE], True, None) for code in codes]
    for code, (table, sequence, times) in zip(codes, staircase_runs(work, plans, workers)):
        points += [dict(level, code=code) for level in fm.slopes(table, code, sequence, times)]
        curves[code] = fm.tuning_curve(table, times[-1][2])
        centres[code], kvco = fm.steepest(*curves[code])
        say(f"code {code}: steepest tuning {kvco / 1e6:.1f} MHz/V at VTUNE {centres[code]:.2f} V")

    plans = [(f"fm_{code}_steep", code, [level for level in levels(centres[code]) if level != LOW_VTUNE],
              False, None) for code in codes]
    for code, (table, sequence, times) in zip(codes, staircase_runs(work, plans, workers)):
        points += [dict(level, code=code) for level in fm.slopes(table, code, sequence, times)]

    # K_VCO at each point from the ramp, for the PLL beside the phase noise
    for point in points:
        point["kvco"] = fm.local_slope(*curves[point["code"]], point["vtune"])
        if point["kvco"] is None:
            raise waveform.ModelError(f"no tuning slope at code {point['code']}, VTUNE {point['vtune']:.3f} V")
    return points


def frequency_density(table, offset):
    """Density of a weighted sum's .noise output, in Hz^2/Hz (the sums are formed in MHz)."""
    return (noise.density(table, "onoise_spectrum", offset) * 1e6) ** 2


def fm_noise(work, points, netlist_text, workers):
    """Frequency noise of every point from one .noise deck each."""
    jobs = []
    for index, point in enumerate(points):
        node_groups = fm.groups(point["code"])
        slopes = {group: (nodes, point["slopes"][group]) for group, nodes in node_groups.items() if nodes}
        deck, outputs = fm.noise_deck(point["code"], point["level"], slopes, netlist_text)
        point["outputs"] = outputs
        jobs.append((deck, work / f"noise_{index}", "noise"))
    logs = spice.run_all(jobs, workers)
    for index, (point, log) in enumerate(zip(points, logs)):
        check_awake(log)
        folder = work / f"noise_{index}"
        point["fm"] = {}
        for output in point["outputs"]:
            table = noise.read(folder / f"fm_{output}.dat")
            point["fm"][output] = {offset: frequency_density(table, offset) for offset in OFFSETS}
        tail = noise.read(folder / "tail_current.dat")
        point["tail_own"] = {offset: terms.frequency_density(point["slopes"]["tail"],
                                                             noise.density(tail, "onoise_spectrum", offset))
                             for offset in OFFSETS}


HOLD_LIMIT = 1e-6


def check_awake(log):
    """The .noise operating point must be the awake one, with the reset released by the circuit itself.

    The held sources must carry less than HOLD_LIMIT, which the timer ramps'
    charge current and the reset's drivers exceed many times over wherever
    the circuit would rather sit elsewhere.
    """
    state = hold = None
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["op_pd_int"] and len(fields) == 4:
            state = line
            if float(fields[1]) > 0.1 or float(fields[3]) > 0.1:
                raise waveform.ModelError(f"the noise run's operating point is not awake: {line}")
        elif fields[:1] == ["op_hold"] and len(fields) == 1 + len(circuit.HOLDS):
            hold = line
            if any(not math.isfinite(float(field)) or float(field) > HOLD_LIMIT for field in fields[1:]):
                raise waveform.ModelError(f"the noise run's held operating point is not the circuit's own: {line}")
    if state is None or hold is None:
        raise waveform.ModelError("the noise run printed no operating point")


def fm_terms(point, offset):
    """Each modulation term alone, and their total with shared sources added as voltages."""
    found = {GROUP_TERMS[group]: terms.frequency_modulation(point["fm"][group][offset], offset)
             for group in GROUP_TERMS if group in point["fm"]}
    found["tail"] = terms.frequency_modulation(point["fm"]["vtail"][offset] + point["tail_own"][offset], offset)
    found["tail_pin"] = terms.frequency_modulation(point["fm"]["vtail"][offset], offset)
    found["tail_device"] = terms.frequency_modulation(point["tail_own"][offset], offset)
    total = terms.frequency_modulation(point["fm"]["total"][offset] + point["tail_own"][offset], offset)
    return found, total


def impulses(work, point, count, runs, workers, charge=ltv.CHARGE):
    """Phase step per coulomb at equally spaced phases, and the reference run's table."""
    period = 1 / point["frequency"]
    plan = ltv.impulse_times(count, runs, period)
    stop = max(times[-1] for times in plan) + ltv.DELAY + ltv.AFTER + 1e-9
    jobs = [(lambda shift: ltv.impulse_deck(point["code"], point["level"], [], stop, reference=True),
             work / "isf_reference", "impulses")]
    jobs += [(lambda shift, times=times: ltv.impulse_deck(point["code"], point["level"],
                                                          [time + shift for time in times], stop, charge),
              work / f"isf_{count}_{run}", "impulses") for run, times in enumerate(plan)]
    shifts = [shift for _, shift in spice.run_all_shifted(jobs, workers)]
    reference = spice.read_table(work / "isf_reference" / "impulses.dat", required=("vd",))
    found = []
    for run, times in enumerate(plan):
        table = spice.read_table(work / f"isf_{count}_{run}" / "impulses.dat", required=("vd",))
        found += ltv.steps(table, reference, [time + shifts[run + 1] for time in times], charge)
    phases, steps = zip(*found)
    _, sensitivity = ltv.on_grid(phases, steps)
    return sensitivity, reference, stop


def ltv_terms(work, point, sensitivity, reference, stop, netlist_text, workers):
    """Tank and pair terms at each offset, from the impulse runs and the .noise runs."""
    samples = ltv.cycle_samples(reference, stop - 3e-9)
    devices = ltv.pair_devices(netlist_text)
    carrier = point["frequency"]
    logs = spice.run_all([(ltv.device_deck(devices, samples), work / "devices", "devices"),
                          (ltv.tank_deck(point["code"], point["level"], carrier), work / "tank", "tank")], workers)
    check_awake(logs[1])
    densities = ltv.device_densities(logs[0])
    table = noise.read(work / "tank" / "tank.dat")
    names = [devices["nmos"][0].lower(), devices["pmos"][0].lower()]
    partners = [fields[0].lower() for fields in ltv.pair_devices(netlist_text, "tankn").values()]
    other = ltv.other_density(table, carrier, names + partners)

    differential = sensitivity - ltv.shifted(sensitivity)
    result = {offset: {"tank": terms.thermal(isf.rms(differential), other, offset),
                       "pair_thermal": 0.0, "flicker": 0.0} for offset in OFFSETS}
    for kind, by_frequency in densities.items():
        thermal = by_frequency[ltv.THERMAL_FREQUENCY]
        alpha = terms.noise_modulation(thermal, thermal[0])
        for offset in OFFSETS:
            # Both sides of the pair add as powers, the TANKN device half a cycle later.
            result[offset]["pair_thermal"] += 2 * terms.thermal(isf.rms(isf.effective(sensitivity, alpha)),
                                                                thermal[0], offset)
            flicker = numpy.clip(by_frequency[offset] - thermal, 0, None)
            if flicker[0] <= 0:
                continue
            alpha_flicker = terms.noise_modulation(flicker, flicker[0])
            result[offset]["flicker"] += 2 * terms.flicker(isf.mean(isf.effective(sensitivity, alpha_flicker)),
                                                           flicker[0], offset)
    time = numpy.asarray(reference["time"])
    inside = time >= stop - 5e-9
    power_mw = float(numpy.mean(numpy.asarray(reference["supply"])[inside]) * numpy.mean(numpy.asarray(reference["v(vdd)"])[inside]) * 1e3)
    return result, other, samples, power_mw


def gate_terms(work, workers, netlist_text):
    """The NMOS gate term alone at code 0 and VTUNE 0.1 V, and the share of it that comes from the bias."""
    only = ["gates"]
    [(table, sequence, times)] = staircase_runs(work, [("gates", 0, [LOW_VTUNE], False, only)], workers)
    [point] = fm.slopes(table, 0, sequence, times, only)
    nodes = fm.groups(0, only)["gates"]
    deck, _ = fm.noise_deck(0, LOW_VTUNE, {"gates": (nodes, point["slopes"]["gates"])}, netlist_text)
    [log] = spice.run_all([(deck, work / "gates_noise", "noise")], workers)
    check_awake(log)
    table = noise.read(work / "gates_noise" / "fm_gates.dat")
    density = frequency_density(table, 1e6)
    sources = noise.sources(table, 1e6)
    bias = sum(value for name, value in sources.items() if "xbias." in name) / sum(sources.values())
    say(f"NMOS gates {point['slopes']['gates'] / 1e6:.1f} MHz/V per gate at code 0, VTUNE {LOW_VTUNE} V; "
        f"{100 * bias:.1f}% of the gates' frequency noise at 1 MHz comes from the bias")
    print(f"pn_gates_1m_dbc = {terms.dbc(terms.frequency_modulation(density, 1e6)):.6g}")
    print(f"pn_vgn_1m_dbc = {terms.dbc(terms.frequency_modulation(density * bias, 1e6)):.6g}")
    return 0


def estimate(work, point, options, netlist_text):
    """The impulse part at one point added to its modulation terms; the figures of that point."""
    counts = [8, 16, 32, 64] if options.converge else [options.count]
    by_count = {}
    for count in counts:
        sensitivity, reference, stop = impulses(work, point, count, options.runs, options.workers)
        by_count[count] = isf.rms(sensitivity)
        say(f"{count} impulses: rms phase step {by_count[count] * 1e-15:.5g} rad per fC")
    if options.converge:
        say(f"the rms settles within 2% at {isf.settled(by_count)} impulses")
    ltv_parts, other, samples, power_mw = ltv_terms(work, point, sensitivity, reference, stop,
                                                    netlist_text, options.workers)

    # add the parts at each offset
    amplitude = 0.5 * (numpy.max(samples["vd"]) - numpy.min(samples["vd"]))
    capacitance = 1 / ((2 * math.pi * point["frequency"]) ** 2 * circuit.COIL_HENRY)
    gamma_rms = isf.rms(sensitivity) * capacitance * amplitude
    figures = {}
    for offset in OFFSETS:
        modulation, modulation_total = fm_terms(point, offset)
        parts = dict(ltv_parts[offset], **modulation)
        total = terms.total(ltv_parts[offset]) + modulation_total
        label = {1e5: "100k", 1e6: "1m", 1e7: "10m"}[offset]
        figures[f"pn_{label}_dbc"] = terms.dbc(total)
        if offset == 1e6:
            for name, value in parts.items():
                figures[f"pn_term_{name}_dbc"] = terms.dbc(value)
    figures["fom_dbc"] = terms.figure_of_merit(figures["pn_1m_dbc"], point["frequency"], 1e6, power_mw)
    figures["worst_code"] = point["code"]
    figures["worst_vtune_v"] = point["vtune"]
    figures["carrier_ghz"] = point["frequency"] / 1e9
    figures["kvco_mhz_per_v"] = point["kvco"] / 1e6
    figures["isf_rms"] = gamma_rms
    figures["tank_noise_pa_rthz"] = math.sqrt(other) * 1e12
    figures["core_power_mw"] = power_mw
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=32, help="impulses across the cycle")
    parser.add_argument("--runs", type=int, default=4, help="ngspice runs that share the impulses")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--converge", action="store_true",
                        help="double the impulse count from 8 until the rms moves by less than 2%%")
    parser.add_argument("--gates-only", action="store_true",
                        help="only the NMOS gate term at code 0 and VTUNE 0.1 V, and the bias's share of it")
    options = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")) / "phase_noise"
    netlist_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if options.gates_only:
        say("NMOS gate term, an LTV model estimate")
        return gate_terms(work, options.workers, netlist_text)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    say(f"phase noise at corner {corner}, an LTV model estimate")

    # modulation part at every point
    points = fm_points(work, options.workers)
    for point in points:
        point["level"] = round(point["vtune"], 3)
    fm_noise(work, points, netlist_text, options.workers)
    for point in points:
        _, point["fm_total"] = fm_terms(point, 1e6)
        point["fm_dbc"] = terms.dbc(point["fm_total"])
        say(f"code {point['code']} VTUNE {point['vtune']:.3f} V: {point['frequency'] / 1e9:.4f} GHz, "
            f"modulation terms {point['fm_dbc']:.1f} dBc/Hz at 1 MHz (LTV model estimate)")
    worst = terms.worst(points, "fm_dbc")
    say(f"worst point: code {worst['code']} at VTUNE {worst['vtune']:.3f} V")

    figures = estimate(work, worst, options, netlist_text)
    say("slopes of every point, per node")
    for point in points:
        say(f"code {point['code']} VTUNE {point['vtune']:.3f} V: K_VCO {point['kvco'] / 1e6:.1f} MHz/V, "
            f"NMOS gate {point['slopes']['gates'] / 1e6:.1f} MHz/V, VTAIL {point['slopes']['vtail'] / 1e6:.1f} MHz/V, "
            f"varactor gate {point['slopes']['varactors'] / 1e6:.1f} MHz/V, "
            f"tail current {point['slopes']['tail'] / 1e9:.2f} MHz/mA, modulation {point['fm_dbc']:.1f} dBc/Hz")
    say("every phase-noise figure below is an LTV model estimate, since ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
