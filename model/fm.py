"""Frequency modulation from the slow nodes at which the core senses its bias.

Noise on a slow node is common-mode across the balanced tank and far below
the carrier, so it reaches the phase as frequency modulation,
L(f_m) = S_f / (2 f_m^2), with S_f the density of sum_i (df/dV_i) v_i. Each
slope is a partial derivative at one group of core pins, read on the
oscillating core from a pair of static steps, and the sum is formed once in
a .noise run so that noise from a shared source adds as voltages.
"""

import numpy

from model import circuit, spice, waveform

# Steps of each group, about 0.1% of frequency each. The varactor gates and
# the bank units have no pin, so a small current into each node moves them.
STEPS = {
    "gates": ("VSTEP_VGN", 0.02),
    "vtail": ("VSTEP_VTAIL", 0.005),
    "varactors": ("IVAR", 5e-6),
    "bank_on": ("IBANK_ON", 0.4e-6),
    "bank_off": ("IBANK_OFF", 0.4e-6),
    "tail": ("ITAIL", 30e-6),
}
UNITS = {0: ["xu0"], 1: ["xu1a", "xu1b"], 2: ["xu2a", "xu2b", "xu2c", "xu2d"]}

FIRST_SETTLE = 70.37e-9
SETTLE = 5e-9
WINDOW = 3e-9
VTUNE_SETTLE = 15e-9
RAMP = 100e-9
EDGE = 100e-12


def unit_nodes(code, on):
    """Both plate nodes of every bank unit that the code turns on (or off)."""
    bits = circuit.code_bits(code)
    return [f"xcore.{unit}.{side}" for bit in range(3) if bits[bit] == on
            for unit in UNITS[bit] for side in ("left", "right")]


def groups(code, only=None):
    """Node groups stepped together, and the nodes that each group moves."""
    found = {"vtail": ["vtail_core"], "varactors": ["xcore.varp", "xcore.varn"]}
    for name, on in (("bank_on", 1), ("bank_off", 0)):
        nodes = unit_nodes(code, on)
        if nodes:
            found[name] = nodes
    found["tail"] = []

    # The gates follow their pin through about 10 ns of RC, so they are stepped
    # last, where their slow return disturbs no other group's windows.
    found["gates"] = ["xcore.gaten1", "xcore.gaten2"]
    return {name: nodes for name, nodes in found.items() if only is None or name in only}


def states(code, levels, only=None):
    """The sequence of steady states of one staircase run.

    Each VTUNE level starts with the base state and then steps every group up
    and down in turn.
    """
    sequence = []
    for level in levels:
        sequence.append({"vtune": level, "group": None, "sign": 0})
        for group in groups(code, only):
            for sign in (1, -1):
                sequence.append({"vtune": level, "group": group, "sign": sign})
    return sequence


def timeline(sequence, shift=0.0):
    """Start, read window start and end of each state."""
    times, start = [], shift
    for index, state in enumerate(sequence):
        if index == 0:
            settle = FIRST_SETTLE
        elif state["vtune"] != sequence[index - 1]["vtune"]:
            settle = VTUNE_SETTLE
        else:
            settle = SETTLE
        times.append((start, start + settle, start + settle + WINDOW))
        start += settle + WINDOW
    return times


def pwl(points):
    """A PWL source value from (time, level) steps with short edges."""
    text, last = ["0", f"{points[0][1]:.6g}"], points[0][1]
    for time, level in points[1:]:
        if level != last:
            text += [f"{time:.6g}", f"{last:.6g}", f"{time + EDGE:.6g}", f"{level:.6g}"]
            last = level
    return "pwl(" + " ".join(text) + ")"


def source_levels(sequence, times, source, ramp_to=None):
    """PWL points of one stepped source over the staircase."""
    points = []
    for state, (start, _, _) in zip(sequence, times):
        if source == "VVT":
            level = state["vtune"]
        else:
            group = state["group"]
            level = STEPS[group][1] * state["sign"] if group and STEPS[group][0] == source else 0.0
        points.append((start, level))
    text = pwl(points)
    if ramp_to is not None:
        end = times[-1][2]
        text = text[:-1] + f" {end:.6g} {points[-1][1]:.6g} {end + RAMP:.6g} {ramp_to:.6g})"
    return text


def staircase_deck(code, levels, ramp=False, only=None, shift=0.0):
    """Deck of one oscillating run through every state, with an optional VTUNE ramp to 1.5 V."""
    sequence = states(code, levels, only)
    times = timeline(sequence, shift)
    stop = times[-1][2] + (RAMP + 2e-9 if ramp else 0.0)
    node_groups = groups(code, only)
    steps = {name: source_levels(sequence, times, name) for name in ("VSTEP_VGN", "VSTEP_VTAIL")}
    vtune = source_levels(sequence, times, "VVT", ramp_to=1.5 if ramp else None)
    lines = [f"satlo model staircase code {code}", circuit.header(),
             circuit.macro(code, vtune, loads=False, steps=steps),
             "* kick the tank off its balance point",
             "IKICK tankp tankn pulse(0 200u 0.1n 50p 50p 100p)"]
    for name in ("IVAR", "IBANK_ON", "IBANK_OFF", "ITAIL"):
        group = [key for key, (source, _) in STEPS.items() if source == name][0]
        nodes = node_groups.get(group, [])
        if name == "ITAIL":
            nodes = ["xcore.tail"] if "tail" in node_groups else []
        if not nodes:
            continue
        value = source_levels(sequence, times, name)
        for index, node in enumerate(nodes):
            lines.append(f"{name}{index} 0 {node} {value}")
    saves = ["tankp", "tankn", "vtune"] + [node for name in node_groups for node in node_groups[name]]
    means = []
    for name, nodes in node_groups.items():
        if nodes:
            means.append(f"let mean_{name} = ({' + '.join(f'v({node})' for node in nodes)}) / {len(nodes)}")
    columns = " ".join(["vd", "v(vtune)"] + [f"mean_{name}" for name, nodes in node_groups.items() if nodes])
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(dict.fromkeys(saves)),
              f"tran 5p {stop:.6g} 0 5p",
              "let vd = v(tankp) - v(tankn)"] + means + [
              f"wrdata staircase.dat {columns}",
              spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n", sequence, times


def window(time, diff, start, end):
    """Rising crossings of the tank voltage inside a read window, whole cycles only."""
    rises = waveform.crossings(time, diff, 1)
    rises = rises[(rises >= start) & (rises <= end)]
    if len(rises) < 4:
        raise waveform.ModelError(f"only {len(rises)} rising crossings in {start:.4g} to {end:.4g} s")
    return rises[0], rises[-1], (len(rises) - 1) / (rises[-1] - rises[0])


def cycle_mean(time, values, start, end):
    """Mean of a sampled node over a span of whole cycles."""
    inside = (time > start) & (time < end)
    span_time = numpy.concatenate(([start], time[inside], [end]))
    span_values = numpy.interp(span_time, time, values)
    return numpy.trapezoid(span_values, span_time) / (end - start)


def slopes(table, code, sequence, times, only=None):
    """Frequency and partial slopes at each VTUNE level of a staircase run.

    Returns one dict per level: frequency, vtune, and for each group its slope
    per node in Hz/V (per ampere of tail current for the group tail).
    """
    time = numpy.asarray(table["time"])
    diff = numpy.asarray(table["vd"])
    reads = []
    for state, (_, start, end) in zip(sequence, times):
        first, last, frequency = window(time, diff, start, end)
        means = {name: cycle_mean(time, numpy.asarray(table[name]), first, last)
                 for name in table if name not in ("time", "vd")}
        reads.append(dict(state, frequency=frequency, means=means))
    node_groups = groups(code, only)
    levels = []
    for level in dict.fromkeys(state["vtune"] for state in sequence):
        here = [read for read in reads if read["vtune"] == level]
        base = [read for read in here if read["group"] is None][0]
        result = {"vtune": base["means"]["v(vtune)"], "vtune_set": level, "frequency": base["frequency"], "slopes": {}}
        for group, nodes in node_groups.items():
            up = [read for read in here if read["group"] == group and read["sign"] > 0][0]
            down = [read for read in here if read["group"] == group and read["sign"] < 0][0]
            change = up["frequency"] - down["frequency"]
            if group == "tail":
                # Current into the tail node leaves the pair with that much less.
                result["slopes"][group] = -change / (2 * STEPS[group][1])
            else:
                moved = up["means"]["mean_" + group] - down["means"]["mean_" + group]
                result["slopes"][group] = change / moved / len(nodes)
        levels.append(result)
    return levels


def tuning_curve(table, start):
    """Frequency against VTUNE over the ramp, cycle by cycle, and its local slope."""
    time = numpy.asarray(table["time"])
    rises = waveform.crossings(time, numpy.asarray(table["vd"]), 1)
    rises = rises[rises >= start]
    if len(rises) < 50:
        raise waveform.ModelError(f"only {len(rises)} cycles on the VTUNE ramp")
    frequency = 1 / numpy.diff(rises)
    vtune = numpy.array([cycle_mean(time, numpy.asarray(table["v(vtune)"]), a, b)
                         for a, b in zip(rises[:-1], rises[1:])])
    return vtune, frequency


def local_slope(vtune, frequency, centre, span=0.1):
    """Least-squares df/dVTUNE of the cycles within span/2 of centre, or None with too few."""
    inside = numpy.abs(vtune - centre) <= span / 2
    if inside.sum() < 5:
        return None
    return float(numpy.polyfit(vtune[inside], frequency[inside], 1)[0])


def steepest(vtune, frequency, span=0.1):
    """VTUNE of the steepest tuning, from least-squares slopes over a sliding span."""
    best, best_slope = None, 0.0
    for centre in numpy.arange(vtune.min() + span / 2, vtune.max() - span / 2, 0.01):
        slope = local_slope(vtune, frequency, centre, span)
        if slope is not None and (best is None or slope < best_slope):
            best, best_slope = float(centre), slope
    if best is None:
        raise waveform.ModelError("the VTUNE ramp has too few cycles for a slope")
    return best, best_slope


def tail_device(netlist_text):
    """The tail device's instance line of the core, with its nodes renamed for a replica."""
    for fields, nodes, model in circuit.core_devices(netlist_text):
        if "nfet" in model and nodes[1] == "vtail" and {nodes[0], nodes[2]} == {"vss", "tail"}:
            return " ".join(["XTAILCOPY", "tdrain", "tgate", "0", "0"] + fields[5:])
    raise waveform.ModelError("no tail device with its gate on VTAIL in satlo_core")


def term_group(group):
    """The printed term that a stepped group belongs to; the on and off bank units make one."""
    return "bank" if group.startswith("bank") else group


def weighted_sum(name, terms):
    """Controlled sources in series that form sum_i (df/dV_i) v_i in MHz, and its node."""
    lines, previous = [], "0"
    for index, (node, slope) in enumerate(terms):
        here = f"fm_{name}_{index}"
        lines.append(f"EFM_{name}_{index} {here} {previous} {node} 0 {slope / 1e6:.9g}")
        previous = here
    lines.append(f"RFM_{name} {previous} 0 1meg noisy=0")
    return lines, previous


def noise_deck(code, level, node_slopes, netlist_text):
    """Deck of the awake .noise runs on the weighted sums of the slow nodes.

    node_slopes maps each group to (nodes, slope per node in Hz/V). The sums
    are formed by chains of controlled sources in MHz per volt, the total over
    every group first and then each group alone. A copy of the tail device,
    biased at the operating point of the core's own, gives the density of
    its channel current, which no node carries.
    """
    lines = [f"satlo model noise code {code}", circuit.header(),
             circuit.macro(code, level, loads=True), circuit.awake_hold()]
    outputs = {"total": [(node, slope) for nodes, slope in node_slopes.values() for node in nodes]}
    for group, (nodes, slope) in node_slopes.items():
        outputs.setdefault(term_group(group), []).extend((node, slope) for node in nodes)
    for name, terms in outputs.items():
        chain, outputs[name] = weighted_sum(name, terms)
        lines += chain
    lines += ["* tail device copy for its own channel noise",
              "VTGATE tgate 0 0.8",
              "* input of every noise run, which only names a source",
              "VNOISEIN noisein 0 dc 0 ac 1",
              "RNOISEIN noisein 0 1k noisy=0",
              "VTDRAIN tdsrc 0 0.3",
              "VTSENSE tdsrc tdrain 0",
              "HTAIL htail 0 VTSENSE 1",
              "RHTAIL htail 0 1meg noisy=0",
              tail_device(netlist_text)]
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"] + circuit.awake_report() + [
               "let gate_bias = v(vtail_core)", "let drain_bias = v(xcore.tail)",
               'echo "op_vtail $&gate_bias op_tail $&drain_bias"',
               "alter vtgate dc = $&gate_bias", "alter vtdrain dc = $&drain_bias"]
    plot = 1
    for name, node in outputs.items():
        control += [f"noise v({node}) VNOISEIN dec 10 100k 10meg 1",
                    f"setplot noise{plot}", f"wrdata fm_{name}.dat all"]
        plot += 2
    control += ["noise v(htail) VNOISEIN dec 10 100k 10meg 1", f"setplot noise{plot}", "wrdata tail_current.dat all",
                spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines + control) + "\n", list(outputs)
