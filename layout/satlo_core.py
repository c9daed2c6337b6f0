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


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centre an array of square cuts in the box; return the cut count."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
    x0 = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2
    y0 = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            box(layer, x, y, x + size, y + size)
    return nx * ny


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


def mim(x1, y1, w, l, plate_tab=0.0, tab_side="left"):
    """Draw cap_mim_m3_1 with capm at (x1, y1); return the met3 plate box and the met4 top box."""
    box("capm", x1, y1, x1 + w, y1 + l)
    px1, px2 = x1 - 0.5, x1 + w + 0.5
    if tab_side == "left":
        px1 -= plate_tab
    else:
        px2 += plate_tab
    box("met3", px1, y1 - 0.5, px2, y1 + l + 0.5)
    box("met4", x1 + 0.2, y1 + 0.2, x1 + w - 0.2, y1 + l - 0.2)
    cuts("via3", x1 + 0.3, y1 + 0.3, x1 + w - 0.3, y1 + l - 0.3, 0.2, 0.2)
    return (px1, y1 - 0.5, px2, y1 + l + 0.5), (x1 + 0.2, y1 + 0.2, x1 + w - 0.2, y1 + l - 0.2)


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/satlo_core.gds")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    layout.write(args.out)
    print("wrote %s, %.1f x %.1f um" % (args.out, top.dbbox().width(), top.dbbox().height()))


if __name__ == "__main__":
    main()
