import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "tools" / "layout" / "rules.py"

# GDS numbers from the kit's layer table, written out here so that a wrong map is caught
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}


def draw(path, shapes, cell="ota", holes=()):
    """Write a GDS with rectangles (x1, y1, x2, y2 in um) by layer name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for name, outer, inner in holes:
        ring = db.DPolygon(db.DBox(*outer))
        ring.insert_hole(db.DBox(*inner))
        top.shapes(layout.layer(*LAYERS[name])).insert(ring)
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def tie(x1, y1, x2, y2):
    return [(x1, y1, x2, y2)]


# a tied N+ area and one Metal1 line, the base of every spacing case
BASE = {
    "Activ": [(0, 0, 1, 10), (3, 0, 13, 14)],
    "pSD": [(-0.5, -0.5, 1.5, 10.5)],
    "Metal1": [(0, -20, 0.5, -10)],
}


def with_base(**extra):
    shapes = {name: list(boxes) for name, boxes in BASE.items()}
    for name, boxes in extra.items():
        shapes.setdefault(name, []).extend(boxes)
    return shapes


# clean layout

def test_clean_layout(tmp_path):
    shapes = with_base(
        # an n-well with an N+ tap and a P+ device, far from the substrate tie
        NWell=[(30, 0, 60, 20)],
        Activ=[(40, 5, 41, 6), (50, 5, 52, 8)],
        pSD=[(49.5, 4.5, 52.5, 8.5)],
        # Metal1: 0.23 um beside a 1 um line passes the 0.22 um rule
        Metal1=[(0, 20, 5, 21), (0, 21.23, 5, 21.39)],
        # Metal2: 0.25 um beside a wide line, and 0.22 um between two 0.35 um lines
        Metal2=[(0, 30, 5, 31), (0, 31.25, 5, 31.5), (10, 30, 15, 30.35), (10, 30.57, 15, 30.92)],
        # Metal3: 0.22 um over a run of only 0.8 um
        Metal3=[(0, 40, 5, 41), (2, 41.22, 2.8, 41.5)],
        TopMetal2=[(0, 50, 60, 56), (0, 61.5, 60, 67.5)],
    )
    found = figures(run(draw(tmp_path / "clean.gds", shapes)))

    # the far corner (13, 14) sees the tie's corner (1, 10)
    assert found["tie_distance_um"] == pytest.approx(math.hypot(12, 4), abs=0.01)
    assert found["tie_violations"] == 0
    assert found["wide_spacing_violations"] == 0


def test_guard_ring(tmp_path):
    shapes = {"Activ": [(5, 5, 25, 25)], "Metal1": [(0, -20, 0.5, -10)]}
    holes = [("Activ", (0, 0, 30, 30), (1, 1, 29, 29)), ("pSD", (-0.5, -0.5, 30.5, 30.5), (1.5, 1.5, 28.5, 28.5))]
    found = figures(run(draw(tmp_path / "ring.gds", shapes, holes=holes)))

    # the centre of the N+ area is 14 um from the ring's inner edge
    assert found["tie_distance_um"] == pytest.approx(14.0, abs=0.01)
    assert found["tie_violations"] == 0


# LU.b

def test_far_tie(tmp_path):
    shapes = {
        "Activ": [(0, 0, 1, 2), (5, 0, 26, 2), (28, 0, 30, 2)],
        # the P+ area beside the far end lies in an n-well, so it is no tie
        "pSD": [(-0.5, -0.5, 1.5, 2.5), (27.5, -0.5, 30.5, 2.5)],
        "NWell": [(27, -5, 40, 7)],
        "Metal1": [(0, -20, 0.5, -10)],
    }
    result = run(draw(tmp_path / "far.gds", shapes))
    found = figures(result)

    # 4 um from the tie at its near end, 25 um at its far end
    assert found["tie_distance_um"] == pytest.approx(25.0, abs=0.1)
    assert found["tie_violations"] == 1
    assert found["wide_spacing_violations"] == 0
    assert "LU.b violation" in result.stdout


# wide-line spacing

@pytest.mark.parametrize(
    "layer, line, neighbour, expected",
    [
        ("Metal2", (0, 30, 5, 31), (0, 31.2, 5, 31.5), 1),
        ("Metal1", (0, 30, 5, 31), (0, 31.21, 5, 31.5), 1),
        ("Metal1", (0, 30, 5, 31), (0, 31.23, 5, 31.5), 0),
        ("Metal3", (0, 30, 5, 31), (0, 31.23, 5, 31.5), 1),
        ("Metal2", (0, 30, 5, 30.35), (0, 30.55, 5, 30.9), 0),
        ("Metal2", (0, 30, 5, 30.5), (0, 30.72, 5, 31), 1),
        ("Metal1", (0, 30, 5, 30.4), (0, 30.6, 5, 31), 1),
        ("Metal3", (0, 30, 1.5, 31), (0, 31.22, 1.5, 31.5), 1),
        ("Metal4", (0, 30, 12, 42), (0, 42.5, 12, 43), 1),
        ("Metal4", (0, 30, 12, 42), (0, 42.5, 9, 43), 0),
        ("Metal4", (0, 30, 12, 38), (0, 38.5, 12, 39), 0),
        ("TopMetal2", (0, 50, 60, 56), (0, 60, 60, 66), 1),
        ("TopMetal2", (0, 50, 60, 56), (0, 60, 45, 66), 0),
        ("TopMetal2", (0, 50, 60, 54), (0, 58, 60, 62), 0),
    ],
    ids=["metal2 0.20", "metal1 0.21", "metal1 0.23", "metal3 0.23", "metal2 narrow",
         "metal2 0.5 wide", "metal1 0.4 wide", "metal3 run 1.5 um", "metal4 0.5 beside 12 um",
         "metal4 run 9 um", "metal4 8 um wide", "topmetal2 4", "topmetal2 run 45 um",
         "topmetal2 4 um wide"],
)
def test_wide_spacing(tmp_path, layer, line, neighbour, expected):
    shapes = with_base(**{layer: [line, neighbour]})
    result = run(draw(tmp_path / "wide.gds", shapes))
    found = figures(result)

    assert found["wide_spacing_violations"] == expected
    assert found["tie_violations"] == 0
    assert len(re.findall(rf"violation: {layer} space", result.stdout)) == expected


def test_wide_pair_counts_once(tmp_path):
    # two wide lines flag the same gap from both sides
    shapes = with_base(Metal2=[(0, 30, 5, 31), (0, 31.2, 5, 32.2)])
    result = run(draw(tmp_path / "pair.gds", shapes))
    assert figures(result)["wide_spacing_violations"] == 1
    assert "M2.e violation: Metal2 space 0.200 um, needs 0.24 um" in result.stdout


def test_topmetal2_inductor_exempt(tmp_path):
    shapes = with_base(TopMetal2=[(0, 50, 60, 56), (0, 60, 60, 66)], IND=[(-5, 45, 65, 70)])
    assert figures(run(draw(tmp_path / "ind.gds", shapes)))["wide_spacing_violations"] == 0


# inputs that can't be measured

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_missing_cell(tmp_path):
    result = run(draw(tmp_path / "clean.gds", BASE), "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell named nocell" in result.stderr
    assert " = " not in result.stdout


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    result = run(path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_missing_layer_map(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = run(draw(tmp_path / "clean.gds", BASE))
    assert result.returncode != 0
    assert "layer map" in result.stderr


@pytest.mark.parametrize(
    "shapes, message",
    [
        ({"Metal1": [(0, 0, 1, 1)]}, "no Activ"),
        ({"Activ": [(0, 0, 1, 10)], "pSD": [(-0.5, -0.5, 1.5, 10.5)], "Metal1": [(0, 0, 1, 1)]},
         "no N+ active"),
        ({"Activ": [(3, 0, 13, 14)], "Metal1": [(0, 0, 1, 1)]}, "no substrate tie"),
        ({"Activ": BASE["Activ"], "pSD": BASE["pSD"]}, "no Metal1"),
    ],
    ids=["no activ", "no n+", "no tie", "no metal"],
)
def test_nothing_to_measure(tmp_path, shapes, message):
    result = run(draw(tmp_path / "bare.gds", shapes))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_netlist_holds_cell(tmp_path):
    gds = draw(tmp_path / "clean.gds", BASE)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT ota VDD VSS\n.ends ota\n")
    assert figures(run(gds, "--netlist", netlist))["tie_violations"] == 0

    netlist.write_text("* cells\n.subckt buffer VDD VSS\n.ends buffer\n")
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0
    assert "no subcircuit ota" in result.stderr


# matched devices

LAYERS.update({"GatPoly": (5, 0), "Cont": (6, 0), "Metal1.text": (8, 25)})

SCHEMATIC = """* test cell
.subckt ota VDD VSS
xq1 DA GA VSS VSS sg13_lv_nmos w=1u l=2u ng=2
xq2 DB GB VSS VSS sg13_lv_nmos w=1u l=2u ng=2
xq3 DC GC VSS VSS sg13_lv_nmos w=0.5u l=2u
xq4 DD GD VSS VSS sg13_lv_nmos w=0.5u l=2u
.ends ota
"""


def finger(x, drain, gate, cell_shapes, labels):
    """A 0.5/2 um NMOS finger at x with its drain on top, source below and gate contact at the left."""
    cell_shapes["Activ"].append((x, 0, x + 0.5, 3))
    cell_shapes["GatPoly"].append((x - 0.2, 0.5, x + 0.7, 2.5))
    cell_shapes["GatPoly"].append((x - 0.8, 1.2, x - 0.2, 1.8))
    for y, net in ((0.25, "VSS"), (2.75, drain)):
        cell_shapes["Cont"].append((x + 0.17, y - 0.08, x + 0.33, y + 0.08))
        cell_shapes["Metal1"].append((x + 0.12, y - 0.13, x + 0.38, y + 0.13))
        labels.append((net, x + 0.25, y))
    cell_shapes["Cont"].append((x - 0.58, 1.42, x - 0.42, 1.58))
    cell_shapes["Metal1"].append((x - 0.63, 1.37, x - 0.37, 1.63))
    labels.append((gate, x - 0.5, 1.5))


def draw_devices(path, order):
    """A row of fingers (device name per place, 2 um pitch) beside a substrate tie."""
    nets = {"q1": ("DA", "GA"), "q2": ("DB", "GB"), "q3": ("DC", "GC"), "q4": ("DD", "GD"),
            "dummy": ("VSS", "VSS")}
    shapes = {"Activ": [(-5, 0, -4.6, 3)], "pSD": [(-5.1, -0.1, -4.5, 3.1)], "GatPoly": [], "Cont": [],
              "Metal1": []}
    labels = []
    for index, name in enumerate(order):
        finger(2.0 * index, *nets[name], shapes, labels)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    text = layout.layer(*LAYERS["Metal1.text"])
    for net, x, y in labels:
        top.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_matched(tmp_path, order, *groups, schematic=SCHEMATIC):
    gds = draw_devices(tmp_path / "matched.gds", order)
    sheet = tmp_path / "ota.spice"
    sheet.write_text(schematic)
    options = ["--schematic", sheet]
    for group in groups:
        options += ["--match", group]
    return run(gds, *options)


def test_common_centroid(tmp_path):
    # q1 q2 q2 q1 with a shorted dummy at each end, which is left out
    result = run_matched(tmp_path, ["dummy", "q1", "q2", "q2", "q1", "dummy", "q3", "q4"], "q1,q2")
    assert figures(result)["centroid_distance_um"] == pytest.approx(0.0, abs=1e-3)


def test_side_by_side(tmp_path):
    # q1 q1 q2 q2: centroids at 1 and 5 um
    result = run_matched(tmp_path, ["q1", "q1", "q2", "q2", "q3", "q4"], "q1,q2")
    assert figures(result)["centroid_distance_um"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("groups", [("q1,q2", "q3,q4"), ("q3,q4", "q1,q2")], ids=["abba first", "ab first"])
def test_worst_group(tmp_path, groups):
    # q1/q2 ABBA (0 um), q3 and q4 one pitch apart (2 um), in both orders
    result = run_matched(tmp_path, ["q1", "q2", "q2", "q1", "q3", "q4"], *groups)
    assert figures(result)["centroid_distance_um"] == pytest.approx(2.0, abs=1e-3)
    assert "matched group q3,q4: centroids up to 2.000 um apart" in result.stdout


def test_composite_member(tmp_path):
    # q3 and q4 as one member, whose centroid lies between them, against q1 q2 around it
    result = run_matched(tmp_path, ["q1", "q3", "q4", "q1", "q2", "q2"], "q1,q3+q4")
    assert figures(result)["centroid_distance_um"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize(
    "order, groups, schematic, message",
    [
        (["q1", "q2", "q2", "q1", "q3", "q4"], ("q1,q5",), SCHEMATIC, "q5, which is not in the schematic"),
        (["q1", "q2", "q2", "q1", "q3"], ("q3,q4",), SCHEMATIC, "q4, which the layout does not hold"),
        (["q1", "q2", "q2", "q1", "q3", "q4"], ("q1",), SCHEMATIC, "at least two"),
        (["q1", "q2", "q2", "q1", "q3", "q4"], ("q1,q2",), SCHEMATIC.replace("xq4 DD", "xq4 DX"),
         "matches no schematic device"),
        (["q1", "q2", "q2", "q1", "q3", "q4"], ("q1,q2",), "* empty\n", "no MOS devices"),
        (["q1", "q2", "q2", "q1", "q3", "q4"], ("q1,q2",), SCHEMATIC.replace("xq3 DC GC VSS VSS", "xq3 DC GC"),
         "can't read the device line"),
    ],
    ids=["unknown name", "device not drawn", "single member", "unmatched device", "empty schematic",
         "garbled line"],
)
def test_matching_refused(tmp_path, order, groups, schematic, message):
    result = run_matched(tmp_path, order, *groups, schematic=schematic)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_groups_need_schematic(tmp_path):
    result = run(draw_devices(tmp_path / "matched.gds", ["q1", "q2"]), "--match", "q1,q2")
    assert result.returncode != 0
    assert "--schematic" in result.stderr


def test_missing_schematic(tmp_path):
    gds = draw_devices(tmp_path / "matched.gds", ["q1", "q2", "q2", "q1"])
    result = run(gds, "--schematic", tmp_path / "absent.spice", "--match", "q1,q2")
    assert result.returncode != 0
    assert "can't read the schematic" in result.stderr
    assert " = " not in result.stdout


# coupling of differential pairs

CASES = Path(__file__).parent / "cases"
PAIRS = ["--pair", "INP,INN", "--pair", "OUTP,OUTN", "--pair", "D1,D2"]


def run_pairs(tmp_path, netlist, *pairs):
    return run(draw(tmp_path / "clean.gds", BASE), "--netlist", netlist, *pairs)


@pytest.mark.parametrize("case", ["coupling_pairs.spice", "coupling_pairs_swapped.spice"],
                         ids=["larger on p", "larger on n"])
@pytest.mark.parametrize("pairs", [PAIRS, ["--pair", "D1,D2", "--pair", "OUTN,OUTP", "--pair", "INN,INP"]],
                         ids=["in order", "reversed"])
def test_coupling_worst_pair(tmp_path, case, pairs):
    result = run_pairs(tmp_path, CASES / case, *pairs)
    assert figures(result)["coupling_asymmetry_ff"] == pytest.approx(0.8, abs=1e-3)
    assert re.search(r"pair (OUTP,OUTN|OUTN,OUTP): couplings differ by up to 0.800 fF \(to cmc", result.stdout)
    assert re.search(r"pair (INP,INN|INN,INP): couplings differ by up to 0.300 fF \(to s:", result.stdout)
    assert "pair D1,D2: couplings differ by up to 0.250 fF (to vss:" in result.stdout


def test_coupling_third_pair_mirrored(tmp_path):
    # INP to d1 (0.5 fF) is set against INN to d2 (0.45 fF), and INP to d2 (0.1 fF) against INN to d1 (none)
    found = figures(run_pairs(tmp_path, CASES / "coupling_pairs.spice", "--pair", "INP,INN", "--pair", "D1,D2"))
    assert found["coupling_asymmetry_ff"] == pytest.approx(0.3, abs=1e-3)

    # without the D pair, d1 and d2 are plain third nets and INP to d1 differs by 0.5 fF
    found = figures(run_pairs(tmp_path, CASES / "coupling_pairs.spice", "--pair", "INP,INN"))
    assert found["coupling_asymmetry_ff"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize(
    "netlist, pairs, message",
    [
        ("coupling_pairs_garbled.spice", PAIRS, "can't read the capacitor line"),
        ("absent.spice", PAIRS, "can't read the netlist"),
        ("coupling_pairs.spice", ["--pair", "INP,IN2"], "net in2 has no capacitor"),
        ("coupling_pairs.spice", ["--pair", "INP"], "needs two different nets"),
        ("coupling_pairs.spice", ["--pair", "INP,INN", "--pair", "INN,D1"], "named in two"),
        ("rc_ac.data", PAIRS, "no subcircuit ota"),
    ],
    ids=["garbled value", "missing netlist", "unknown net", "single net", "net in two pairs", "not a netlist"],
)
def test_coupling_refused(tmp_path, netlist, pairs, message):
    result = run_pairs(tmp_path, CASES / netlist, *pairs)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_coupling_without_capacitors(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text("* no capacitors\n.subckt ota VDD VSS INP INN\n.ends ota\n")
    result = run_pairs(tmp_path, netlist, "--pair", "INP,INN")
    assert result.returncode != 0
    assert "no capacitors" in result.stderr


def test_pairs_need_netlist(tmp_path):
    result = run(draw(tmp_path / "clean.gds", BASE), "--pair", "INP,INN")
    assert result.returncode != 0
    assert "--netlist" in result.stderr
