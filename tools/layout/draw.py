"""Drawing primitives for SG13G2 cells drawn with gdstk: devices, ties, contacts, vias and tracks."""

import math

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
    """A flat cell, with every metal box kept by net for a short check."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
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

    def horizontal(self, net, yc, x0, x1):
        self.box(METAL1, x0, yc - M1_WIDTH / 2, x1, yc + M1_WIDTH / 2, net=net)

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
            boxes = sorted((entry for entry in self.metal if entry[0] == layer), key=lambda entry: entry[2])
            for index, first in enumerate(boxes):
                for second in boxes[index + 1:]:
                    if second[2] - first[4] >= SPACE[layer]:
                        break
                    if first[1] == second[1]:
                        continue
                    dx = max(first[2] - second[4], second[2] - first[4], 0)
                    dy = max(first[3] - second[5], second[3] - first[5], 0)
                    if math.hypot(dx, dy) < SPACE[layer] - 1e-6:
                        problems.append(f"{layer}: {first[1]} at {first[2:]} and {second[1]} at {second[2:]}")
        if problems:
            raise SystemExit(f"{self.name}: metal too close:\n  " + "\n  ".join(problems[:20]))


class Mos:
    """One device with its channel along y: active left edge at x, lower end at y.

    bottom and top name the nets of the lower and upper diffusion.
    """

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

    @staticmethod
    def height_for(w, l):
        narrow = w < 2 * ACT_CNT + CNT
        return l + 2 * END + 2 * (GATE_CNT_NARROW if narrow else GATE_CNT)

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
    """Horizontal Metal2 tracks between two rows, one a net, reached by vias.

    Every track spans the channel, so that the two nets of a differential pair carry the same
    track capacitance whatever their devices' places, and the stubs of the two nets of each pair
    in pairs run equally deep into the channel. A net named again further up the list is a
    shield, joined by vias wherever a Metal1 line of its own net crosses it.
    """

    def __init__(self, sheet, bottom, names, pairs=()):
        self.sheet = sheet
        self.bottom = bottom
        self.names = names
        self.pairs = pairs
        self.reach = {name: [] for name in names}
        self.top = bottom + 2 * CHANNEL_MARGIN + (len(names) - 1) * TRACK_PITCH

    def y(self, net):
        return self.bottom + CHANNEL_MARGIN + self.names.index(net) * TRACK_PITCH

    def shields(self):
        return [(net, self.bottom + CHANNEL_MARGIN + index * TRACK_PITCH)
                for index, net in enumerate(self.names) if self.names.index(net) != index]

    def stub(self, net, xc, y_from):
        """M1 from a terminal straight up or down to the net's track, and on to its farthest shield."""
        y_track = self.y(net)
        tracks = [y_track] + [y for name, y in self.shields() if name == net]
        # a stub runs as deep as its partner's, so both cross the same tracks
        for pair in self.pairs:
            if net in pair:
                tracks += [self.y(name) for name in pair]
        if y_track > y_from:
            self.sheet.vertical(net, xc, y_from, max(tracks) + VIA_REACH)
        else:
            self.sheet.vertical(net, xc, min(tracks) - VIA_REACH, y_from)
        self.sheet.via(xc, y_track)
        self.reach[net].append(xc)

    def extent(self, net):
        points = [x for xs in self.reach.values() for x in xs]
        return min(points) - 0.2, max(points) + 0.2

    def finish(self):
        for net, points in self.reach.items():
            if len(points) < 2:
                raise SystemExit(f"{self.sheet.name}: track {net} at y={self.y(net):.2f} reaches {len(points)} via")
            y = self.y(net)
            x0, x1 = self.extent(net)
            self.sheet.box(METAL2, x0, y - M2_WIDTH / 2, x1, y + M2_WIDTH / 2, net=net)

        spans = [self.extent(net) for net in self.reach]
        low, high = min(span[0] for span in spans), max(span[1] for span in spans)
        for net, y in self.shields():
            self.sheet.box(METAL2, low, y - M2_WIDTH / 2, high, y + M2_WIDTH / 2, net=net)
            crossings = sorted({(x0 + x1) / 2 for layer, name, x0, y0, x1, y1 in self.sheet.metal
                                if layer == METAL1 and name == net and abs(x1 - x0 - M1_WIDTH) < 1e-6
                                and y0 <= y - VIA_REACH and y1 >= y + VIA_REACH
                                and low + 0.2 <= (x0 + x1) / 2 <= high - 0.2})
            if len(crossings) < 2:
                raise SystemExit(f"{self.sheet.name}: {net} shield at y={y:.2f} meets {len(crossings)} "
                                 f"Metal1 line of its net")
            for xc in crossings:
                self.sheet.via(xc, y)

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


def ring(sheet, x0, y0, x1, y1, net, crossings=()):
    """A p+ substrate ring of width TIE with its inner edge on x0, y0, x1, y1.

    Metal1 and contacts on the lower and upper sides leave room for the Metal1 lines whose
    x are given in crossings, so that those nets pass over the ring's diffusion.
    """
    outer = (x0 - TIE, y0 - TIE, x1 + TIE, y1 + TIE)
    for box in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)):
        sheet.box(ACTIV, *box)
        sheet.box(PSD, box[0] - 0.05, box[1] - 0.05, box[2] + 0.05, box[3] + 0.05)
    for xc in (x0 - TIE / 2, x1 + TIE / 2):
        count = max(2, math.floor((y1 - y0 + 2 * TIE - 2 * ACT_CNT - CNT) / 1.0) + 1)
        step = (y1 - y0 + 2 * TIE - 2 * ACT_CNT - CNT) / (count - 1)
        for index in range(count):
            cy = outer[1] + ACT_CNT + CNT / 2 + index * step
            sheet.box(CONT, xc - CNT / 2, cy - CNT / 2, xc + CNT / 2, cy + CNT / 2)
        sheet.vertical(net, xc, outer[1] + 0.02, outer[3] - 0.02)

    # free stretches of the lower and upper sides between the crossing lines
    keep = M1_WIDTH / 2 + SPACE[METAL1] + 0.01
    blocked = sorted((x - keep, x + keep) for x in crossings)
    pieces, start = [], x0 - TIE
    for low, high in blocked:
        if low > start:
            pieces.append((start, low))
        start = max(start, high)
    pieces.append((start, x1 + TIE))
    for yc in (y0 - TIE / 2, y1 + TIE / 2):
        for low, high in pieces:
            if high - low < M1_WIDTH:
                continue
            sheet.horizontal(net, yc, low, high)
            # contacts stay clear of the corners, where the sides' own contacts are
            low, high = max(low, x0 + 0.1), min(high, x1 - 0.1)
            count = math.floor((high - low - 2 * 0.05 - CNT) / 1.0) + 1
            if count < 1:
                continue
            span = (count - 1) * 1.0 + CNT
            start_x = (low + high - span) / 2
            for index in range(count):
                cx = start_x + index * 1.0
                sheet.box(CONT, cx, yc - CNT / 2, cx + CNT, yc + CNT / 2)
    return outer


def dummy(sheet, x, y, w, l, side, tie_x, net="VSS"):
    """A device with every terminal on net, strapped to the tie beside it."""
    device = Mos(sheet, x, y, w, l, net, net)
    xc, yc = device.head(sheet, side, "bottom", net)
    for pad in (device.bottom_pad, device.top_pad):
        sheet.box(METAL1, min(pad[0], tie_x), pad[1], max(pad[2], tie_x), pad[3], net=net)
    pad = device.bottom_pad
    sheet.box(METAL1, min(pad[0], xc - M1_WIDTH / 2), pad[1], max(pad[2], xc + M1_WIDTH / 2), pad[3], net=net)
    sheet.box(METAL1, xc - M1_WIDTH / 2, pad[1], xc + M1_WIDTH / 2, yc + M1_WIDTH / 2, net=net)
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
