# satlo core layout
import argparse
import math
import os

try:
    import klayout.db as db
except ImportError:
    import pya as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["met1", "met2", "met3", "met4", "met5"]

# cut size, cut space, lower and upper metal enclosure
VIA = {
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("satlo_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABEL[metal])).insert(db.DText(text, snap(x), snap(y)))


def cut_grid(x1, y1, x2, y2, size, space):
    """Return the boxes of a centred array of square cuts, on whole grid steps."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
    step = round((size + space) / 0.005)
    width = round(size / 0.005)
    x0 = round((x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2) / 0.005)
    y0 = round((y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2) / 0.005)
    grid = []
    for i in range(nx):
        for j in range(ny):
            x, y = (x0 + i * step) * 0.005, (y0 + j * step) * 0.005
            grid.append((x, y, x + width * 0.005, y + width * 0.005))
    return grid


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centre an array of square cuts in the box; return the cut count."""
    grid = cut_grid(x1, y1, x2, y2, size, space)
    for cut in grid:
        box(layer, *cut)
    return len(grid)


def stack(x1, y1, x2, y2, low, high):
    """Fill the box on every metal from low to high and join them with via arrays; return cut counts."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    first, last = METALS.index(low), METALS.index(high)
    counts = {}
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        name = "via%d" % (index + 1)
        size, space, below, above = VIA[name]
        inset = max(below, above)
        counts[name] = cuts(name, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)
    return counts


def strip_contacts(x1, y1, x2, y2):
    """Contact a 0.3 um source/drain or tap strip from diffusion up to met1."""
    cx = (x1 + x2) / 2
    cuts("licon", cx - 0.085, y1 + 0.06, cx + 0.085, y2 - 0.06, 0.17, 0.17)
    box("li", cx - 0.085, y1 - 0.02, cx + 0.085, y2 + 0.02)
    cuts("mcon", cx - 0.085, y1 + 0.04, cx + 0.085, y2 - 0.04, 0.17, 0.19)
    box("met1", cx - 0.115, y1 - 0.03, cx + 0.115, y2 + 0.03)


def gate_contact(cx, cy):
    """Contact a poly bar at (cx, cy) up to a met1 pad 0.4 x 0.3."""
    box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box("npc", cx - 0.3, cy - 0.185, cx + 0.3, cy + 0.185)
    box("li", cx - 0.165, cy - 0.115, cx + 0.165, cy + 0.115)
    box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box("met1", cx - 0.2, cy - 0.15, cx + 0.2, cy + 0.15)


def tap_strip(x1, y1, x2, y2, implant):
    """Draw a substrate (psdm) or well (nsdm) tap with its contacts and a met1 cover."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    box("tap", x1, y1, x2, y2)
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    box("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def mos(x0, y0, finger, length, fingers, implant, bar="top", sd=0.3):
    """Draw fingers joined by one poly bar; return the strip centres and the gate contact."""
    xr = x0 + fingers * length + (fingers + 1) * sd
    box("diff", x0, y0, xr, y0 + finger)
    box(implant, x0 - 0.125, y0 - 0.125, xr + 0.125, y0 + finger + 0.125)
    strips = []
    for i in range(fingers + 1):
        xs = x0 + i * (sd + length)
        strip_contacts(xs, y0, xs + sd, y0 + finger)
        strips.append(xs + sd / 2)
        if i < fingers:
            if bar == "top":
                box("poly", xs + sd, y0 - 0.13, xs + sd + length, y0 + finger + 0.36)
            else:
                box("poly", xs + sd, y0 - 0.36, xs + sd + length, y0 + finger + 0.13)
    cx = (x0 + xr) / 2
    gx1, gx2 = min(x0 + sd, cx - 0.2), max(xr - sd, cx + 0.2)
    gy = y0 + finger + 0.36 if bar == "top" else y0 - 0.69
    box("poly", gx1, gy, gx2, gy + 0.33)
    cy = gy + 0.165
    gate_contact(cx, cy)
    return strips, (cx, cy), xr


def mim(x1, y1, w, l, plate_tab=0.0, tab_side="left", via4=False):
    """Draw cap_mim_m3_1 with capm at (x1, y1); return the plate box, the top box and the via counts.

    Magic's MIM contact and via4 share met4 and may not overlap once grown
    by their enclosures, so via4 stands in rows 3.2 um apart and the via3
    cuts keep 0.4 um clear of every via4 cut.
    """
    box("capm", x1, y1, x1 + w, y1 + l)
    px1, px2 = x1 - 0.5, x1 + w + 0.5
    if tab_side == "left":
        px1 -= plate_tab
    else:
        px2 += plate_tab
    box("met3", px1, y1 - 0.5, px2, y1 + l + 0.5)
    top_plate = (x1 + 0.2, y1 + 0.2, x1 + w - 0.2, y1 + l - 0.2)
    box("met4", *top_plate)
    upper = []
    if via4:
        upper = [cut for cut in cut_grid(top_plate[0] + 0.19, top_plate[1] + 0.19, top_plate[2] - 0.19, top_plate[3] - 0.19, 0.8, 0.8)]
        rows = sorted({cut[1] for cut in upper})
        upper = [cut for cut in upper if rows.index(cut[1]) % 2 == 0]
        for cut in upper:
            box("via4", *cut)
    lower = 0
    for cut in cut_grid(x1 + 0.3, y1 + 0.3, x1 + w - 0.3, y1 + l - 0.3, 0.2, 0.2):
        if any(cut[0] < u[2] + 0.4 and cut[2] > u[0] - 0.4 and cut[1] < u[3] + 0.4 and cut[3] > u[1] - 0.4 for u in upper):
            continue
        box("via3", *cut)
        lower += 1
    return (px1, y1 - 0.5, px2, y1 + l + 0.5), top_plate, {"via3": lower, "via4": len(upper)}


def res_high_po(x1, y1, w, l, vertical=True):
    """Draw a straight res_high_po with 2.2 um heads; return the two met1 head pads.

    rpm must be 1.27 um wide, so it grows past 0.2 um around a narrow body.
    """
    head = 2.2
    if vertical:
        box("poly", x1, y1 - head, x1 + w, y1 + l + head)
        box("polyres", x1, y1, x1 + w, y1 + l)
        for layer in ("rpm", "psdm", "npc"):
            grow = max(0.2, (1.27 - w) / 2) if layer == "rpm" else 0.2
            box(layer, x1 - grow, y1 - head - 0.2, x1 + w + grow, y1 + l + head + 0.2)
    else:
        box("poly", x1 - head, y1, x1 + l + head, y1 + w)
        box("polyres", x1, y1, x1 + l, y1 + w)
        for layer in ("rpm", "psdm", "npc"):
            grow = max(0.2, (1.27 - w) / 2) if layer == "rpm" else 0.2
            box(layer, x1 - head - 0.2, y1 - grow, x1 + l + head + 0.2, y1 + w + grow)
    slots = max(1, math.floor(0.5 + (w - 0.33) / 0.36))
    span = slots * 0.19 + (slots - 1) * 0.17
    pads = []
    for a, b in ((-head, 0.0), (l, l + head)):
        if vertical:
            sx = x1 + (w - span) / 2
            for i in range(slots):
                box("licon", sx + i * 0.36, y1 + a + 0.1, sx + i * 0.36 + 0.19, y1 + b - 0.1)
            lx1, lx2 = sx, sx + span
            box("li", lx1, y1 + a + 0.02, lx2, y1 + b - 0.02)
            cuts("mcon", lx1, y1 + a + 0.1, lx2, y1 + b - 0.1, 0.17, 0.19)
            pad = (lx1 - 0.03, y1 + a + 0.04, lx2 + 0.03, y1 + b - 0.04)
        else:
            sy = y1 + (w - span) / 2
            for i in range(slots):
                box("licon", x1 + a + 0.1, sy + i * 0.36, x1 + b - 0.1, sy + i * 0.36 + 0.19)
            ly1, ly2 = sy, sy + span
            box("li", x1 + a + 0.02, ly1, x1 + b - 0.02, ly2)
            cuts("mcon", x1 + a + 0.1, ly1, x1 + b - 0.1, ly2, 0.17, 0.19)
            pad = (x1 + a + 0.04, ly1 - 0.03, x1 + b - 0.04, ly2 + 0.03)
        box("met1", *pad)
        pads.append(pad)
    return pads



# pairs and tail

FINGER = 5.0
TAIL_FINGER = 14.0
SD = 0.3
STRAPS = []


def gate_pad(cx, cy):
    """Contact a poly bar up to a met1 pad 0.26 wide that fits between two source strips."""
    box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box("li", cx - 0.165, cy - 0.115, cx + 0.165, cy + 0.115)
    box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box("met1", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)


def via1_at(cx, cy):
    box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)


def finger_row(x0, y, length, units, implant, bus, bus_edge, pad=gate_pad, height=FINGER):
    """Draw two-finger units sharing their sources, between end dummies; return drains and pads.

    B units and both dummies take their gate bar on the bus side, A units on the far side.
    Sources, outer strips and the dummy gates run on met1 to bus_edge.
    """
    pitch = SD + length
    count = 2 * len(units) + 2
    xr = x0 + count * length + (count + 1) * SD
    far = "top" if bus == "bottom" else "bottom"
    box("diff", x0, y, xr, y + height)
    box(implant, x0 - 0.125, y - 0.125, xr + 0.125, y + height + 0.125)

    def strip(i):
        return x0 + i * pitch + SD / 2

    def finger(i, side):
        fx = x0 + SD + i * pitch
        if side == "top":
            box("poly", fx, y - 0.13, fx + length, y + height + 0.36)
        else:
            box("poly", fx, y - 0.36, fx + length, y + height + 0.13)
        return fx

    def bar(xa, xb, side):
        gy = y + height + 0.36 if side == "top" else y - 0.69
        box("poly", xa, gy, xb, gy + 0.33)
        return gy + 0.165

    # contact every strip
    for i in range(count + 1):
        strip_contacts(strip(i) - SD / 2, y, strip(i) + SD / 2, y + height)

    # cover the bar rows with npc
    for side in [bus] + ([far] if "A" in units else []):
        ny = y + height + 0.34 if side == "top" else y - 0.71
        box("npc", x0, ny, xr, ny + 0.37)

    # join each unit's fingers
    result = {"A": [], "B": [], "padA": [], "padB": [], "y": y}
    for j, device in enumerate(units):
        side = bus if device == "B" else far
        left = finger(1 + 2 * j, side)
        right = finger(2 + 2 * j, side) + length
        cy = bar(left, right, side)
        cx = strip(2 + 2 * j)
        pad(cx, cy)
        result[device].append(cx)
        result["pad" + device].append((cx, cy))
        box("met1", cx - 0.13, y - 0.03, cx + 0.13, y + height + 0.03)

    # run sources and outer strips to the bus
    edge = y if bus == "bottom" else y + height
    for i in [0, count] + list(range(1, count, 2)):
        box("met1", strip(i) - 0.115, edge, strip(i) + 0.115, bus_edge)

    # tie the end dummies to the bus
    width = max(0.33, length)
    for i, outer, inner in ((0, 0, 1), (count - 1, count, count - 1)):
        fx = finger(i, bus)
        xa = fx + length - width if i == 0 else fx
        cy = bar(xa, xa + width, bus)
        pad(xa + width / 2, cy)
        xs = sorted((strip(outer), strip(inner)))
        pad_edge = cy + 0.16 if bus == "bottom" else cy - 0.16
        box("met1", xs[0] - 0.115, pad_edge, xs[1] + 0.115, bus_edge)
    return result


def drain_vias(row, drains, y1, y2):
    """Via the drain strips of a row up to a met2 line from y1 to y2."""
    y1, y2 = max(y1, row["y"] - 0.03), min(y2, row["y"] + FINGER + 0.03)
    for cx in row[drains]:
        cuts("via1", cx - 0.075, y1 + 0.085, cx + 0.075, y2 - 0.085, 0.15, 0.17)


def strap(x1, x2, y1, y2, xend):
    """Strap a drain line on met2 over its row and on met3 and met4 out to xend."""
    STRAPS.append((x1, x2, y1, y2, xend))
    lo, hi = min(x1, xend), max(x2, xend)
    box("met2", x1, y1, x2, y2)
    box("met3", lo, y1, hi, y2)
    box("met4", lo, y1, hi, y2)
    cuts("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)
    cuts("via3", lo + 0.09, y1 + 0.09, hi - 0.09, y2 - 0.09, 0.2, 0.2)


def pad_line(row, y1, y2, x2):
    """Via the gate pads of row up to a met2 line that runs on to x2."""
    for cx, cy in row:
        via1_at(cx, cy)
    xs = [cx for cx, _ in row]
    box("met2", min(xs + [x2]) - 0.2, y1, max(xs + [x2]) + 0.2, y2)


def gate_resistor(x1, ys):
    """Draw a res_high_po of three 10 um segments in series; return the head pads of each segment."""
    return [res_high_po(x1, ys[k], 1.0, 10.0, vertical=False) for k in range(3)]


def bridge(pad1, pad2):
    box("met1", pad1[0], min(pad1[1], pad2[1]), pad1[2], max(pad1[3], pad2[3]))


def pad_up(pad):
    """Via a resistor head pad up to a met2 cover."""
    cuts("via1", pad[0] + 0.085, pad[1] + 0.085, pad[2] - 0.085, pad[3] - 0.085, 0.15, 0.17)
    box("met2", *pad)


def draw_pairs(y0):
    exits = {}
    tail_y = y0 + 3.2
    nmos_y = tail_y + TAIL_FINGER + 2.55
    low_y = nmos_y + 8.45
    high_y = low_y + FINGER + 3.3
    trunk = (nmos_y + 0.1, high_y + FINGER + 0.685)

    # draw the tail over its substrate tap
    tail = finger_row(-20.95, tail_y, 1.0, "B" * 15, "nsdm", "bottom", y0 + 2.35, gate_contact, TAIL_FINGER)
    tap_strip(-24.5, y0 + 1.65, 24.5, y0 + 2.06, "psdm")
    box("met1", -28, y0 + 0.9, 28, y0 + 2.35)
    exits["VSS"] = ("met1", (-28, y0 + 0.9, 28, y0 + 2.35))

    # tap the substrate at both ends of the tail too, whose top corners lie 15 um from the tap below
    for x in (-21.75, 21.34):
        tap_strip(x, tail_y, x + 0.41, tail_y + TAIL_FINGER, "psdm")
        box("met1", x + 0.03, y0 + 2.0, x + 0.38, tail_y + TAIL_FINGER - 0.03)

    # raise the tail drains to the tail bus
    for cx in tail["B"]:
        box("met1", cx - 0.115, tail_y + TAIL_FINGER, cx + 0.115, tail_y + TAIL_FINGER + 0.3)
    box("met1", -23.6, tail_y + TAIL_FINGER + 0.2, 23.6, nmos_y - 0.9)

    # run VTAIL under the tail
    for cx, cy in tail["padB"]:
        via1_at(cx, cy)
    box("met2", -23.45, tail_y - 0.9, 23.45, tail_y - 0.35)
    box("met2", -0.5, y0, 0.5, tail_y - 0.6)
    exits["VTAIL"] = ("met2", (-0.5, y0, 0.5, tail_y - 0.6))

    # draw the nmos pair, MN1 as A
    nmos = finger_row(-6.0, nmos_y, 0.15, "ABBA" * 3, "nsdm", "bottom", nmos_y - 0.9)
    drain_vias(nmos, "A", nmos_y + 2.65, nmos_y + 4.9)
    drain_vias(nmos, "B", nmos_y + 0.1, nmos_y + 2.35)
    strap(-6.0, 6.0, nmos_y + 2.65, nmos_y + 4.9, -27.5)
    strap(-6.0, 6.0, nmos_y + 0.1, nmos_y + 2.35, 27.5)

    # tap the substrate above it
    tap_strip(-6.0, nmos_y + 6.0, 6.0, nmos_y + 6.41, "psdm")
    box("met1", -26.6, nmos_y + 6.03, 26.6, nmos_y + 6.38)
    for x in (-26.6, 25.9):
        box("met1", x, y0 + 0.9, x + 0.7, nmos_y + 6.38)

    # draw the gate resistors
    # Turn RG2 half a circle from RG1, so that each resistor meets its gate line at its inner end.
    rg2 = gate_resistor(-20.7, [nmos_y - 0.3, nmos_y + 2.0, nmos_y + 4.3])
    bridge(rg2[0][0], rg2[1][0])
    bridge(rg2[1][1], rg2[2][1])
    rg1 = gate_resistor(10.7, [nmos_y + 4.3, nmos_y + 2.0, nmos_y - 0.3])
    bridge(rg1[0][1], rg1[1][1])
    bridge(rg1[1][0], rg1[2][0])

    # route gaten2 to the left edge
    pad_line(nmos["padB"], nmos_y - 0.7, nmos_y - 0.1, -8.54)
    inner = rg2[0][1]
    pad_up(inner)
    box("met2", inner[0], nmos_y - 0.7, inner[2], inner[3])
    box("met3", -28, nmos_y - 0.7, inner[2], nmos_y + 0.5)
    cuts("via2", inner[0] + 0.085, nmos_y - 0.615, inner[2] - 0.085, nmos_y + 0.415, 0.2, 0.2)
    exits["gaten2"] = ("met3", (-28, nmos_y - 0.7, inner[2], nmos_y + 0.5))

    # route gaten1 to the right edge
    pad_line(nmos["padA"], nmos_y + 5.1, nmos_y + 5.7, 8.54)
    inner = rg1[0][0]
    pad_up(inner)
    box("met2", inner[0], inner[1], inner[2], nmos_y + 5.7)
    box("met3", inner[0], nmos_y + 4.5, 28, nmos_y + 5.7)
    cuts("via2", inner[0] + 0.085, nmos_y + 4.585, inner[2] - 0.085, nmos_y + 5.615, 0.2, 0.2)
    exits["gaten1"] = ("met3", (inner[0], nmos_y + 4.5, 28, nmos_y + 5.7))

    # join VGN over the tail
    outer = rg2[2][0]
    pad_up(outer)
    box("met2", -25.6, outer[1], outer[2], outer[3])
    box("met2", -25.6, tail_y + 1.8, -24.6, outer[3])
    outer = rg1[2][1]
    pad_up(outer)
    box("met2", outer[0], outer[1], 25.6, outer[3])
    box("met2", 24.6, y0, 25.6, outer[3])
    box("met3", -25.6, tail_y + 1.8, 25.6, tail_y + 2.8)
    for x in (-25.6, 24.6):
        cuts("via2", x + 0.085, tail_y + 1.885, x + 0.915, tail_y + 2.715, 0.2, 0.2)
    exits["VGN"] = ("met2", (24.6, y0, 25.6, outer[3]))

    # draw the pmos pair, MP1 as A
    high = finger_row(-9.6, high_y, 0.15, "ABBA" * 5, "psdm", "bottom", high_y - 0.9)
    low = finger_row(-9.6, low_y, 0.15, "BAAB" * 5, "psdm", "top", low_y + FINGER + 0.9)
    box("met1", -9.6, low_y + FINGER + 0.9, 9.6, high_y - 0.9)
    middle = (low_y + FINGER + high_y) / 2
    tap_strip(-9.6, middle - 0.205, 9.6, middle + 0.205, "nsdm")
    box("nwell", -10.6, low_y - 1.0, 10.6, high_y + FINGER + 1.0)

    # run VDD across the part
    box("met2", -28, low_y + FINGER + 0.9, 28, high_y - 0.9)
    cuts("via1", -9.515, low_y + FINGER + 0.985, 9.515, high_y - 0.985, 0.15, 0.17)
    exits["VDD"] = ("met2", (-28, low_y + FINGER + 0.9, 28, high_y - 0.9))

    # strap the drains and cross-couple
    # Keep each line under 3 um tall, because wider met2 to met4 needs 0.28 to 0.4 um of space.
    lines = (
        (high, high_y - 0.685, high_y + 2.25, "A", "padB", -27.5),
        (high, high_y + 2.75, high_y + FINGER + 0.685, "B", "padA", 27.5),
        (low, low_y + 2.75, low_y + FINGER + 0.685, "A", "padB", -27.5),
        (low, low_y - 0.685, low_y + 2.25, "B", "padA", 27.5),
    )
    for row, y1, y2, drains, pads, xend in lines:
        drain_vias(row, drains, y1, y2)
        for cx, cy in row[pads]:
            via1_at(cx, cy)
        strap(-9.6, 9.6, y1, y2, xend)

    # join the tank trunks
    box("met4", -28, trunk[0], -25.5, trunk[1])
    box("met4", 25.5, trunk[0], 28, trunk[1])
    exits["TANKP"] = ("met4", (-28, trunk[0], -25.5, trunk[1]))
    exits["TANKN"] = ("met4", (25.5, trunk[0], 28, trunk[1]))
    return exits


# varactors

VARACTOR_ROWS = (15, 15, 14)
VARACTOR_PITCH = 1.3
VARACTOR_INNER = 1.5
VARACTOR_SPAN = VARACTOR_INNER + VARACTOR_ROWS[0] * VARACTOR_PITCH + 0.3


def varactor_half(side, y0):
    """Draw one varactor and its gate resistor, mirrored by side (-1 left, +1 right); return the gate sheet span."""
    finger, length = 5.0, 1.0
    x0 = -VARACTOR_SPAN if side < 0 else VARACTOR_INNER

    # stack three rows so that rows 1 and 2 share a gate bar and rows 2 and 3 a channel comb
    rows = ((y0 + 4.1, "top"), (y0 + 10.15, "bottom"), (y0 + 15.75, "top"))
    straps = []
    for (ry, bar), fingers in zip(rows, VARACTOR_ROWS):
        rx = x0 + (VARACTOR_ROWS[0] - fingers) * VARACTOR_PITCH if side < 0 else x0
        strips, (_, gy), xr = mos(rx, ry, finger, length, fingers, "psdm", bar=bar)

        # contact every finger's gate, because the gate carries tank current
        centres = [rx + 0.3 + length / 2 + i * VARACTOR_PITCH for i in range(fingers)]
        for cx in centres:
            gate_contact(cx, gy)
        box("npc", centres[0] - 0.3, gy - 0.185, centres[-1] + 0.3, gy + 0.185)
        if bar == "top":
            straps.append((rx + 0.3, gy - 0.3, xr - 0.3, gy + 0.3))
    for strap in straps:
        stack(*strap, "met1", "met3")

    # merge the implant across the comb gap, which is too narrow for psdm spacing
    box("psdm", x0 - 0.125, rows[0][0] - 0.125, x0 + VARACTOR_SPAN - VARACTOR_INNER + 0.125, rows[2][0] + finger + 0.125)

    # gate resistor to VSS beside the well
    rx = -25.2 if side < 0 else 24.2
    pads = res_high_po(rx, y0 + 4.1, 1.0, 12.0)
    stack(*pads[1], "met1", "met3")
    box("met1", pads[0][0], y0 + 2.0, pads[0][2], pads[0][3])

    # spread the gate on met3 out to the side edge
    low, high = straps[0][1], straps[-1][3]
    if side < 0:
        box("met3", -28.0, low, straps[0][2], high)
    else:
        box("met3", straps[0][0], low, 28.0, high)
    return low, high


def draw_varactor(y0):
    """Draw XMV1, XMV2, XRV1 and XRV2 about the tank axis from y0 up; return the exits."""
    low, high = varactor_half(-1, y0)
    varactor_half(1, y0)
    span = VARACTOR_SPAN

    # join the channel strips on met1 combs and take them down the axis on met2
    for y1, y2 in ((y0 + 3.55, y0 + 4.1), (y0 + 15.15, y0 + 15.75)):
        box("met1", -span, y1, span, y2)
        stack(-0.6, y1, 0.6, y2, "met1", "met2")
    box("met2", -0.6, y0, 0.6, y0 + 15.75)

    # one well on VDD under both varactors, tied above and below
    box("nwell", -span - 1.3, y0 + 2.8, span + 1.3, y0 + 22.36)
    tap_strip(-span - 1.1, y0 + 3.0, span + 1.1, y0 + 3.41, "nsdm")
    tap_strip(-span - 1.1, y0 + 21.75, span + 1.1, y0 + 22.16, "nsdm")
    for x in (-span - 1.1, span + 0.6):
        box("met1", x, y0 + 3.03, x + 0.5, y0 + 22.13)
    stack(-span - 1.0, y0 + 21.78, span + 1.0, y0 + 22.4, "met1", "met2")
    box("met2", -28.0, y0 + 21.78, 28.0, y0 + 23.3)

    # substrate tap and VSS rail along the bottom
    tap_strip(-span - 0.5, y0 + 1.7, span + 0.5, y0 + 2.11, "psdm")
    box("met1", -28.0, y0 + 1.2, 28.0, y0 + 2.4)

    return {
        "varp": ("met3", (-28.0, low, -26.0, high)),
        "varn": ("met3", (26.0, low, 28.0, high)),
        "VTUNE": ("met2", (-0.6, y0, 0.6, y0 + 1.0)),
        "VDD_left": ("met2", (-28.0, y0 + 21.78, -27.0, y0 + 23.3)),
        "VDD_right": ("met2", (27.0, y0 + 21.78, 28.0, y0 + 23.3)),
        "VSS_left": ("met1", (-28.0, y0 + 1.2, -27.0, y0 + 2.4)),
        "VSS_right": ("met1", (27.0, y0 + 1.2, 28.0, y0 + 2.4)),
    }


# bit drivers

DRIVER_HEIGHT = 20.0
DRIVER_PITCH = 16.0
DRIVER_ORIGINS = {bit: -24.5 + (2 - bit) * DRIVER_PITCH for bit in (2, 1, 0)}
DRIVER_TRACKS = {"B": 8.3, "bn": 8.8, "GATE": 9.3, "gateb": 9.8, "SETTLE": 10.3}


def via_pad(x, y, low="met1", high="met2"):
    stack(x - 0.16, y - 0.16, x + 0.16, y + 0.16, low, high)


def gate_link(x, y0, track):
    """Join an NMOS bar to the PMOS bar above with poly and contact it at a track."""
    box("poly", x - 0.165, y0 + 7.66, x + 0.165, y0 + 10.94)
    box("npc", x - 0.3, y0 + 7.64, x + 0.3, y0 + 10.96)
    gate_contact(x, y0 + DRIVER_TRACKS[track])


def driver_bit(xb, y0):
    """Draw one satlo_core_bit with its left edge at xb; return its B, GATE and BIAS lane x and the XP3 strap y."""
    ny, py = y0 + 7.3, y0 + 11.3
    c1, c2, c3, c4, c5 = xb + 1.6, xb + 3.6, xb + 5.6, xb + 7.4, xb + 11.45
    track = {name: y0 + y for name, y in DRIVER_TRACKS.items()}

    # draw the nmos with tops aligned and bars toward the gate channel
    mos(c1 - 0.375, ny - 2.0, 2.0, 0.15, 1, "nsdm")   # XN1
    mos(c2 - 0.6, ny - 2.0, 2.0, 0.15, 2, "nsdm")     # XN2A
    mos(c3 - 0.6, ny - 2.0, 2.0, 0.15, 2, "nsdm")     # XN2C
    mos(c4 - 0.375, ny - 0.5, 0.5, 0.15, 1, "nsdm")   # XN4
    mos(c5 - 0.6, ny - 4.0, 4.0, 0.15, 2, "nsdm")     # XN3
    mos(c5 + 1.3, ny - 2.0, 2.0, 0.15, 2, "nsdm")     # XN5

    # draw the pmos with bottoms aligned and bars toward the gate channel
    mos(c1 - 0.7, py, 2.0, 0.25, 2, "psdm", bar="bottom")     # XP1
    mos(c2 - 0.7, py, 3.0, 0.25, 2, "psdm", bar="bottom")     # XP2C
    mos(c3 - 0.7, py, 3.0, 0.25, 2, "psdm", bar="bottom")     # XP2B
    mos(c4 - 0.425, py, 1.0, 0.25, 1, "psdm", bar="bottom")   # XP4
    strips, _, _ = mos(c5 - 1.95, py, 5.0, 0.15, 8, "psdm", bar="bottom")   # XP3

    # join each column's gates and contact them at their track
    gate_link(c1, y0, "B")
    gate_link(c2, y0, "bn")
    gate_link(c3, y0, "SETTLE")
    gate_link(c4, y0, "GATE")
    gate_link(c5, y0, "GATE")
    box("poly", c5 + 1.735, y0 + 7.66, c5 + 2.065, track["gateb"] + 0.165)
    box("npc", c5 + 1.6, y0 + 7.64, c5 + 2.2, track["gateb"] + 0.185)
    gate_contact(c5 + 1.9, track["gateb"])

    # run the local gate channel tracks on met1
    box("met1", xb + 0.34, track["B"] - 0.15, c1 + 0.2, track["B"] + 0.15)
    box("met1", c1 - 0.05, track["bn"] - 0.15, c2 + 0.2, track["bn"] + 0.15)
    box("met1", c2 - 0.2, track["GATE"] - 0.15, c5 + 0.2, track["GATE"] + 0.15)
    box("met1", c4 + 0.09, track["gateb"] - 0.15, c5 + 2.1, track["gateb"] + 0.15)

    # take VSS sources down to the rail
    for x in (c1 - 0.225, c2 - 0.45, c2 + 0.45, c3 - 0.45, c3 + 0.45):
        box("met1", x - 0.115, y0 + 2.3, x + 0.115, ny - 1.9)
    box("met1", c4 - 0.34, y0 + 2.3, c4 - 0.11, ny - 0.4)

    # take VDD sources up to the rail
    for x, top_of_diff in ((c1 - 0.55, 2.0), (c1 + 0.55, 2.0), (c3 - 0.55, 3.0), (c3 + 0.55, 3.0), (c4 - 0.275, 1.0)):
        box("met1", x - 0.115, py + top_of_diff - 0.1, x + 0.115, y0 + 17.4)

    # join bn drains through the bn track
    via_pad(c1 + 0.225, ny - 1.0)
    via_pad(c1, py + 0.4)
    box("met2", c1 + 0.075, ny - 1.0, c1 + 0.375, track["bn"])
    box("met2", c1 - 0.15, track["bn"], c1 + 0.15, py + 0.4)
    box("met2", c1 - 0.15, track["bn"] - 0.15, c1 + 0.375, track["bn"] + 0.15)
    via_pad(c1 + 0.1125, track["bn"])

    # join GATE drains through the GATE track
    via_pad(c2, ny - 1.0)
    via_pad(c2, py + 0.4)
    via_pad(c2, track["GATE"])
    box("met2", c2 - 0.15, ny - 1.0, c2 + 0.15, py + 0.4)
    via_pad(c3, ny - 1.0)
    via_pad(c3, track["GATE"])
    box("met2", c3 - 0.15, ny - 1.0, c3 + 0.15, track["GATE"])

    # join gp between the series pmos
    for x in (c2 - 0.55, c2 + 0.55, c3):
        via_pad(x, py + 2.6)
    box("met2", c2 - 0.71, py + 2.45, c3 + 0.16, py + 2.75)

    # join gateb drains through the gateb track
    via_pad(c4 + 0.225, ny - 0.25)
    via_pad(c4 + 0.275, py + 0.5)
    box("met2", c4 + 0.1, ny - 0.25, c4 + 0.4, py + 0.5)
    via_pad(c4 + 0.25, track["gateb"])

    # join BIAS drains and strap the XP3 drains
    via_pad(c5, ny - 1.0)
    via_pad(c5 + 1.9, ny - 1.0)
    box("met2", c5 - 0.15, ny - 1.15, c5 + 1.9, ny - 0.85)
    for x in strips[1::2]:
        via_pad(x, py + 2.5)
    box("met2", strips[1] - 0.16, py + 2.35, strips[-2] + 0.16, py + 2.65)
    box("met2", c5 - 0.15, ny - 1.0, c5 + 0.15, py + 2.5)

    # strap the XN3 sources to VBANK_LO and the XN5 sources to VBANK
    for x in (c5 - 0.45, c5 + 0.45):
        box("met1", x - 0.115, y0 + 2.6, x + 0.115, ny - 3.9)
    stack(c5 - 0.6, y0 + 2.6, c5 + 0.6, y0 + 3.1, "met1", "met3")
    for x in (c5 + 1.45, c5 + 2.35):
        box("met1", x - 0.115, y0 + 4.6, x + 0.115, ny - 1.9)
    stack(c5 + 1.3, y0 + 4.6, c5 + 2.9, y0 + 5.1, "met1", "met3")

    # tie XP3 sources and its VBANK well to the VBANK lane
    for x in strips[0::2]:
        box("met1", x - 0.115, py + 4.9, x + 0.115, y0 + 16.8)
    tap_strip(c5 - 1.95, y0 + 16.7, c5 + 1.95, y0 + 17.11, "nsdm")
    box("met1", c5 + 1.9, y0 + 16.73, c5 + 2.9, y0 + 17.08)
    box("met2", c5 + 2.55, y0 + 4.6, c5 + 2.85, y0 + 17.05)
    via_pad(c5 + 2.7, y0 + 16.905)
    box("nwell", c5 - 2.15, y0 + 11.1, c5 + 2.15, y0 + 17.31)

    # merge the implant across the pmos row, whose gaps are too narrow for psdm spacing
    box("psdm", c1 - 0.825, py - 0.125, c4 + 0.55, py + 3.125)

    # draw the VDD well with its tap under the VDD rail
    tap_strip(c1 - 0.7, y0 + 17.35, c1 + 6.22, y0 + 17.76, "nsdm")
    box("nwell", c1 - 0.9, y0 + 11.1, c4 + 0.625, y0 + 17.96)

    # take B in and GATE and BIAS out
    gate_lane, bias_lane = xb + 8.66, strips[5]
    box("met2", xb + 0.25, y0, xb + 0.75, track["B"] + 0.15)
    via_pad(xb + 0.5, track["B"])
    via_pad(gate_lane, track["GATE"])
    return xb + 0.5, gate_lane, bias_lane, py + 2.5


def draw_drivers(y0):
    """Draw XBIT2, XBIT1 and XBIT0 side by side from y0 up; return the exits."""
    top_edge = y0 + DRIVER_HEIGHT
    lanes = {bit: driver_bit(xb, y0) for bit, xb in DRIVER_ORIGINS.items()}
    exits = {}

    # run the shared rails and buses across all three bits
    tap_strip(-26.3, y0 + 1.7, 26.3, y0 + 2.11, "psdm")
    box("met1", -28.0, y0 + 1.3, 28.0, y0 + 2.4)
    box("met1", -27.0, y0 + 17.3, 27.0, y0 + 18.0)
    box("met1", -26.0, y0 + 10.15, 26.0, y0 + 10.45)
    box("met3", -26.0, y0 + 2.55, 26.0, y0 + 3.1)
    box("met3", -26.0, y0 + 4.55, 26.0, y0 + 5.1)

    # bring VDD to both side edges on met2
    for x1, x2, name in ((-28.0, -26.2, "VDD_left"), (26.2, 28.0, "VDD_right")):
        box("met2", x1, y0 + 16.9, x2, y0 + 18.0)
        stack(max(x1, -27.0), y0 + 17.3, min(x2, 27.0), y0 + 18.0, "met1", "met2")
        exits[name] = ("met2", (x1, y0 + 16.9, x2, y0 + 18.0))
    exits["VSS_left"] = ("met1", (-28.0, y0 + 1.3, -27.0, y0 + 2.4))
    exits["VSS_right"] = ("met1", (27.0, y0 + 1.3, 28.0, y0 + 2.4))

    # drop SETTLE, VBANK_LO and VBANK to the bottom edge between bits
    settle = DRIVER_ORIGINS[2] + 15.25
    box("met2", settle - 0.25, y0, settle + 0.25, y0 + 10.46)
    via_pad(settle, y0 + 10.3)
    for name, x, bus in (("VBANK_LO", DRIVER_ORIGINS[1] + 14.9, 2.55), ("VBANK", DRIVER_ORIGINS[1] + 15.7, 4.55)):
        box("met2", x - 0.25, y0, x + 0.25, y0 + bus + 0.55)
        stack(x - 0.25, y0 + bus, x + 0.25, y0 + bus + 0.55, "met2", "met3")
        exits[name] = ("met2", (x - 0.25, y0, x + 0.25, y0 + 1.0))
    exits["SETTLE"] = ("met2", (settle - 0.25, y0, settle + 0.25, y0 + 1.0))
    for bit, (b_lane, gate_lane, bias_lane, strap) in lanes.items():
        exits["B%d" % bit] = ("met2", (b_lane - 0.25, y0, b_lane + 0.25, y0 + 1.0))

    # raise every GATE, and bias0, straight to the top edge
    for bit, (b_lane, gate_lane, bias_lane, strap) in lanes.items():
        box("met2", gate_lane - 0.25, y0 + DRIVER_TRACKS["GATE"], gate_lane + 0.25, top_edge)
        exits["gate%d" % bit] = ("met2", (gate_lane - 0.25, top_edge - 1.0, gate_lane + 0.25, top_edge))
    b_lane, gate_lane, bias_lane, strap = lanes[0]
    box("met2", bias_lane - 0.25, strap, bias_lane + 0.25, top_edge)
    exits["bias0"] = ("met2", (bias_lane - 0.25, top_edge - 1.0, bias_lane + 0.25, top_edge))

    # carry bias1 and bias2 over on met3 to the right of bias0
    for bit, shift, level in ((1, 1.2, 18.3), (2, 2.4, 19.1)):
        b_lane, gate_lane, rise, strap = lanes[bit]
        x = bias_lane + shift
        box("met2", rise - 0.25, strap, rise + 0.25, y0 + level + 0.5)
        stack(rise - 0.25, y0 + level, rise + 0.25, y0 + level + 0.5, "met2", "met3")
        box("met3", rise - 0.25, y0 + level, x + 0.25, y0 + level + 0.5)
        stack(x - 0.25, y0 + level, x + 0.25, y0 + level + 0.5, "met2", "met3")
        box("met2", x - 0.25, y0 + level, x + 0.25, top_edge)
        exits["bias%d" % bit] = ("met2", (x - 0.25, y0 + level, x + 0.25, top_edge))
    return exits


# bank rows

BANK_PITCH = 12.2
BANK_BITS = (2, 1, 2, 0, 2, 1, 2)
BANK_UNITS = ("xu2a", "xu1a", "xu2b", "xu0", "xu2c", "xu1b", "xu2d")
BANK_LINES = {"gate2": -4.6, "gate1": -3.6, "gate0": -2.6, "bias0": 2.6, "bias1": 3.6, "bias2": 4.6}
BANK_EDGE = 28.0
BANK_DROP = 3.0


def bank_landing(x, y):
    """Stack met1 to met3 on a 0.6 um square centred at (x, y)."""
    stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "met1", "met3")


def bank_resistor(side, yb):
    """Draw one unit resistor as seven 15 um segments in series; return its inner and outer terminal pads."""
    x1 = 7.9 if side > 0 else -22.9
    pads = [res_high_po(x1, yb + 1.49 + i, 0.69, 15.0, vertical=False) for i in range(7)]
    inner = [pad[0] if side > 0 else pad[1] for pad in pads]
    outer = [pad[1] if side > 0 else pad[0] for pad in pads]

    # join the segments at alternating ends
    for i in range(6):
        ends = inner if i % 2 == 0 else outer
        box("met1", ends[i][0], ends[i][1], ends[i][2], ends[i + 1][3])
    return inner[6], outer[0]


def bank_row(yb, bit):
    """Draw one satlo_core_unit row without its MIMs; return the row's exits."""

    # place the switch with its bar below, drains on odd strips
    strips, gate, _ = mos(-1.95, yb + 4.0, 5.0, 0.15, 8, "nsdm", bar="bottom")

    # lift every strip to a met2 finger
    # The strip met1 is widened to 0.26 um so that via1 gets its 0.055 um side enclosure.
    for i, x in enumerate(strips):
        box("met1", x - 0.13, yb + 3.97, x + 0.13, yb + 9.03)
        cuts("via1", x - 0.075, yb + 4.1, x + 0.075, yb + 8.9, 0.15, 0.17)
        if i % 2:
            box("met2", x - 0.13, yb + 3.97, x + 0.13, yb + 9.3)
        else:
            box("met2", x - 0.13, yb + 3.55, x + 0.13, yb + 9.03)

    # run the unit nodes to the side edges
    box("met2", -BANK_EDGE, yb + 9.25, strips[7] + 0.13, yb + 12.0)
    box("met2", strips[0] - 0.13, yb + 0.7, BANK_EDGE, yb + 3.6)

    # tap the switch on three sides
    # The left tap is contacted in two pieces so that the gate run can pass between them.
    tap_strip(-2.96, yb + 0.2, 2.96, yb + 0.61, "psdm")
    tap_strip(2.55, yb + 0.61, 2.96, yb + 9.0, "psdm")
    tap_strip(-2.96, yb + 0.61, -2.55, yb + 2.9, "psdm")
    tap_strip(-2.96, yb + 4.05, -2.55, yb + 9.0, "psdm")
    box("tap", -2.96, yb + 2.9, -2.55, yb + 4.05)
    box("psdm", -3.085, yb + 2.9, -2.425, yb + 4.05)
    for side in (-1, 1):
        box("li", side * 2.59, yb + 0.24, side * 2.92, yb + 8.96)
    box("met1", -BANK_EDGE, yb + 0.15, BANK_EDGE, yb + 0.65)

    # carry the gate to its line
    xg = BANK_LINES["gate%d" % bit]
    box("met1", xg - 0.3, gate[1] - 0.15, gate[0], gate[1] + 0.15)
    bank_landing(xg, gate[1])

    # tie both resistors to the bias line and their unit nodes
    risers = []
    for side in (-1, 1):
        inner, outer = bank_resistor(side, yb)
        xi = inner[0] if side > 0 else inner[2]
        box("met1", xi, inner[1], xi + 0.3 * side, yb + 10.3)
        risers.append(xi + 0.3 * side)
        stack(outer[0], outer[1] - 0.04, outer[2], outer[3] + 0.04, "met1", "met2")
        if side < 0:
            box("met2", outer[0], outer[1] - 0.04, outer[2], yb + 9.3)
    box("met1", risers[0], yb + 10.0, risers[1], yb + 10.3)
    bank_landing(BANK_LINES["bias%d" % bit], yb + 10.15)

    return {
        "left": ("met2", (-BANK_EDGE, yb + 9.25, -BANK_EDGE + 1.0, yb + 12.0)),
        "right": ("met2", (BANK_EDGE - 1.0, yb + 0.7, BANK_EDGE, yb + 3.6)),
        "vss_left": ("met1", (-BANK_EDGE, yb + 0.15, -BANK_EDGE + 1.0, yb + 0.65)),
        "vss_right": ("met1", (BANK_EDGE - 1.0, yb + 0.15, BANK_EDGE, yb + 0.65)),
        "gate_y": gate[1],
        "bias_y": yb + 10.15,
    }


def draw_bank(y0):
    """Draw the seven bank rows from y0 up with their gate and bias lines; return the exits."""
    exits = {}
    tops = {}

    # draw the rows in common centroid order
    for k, bit in enumerate(BANK_BITS):
        row = bank_row(y0 + BANK_PITCH * k, bit)
        for name in ("left", "right", "vss_left", "vss_right"):
            exits["%s%d" % (name, k)] = row[name]
        tops["gate%d" % bit] = row["gate_y"] + 0.3
        tops["bias%d" % bit] = row["bias_y"] + 0.3

    # run the lines down through the rows on met3
    for name, x in BANK_LINES.items():
        box("met3", x - 0.3, y0 - BANK_DROP, x + 0.3, tops[name])
        exits[name] = ("met3", (x - 0.3, y0 - BANK_DROP, x + 0.3, y0 - BANK_DROP + 1.0))
    return exits


# floor plan
# The centre parts lie within |x| <= 28 um, the tank-topped MIMs in a column on
# each side under the met5 tank trunks, and the rails in the gap between.
Y_PAIRS, Y_VARACTOR, Y_FIXED, Y_DRIVERS, Y_BANK = 0.0, 46.0, 72.5, 93.0, 121.6
COUPLING_Y = Y_PAIRS + 10.0
CAP_X = 32.5
PLATE_X = 29.8
RAIL_X = (28.4, 29.4)
TRUNK_X = (26.0, 55.4)
RING_X = 56.5
RING_Y = (-3.5, 209.5)
FIXED_SIZE = 15.8
FIXED_X = 4.4
PIN_Y = 107.0

# sheet resistance in Ohm per square and cut resistance in Ohm, from the kit's Magic technology file
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38, "mimcc": 4.5}


def side_box(side, layer, x1, y1, x2, y2):
    box(layer, side * x1, y1, side * x2, y2)


def column_mim(side, y, w):
    """Draw a tank-topped MIM of the column on one side, its plate tab towards the axis."""
    x1 = CAP_X if side > 0 else -CAP_X - w
    return mim(x1, y, w, w, plate_tab=CAP_X - 0.5 - PLATE_X,
               tab_side="left" if side > 0 else "right", via4=True)


def fixed_caps(y):
    """Draw XCF1 and XCF2 about the axis, each plate crossing to the other side's trunk."""
    counts = {}
    split = y + FIXED_SIZE / 2
    for side, name in ((-1, "XCF1"), (1, "XCF2")):
        x1 = FIXED_X if side > 0 else -FIXED_X - FIXED_SIZE
        _, _, vias = mim(x1, y, FIXED_SIZE, FIXED_SIZE, via4=True)

        # carry the bottom plate across the axis, XCF1 low and XCF2 high
        # Each tab stops 1.4 um short of the other capm, because Magic wants 1.34 um
        # from a MIM to unrelated met3 where the KLayout deck wants 0.5 um.
        tab_y = (y - 0.5, split - 0.4) if side < 0 else (split + 0.4, y + FIXED_SIZE + 0.5)
        side_box(side, "met3", FIXED_X - 0.5, tab_y[0], -3.0, tab_y[1])

        # lift it to the other side's trunk, which reaches across the axis over it
        island = (2.3, tab_y[0] + 0.5, -2.9, tab_y[1] - 0.5)
        side_box(side, "met4", *island)
        lifts = cuts("via3", side * 2.21, island[1] + 0.09, side * -2.81, island[3] - 0.09, 0.2, 0.2)
        drops = cuts("via4", side * 2.11, island[1] + 0.35, side * -2.71, island[3] - 0.35, 0.8, 0.8)
        counts[name] = {"top_via4": vias["via4"], "top_mimcc": vias["via3"], "plate_via3": lifts, "plate_via4": drops}

    # reach over both caps with the trunks, the gap stepping across the axis
    for side in (-1, 1):
        side_box(side, "met5", 4.3, y - 0.5, TRUNK_X[1], y + FIXED_SIZE + 0.5)
        if side > 0:
            box("met5", -2.6, y - 0.5, 4.3, split - 0.8)
        else:
            box("met5", -4.3, split + 0.8, 2.6, y + FIXED_SIZE + 0.5)
    return counts


def bank_channel(drivers, bank):
    """Join the drivers' gate and bias exits to the bank lines, met2 up and met3 across."""
    names = ["gate2", "gate1", "gate0", "bias0", "bias1", "bias2"]
    low = drivers["gate0"][1][3]
    for k, name in enumerate(names):
        xd = (drivers[name][1][0] + drivers[name][1][2]) / 2
        xb = (bank[name][1][0] + bank[name][1][2]) / 2
        yb = bank[name][1][1]
        y = low + 0.6 + 0.8 * k
        box("met2", xd - 0.25, low - 0.5, xd + 0.25, y + 0.5)
        stack(xd - 0.25, y, xd + 0.25, y + 0.5, "met2", "met3")
        box("met3", min(xd, xb) - 0.25, y, max(xd, xb) + 0.25, y + 0.5)
        stack(xb - 0.25, y, xb + 0.25, y + 0.5, "met2", "met3")
        box("met2", xb - 0.25, y, xb + 0.25, yb + 1.0)
        stack(xb - 0.3, yb, xb + 0.3, yb + 1.0, "met2", "met3")


def ring():
    """Tap the substrate all round on VSS."""
    x, (y1, y2) = RING_X, RING_Y
    sides = [(-x - 1.0, y1, x + 1.0, y1 + 1.0), (-x - 1.0, y2 - 1.0, x + 1.0, y2),
             (-x - 1.0, y1, -x, y2), (x, y1, x + 1.0, y2)]
    for a, b, c, d in sides:
        box("tap", a, b, c, d)
        box("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        box("li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
        box("met1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)

    # keep the side cuts clear of the corner cuts
    for k, (a, b, c, d) in enumerate(sides):
        if k >= 2:
            b, d = b + 1.0, d - 1.0
        cuts("licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.17)
        cuts("mcon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.19)


def rail_stub(side, exit_box, layer):
    x1, y1, x2, y2 = exit_box
    side_box(side, layer, 28.0, y1, RAIL_X[0] + 0.5, y2)


def path_resistance(parts):
    """Return the wiring resistance in Ohm of each drawn tank path of the TANKP side.

    A path runs from the coil pin along the trunk to the tank-side terminal of
    its device, counting met5 along the trunk and the cuts in parallel at each
    level. A strap of the pairs counts as met3, met4 and met5 in parallel from
    the trunk to the device, in series with its via4 row. The TANKN side is
    its mirror image.
    """
    width = TRUNK_X[1] - TRUNK_X[0]
    covered = 1 / (1 / SHEET["met3"] + 1 / SHEET["met4"] + 1 / SHEET["met5"])

    def trunk(y):
        return SHEET["met5"] * abs(PIN_Y - y) / width

    def column(mim_counts, y):
        return trunk(y) + CUT["via4"] / mim_counts["via4"] + CUT["mimcc"] / mim_counts["via3"]

    paths = {}
    pairs = parts["pairs"]
    tank = pairs["TANKP"][1]
    for name, edge in (("pmos pair", -9.6), ("nmos pair", -6.0)):
        conductance = 0
        for x1, x2, y1, y2, xend, drops in parts["straps"]:
            if xend < 0 and x1 == edge:
                conductance += 1 / (covered * (TRUNK_X[0] + x1) / (y2 - y1) + CUT["via4"] / drops)
        paths[name] = trunk((tank[1] + tank[3]) / 2) + 1 / conductance
    paths["nmos coupling cap"] = column(parts["coupling"], COUPLING_Y + 11.0)
    paths["varactor coupling cap"] = column(parts["varactor"], Y_VARACTOR + 12.3)
    for k, counts in enumerate(parts["bank"]):
        paths["bank unit %d" % k] = column(counts, Y_BANK + BANK_PITCH * k + 6.1)

    # the fixed caps reach the trunk over a met5 branch as tall as the block
    fixed = parts["fixed"]
    centre = Y_FIXED + FIXED_SIZE / 2
    branch = FIXED_SIZE + 1.0
    top = fixed["XCF1"]
    paths["fixed cap top plate"] = (trunk(centre) + SHEET["met5"] * (TRUNK_X[0] - FIXED_X - FIXED_SIZE / 2) / branch
                                    + CUT["via4"] / top["top_via4"] + CUT["mimcc"] / top["top_mimcc"])
    bottom = fixed["XCF2"]
    paths["fixed cap bottom plate"] = (trunk(centre) + SHEET["met5"] * TRUNK_X[0] / branch
                                       + CUT["via4"] / bottom["plate_via4"] + CUT["via3"] / bottom["plate_via3"]
                                       + SHEET["met3"] * (FIXED_X - 0.5) / (FIXED_SIZE / 2))
    return paths


def node_resistance():
    """Return the met2 wiring resistance from a bank MIM's plate to its switch, in Ohm."""
    return SHEET["met2"] * (PLATE_X + 0.8 - 1.95) / 2.75


def draw():
    exits = {}
    pairs = draw_pairs(Y_PAIRS)
    varactor = draw_varactor(Y_VARACTOR)
    fixed = fixed_caps(Y_FIXED)
    drivers = draw_drivers(Y_DRIVERS)
    bank = draw_bank(Y_BANK)
    bank_channel(drivers, bank)
    parts = {"pairs": pairs, "fixed": fixed, "straps": [], "bank": []}

    for side in (-1, 1):
        # trunk over the column
        side_box(side, "met5", TRUNK_X[0], RING_Y[0] + 1.5, TRUNK_X[1], RING_Y[1] - 1.5)

        # join the pair drains to the trunk
        tank = pairs["TANKP" if side < 0 else "TANKN"][1]
        cuts("via4", side * 27.6, tank[1] + 0.19, side * 26.4, tank[3] - 0.19, 0.8, 0.8)

        # run the trunk over the pair straps of its side
        for x1, x2, y1, y2, xend in STRAPS:
            if xend * side > 0:
                edge = x1 if side < 0 else x2
                side_box(side, "met5", TRUNK_X[0], y1, abs(edge), y2)
                drops = cuts("via4", side * (TRUNK_X[0] - 0.2), y1 + 0.35, side * (abs(edge) + 0.2), y2 - 0.35, 0.8, 0.8)
                parts["straps"].append((x1, x2, y1, y2, xend, drops))

        # coupling MIMs of the NMOS gates and the varactors
        # The cut counts of the TANKP side stand for both, which mirror each other.
        coupling = column_mim(side, COUPLING_Y, 22.0)[2]
        varactor_cap = column_mim(side, Y_VARACTOR + 1.1, 22.4)[2]
        if side < 0:
            parts["coupling"], parts["varactor"] = coupling, varactor_cap
        gate = pairs["gaten1" if side > 0 else "gaten2"][1]
        side_box(side, "met3", 28.0, gate[1], PLATE_X + 0.5, gate[3])
        var = varactor["varn" if side > 0 else "varp"][1]
        side_box(side, "met3", 28.0, var[1], PLATE_X + 0.5, var[3])

        # bank MIMs and their unit nodes
        for k in range(7):
            yb = Y_BANK + BANK_PITCH * k
            unit = column_mim(side, yb + 1.1, 10.0)[2]
            if side < 0:
                parts["bank"].append(unit)
            node = bank[("right%d" if side > 0 else "left%d") % k][1]
            side_box(side, "met2", 28.0, node[1], PLATE_X + 1.6, node[3])
            cuts("via2", side * (PLATE_X + 0.1), max(node[1], yb + 0.6) + 0.085,
                 side * (PLATE_X + 1.5), min(node[3], yb + 11.6) - 0.085, 0.2, 0.2)

        # VSS and VDD rails in the gap
        side_box(side, "met1", RAIL_X[0], RING_Y[0], RAIL_X[1], RING_Y[1])
        vdd_exits = [pairs["VDD"][1], varactor["VDD_right"][1], drivers["VDD_right"][1]]
        side_box(side, "met2", RAIL_X[0], vdd_exits[0][1], RAIL_X[1], vdd_exits[-1][3])
        for exit_box in vdd_exits:
            rail_stub(side, exit_box, "met2")
        vss_exits = [pairs["VSS"][1], varactor["VSS_right"][1], drivers["VSS_right"][1]]
        vss_exits += [bank["vss_right%d" % k][1] for k in range(7)]
        for exit_box in vss_exits:
            rail_stub(side, exit_box, "met1")
    ring()
    for side in (-1, 1):
        side_box(side, "met1", RAIL_X[0], RING_Y[0] + 0.03, RING_X + 0.97, RING_Y[0] + 0.97)
        side_box(side, "met1", RAIL_X[0], RING_Y[1] - 0.97, RING_X + 0.97, RING_Y[1] - 0.03)

    # label the ports
    label("met5", "TANKP", -(TRUNK_X[0] + TRUNK_X[1]) / 2, PIN_Y)
    label("met5", "TANKN", (TRUNK_X[0] + TRUNK_X[1]) / 2, PIN_Y)
    for name, source in (("VTAIL", pairs), ("VGN", pairs), ("VTUNE", varactor), ("B0", drivers),
                         ("B1", drivers), ("B2", drivers), ("VBANK", drivers), ("VBANK_LO", drivers),
                         ("SETTLE", drivers)):
        metal, (x1, y1, x2, y2) = source[name]
        label(metal, name, (x1 + x2) / 2, (y1 + y2) / 2)
    label("met2", "VDD", (RAIL_X[0] + RAIL_X[1]) / 2, 60.0)

    # name the unit nodes as the schematic does, because the units of a bit are alike
    for k, unit in enumerate(BANK_UNITS):
        for node in ("left", "right"):
            metal, (x1, y1, x2, y2) = bank["%s%d" % (node, k)]
            label(metal, "%s_%s" % (unit, node), (x1 + x2) / 2, (y1 + y2) / 2)
    label("met1", "VSS", 0.0, RING_Y[0] + 0.5)
    return parts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/satlo_core.gds")
    args = parser.parse_args()
    print("drawing satlo_core")
    parts = draw()

    # print the tank wiring from the drawn geometry
    paths = path_resistance(parts)
    for name, value in paths.items():
        print("tank path %-24s %.3f Ohm" % (name, value))
    print("tank path largest %.3f Ohm" % max(paths.values()))
    print("bank unit node, plate to switch, %.3f Ohm" % node_resistance())
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)
    print("wrote %s, %.1f x %.1f um" % (args.out, top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
