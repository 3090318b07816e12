#!/usr/bin/env python3
"""Draws the asclowpass OTA (ip/ota.spice) on SG13G2 into one flat cell, ota."""

import argparse
import math
import pathlib
import sys

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}
PIN = {METAL1: (8, 2), METAL2: (10, 2)}

# kit rules (um)
CNT = 0.16
CNT_SPACE = 0.18
ACT_CNT = 0.07
END = 0.30
GATE_CNT = 0.11
GATE_CNT_NARROW = 0.14
ENDCAP = 0.18
PSD_GATE = 0.30
WELL_MARGIN = 0.60

# our own widths and pitches
M1_WIDTH = 0.26
M2_WIDTH = 0.30
VIA = 0.19
VIA_REACH = VIA / 2 + 0.05
HEAD = 0.52
HEAD_CNT = 0.36
TIE = 0.40
TRACK_PITCH = 0.80
CHANNEL_MARGIN = 1.0
SPACE = {METAL1: 0.24, METAL2: 0.30}


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """The flat cell, with every metal box kept by net for a short check."""

    def __init__(self):
        self.cell = gdstk.Cell("ota")
        self.metal = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer in SPACE:
            if net is None:
                raise ValueError(f"metal box at ({x0}, {y0}) has no net")
            self.metal.append((layer, net, x0, y0, x1, y1))

    def contacts(self, x0, x1, yc, net):
        """A row of contacts centred in x0..x1 at height yc; returns the M1 pad over it."""
        count = max(1, math.floor((x1 - x0 - 2 * ACT_CNT + CNT_SPACE) / (CNT + CNT_SPACE) + 1e-6))
        span = count * CNT + (count - 1) * CNT_SPACE
        start = snap((x0 + x1 - span) / 2)
        for index in range(count):
            cx = start + index * (CNT + CNT_SPACE)
            self.box(CONT, cx, yc - CNT / 2, cx + CNT, yc + CNT / 2)
        pad = (start - 0.05, yc - CNT / 2 - 0.05, start + span + 0.05, yc + CNT / 2 + 0.05)
        self.box(METAL1, *pad, net=net)
        return pad

    def poly_contact(self, xc, yc, net):
        self.box(CONT, xc - CNT / 2, yc - CNT / 2, xc + CNT / 2, yc + CNT / 2)
        self.box(METAL1, xc - M1_WIDTH / 2, yc - M1_WIDTH / 2, xc + M1_WIDTH / 2, yc + M1_WIDTH / 2, net=net)

    def via(self, xc, yc):
        self.box(VIA1, xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)

    def vertical(self, net, xc, y0, y1):
        self.box(METAL1, xc - M1_WIDTH / 2, y0, xc + M1_WIDTH / 2, y1, net=net)

    def label(self, layer, text, x, y, port=False):
        kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=kind[0], texttype=kind[1]))
        if port:
            pin = PIN[layer]
            self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                          layer=pin[0], datatype=pin[1]))

    def check(self):
        """Metal of two nets closer than our spacing is a short or a DRC error, so stop."""
        problems = []
        for layer in SPACE:
            boxes = [entry for entry in self.metal if entry[0] == layer]
            for index, first in enumerate(boxes):
                for second in boxes[index + 1:]:
                    if first[1] == second[1]:
                        continue
                    dx = max(first[2] - second[4], second[2] - first[4], 0)
                    dy = max(first[3] - second[5], second[3] - first[5], 0)
                    if math.hypot(dx, dy) < SPACE[layer] - 1e-6:
                        problems.append(f"{layer}: {first[1]} at {first[2:]} and {second[1]} at {second[2:]}")
        if problems:
            raise SystemExit("ota.py: metal too close:\n  " + "\n  ".join(problems[:20]))


class Mos:
    """One device with its channel along y: active left edge at x, lower end at y."""

    def __init__(self, sheet, x, y, w, l, bottom, top):
        self.x, self.y, self.w, self.l = x, y, w, l
        narrow = w < 2 * ACT_CNT + CNT
        gap = GATE_CNT_NARROW if narrow else GATE_CNT
        self.height = l + 2 * END + 2 * gap
        self.top = y + self.height
        self.centre = x + w / 2
        if narrow:
            self.left, self.right = self.centre - END / 2, self.centre + END / 2
        else:
            self.left, self.right = x, x + w

        sheet.box(ACTIV, x, y, x + w, self.top)
        if narrow:
            sheet.box(ACTIV, self.left, y, self.right, y + END)
            sheet.box(ACTIV, self.left, self.top - END, self.right, self.top)

        self.gate_low = y + END + gap
        self.gate_high = self.gate_low + l
        sheet.box(POLY, x - ENDCAP, self.gate_low, x + w + ENDCAP, self.gate_high)

        self.bottom_pad = sheet.contacts(self.left, self.right, y + END / 2, bottom)
        self.top_pad = sheet.contacts(self.left, self.right, self.top - END / 2, top)

    def head(self, sheet, side, end, net):
        """A poly tab beside the channel with one gate contact; returns the contact's x, y."""
        if end == "top":
            yc = self.gate_high - 0.08 - CNT / 2
        else:
            yc = self.gate_low + 0.08 + CNT / 2
        # A narrow device's contact ends stand out beside the channel, so the tab starts from them.
        if side == "right":
            edge = max(self.x + self.w, self.right)
            xc = edge + HEAD_CNT
            sheet.box(POLY, self.x + self.w, yc - CNT / 2 - 0.08, edge + HEAD, yc + CNT / 2 + 0.08)
        else:
            edge = min(self.x, self.left)
            xc = edge - HEAD_CNT
            sheet.box(POLY, edge - HEAD, yc - CNT / 2 - 0.08, self.x, yc + CNT / 2 + 0.08)
        sheet.poly_contact(xc, yc, net)
        return xc, yc


class Channel:
    """Horizontal Metal2 tracks between two rows, one a net, reached by vias."""

    def __init__(self, sheet, bottom, names):
        self.sheet = sheet
        self.bottom = bottom
        self.names = names
        self.reach = {name: [] for name in names}
        self.top = bottom + 2 * CHANNEL_MARGIN + (len(names) - 1) * TRACK_PITCH

    def y(self, net):
        return self.bottom + CHANNEL_MARGIN + self.names.index(net) * TRACK_PITCH

    def stub(self, net, xc, y_from):
        """M1 from a terminal straight up or down to the net's track."""
        y_track = self.y(net)
        if y_track > y_from:
            self.sheet.vertical(net, xc, y_from, y_track + VIA_REACH)
        else:
            self.sheet.vertical(net, xc, y_track - VIA_REACH, y_from)
        self.sheet.via(xc, y_track)
        self.reach[net].append(xc)

    def finish(self):
        for net, points in self.reach.items():
            if len(points) < 2:
                raise SystemExit(f"ota.py: track {net} at y={self.y(net):.2f} reaches {len(points)} via")
            y = self.y(net)
            self.sheet.box(METAL2, min(points) - 0.2, y - M2_WIDTH / 2, max(points) + 0.2, y + M2_WIDTH / 2, net=net)

    def label(self, net, port=True):
        """A label on the track, as near the cell's centre line as the track allows."""
        points = self.reach[net]
        x = min(max(0.0, min(points) + 0.3), max(points) - 0.3)
        self.sheet.label(METAL2, net, x, self.y(net), port)


def tie(sheet, x0, y0, y1, net, well=False):
    """A vertical tie strip of width TIE from x0 (p+ to the substrate, or n+ in a well) with M1 along it."""
    x1 = x0 + TIE
    sheet.box(ACTIV, x0, y0, x1, y1)
    if not well:
        sheet.box(PSD, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    length = y1 - y0
    count = max(2, math.floor((length - 2 * ACT_CNT - CNT) / 1.0) + 1)
    step = (length - 2 * ACT_CNT - CNT) / (count - 1)
    xc = x0 + TIE / 2
    for index in range(count):
        cy = y0 + ACT_CNT + CNT / 2 + index * step
        sheet.box(CONT, xc - CNT / 2, cy - CNT / 2, xc + CNT / 2, cy + CNT / 2)
    sheet.vertical(net, xc, y0 + 0.02, y1 - 0.02)
    return xc


def dummy(sheet, x, y, w, l, side, tie_x):
    """A device with every terminal on VSS, strapped to the tie beside it."""
    device = Mos(sheet, x, y, w, l, "VSS", "VSS")
    xc, yc = device.head(sheet, side, "bottom", "VSS")
    for pad in (device.bottom_pad, device.top_pad):
        sheet.box(METAL1, min(pad[0], tie_x), pad[1], max(pad[2], tie_x), pad[3], net="VSS")
    pad = device.bottom_pad
    sheet.box(METAL1, xc - M1_WIDTH / 2, pad[1], xc + M1_WIDTH / 2, yc + M1_WIDTH / 2, net="VSS")
    return device


def place(items, start):
    """Left edges of a row from its widths and gaps: [(name, width), gap, (name, width), ...]."""
    x, found = start, {}
    for item in items:
        if isinstance(item, tuple):
            found[item[0]] = x
            x += item[1]
        else:
            x += item
    return found, x


def centred(items):
    _, end = place(items, 0.0)
    return place(items, -end / 2)[0]


def draw():
    sheet = Sheet()

    # load and output lower devices, 1/80 um
    n1 = centred([("tie_l", TIE), 1.1, ("dum_l", 1), 1.0, ("q5a", 1), 1.0, ("q3a", 1), 1.0,
                  ("q4a", 1), 1.0, ("q6a", 1), 1.0, ("dum_r", 1), 1.1, ("tie_r", TIE)])
    # level shifters 1/21 um between the output upper devices, 16/10 um as 8 um fingers ABBA
    n2_items = [("tie_l", TIE), 1.1, ("dum_1", 1), 1.2, ("q5b_1", 8), 1.0, ("q6b_1", 8), 1.2, ("dum_2", 1), 1.1,
                ("tie_1", TIE), 1.1, ("dum_3", 1), 1.2, ("q3b", 1), 1.0, ("q4b", 1), 1.2, ("dum_4", 1), 1.1,
                ("tie_2", TIE), 1.1, ("dum_5", 1), 1.2, ("q6b_2", 8), 1.0, ("q5b_2", 8), 1.2, ("dum_6", 1), 1.1,
                ("tie_r", TIE)]
    n2 = centred(n2_items)
    edge = n2["tie_r"] + TIE / 2
    spine = {"D1": -edge - 1.0, "M1": -edge - 1.8, "OUTP": -edge - 2.6,
             "D2": edge + 1.0, "M2": edge + 1.8, "OUTN": edge + 2.6}

    n1_y = 0.0
    n1_top = n1_y + 80 + 2 * END + 2 * GATE_CNT
    lower = Channel(sheet, n1_top, ["M1", "M2", "D1", "D2", "C1", "C2", "VSS"])
    n2_y = lower.top
    n2_top = n2_y + 21 + 2 * END + 2 * GATE_CNT
    middle = Channel(sheet, n2_top, ["M1", "M2", "OUTP", "OUTN", "VSS", "D1", "D2"])
    pair_y = middle.top + WELL_MARGIN
    pair_top = pair_y + 30 + 2 * END + 2 * GATE_CNT
    upper = Channel(sheet, pair_top + WELL_MARGIN, ["INP", "INN", "S", "OUTP", "OUTN", "M1", "M2", "CMC", "PB"])
    vdd_y = upper.top + WELL_MARGIN
    vdd_top = vdd_y + 100 + 2 * END + 2 * GATE_CNT
    supply = Channel(sheet, vdd_top + WELL_MARGIN, ["VDD"])

    # substrate ties and the VSS bar under the 1/80 um row
    outer = [tie(sheet, n2["tie_l"], n1_y, middle.y("VSS") + 0.3, "VSS"),
             tie(sheet, n2["tie_r"], n1_y, middle.y("VSS") + 0.3, "VSS")]
    for xc in outer:
        for channel in (lower, middle):
            sheet.via(xc, channel.y("VSS"))
            channel.reach["VSS"].append(xc)
    inner = {side: tie(sheet, n1[f"tie_{side}"], n1_y, n1_top, "VSS") for side in ("l", "r")}
    sheet.box(METAL1, outer[0] - M1_WIDTH / 2, n1_y + 0.02, outer[1] + M1_WIDTH / 2, n1_y + END - 0.02, net="VSS")

    # row of 1/80 um devices, q5a q3a | q4a q6a with their gates bridged in poly
    dummy(sheet, n1["dum_l"], n1_y, 1, 80, "left", inner["l"])
    dummy(sheet, n1["dum_r"], n1_y, 1, 80, "right", inner["r"])
    long_devices = {}
    for name, drain in (("q5a", "C1"), ("q3a", "D1"), ("q4a", "D2"), ("q6a", "C2")):
        device = Mos(sheet, n1[name], n1_y, 1, 80, "VSS", drain)
        long_devices[name] = device
        lower.stub(drain, device.centre, device.top_pad[1])
    for first, second, gate in (("q5a", "q3a", "M1"), ("q4a", "q6a", "M2")):
        left, right = long_devices[first], long_devices[second]
        sheet.box(POLY, left.x + left.w, left.gate_low, right.x, left.gate_high)
        xc = (left.x + left.w + right.x) / 2
        yc = left.gate_high - 0.08 - CNT / 2
        sheet.poly_contact(xc, yc, gate)
        lower.stub(gate, xc, yc)

    # level shifters and output upper devices
    for name, tie_name, side in (("dum_1", "tie_l", "left"), ("dum_2", "tie_1", "right"),
                                 ("dum_5", "tie_2", "left"), ("dum_6", "tie_r", "right")):
        dummy(sheet, n2[name], n2_y, 1, 10, side, n2[tie_name] + TIE / 2)
    for name, tie_name, side in (("dum_3", "tie_1", "left"), ("dum_4", "tie_2", "right")):
        dummy(sheet, n2[name], n2_y, 1, 21, side, n2[tie_name] + TIE / 2)
    for name in ("tie_1", "tie_2"):
        xc = tie(sheet, n2[name], n2_y, n2_top, "VSS")
        lower.stub("VSS", xc, n2_y + 0.02)

    for name, side, source, gate in (("q3b", "left", "D1", "M1"), ("q4b", "right", "D2", "M2")):
        device = Mos(sheet, n2[name], n2_y, 1, 21, source, gate)
        xc, yc = device.head(sheet, side, "top", gate)
        pad = device.top_pad
        sheet.box(METAL1, min(xc - M1_WIDTH / 2, pad[0]), yc - M1_WIDTH / 2,
                  max(xc + M1_WIDTH / 2, pad[2]), pad[3], net=gate)
        lower.stub(source, device.centre, device.bottom_pad[3])
        middle.stub(gate, device.centre, pad[1])

    for name, side, source, drain, gate in (
            ("q5b_1", "left", "C1", "OUTP", "M1"), ("q6b_1", "right", "C2", "OUTN", "M2"),
            ("q6b_2", "left", "C2", "OUTN", "M2"), ("q5b_2", "right", "C1", "OUTP", "M1")):
        device = Mos(sheet, n2[name], n2_y, 8, 10, source, drain)
        xc, yc = device.head(sheet, side, "top", gate)
        lower.stub(source, device.centre, device.bottom_pad[3])
        middle.stub(drain, device.centre, device.top_pad[1])
        middle.stub(gate, xc, yc)

    # bulk-driven pair, ABBA, each 5/30 um half in its own well with an n+ tap
    pair = centred([("u0", 7.4), 2.0, ("u1", 7.4), 2.0, ("u2", 7.4), 2.0, ("u3", 7.4)])
    for unit, well_net, drain in (("u0", "INP", "D1"), ("u1", "INN", "D2"), ("u2", "INN", "D2"), ("u3", "INP", "D1")):
        x0 = pair[unit]
        tap_left = unit in ("u0", "u1")
        tap_x = x0 + 0.5 if tap_left else x0 + 6.5
        device_x = x0 + 1.4 if tap_left else x0 + 1.0
        sheet.box(NWELL, x0, pair_y - WELL_MARGIN, x0 + 7.4, pair_top + WELL_MARGIN)
        xc = tie(sheet, tap_x, pair_y, pair_top, well_net, well=True)
        upper.stub(well_net, xc, pair_top - 0.02)
        device = Mos(sheet, device_x, pair_y, 5, 30, drain, "S")
        sheet.box(PSD, device_x - PSD_GATE, pair_y - 0.18, device_x + 5 + PSD_GATE, pair_top + 0.18)
        hx, hy = device.head(sheet, "right" if tap_left else "left", "bottom", "VSS")
        middle.stub("VSS", hx, hy)
        middle.stub(drain, device.centre, device.bottom_pad[3])
        upper.stub("S", device.centre, device.top_pad[1])

    # PMOS sources in the VDD well, mirrored about the centre
    vdd = centred([("tap_l", TIE), 0.4, ("q7", 0.5), 1.2, ("q9", 3.1), 1.2, ("q11", 0.15), 1.2, ("tail_1", 1), 0.9,
                   ("tap_m", TIE), 0.9, ("tail_2", 1), 1.2, ("q12", 0.15), 1.2, ("q10", 3.1), 1.2, ("q8", 0.5), 0.4,
                   ("tap_r", TIE)])
    sheet.box(NWELL, vdd["tap_l"] - WELL_MARGIN, vdd_y - WELL_MARGIN, vdd["tap_r"] + TIE + WELL_MARGIN,
              vdd_top + WELL_MARGIN)
    for name in ("tap_l", "tap_m", "tap_r"):
        xc = tie(sheet, vdd[name], vdd_y, vdd_top, "VDD", well=True)
        supply.stub("VDD", xc, vdd_top - 0.02)
    sheet.box(PSD, vdd["tap_l"] + TIE + 0.1, vdd_y - 0.18, vdd["tap_m"] - 0.1, vdd_top + 0.18)
    sheet.box(PSD, vdd["tap_m"] + TIE + 0.1, vdd_y - 0.18, vdd["tap_r"] - 0.1, vdd_top + 0.18)
    for name, w, l, drain, gate in (("q7", 0.5, 100, "M1", "PB"), ("q9", 3.1, 54, "OUTP", "PB"),
                                    ("q11", 0.15, 80, "OUTP", "CMC"), ("tail_1", 1, 20, "S", "PB"),
                                    ("tail_2", 1, 20, "S", "PB"), ("q12", 0.15, 80, "OUTN", "CMC"),
                                    ("q10", 3.1, 54, "OUTN", "PB"), ("q8", 0.5, 100, "M2", "PB")):
        device = Mos(sheet, vdd[name], vdd_y, w, l, drain, "VDD")
        side = "right" if vdd[name] < vdd["tap_m"] else "left"
        hx, hy = device.head(sheet, side, "bottom", gate)
        upper.stub(gate, hx, hy)
        upper.stub(drain, device.centre, device.bottom_pad[3])
        supply.stub("VDD", device.centre, device.top_pad[1])

    # spines at the sides join the channels
    for net, x in spine.items():
        channels = [channel for channel in (lower, middle, upper) if net in channel.names]
        low, high = channels[0].y(net), channels[-1].y(net)
        sheet.vertical(net, x, low - VIA_REACH, high + VIA_REACH)
        for channel in channels:
            sheet.via(x, channel.y(net))
            channel.reach[net].append(x)

    for channel in (lower, middle, upper, supply):
        channel.finish()

    # ports and probed nets
    for net in ("INP", "INN", "OUTP", "OUTN", "PB", "CMC"):
        upper.label(net)
    upper.label("S", port=False)
    middle.label("VSS")
    supply.label("VDD")
    lower.label("D1", port=False)
    lower.label("D2", port=False)

    sheet.check()
    return sheet.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the OTA layout.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args(argv)

    library = gdstk.Library("asclowpass", unit=1e-6, precision=1e-9)
    library.add(draw())
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.gds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
