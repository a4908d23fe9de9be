#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
        "via3": (0.2, 0.2)}

SD = 0.3

# vss ring and the vertical buses between the axis and the varactor column, met1
RING_X = -37.0
RING_TOP = 71.6
BUS_TOP = 71.3
VSS_X = -12.2
BIAS_LO_X = -12.9
BIAS_HI_X = -13.6
VCTRL_X = -14.3

# axis rows, with the tail in two halves either side of the cascode
TAIL_Y = 1.3
TAIL_WIDTH = 28.0
TAIL_HALF = 5
TAIL_INNER = 3.1
TAP_TOP = 28.5
CASC_Y = 8.0
CASC_WIDTH = 20.0
CASC_FINGERS = 7
FOOT_Y = 8.3
SOURCE_Y = 30.0
CORE_Y = 31.3
CORE_WIDTH = 4.0
CORE_FINGERS = 12
TRACK_A = 31.5
TRACK_B = 33.7
TRACK_HEIGHT = 1.6
TRACK_X = 8.6
STRIP_Y = 36.8

# bank bits, bottom first: fingers of the switch, side of its mim
BITS = ((1, 3.0), (2, 4.24), (4, 6.0), (8, 8.49))
SWITCH_WIDTH = 4.0
BITS_Y = 38.0
BIT_PITCH = 7.0
CAP_INNER = -1.5
PLATE_INNER = -0.65

# fixed mim over the tail and cascode, as drawn in netlist/vco_core.spice
FIX_W = 9.5
FIX_L = 11.35
FIX_CENTRE = 16.8

# varactor column: coupling mims with their varactors and gate resistors under them
VAR_X0 = -34.55
VAR_FINGERS = 15
VAR_WIDTH = 3.5
CAP_X0 = -35.2
COUPLING = 18.4
COUPLING_Y = (2.0, 22.4)
PLATE_TAB = -15.9
RES_LENGTH = 10.4
RES_HEAD = 2.08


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

    def via(self, layer, x, y):
        half = CUTS[layer][0] / 2
        self.box(layer, x - half, y - half, x + half, y + half)


def contact_column(d, x, y0, y1, metal_width=0.26):
    d.cuts("licon", x - 0.085, y0, x + 0.085, y1)
    d.box("li", x - 0.085, y0 - 0.08, x + 0.085, y1 + 0.08)
    d.cuts("mcon", x - 0.085, y0, x + 0.085, y1)
    d.box("met1", x - metal_width / 2, y0 - 0.06, x + metal_width / 2, y1 + 0.06)


def mos_row(d, x0, y0, fingers, width, length, implant="nsdm", lvt=False):
    pitch = length + SD
    columns = [x0 + SD / 2 + i * pitch for i in range(fingers + 1)]
    x1 = columns[-1] + SD / 2
    d.box("diff", x0, y0, x1, y0 + width)
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    for x in columns:
        contact_column(d, x, y0 + 0.1, y0 + width - 0.1)
    gates = [(x + SD / 2, x + SD / 2 + length) for x in columns[:-1]]
    return columns, gates, x1


# poly bar joining the fingers, licons on an li strap, and a met1 strap when asked
def gate_bar(d, x0, x1, y, strap):
    d.box("poly", x0, y, x1, y + 0.37)
    d.box("npc", x0, y, x1, y + 0.37)
    d.cuts("licon", x0 + 0.12, y + 0.1, x1 - 0.12, y + 0.27, space=0.43)
    d.box("li", x0 + 0.04, y + 0.1, x1 - 0.04, y + 0.27)
    if strap:
        d.cuts("mcon", x0 + 0.12, y + 0.1, x1 - 0.12, y + 0.27, space=0.43)
        d.box("met1", x0, y + 0.055, x1, y + 0.315)


# met1 pad on the li strap at one end of a gate bar
def bar_pad(d, x, y, bottom):
    d.box("mcon", x - 0.085, y + 0.1, x + 0.085, y + 0.27)
    d.box("met1", x - 0.16, bottom, x + 0.16, y + 0.33)


def tap_box(d, x0, y0, x1, y1, implant="psdm"):
    d.box("tap", x0, y0, x1, y1)
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, space=0.34)
    d.box("li", x0, y0, x1, y1)
    d.cuts("mcon", x0 + 0.15, y0 + 0.12, x1 - 0.15, y1 - 0.12, space=0.34)
    d.box("met1", x0, y0, x1, y1)


def tap_strip(d, x0, y0, x1):
    tap_box(d, x0, y0, x1, y0 + 0.41)


def mim(d, x0, y0, side, plate):
    d.box("capm", x0, y0, x0 + side, y0 + side)
    d.box("met3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    d.box("met3", *plate)
    d.cuts("via3", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2, space=0.4)


# res_high_po of width 0.35 drawn along x, with the kit's contact heads
def resistor(d, x0, y0, length):
    x1 = x0 + length + 2 * RES_HEAD
    centre = y0 + 0.175
    d.box("poly", x0, y0, x1, y0 + 0.35)
    d.box("polyres", x0 + RES_HEAD, y0, x1 - RES_HEAD, y0 + 0.35)
    d.box("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y0 + 0.81)
    d.box("psdm", x0 - 0.775, y0 - 0.775, x1 + 0.775, y0 + 1.125)
    d.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + 0.445)
    for start in (x0 + 0.08, x1 - RES_HEAD):
        d.box("licon", start, centre - 0.095, start + 2.0, centre + 0.095)
    for head0, head1 in ((x0, x0 + 2.16), (x1 - 2.16, x1)):
        d.box("li", head0, y0, head1, y0 + 0.35)
        d.cuts("mcon", head0 + 0.09, centre - 0.085, head1 - 0.09, centre + 0.085, space=0.19)
        d.box("met1", head0 + 0.03, centre - 0.125, head1 - 0.025, centre + 0.125)
    return x1, centre


def via_stack(d, x, y):
    d.via("via1", x, y)
    d.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.via("via2", x, y)


# one side's varactors under their coupling mim, in one row, with the gate resistor above the well
def varactor_block(d, base, bias_x, sd_x):
    bottom = base + 1.95
    top = bottom + VAR_WIDTH
    row_end = VAR_X0 + VAR_FINGERS * 0.8 + SD
    d.box("nwell", VAR_X0 - 0.45, base + 0.55, row_end + 0.45, top + 0.45)

    # well tap to vctrl
    tap_box(d, VAR_X0, base + 0.8, row_end, base + 1.21, implant="nsdm")
    d.box("met1", row_end, base + 0.8, VCTRL_X, base + 1.21)

    # fingers, every source and drain on one met2 strap
    columns, gates, x1 = mos_row(d, VAR_X0, bottom, VAR_FINGERS, VAR_WIDTH, 0.5, implant="psdm")
    for g0, g1 in gates:
        d.box("poly", g0, bottom - 0.52, g1, top + 0.52)
    for x in columns:
        d.cuts("via1", x - 0.075, bottom + 0.5, x + 0.075, top - 0.5)
    d.box("met2", VAR_X0 - 0.15, bottom + 0.4, sd_x + 0.2, top - 0.4)
    d.cuts("via1", sd_x - 0.075, bottom + 0.5, sd_x + 0.075, top - 0.5)

    # gate bars at both ends, joined in met1 beyond each end of the row, and up to the mim's bottom plate
    gate_bar(d, VAR_X0 - 0.7, x1 + 0.7, bottom - 0.52, strap=True)
    gate_bar(d, VAR_X0 - 0.7, x1 + 0.7, top + 0.15, strap=True)
    for x in (VAR_X0 - 0.7, x1 + 0.4):
        d.box("met1", x, bottom - 0.465, x + 0.3, top + 0.465)
    d.box("met1", x1 + 0.7, top + 0.205, PLATE_TAB - 0.1, top + 0.465)
    via_stack(d, PLATE_TAB - 0.35, top + 0.335)

    # gate resistor to its bias bus, above the well
    x_end, centre = resistor(d, VAR_X0, base + 8.0, RES_LENGTH)
    d.box("met1", VAR_X0 + 0.5, top + 0.205, VAR_X0 + 0.76, centre + 0.125)
    d.box("met1", x_end - 1.2, centre - 0.15, x_end - 0.8, centre + 0.15)
    d.via("via1", x_end - 1.0, centre)
    d.box("met2", x_end - 1.2, centre - 0.15, bias_x + 0.2, centre + 0.15)
    d.via("via1", bias_x, centre)


# one side of a bank bit: the pull-down and pull-up devices on one diffusion, lanes to the left bus
def bit_side(d, y0):
    lane = [y0 + 0.6 * i for i in range(6)]
    columns, gates, x1 = mos_row(d, -11.7, y0 + 4.3, 2, 0.42, 2.0)
    for g0, g1 in gates:
        d.box("poly", g0, y0 + 3.55, g1, y0 + 4.85)
        centre = (g0 + g1) / 2
        d.box("licon", centre - 0.085, y0 + 3.65, centre + 0.085, y0 + 3.82)
        d.box("npc", centre - 0.185, y0 + 3.55, centre + 0.185, y0 + 3.92)
        d.box("li", centre - 0.085, y0 + 3.57, centre + 0.085, y0 + 3.9)
        d.box("mcon", centre - 0.085, y0 + 3.65, centre + 0.085, y0 + 3.82)

    # drops: bias_lo, off gate, drain, on gate, vss
    bias_lo, drain, vss = columns
    off_gate, on_gate = [(g0 + g1) / 2 for g0, g1 in gates]
    for x, bottom in ((bias_lo, lane[1]), (drain, lane[3]), (vss, lane[0])):
        d.box("met1", x - 0.13, bottom - 0.03, x + 0.13, y0 + 4.68)
    for x, bottom in ((off_gate, lane[2]), (on_gate, lane[5])):
        d.box("met1", x - 0.13, bottom - 0.03, x + 0.13, y0 + 3.9)
    for x, index in ((bias_lo, 1), (off_gate, 2), (on_gate, 5), (vss, 0)):
        d.via("via1", x, lane[index] + 0.15)

    # substrate tap beside the vss column
    tap_box(d, -6.35, y0 + 4.3, -5.75, y0 + 4.72)
    d.box("met1", vss, y0 + 4.34, -6.35, y0 + 4.68)

    # lanes that stay on this side
    d.box("met2", VSS_X - 0.2, lane[0], vss + 0.25, lane[0] + 0.3)
    d.via("via1", VSS_X, lane[0] + 0.15)
    d.box("met2", BIAS_LO_X - 0.2, lane[1], bias_lo + 0.25, lane[1] + 0.3)
    d.via("via1", BIAS_LO_X, lane[1] + 0.15)
    return drain


def left_half(d):

    # buses
    d.box("met1", VSS_X - 0.2, 0.0, VSS_X + 0.2, RING_TOP + 0.41)
    for x in (BIAS_LO_X, BIAS_HI_X, VCTRL_X):
        d.box("met1", x - 0.2, 0.8, x + 0.2, BUS_TOP)

    # varactors, hi under the lower mim and lo under the upper one
    varactor_block(d, COUPLING_Y[0], BIAS_HI_X, VCTRL_X)
    varactor_block(d, COUPLING_Y[1], BIAS_LO_X, VSS_X)
    for y in COUPLING_Y:
        mim(d, CAP_X0, y, COUPLING, (CAP_X0 + COUPLING, y - 0.14, PLATE_TAB, y + COUPLING + 0.14))

    # fixed mim, bottom plate down to the vss bus
    fix_x0 = CAP_INNER - FIX_W
    fix_y0 = FIX_CENTRE - FIX_L / 2
    d.box("capm", fix_x0, fix_y0, CAP_INNER, fix_y0 + FIX_L)
    d.box("met3", fix_x0 - 0.14, fix_y0 - 0.14, CAP_INNER + 0.14, fix_y0 + FIX_L + 0.14)
    d.cuts("via3", fix_x0 + 0.2, fix_y0 + 0.2, CAP_INNER - 0.2, fix_y0 + FIX_L - 0.2, space=0.4)
    d.box("met3", VSS_X - 0.25, fix_y0 + 1.0, fix_x0, fix_y0 + 2.0)
    via_stack(d, VSS_X, fix_y0 + 1.5)

    # bank bits, mims over them with their plates reaching in to the lanes
    y0 = BITS_Y
    drains = []
    for _, side in BITS:
        drains.append((bit_side(d, y0), y0))
        mim(d, CAP_INNER - side, y0 + 0.5, side,
            (CAP_INNER - side - 0.14, y0 + 0.36, PLATE_INNER, y0 + 0.64 + side))
        y0 += max(BIT_PITCH, side + 1.6)

    # tank sheet over every mim of this side
    top = y0 - max(BIT_PITCH, BITS[-1][1] + 1.6) + 0.5 + BITS[-1][1]
    d.box("met4", fix_x0 - 0.05, min(fix_y0, 8.0), CAP_INNER - 0.05, top)
    d.box("met4", CAP_X0, COUPLING_Y[0], CAP_X0 + COUPLING, COUPLING_Y[1] + COUPLING)
    for y in (8.0, 28.0):
        d.box("met4", CAP_X0 + COUPLING, y, fix_x0, y + 6.0)

    return drains


# split gate bar of the core pair, met1 along each half and a via1 at its outer end
def core_bar(d, x0, x1, y):
    d.box("npc", x0 - 1.05, y, x1 + 1.05, y + 0.37)
    for side in (-1, 1):
        inner, outer = side * 0.15, side * (-x0 + 1.05)
        d.box("poly", inner, y, outer, y + 0.37)
        left, right = sorted((inner, outer))
        d.cuts("licon", left + 0.12, y + 0.1, right - 0.12, y + 0.27, space=0.43)
        d.box("li", left + 0.04, y + 0.1, right - 0.04, y + 0.27)
        d.cuts("mcon", left + 0.12, y + 0.1, right - 0.12, y + 0.27, space=0.43)
        d.box("met1", left, y + 0.055, right, y + 0.315)
        d.via("via1", side * (-x0 + 0.75), y + 0.185)


# tail, cascode and core pair, drawn whole about x = 0
def axis(d):

    # tail halves, sources down to the ring, drains on met2 up to the foot bar in met3
    half = Drawing()
    x0 = -TAIL_INNER - TAIL_HALF * 0.8 - SD
    columns, gates, x1 = mos_row(half, x0, TAIL_Y, TAIL_HALF, TAIL_WIDTH, 0.5)
    top = TAIL_Y + TAIL_WIDTH
    for g0, g1 in gates:
        half.box("poly", g0, TAIL_Y - 0.13, g1, top + 0.52)
    for i, x in enumerate(columns):
        if i % 2 == 0:
            half.box("met1", x - 0.13, 0.2, x + 0.13, TAIL_Y + 0.1)
        else:
            half.cuts("via1", x - 0.075, TAIL_Y + 0.2, x + 0.075, top - 0.2)
            half.box("met2", x - 0.14, TAIL_Y + 0.1, x + 0.14, top - 0.1)
            half.cuts("via2", x - 0.1, FOOT_Y + 0.2, x + 0.1, FOOT_Y + 0.8)

    # substrate tap column outside each half, standing on the ring
    tap_box(half, x0 - 0.7, 0.41, x0 - 0.29, TAP_TOP)
    half.boxes += half.mirrored()
    d.boxes += half.boxes

    # one gate bar across both halves and above the cascode, ib pads at its ends
    gate_bar(d, x0 - 0.7, -x0 + 0.7, top + 0.15, strap=False)
    for x in (x0 - 0.5, -x0 + 0.5):
        bar_pad(d, x, top + 0.15, top - 0.2)
    d.box("met3", x0 + 0.4, FOOT_Y, -x0 - 0.4, FOOT_Y + 1.0)

    # every cascode column alike in met2 to keep the odd finger count symmetric, with via2 cuts taking
    # the sources to the foot bar and the drains to the met3 plate that reaches the core sources
    x0 = -(CASC_FINGERS * 0.45 + SD) / 2
    columns, gates, x1 = mos_row(d, x0, CASC_Y, CASC_FINGERS, CASC_WIDTH, 0.15)
    top = CASC_Y + CASC_WIDTH
    for g0, g1 in gates:
        d.box("poly", g0, CASC_Y - 0.52, g1, top + 0.13)
    for i, x in enumerate(columns):
        d.cuts("via1", x - 0.075, CASC_Y + 0.2, x + 0.075, top - 0.2)
        d.box("met2", x - 0.14, CASC_Y + 0.1, x + 0.14, top - 0.1)
        if i % 2 == 0:
            d.cuts("via2", x - 0.1, FOOT_Y + 0.2, x + 0.1, FOOT_Y + 0.8)
        else:
            d.cuts("via2", x - 0.1, top - 1.0, x + 0.1, top - 0.2)
    d.box("met3", x0 - 0.175, top - 1.2, -x0 + 0.175, SOURCE_Y + 0.55)
    d.cuts("via2", x0 + 0.2, SOURCE_Y + 0.15, -x0 - 0.2, SOURCE_Y + 0.35)

    # cascode gate bar below, out to the bias_hi bus in met3 over the tail halves
    gate_bar(d, x0 - 0.7, x1 + 0.7, CASC_Y - 0.52, strap=False)
    for side in (-1, 1):
        x = side * (-x0 + 0.5)
        bar_pad(d, x, CASC_Y - 0.52, CASC_Y - 0.55)
        via_stack(d, x, CASC_Y - 0.335)
        d.box("met3", x - side * 0.2, CASC_Y - 0.535, side * -BIAS_HI_X + side * 0.2, CASC_Y - 0.135)
        via_stack(d, side * -BIAS_HI_X, CASC_Y - 0.335)

    # core pair on one diffusion, sources on the shared middle columns, gates contacted at both ends
    x0 = -(CORE_FINGERS * 0.45 + SD) / 2
    columns, gates, x1 = mos_row(d, x0, CORE_Y, CORE_FINGERS, CORE_WIDTH, 0.15, lvt=True)
    top = CORE_Y + CORE_WIDTH
    for g0, g1 in gates:
        d.box("poly", g0, CORE_Y - 0.52, g1, top + 0.52)
    core_bar(d, x0, x1, CORE_Y - 0.52)
    core_bar(d, x0, x1, top + 0.15)
    gate_x = -x0 + 0.75
    for side in (-1, 1):
        d.box("met2", side * gate_x - 0.14, CORE_Y - 0.535, side * gate_x + 0.14, top + 0.535)
    for i, x in enumerate(columns):
        d.cuts("via1", x - 0.075, CORE_Y + 0.2, x + 0.075, top - 0.2)
        if i % 2 == 0:
            d.box("met2", x - 0.14, SOURCE_Y, x + 0.14, top - 0.1)
        else:
            d.box("met2", x - 0.14, CORE_Y + 0.1, x + 0.14, TRACK_B + TRACK_HEIGHT)
    d.box("met2", columns[0] - 0.14, SOURCE_Y, columns[-1] + 0.14, SOURCE_Y + 0.5)

    # tank tracks over the core, tapped in draw()
    for y in (TRACK_A, TRACK_B):
        d.box("met3", -TRACK_X, y, TRACK_X, y + TRACK_HEIGHT)

    # substrate strip between the core and the bank
    tap_strip(d, -11.5, STRIP_Y, 11.5)
    for side in (-1, 1):
        d.box("met1", side * 11.5, STRIP_Y, side * (-VSS_X + 0.2), STRIP_Y + 0.41)
    return columns, gate_x


# bank switches, lvt, even columns on lane 3 (p) and odd ones on lane 4 (n)
def switches(d):
    y0 = BITS_Y
    rows = []
    for fingers, side in BITS:
        lane = [y0 + 0.6 * i for i in range(6)]
        x0 = -(fingers * 0.45 + SD) / 2
        columns, gates, x1 = mos_row(d, x0, y0 + 4.3, fingers, SWITCH_WIDTH, 0.15, lvt=True)
        for g0, g1 in gates:
            d.box("poly", g0, y0 + 3.78, g1, y0 + 4.43 + SWITCH_WIDTH)
        gate_bar(d, x0 - 0.7, x1 + 0.7, y0 + 3.78, strap=False)
        for x in (x0 - 0.495, x1 + 0.495):
            bar_pad(d, x, y0 + 3.78, lane[5] - 0.03)
            d.via("via1", x, lane[5] + 0.15)

        # every drop reaches lane 3, so bit 0's single finger keeps the drawing symmetric
        for i, x in enumerate(columns):
            index = 3 if (i - fingers // 2) % 2 == 0 else 4
            d.box("met1", x - 0.13, lane[3] - 0.03, x + 0.13, y0 + 4.4)
            d.via("via1", x, lane[index] + 0.15)

        # lanes across the axis
        d.box("met2", -10.65, lane[2], 10.65, lane[2] + 0.3)
        d.box("met2", -9.5, lane[3], 9.5, lane[3] + 0.3)
        d.box("met2", -9.5, lane[4], 9.5, lane[4] + 0.3)
        d.box("met2", -8.35, lane[5], 8.35, lane[5] + 0.3)
        rows.append(lane)
        y0 += max(BIT_PITCH, side + 1.6)
    return rows


def draw():
    d = Drawing()
    drains = left_half(d)
    d.boxes += d.mirrored()
    core_columns, gate_x = axis(d)
    lanes = switches(d)

    # taps that join each half to its own tank or bank node, the one place where the halves differ
    for side, drain_index, gate_track, own_track in ((-1, 3, TRACK_B, TRACK_A), (1, 4, TRACK_A, TRACK_B)):
        for i, x in enumerate(core_columns):
            if i % 2 == 1 and x * side > 0:
                d.cuts("via2", x - 0.1, own_track + 0.2, x + 0.1, own_track + TRACK_HEIGHT - 0.2, space=0.3)
        d.cuts("via2", side * gate_x - 0.1, gate_track + 0.2, side * gate_x + 0.1, gate_track + TRACK_HEIGHT - 0.2,
               space=0.3)
        inner, outer = sorted((side * (TRACK_X - 1.4), side * (TRACK_X - 0.2)))
        d.cuts("via3", inner, own_track + 0.2, outer, own_track + TRACK_HEIGHT - 0.2)
        for (drain, y0), lane in zip(drains, lanes):
            d.via("via1", side * -drain, lane[drain_index] + 0.15)
            d.via("via2", side * -(PLATE_INNER - 0.25), lane[drain_index] + 0.15)

    # vss ring
    tap_strip(d, RING_X, 0.0, -RING_X)
    tap_strip(d, RING_X, RING_TOP, -RING_X)
    tap_box(d, RING_X, 0.41, RING_X + 0.41, RING_TOP)
    tap_box(d, -RING_X - 0.41, 0.41, -RING_X, RING_TOP)

    # bias crossings over the top of the bank
    for index, (name, x) in enumerate((("bias_lo", BIAS_LO_X), ("bias_hi", BIAS_HI_X), ("vctrl", VCTRL_X))):
        y = 69.5 + 0.6 * index
        d.box("met2", x - 0.2, y, -x + 0.2, y + 0.3)
        for side in (-1, 1):
            d.via("via1", side * x, y + 0.15)
        d.label("met2", name, 7.0 * (index - 1), y + 0.15)

    # ports
    d.label("met1", "vss", 0.0, 0.2)
    d.label("met1", "ib", -TAIL_INNER - TAIL_HALF * 0.8 - SD - 0.5, TAIL_Y + TAIL_WIDTH + 0.2)
    for bit, lane in enumerate(lanes):
        d.label("met2", f"band{bit}_off", 0.0, lane[2] + 0.15)
        d.label("met2", f"band{bit}_on", 0.0, lane[5] + 0.15)
    d.label("met4", "tank_p", CAP_X0 + COUPLING / 2, 11.0)
    d.label("met4", "tank_n", -(CAP_X0 + COUPLING / 2), 11.0)
    return d


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py OUTPUT.gds")
    output = Path(sys.argv[1])
    drawing = draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("vco_core")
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
        sys.exit(f"vco_core.py: cannot write {output}: {error}")


if __name__ == "__main__":
    main()
