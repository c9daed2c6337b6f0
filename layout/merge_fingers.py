# Merge the fingers of the extracted core
"""Fold parallel MOS fingers of an extracted netlist into one instance each.

Magic writes one device per finger, which makes a transistor run of the whole
macro several times slower and its operating point harder to find. Fingers of
one model, width and length on the same gate, bulk and pair of channel nets
become one instance with m equal to their count, and the junction areas and
perimeters that Magic gave to each channel net are shared out over them, so
the sums stay those of the extraction. A net that the extraction names
INSTANCE_NET after a subcircuit instance of the schematic is renamed
INSTANCE.NET, so that a probe such as v(xdut.xcore.xu0.left) reaches it in
the schematic and in the extracted core alike. Every other line is kept.
"""
import argparse
import collections
import sys

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def parse_mos(fields):
    """Return the nets, model and parameters of a MOS line, or None for another device."""
    if not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise ValueError("unreadable MOS parameter %r in %s" % (item, fields[0]))
        params[key.lower()] = float(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError("MOS %s lacks %s" % (fields[0], key))
    if params.get("m", 1) != 1:
        raise ValueError("MOS %s already has m" % fields[0])
    return fields[1:5], fields[5], params


def instances(schematic, cell):
    """Return the names of the subcircuit instances of a cell in a schematic file."""
    found = {}
    current = None
    with open(schematic) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                current = fields[1].lower()
                found.setdefault(current, [])
            elif word == ".ends":
                current = None
            elif current is not None and word.startswith("x"):
                model = [field for field in fields[1:] if "=" not in field][-1].lower()
                found[current].append((word, model))
    if cell not in found:
        raise ValueError("no subckt %s in %s" % (cell, schematic))
    return {name for name, model in found[cell] if model in found}


def rename(line, names):
    """Rename INSTANCE_NET nets of the given instances to INSTANCE.NET."""
    def swap(word):
        head, _, tail = word.partition("_")
        return head + "." + tail if head.lower() in names and tail else word
    return " ".join(swap(field) if "=" not in field else field for field in line.split(" "))


def merge(lines):
    """Return the merged netlist lines and the finger and instance counts."""
    groups = collections.OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        fields = line.split()
        device = parse_mos(fields) if fields else None
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        (drain, gate, source, bulk), model, params = device
        fingers += 1
        channel = tuple(sorted((drain, source)))
        key = (model, channel, gate, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"count": 0, "area": collections.Counter(), "perimeter": collections.Counter(), "at": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += params["ad"]
        group["area"][source] += params["as"]
        group["perimeter"][drain] += params["pd"]
        group["perimeter"][source] += params["ps"]

    # write one instance for each group where its first finger stood
    for index, ((model, channel, gate, bulk, w, l), group) in enumerate(groups.items()):
        count = group["count"]
        drain, source = channel
        share = 2 if drain == source else 1
        ad = group["area"][drain] / count / share
        as_ = group["area"][source] / count / share
        pd = group["perimeter"][drain] / count / share
        ps = group["perimeter"][source] / count / share
        out[group["at"]] = "XM%d %s %s %s %s %s w=%g l=%g ad=%.6g as=%.6g pd=%.6g ps=%.6g m=%d" % (
            index, drain, gate, source, bulk, model, w, l, ad, as_, pd, ps, count)
    return out, fingers, len(groups)


def fold(lines, names):
    """Rename the instance nets of every device line, then merge the fingers."""
    renamed = [rename(line.rstrip("\n"), names) if line.strip() and not line.startswith(("*", ".")) else line
               for line in lines]
    return merge(renamed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--schematic", required=True, help="schematic whose instance names the nets keep")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit("merge_fingers: no .subckt in %s" % args.extracted)
    names = instances(args.schematic, args.cell.lower())
    out, fingers, instances_count = fold(lines, names)
    if fingers == 0:
        sys.exit("merge_fingers: no MOS finger in %s" % args.extracted)
    with open(args.merged, "w") as handle:
        handle.write("* generated by layout/merge_fingers.py from %s\n" % args.extracted)
        handle.write("\n".join(out) + "\n")
    print("merged %d MOS fingers into %d instances, wrote %s" % (fingers, instances_count, args.merged))


if __name__ == "__main__":
    main()
