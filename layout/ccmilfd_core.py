#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
        "via3": (0.2, 0.2)}

# core pairs, outermost first, left half then right half: (instance, drain, gate)
CORE_LEFT = (("xm5", "q_p", "i_n"), ("xm1", "i_p", "i_n"), ("xm2", "i_n", "i_p"), ("xm6", "q_n", "i_p"))
CORE_RIGHT = (("xm8", "i_n", "q_n"), ("xm3", "q_p", "q_n"), ("xm4", "q_n", "q_p"), ("xm7", "i_p", "q_p"))
TRACKS = ("i_p", "q_p", "i_n", "q_n")

SD = 0.3
FINGER = 6.0

RING_X = -21.8
RING_TOP = 25.3
IB_X = -20.9
TI_X0 = -18.85
TI_Y0 = 1.5
SI_SPINE = -8.65
CSP_X1 = -6.7
TJ_X0 = -18.85
TJ_Y0 = 17.0
TJ_SPINE = -6.25
CGP_X0 = -16.5

# the bottom shield is wider, because it carries the vias of the vss drops
STACK = (("shield", 0.3),) + sum((((t, 0.4), ("shield", 0.3)) for t in TRACKS[:-1]), ()) + (
    (TRACKS[-1], 0.4), ("shield", 0.34))
STACK_TOP = 13.915
STACK_BOTTOM = STACK_TOP - sum(height for name, height in STACK) - 0.3 * (len(STACK) - 1)


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.boxes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        size, minimum = CUTS[layer]
        space = minimum if space is None else space
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def mirrored(self):
        return [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in self.boxes]

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def contact_column(d, x, y0, y1, metal_width=0.26):
    d.cuts("licon", x - 0.085, y0, x + 0.085, y1)
    d.box("li", x - 0.085, y0 - 0.08, x + 0.085, y1 + 0.08)
    d.cuts("mcon", x - 0.085, y0, x + 0.085, y1)
    d.box("met1", x - metal_width / 2, y0 - 0.06, x + metal_width / 2, y1 + 0.06)


def mos_row(d, x0, y0, fingers, width, length, lvt):
    pitch = length + SD
    columns = [x0 + SD / 2 + i * pitch for i in range(fingers + 1)]
    x1 = columns[-1] + SD / 2
    d.box("diff", x0, y0, x1, y0 + width)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    for x in columns:
        contact_column(d, x, y0 + 0.1, y0 + width - 0.1)
    gates = [(x + SD / 2, x + SD / 2 + length) for x in columns[:-1]]
    return columns, gates, x1


def tap_box(d, x0, y0, x1, y1):
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, space=0.34)
    d.box("li", x0, y0, x1, y1)
    d.cuts("mcon", x0 + 0.15, y0 + 0.12, x1 - 0.15, y1 - 0.12, space=0.34)
    d.box("met1", x0, y0, x1, y1)


def tap_strip(d, x0, y0, x1):
    tap_box(d, x0, y0, x1, y0 + 0.41)


# one row of a tail mirror, gate on ib, drains to a met2 comb
def tail_row(d, x0, y0, fingers, width, ring_x, spine_x, comb_x):
    columns, gates, x1 = mos_row(d, x0, y0, fingers, width, 0.5, lvt=False)
    top = y0 + width

    # gate bar on top, strapped in li
    bar0, bar1 = x0 - 0.7, x1 + 0.7
    for g0, g1 in gates:
        d.box("poly", g0, y0 - 0.13, g1, top + 0.52)
    d.box("poly", bar0, top + 0.15, bar1, top + 0.52)
    d.box("npc", bar0, top + 0.15, bar1, top + 0.52)
    d.cuts("licon", bar0 + 0.12, top + 0.25, bar1 - 0.12, top + 0.42, space=0.43)
    d.box("li", bar0 + 0.04, top + 0.25, bar1 - 0.04, top + 0.42)

    # gate to the ib spine at the outer end
    d.box("mcon", bar0 + 0.12, top + 0.25, bar0 + 0.29, top + 0.42)
    d.box("met1", spine_x - 0.2, top + 0.205, bar0 + 0.35, top + 0.465)
    d.via1(spine_x, top + 0.335)

    # sources down to the tap strip, drains up to the comb
    tap_strip(d, ring_x, y0 - 0.8, x1 + 0.3)
    for i, x in enumerate(columns):
        if i % 2 == 0:
            d.box("met1", x - 0.13, y0 - 0.8, x + 0.13, y0 + 0.1)
        else:
            d.cuts("via1", x - 0.075, y0 + 0.2, x + 0.075, top - 0.2)
            d.box("met2", x - 0.14, y0 + 0.1, x + 0.14, top + 0.6)
    d.box("met2", columns[1] - 0.14, top + 0.1, comb_x, top + 0.6)
    return x1


def mim(d, x0, y0, side, via_space):
    d.box("capm", x0, y0, x0 + side, y0 + side)
    d.box("met3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    d.cuts("via3", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2, space=via_space)
    d.box("met4", x0 + 0.05, y0 + 0.05, x0 + side - 0.05, y0 + side - 0.05)


# the i side, drawn at x < 0, whose mirror image is the q side
def left_half(d, taps):

    # core pairs and coupling pairs on one diffusion, sources shared on si
    core_y = 10.4
    x0 = -4.25
    columns, gates, x1 = mos_row(d, x0, core_y, 8, 3.0, 0.15, lvt=True)
    for g0, g1 in gates:
        d.box("poly", g0, core_y - 0.13, g1, core_y + 3.2)
    sources = columns[0::2]
    drains = columns[1::2]
    # gate taps on the outer source column of the two outer pairs and on the inner one of the
    # two inner pairs, so the half is its own mirror image with p and n exchanged
    gate_columns = (sources[0], sources[1], sources[3], sources[4])
    for xd, xs in zip(drains, gate_columns):

        # gate bar, contact above the drain, stub out to the source column
        d.box("poly", xd - 0.3, core_y + 3.15, xd + 0.3, core_y + 3.63)
        d.box("licon", xd - 0.085, core_y + 3.27, xd + 0.085, core_y + 3.44)
        d.box("npc", xd - 0.185, core_y + 3.17, xd + 0.185, core_y + 3.54)
        d.box("li", xd - 0.085, core_y + 3.19, xd + 0.085, core_y + 3.52)
        d.box("mcon", xd - 0.085, core_y + 3.27, xd + 0.085, core_y + 3.44)
        if xs < xd:
            d.box("met1", xs - 0.16, core_y + 3.21, xd + 0.115, core_y + 3.50)
        else:
            d.box("met1", xd - 0.115, core_y + 3.21, xs + 0.16, core_y + 3.50)
        d.via1(xs, core_y + 3.355)

        # drain vias onto its drop
        d.cuts("via1", xd - 0.075, core_y + 0.3, xd + 0.075, core_y + 2.7)

    # drops to the bus stack, all of one length, with vss drops on the free column and outside
    drop_top = STACK_TOP
    for x in columns + [x0 - 0.3]:
        d.box("met2", x - 0.14, STACK_BOTTOM - 0.1, x + 0.14, drop_top)
    for x in (sources[2], x0 - 0.3):
        d.via2(x, STACK_BOTTOM + 0.17)

    # sources to the si bar, si bar out to the capacitor and the tail
    for xs in sources:
        d.box("met1", xs - 0.13, core_y - 0.9, xs + 0.13, core_y + 0.1)
    d.box("met1", -5.5, core_y - 0.9, -0.35, core_y - 0.5)
    d.cuts("via1", -5.415, core_y - 0.815, -4.935, core_y - 0.585)
    d.box("met2", SI_SPINE - 0.2, core_y - 0.9, -4.85, core_y - 0.5)
    d.box("met3", CSP_X1 + 0.1, core_y - 1.1, -5.9, core_y - 0.3)
    d.cuts("via2", -6.35, core_y - 0.85, -6.05, core_y - 0.55)

    taps.extend(zip(drains, gate_columns))

    # xmti under xcsp, drains on the si spine
    tail_row(d, TI_X0, TI_Y0, 11, FINGER, RING_X + 0.41, IB_X, SI_SPINE + 0.2)
    d.box("met2", SI_SPINE - 0.2, TI_Y0 + FINGER + 0.1, SI_SPINE + 0.2, core_y - 0.5)
    mim(d, CSP_X1 - 14.0, 0.4, 14.0, 0.6)

    # xmtj, left half, drains on the tj spine
    tail_row(d, TJ_X0, TJ_Y0, 13, FINGER, RING_X + 0.41, IB_X, TJ_SPINE + 0.2)
    d.box("met2", TJ_SPINE - 0.2, TJ_Y0 + FINGER + 0.1, TJ_SPINE + 0.2, 24.7)
    d.cuts("via1", TJ_SPINE - 0.075, 24.35, TJ_SPINE + 0.075, 24.65)
    mim(d, CGP_X0, 17.9, 7.0, 0.4)
    d.box("met3", CGP_X0 - 0.14, 16.4, CGP_X0 + 7.14, 18.0)

    # injection device xmja, drain column at x = -0.45
    for g0, g1 in ((-0.75, -0.6), (-0.3, -0.15)):
        d.box("poly", g0, 16.48, g1, 24.13)
    d.box("poly", -0.75, 16.48, -0.15, 16.85)
    d.box("licon", -0.535, 16.58, -0.365, 16.75)
    d.box("npc", -0.64, 16.48, -0.26, 16.85)
    d.box("li", -0.535, 16.50, -0.365, 16.83)
    d.box("mcon", -0.535, 16.58, -0.365, 16.75)
    d.box("met1", -0.58, 16.50, -0.32, 16.83)
    d.via1(-0.45, 16.665)
    d.box("met2", -0.59, 16.48, -0.31, 16.85)
    d.via2(-0.45, 16.665)
    d.box("met3", CGP_X0, 16.4, -0.285, 16.93)

    # drain stacked up to met4, then down and over to xcsp
    d.cuts("via1", -0.525, 17.3, -0.375, 23.7)
    d.box("met2", -0.59, 17.2, -0.31, 23.9)
    d.cuts("via2", -0.55, 17.35, -0.35, 23.75, space=0.3)
    d.box("met3", -0.615, 17.25, -0.285, 23.9)
    d.cuts("via3", -0.55, 17.4, -0.35, 23.75, space=0.3)
    d.box("met4", -0.615, 14.2, -0.285, 23.9)
    d.box("met4", CSP_X1 - 0.5, 14.2, -0.285, 15.2)

    # injection sources up to the tj bar
    for x in (0.0, -0.9):
        d.box("met1", x - 0.13, 17.04, x + 0.13, 24.7)


def draw():
    d = Drawing()
    taps = []
    left_half(d, taps)
    d.boxes += d.mirrored()

    # shared diffusion of the injection pair, tail node in the middle
    d.box("diff", -1.05, 17.0, 1.05, 24.0)
    d.box("nsdm", -1.175, 16.875, 1.175, 24.125)
    d.box("lvtn", -1.23, 16.82, 1.23, 24.18)
    for x in (-0.9, -0.45, 0.0, 0.45, 0.9):
        contact_column(d, x, 17.1, 23.9)
    d.box("met1", TJ_SPINE - 0.2, 24.3, -TJ_SPINE + 0.2, 24.7)

    # vss drop between the halves
    d.box("met2", -0.19, STACK_BOTTOM - 0.1, 0.19, STACK_TOP)
    d.via2(0.0, STACK_BOTTOM + 0.17)

    # implants shared by the two core halves
    d.box("nsdm", -4.375, 10.275, 4.375, 13.525)
    d.box("lvtn", -4.43, 10.22, 4.43, 13.58)

    # bus stack over the core, equal tracks between vss shields
    y = STACK_TOP
    track_y = {}
    for name, height in STACK:
        if name == "shield":
            d.box("met3", -5.22, y - height, 5.22, y)
        else:
            d.box("met3", -4.5, y - height, 4.5, y)
            track_y[name] = y - height / 2
            d.label("met3", name, -4.3, y - height / 2)
        y -= height + 0.3
    for side in (-1, 1):
        d.box("met3", side * 4.88, 3.3, side * 5.22, STACK_TOP)
        d.box("met2", side * 4.88, 3.3, side * 5.22, 3.71)
        d.via1(side * 5.05, 3.505)
        d.via2(side * 5.05, 3.505)
    for side, pairs in ((1, CORE_LEFT), (-1, CORE_RIGHT)):
        for (name, drain, gate), (xd, xs) in zip(pairs, taps):
            d.via2(side * xd, track_y[drain])
            d.via2(side * xs, track_y[gate])

    # vss: ring, stack strip, strip between the bands
    tap_strip(d, RING_X, -0.61, -RING_X)
    tap_strip(d, RING_X, RING_TOP, -RING_X)
    tap_box(d, RING_X, -0.2, RING_X + 0.41, RING_TOP)
    tap_box(d, -RING_X - 0.41, -0.2, -RING_X, RING_TOP)
    tap_strip(d, -6.2, 3.3, 6.2)
    tap_strip(d, RING_X + 0.41, 14.5, -RING_X - 0.41)
    for side in (-1, 1):
        d.box("met1", side * 5.8, -0.6, side * 6.2, 3.71)

    # ib: bottom line, spines up both sides, mirror reference in the middle
    d.box("met2", IB_X - 0.2, 0.3, -IB_X + 0.2, 0.7)
    for side in (-1, 1):
        d.box("met2", side * (-IB_X - 0.2), 0.3, side * (-IB_X + 0.2), TJ_Y0 + FINGER + 0.5)
    d.box("diff", -1.0, 1.2, 1.0, 2.4)
    d.box("nsdm", -1.125, 1.075, 1.125, 2.525)
    d.box("poly", -1.75, 1.55, 1.75, 2.05)
    for side in (-1, 1):
        d.box("licon", side * 1.4, 1.715, side * 1.57, 1.885)
        d.box("npc", side * 1.3, 1.615, side * 1.67, 1.985)
        d.box("li", side * 1.32, 1.715, side * 1.65, 1.885)
        d.box("mcon", side * 1.4, 1.715, side * 1.57, 1.885)
        d.box("met1", side * 1.34, 0.3, side * 1.63, 1.94)
        d.via1(side * 1.485, 0.5)
    d.cuts("licon", -0.94, 1.3, 0.94, 1.47)
    d.box("li", -1.02, 1.3, 1.02, 1.47)
    d.cuts("mcon", -0.94, 1.3, 0.94, 1.47)
    d.box("met1", -1.63, 1.22, 1.63, 1.55)
    d.cuts("licon", -0.94, 2.13, 0.94, 2.30)
    d.box("li", -1.02, 2.13, 1.02, 2.30)
    d.cuts("mcon", -0.94, 2.13, 0.94, 2.30)
    d.box("met1", -0.97, 2.07, 0.97, 2.36)
    d.box("met1", -0.2, 2.07, 0.2, 3.71)

    # ports
    d.label("met2", "ib", 0.0, 0.5)
    d.label("met1", "vss", 0.0, -0.4)
    for side, suffix in ((-1, "p"), (1, "n")):
        d.label("met4", "tank_" + suffix, side * -(CGP_X0 + 3.5), 21.4)
        d.label("met3", "gj_" + suffix, side * 3.0, 16.665)
        d.label("met4", "dj_" + suffix, side * 3.0, 14.7)
    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ccmilfd_core.py OUTPUT.gds")
    output = Path(sys.argv[1])
    drawing = draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("ccmilfd_core")
    for layer, x0, y0, x1, y1 in drawing.boxes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in drawing.labels:
        number, texttype = LABELS[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(output)
    except OSError as error:
        sys.exit(f"ccmilfd_core.py: cannot write {output}: {error}")


if __name__ == "__main__":
    main()
