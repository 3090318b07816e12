#!/usr/bin/env python3
"""Draws the asclowpass OTA (ip/ota.spice) on SG13G2 into one flat cell, ota."""

import argparse
import pathlib
import sys

import gdstk

from draw import (CHANNEL_MARGIN, END, M1_WIDTH, M2_WIDTH, METAL1, METAL2, NWELL, PSD, PSD_GATE, TIE,
                  TRACK_PITCH, VIA_REACH, WELL_MARGIN, Channel, Mos, Sheet, centred, dummy, ring, tie)

# pair wells, all drawn alike and side by side: INP INN INN INP, with a dummy well on VSS at each end
WELL_WIDTH = 7.4
WELL_GAP = 2.0
WELLS = [("VSS", None), ("INP", "D1"), ("INN", "D2"), ("INN", "D2"), ("INP", "D1"), ("VSS", None)]

# 1/80 um load and output devices, two 0.5 um fingers each about the row's centre
LONG_ORDER = ["q3a", "q4a", "q5a", "q6a", "q6a", "q5a", "q4a", "q3a"]
LONG_NETS = {"q3a": ("D1", "M1"), "q4a": ("D2", "M2"), "q5a": ("C1", "M1"), "q6a": ("C2", "M2")}

# PMOS sources: every device has one part left of the centre tap and its mirror image right of it.
# A series composite (q7, q8, q11, q12) puts its supply-side device on the left.
SOURCES = [("q11a", 0.15, 40, "VDD", "ST1", "CMC"), ("q9", 1.4, 54, "OUTP", "VDD", "PB"),
           ("q7a", 0.5, 50, "VDD", "LS1", "PB"), ("tail", 1, 20, "S", "VDD", "PB"),
           ("q8a", 0.5, 50, "VDD", "LS2", "PB"), ("q10", 1.4, 54, "OUTN", "VDD", "PB"),
           ("q12a", 0.15, 40, "VDD", "ST2", "CMC")]
PARTNER = {"q7a": ("q7b", "M1", "LS1"), "q8a": ("q8b", "M2", "LS2"),
           "q11a": ("q11b", "OUTP", "ST1"), "q12a": ("q12b", "OUTN", "ST2")}


def draw():
    sheet = Sheet("ota")

    # rows, bottom up
    long_items = [("tie_l", TIE), 1.1, ("dum_l", 0.5), 1.0]
    for index, name in enumerate(LONG_ORDER):
        long_items += [(f"{name}_{index}", 0.5), 1.0]
        if index == len(LONG_ORDER) // 2 - 1:
            long_items += [("dum_c", 0.5), 1.0]
    long_items += [("dum_r", 0.5), 1.1, ("tie_r", TIE)]
    n1 = centred(long_items)

    # output upper devices as 8 um fingers ABBA about a centre tie, level shifters ABBA at the sides
    n2 = centred([("tie_l", TIE), 1.1, ("dum_1", 1), 1.2, ("q3b_1", 0.5), 1.4, ("q4b_1", 0.5), 1.2, ("dum_2", 1),
                  1.1, ("tie_1", TIE), 1.1, ("q5b_1", 8), 1.2, ("q6b_1", 8), 1.1,
                  ("tie_c", TIE), 1.1, ("q6b_2", 8), 1.2, ("q5b_2", 8), 1.1, ("tie_2", TIE),
                  1.1, ("dum_5", 1), 1.2, ("q4b_2", 0.5), 1.4, ("q3b_2", 0.5), 1.2, ("dum_6", 1), 1.1,
                  ("tie_r", TIE)])
    edge = n2["tie_r"] + TIE / 2
    spine = {"D1": -edge - 1.0, "M1": -edge - 1.8, "OUTP": -edge - 2.6,
             "D2": edge + 1.0, "M2": edge + 1.8, "OUTN": edge + 2.6}

    n1_y = 0.0
    n1_top = n1_y + Mos.height_for(0.5, 80)
    lower = Channel(sheet, n1_top, ["VSS", "C1", "D1", "M1", "VSS", "M2", "D2", "C2", "VSS"],
                    pairs=[("C1", "C2"), ("D1", "D2"), ("M1", "M2")])
    n2_y = lower.top
    n2_top = n2_y + Mos.height_for(0.5, 21)
    middle = Channel(sheet, n2_top, ["VSS", "OUTP", "M1", "M2", "OUTN", "VSS", "D1", "D2", "VSS"],
                     pairs=[("OUTP", "OUTN"), ("M1", "M2"), ("D1", "D2")])

    # the ring one track pitch above the middle channel's top shield
    ring_low = middle.top - CHANNEL_MARGIN + TRACK_PITCH - TIE / 2
    pair_y = ring_low + TIE + 2 * WELL_MARGIN
    pair_top = pair_y + Mos.height_for(5, 30)
    ring_high = pair_top + 2 * WELL_MARGIN
    # and the upper channel's first shield one pitch above the ring
    upper = Channel(sheet, ring_high + TIE / 2 + TRACK_PITCH - CHANNEL_MARGIN,
                    ["VSS", "INP", "INN", "VSS", "S", "PB", "CMC", "VDD", "OUTP", "M1", "VDD", "M2", "OUTN", "VDD"],
                    pairs=[("INP", "INN"), ("OUTP", "OUTN"), ("M1", "M2")])
    vdd_y = upper.top + WELL_MARGIN
    vdd_top = vdd_y + Mos.height_for(1.4, 54)
    supply = Channel(sheet, vdd_top + WELL_MARGIN, ["VDD", "LS1", "ST1", "VDD", "ST2", "LS2", "VDD"],
                     pairs=[("LS1", "LS2"), ("ST1", "ST2")])

    # substrate ties and the VSS bar under the 1/80 um row
    outer = [tie(sheet, n2["tie_l"], n1_y, middle.y("VSS") + 0.3, "VSS"),
             tie(sheet, n2["tie_r"], n1_y, middle.y("VSS") + 0.3, "VSS")]
    for xc in outer:
        for channel in (lower, middle):
            sheet.via(xc, channel.y("VSS"))
            channel.reach["VSS"].append(xc)
    inner = {side: tie(sheet, n1[f"tie_{side}"], n1_y, n1_top, "VSS") for side in ("l", "r")}
    sheet.box(METAL1, outer[0] - M1_WIDTH / 2, n1_y + 0.02, outer[1] + M1_WIDTH / 2, n1_y + END - 0.02, net="VSS")

    draw_long_row(sheet, n1, n1_y, inner, lower)
    draw_shifter_row(sheet, n2, n2_y, n2_top, lower, middle)
    draw_pair_row(sheet, pair_y, pair_top, middle, upper)
    draw_source_row(sheet, vdd_y, vdd_top, upper, supply)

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

    # ports, and labels that name every other net for the rule script
    for net in ("INP", "INN", "OUTP", "OUTN", "PB", "CMC"):
        upper.label(net)
    upper.label("S", port=False)
    middle.label("VSS")
    supply.label("VDD")
    for net in ("D1", "D2", "C1", "C2"):
        lower.label(net, port=False)
    middle.label("M1", port=False)
    middle.label("M2", port=False)
    for net in ("LS1", "LS2", "ST1", "ST2"):
        supply.label(net, port=False)

    sheet.check()
    return sheet.cell


def draw_long_row(sheet, n1, n1_y, inner, lower):
    """Eight 0.5/80 um fingers q3a q4a q5a q6a, dummy, q6a q5a q4a q3a, with a dummy at each end."""
    dummy(sheet, n1["dum_l"], n1_y, 0.5, 80, "left", inner["l"])
    dummy(sheet, n1["dum_r"], n1_y, 0.5, 80, "right", inner["r"])

    # The centre dummy gives the middle fingers the same neighbour as the outer ones. Its
    # drain side reaches VSS through the channel, since no tie sits near it.
    centre = dummy(sheet, n1["dum_c"], n1_y, 0.5, 80, "right", n1["dum_c"] + 0.25)
    lower.stub("VSS", centre.centre, centre.top_pad[1])
    fingers = []
    for index, name in enumerate(LONG_ORDER):
        drain, gate = LONG_NETS[name]
        device = Mos(sheet, n1[f"{name}_{index}"], n1_y, 0.5, 80, "VSS", drain)
        lower.stub(drain, device.centre, device.top_pad[1])
        fingers.append((device, gate))

    # every finger drawn alike, its gate contact on its right
    for device, gate in fingers:
        xc, yc = device.head(sheet, "right", "top", gate)
        lower.stub(gate, xc, yc)


def draw_shifter_row(sheet, n2, n2_y, n2_top, lower, middle):
    """Level shifters at the sides, output upper devices in the middle, with ties between."""
    for name, tie_name, side, l in (("dum_1", "tie_l", "left", 21), ("dum_2", "tie_1", "right", 21),
                                    ("dum_5", "tie_2", "left", 21), ("dum_6", "tie_r", "right", 21)):
        dummy(sheet, n2[name], n2_y, 1, l, side, n2[tie_name] + TIE / 2)
    for name in ("tie_1", "tie_2"):
        xc = tie(sheet, n2[name], n2_y, n2_top, "VSS")
        lower.stub("VSS", xc, n2_y + 0.02)
    # the centre tie meets VSS above, since the 1/80 um row's gate stubs crowd the centre below
    xc = tie(sheet, n2["tie_c"], n2_y, n2_top, "VSS")
    middle.stub("VSS", xc, n2_top - 0.02)

    # level shifters, diode-connected, their gate tabs facing each other
    for name, side, source, gate in (("q3b_1", "right", "D1", "M1"), ("q4b_1", "left", "D2", "M2"),
                                     ("q4b_2", "right", "D2", "M2"), ("q3b_2", "left", "D1", "M1")):
        device = Mos(sheet, n2[name], n2_y, 0.5, 21, source, gate)
        xc, yc = device.head(sheet, side, "top", gate)
        pad = device.top_pad
        sheet.box(METAL1, min(xc - M1_WIDTH / 2, pad[0]), yc - M1_WIDTH / 2,
                  max(xc + M1_WIDTH / 2, pad[2]), pad[3], net=gate)
        lower.stub(source, device.centre, device.bottom_pad[3])
        middle.stub(gate, device.centre, pad[1])

    # Output upper devices. Their source stubs sit near the outer ends of the fingers, clear of
    # the 1/80 um row's stubs below, and every gate contact faces a tie.
    for name, source, drain, gate in (("q5b_1", "C1", "OUTP", "M1"), ("q6b_1", "C2", "OUTN", "M2"),
                                      ("q6b_2", "C2", "OUTN", "M2"), ("q5b_2", "C1", "OUTP", "M1")):
        device = Mos(sheet, n2[name], n2_y, 8, 10, source, drain)
        outward = -1 if device.centre < 0 else 1
        lower.stub(source, device.centre + outward * 3.0, device.bottom_pad[3])
        middle.stub(drain, device.centre - outward * 2.0, device.top_pad[1])
        inward = "right" if outward < 0 else "left"
        outer_side = "left" if outward < 0 else "right"
        xc, yc = device.head(sheet, inward if name.startswith("q6b") else outer_side, "top", gate)
        middle.stub(gate, xc, yc)


def draw_pair_row(sheet, pair_y, pair_top, middle, upper):
    """The pair's six wells in one substrate ring, each with its tap on the left."""
    items = []
    for index in range(len(WELLS)):
        items += [(index, WELL_WIDTH), WELL_GAP]
    wells = centred(items[:-1])
    crossings = {"low": [], "high": []}
    heads = []
    taps = []
    for index, (well_net, drain) in enumerate(WELLS):
        x0 = wells[index]
        sheet.box(NWELL, x0, pair_y - WELL_MARGIN, x0 + WELL_WIDTH, pair_top + WELL_MARGIN)
        tap_x = tie(sheet, x0 + 0.5, pair_y, pair_top, well_net, well=True)
        device_x = x0 + 1.4
        sheet.box(PSD, device_x - PSD_GATE, pair_y - 0.18, device_x + 5 + PSD_GATE, pair_top + 0.18)
        if drain is None:
            dummy(sheet, device_x, pair_y, 5, 30, "right", tap_x)
            taps.append(tap_x)
            continue
        device = Mos(sheet, device_x, pair_y, 5, 30, drain, "S")
        hx, hy = device.head(sheet, "right", "bottom", "VSS")
        heads.append((hx, hy))
        upper.stub(well_net, tap_x, pair_top - 0.02)
        upper.stub("S", device.centre, device.top_pad[1])
        middle.stub(drain, device.centre, device.bottom_pad[3])
        crossings["high"] += [tap_x, device.centre]
        crossings["low"].append(device.centre)

    inner = (wells[0] - 2 * WELL_MARGIN, pair_y - 2 * WELL_MARGIN,
             wells[len(WELLS) - 1] + WELL_WIDTH + 2 * WELL_MARGIN, pair_top + 2 * WELL_MARGIN)
    outer = ring(sheet, *inner, "VSS", crossings=crossings["low"] + crossings["high"])
    low_y, high_y = inner[1] - TIE / 2, inner[3] + TIE / 2

    # gates and dummy wells to the ring, the ring to the VSS track below
    for hx, hy in heads:
        sheet.vertical("VSS", hx, low_y, hy)
    for xc in taps:
        sheet.vertical("VSS", xc, low_y, high_y)
    for xc in (outer[0] + TIE / 2, outer[2] - TIE / 2):
        middle.stub("VSS", xc, low_y)
        upper.stub("VSS", xc, high_y)


def draw_source_row(sheet, vdd_y, vdd_top, upper, supply):
    """PMOS sources in one VDD well, each device mirrored about the centre tap."""
    left = [("tap_l", TIE), 1.1, ("dum_l", 0.5), 1.2]
    for name, w, *_ in SOURCES:
        gap = 1.2
        # Both gaps beside the tail are wide, since its gate tab and q8a's face each other across one.
        if name in ("q7a", "tail"):
            gap = 1.6
        left += [(name, w), gap]
    left += [("dum_m", 0.5), 1.1]
    mirror = {"tap_l": "tap_r", "dum_l": "dum_r", "dum_m": "dum_n"}
    mirror.update({name: partner[0] for name, partner in PARTNER.items()})
    right = []
    for item in reversed(left):
        if isinstance(item, tuple):
            right.append((mirror.get(item[0], item[0] + "_r"), item[1]))
        else:
            right.append(item)
    row = centred(left + [("tap_m", TIE)] + right)

    sheet.box(NWELL, row["tap_l"] - WELL_MARGIN, vdd_y - WELL_MARGIN, row["tap_r"] + TIE + WELL_MARGIN,
              vdd_top + WELL_MARGIN)
    for name in ("tap_l", "tap_m", "tap_r"):
        xc = tie(sheet, row[name], vdd_y, vdd_top, "VDD", well=True)
        supply.stub("VDD", xc, vdd_top - 0.02)
        upper.stub("VDD", xc, vdd_y + 0.02)
    sheet.box(PSD, row["tap_l"] + TIE + 0.1, vdd_y - 0.18, row["tap_m"] - 0.1, vdd_top + 0.18)
    sheet.box(PSD, row["tap_m"] + TIE + 0.1, vdd_y - 0.18, row["tap_r"] - 0.1, vdd_top + 0.18)
    dummy(sheet, row["dum_l"], vdd_y, 0.5, 50, "left", row["tap_l"] + TIE / 2, net="VDD")
    dummy(sheet, row["dum_r"], vdd_y, 0.5, 50, "right", row["tap_r"] + TIE / 2, net="VDD")
    dummy(sheet, row["dum_m"], vdd_y, 0.5, 50, "right", row["tap_m"] + TIE / 2, net="VDD")
    dummy(sheet, row["dum_n"], vdd_y, 0.5, 50, "left", row["tap_m"] + TIE / 2, net="VDD")

    # gate tabs face the tail, so that the two halves of each pair of nets see the same neighbours
    parts = []
    for index, (name, w, l, bottom, top, gate) in enumerate(SOURCES):
        side, other = ("right", "left") if index <= len(SOURCES) // 2 else ("left", "right")
        parts.append((name, w, l, bottom, top, gate, side))
        if name in PARTNER:
            partner, drain, middle_net = PARTNER[name]
            parts.append((partner, w, l, drain, middle_net, gate, other))
        else:
            parts.append((name + "_r", w, l, bottom, top, gate, other))
    for name, w, l, bottom, top, gate, side in parts:
        device = Mos(sheet, row[name], vdd_y, w, l, bottom, top)
        hx, hy = device.head(sheet, side, "bottom", gate)
        upper.stub(gate, hx, hy)
        upper.stub(bottom, device.centre, device.bottom_pad[3])
        supply.stub(top, device.centre, device.top_pad[1])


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
