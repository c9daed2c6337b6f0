"""Core device stress include for the wake decks."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "benches", "harness.spice")
CELLS = [os.path.join(ROOT, "cells", name) for name in ("satlo.spice", "satlo_core.spice")]
OUTPUT = os.path.join(ROOT, "benches", "core_stress.spice")
KIT = "sky130_fd_pr__"
MOS = re.compile(KIT + r"[np]fet_\w+$")
PAIRS = (("g", "s", "gate-source"), ("g", "d", "gate-drain"), ("d", "s", "drain-source"))
GROUND = "0"


class StressError(Exception):
    pass


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s\$\s|;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_words(line):
    """Name, nodes and model of an X line, parameters dropped."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise StressError(f"instance line too short: {line!r}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def parse(text):
    """Subcircuits {name: (ports, instance lines)} and the top-level instance lines."""
    subcircuits, top, inside = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise StressError(f"nested .subckt {words[1]}")
            inside = words[1].lower()
            subcircuits[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if inside is None:
                raise StressError(".ends with no .subckt")
            inside = None
        elif keyword[0] in "xm":
            (subcircuits[inside][1] if inside else top).append(line)
    if inside is not None:
        raise StressError(f".subckt {inside} has no .ends")
    return subcircuits, top


def flatten(subcircuits, cell, path, nets):
    """Yield (device path, {d, g, s}) for every MOS below cell, nodes as ngspice names them."""
    ports, lines = subcircuits[cell]

    def node(name):
        if name in nets:
            return nets[name]
        return GROUND if name in ("0", "gnd") else f"{path}.{name}"

    for line in lines:
        name, nodes, model = instance_words(line)
        if MOS.match(model):
            if len(nodes) != 4:
                raise StressError(f"{path}.{name}: a MOS needs 4 nodes, got {len(nodes)}")
            yield f"{path}.{name}", dict(zip("dgsb", map(node, nodes)))
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(nodes) != len(inner_ports):
                raise StressError(f"{path}.{name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
            yield from flatten(subcircuits, model, f"{path}.{name}", dict(zip(inner_ports, map(node, nodes))))
        elif not model.startswith(KIT):
            raise StressError(f"{path}.{name}: no .subckt {model} in the files read")


def core_devices(harness_text, cell_texts, top="satlo", core="satlo_core"):
    """Every MOS of the core, reached from the harness's instance of the macro."""
    subcircuits = {}
    for text in cell_texts:
        subcircuits.update(parse(text)[0])
    for needed in (top, core):
        if needed not in subcircuits:
            raise StressError(f"no .subckt {needed}")
    macros = [instance_words(line) for line in parse(harness_text)[1] if instance_words(line)[2] == top]
    if len(macros) != 1:
        raise StressError(f"the harness has {len(macros)} instances of {top}, expected 1")
    macro, macro_nodes, _ = macros[0]
    top_ports, top_lines = subcircuits[top]
    if len(macro_nodes) != len(top_ports):
        raise StressError(f"{macro}: {len(macro_nodes)} nodes for the {len(top_ports)} ports of {top}")
    top_nets = dict(zip(top_ports, macro_nodes))

    def top_node(name):
        return top_nets.get(name, GROUND if name in ("0", "gnd") else f"{macro}.{name}")

    devices = []
    for line in top_lines:
        name, nodes, model = instance_words(line)
        if model == core:
            core_ports = subcircuits[core][0]
            if len(nodes) != len(core_ports):
                raise StressError(f"{macro}.{name}: {len(nodes)} nodes for the {len(core_ports)} ports of {core}")
            devices += flatten(subcircuits, core, f"{macro}.{name}", dict(zip(core_ports, map(top_node, nodes))))
    if not devices:
        raise StressError(f"no MOS found under {core}")
    return devices


def terminal_pairs(nodes):
    """(first node, second node, label) of each distinct pair of one device's terminals."""
    pairs = []
    for first, second, words in PAIRS:
        if nodes[first] != nodes[second]:
            pairs.append((nodes[first], nodes[second], words))
    return pairs


def voltage(node):
    return f"v({node})"


def difference(first, second):
    if second == GROUND:
        return voltage(first)
    if first == GROUND:
        return voltage(second)
    return f"{voltage(first)} - {voltage(second)}"


def include_text(devices, supply="vddm"):
    nodes = sorted({node for _, terminals in devices for node in terminals.values()} - {GROUND} | {supply})
    lines = [f"* made by benches/core_stress.py from cells/satlo.spice and cells/satlo_core.spice, "
             f"{len(devices)} MOS devices", ""]
    lines.append("* keep every core device node")
    for start in range(0, len(nodes), 6):
        lines.append(".save " + " ".join(voltage(node) for node in nodes[start:start + 6]))
    lines += ["", ".control", "* find each device's worst terminal pair over the run", "let vdev_worst = 0",
              "set vdev_where = none"]
    for device, terminals in devices:
        lines += ["", "let vdev_device = 0"]
        for first, second, words in terminal_pairs(terminals):
            lines += [f"let vdev_now = vecmax(abs({difference(first, second)}))",
                      "let vdev_device = max(vdev_device, vdev_now)",
                      "if vdev_now > vdev_worst",
                      "  let vdev_worst = vdev_now",
                      f"  set vdev_where = {device}:{words}",
                      "end"]
        lines.append(f"echo \"vdev {device} $&vdev_device V\"")
    lines += ["",
              "* hold the worst to 1.95 V or the supply, whichever is higher",
              f"let vdev_bound = max(1.95, vecmax({voltage(supply)}))",
              "let vdev_margin_mv = 1000 * (vdev_bound - vdev_worst)",
              "echo \"vdev worst $vdev_where at $&vdev_worst V against $&vdev_bound V\"",
              "echo \"vdev_margin_mv = $&vdev_margin_mv\"",
              ".endc", ""]
    return "\n".join(lines)


def generate():
    with open(HARNESS) as handle:
        harness = handle.read()
    texts = []
    for path in CELLS:
        with open(path) as handle:
            texts.append(handle.read())
    return include_text(core_devices(harness, texts))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail when the committed include is stale")
    args = parser.parse_args(argv[1:])
    try:
        text = generate()
    except (OSError, StressError) as error:
        print(f"core_stress: failed: {error}", file=sys.stderr)
        return 1
    if args.check:
        try:
            with open(OUTPUT) as handle:
                stale = handle.read() != text
        except OSError:
            stale = True
        print(f"core_stress: {OUTPUT} is {'stale' if stale else 'current'}")
        return int(stale)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    print(f"core_stress: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
