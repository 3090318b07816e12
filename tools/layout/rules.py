#!/usr/bin/env python3
"""Substrate tie distance (LU.b), wide-line spacing, matched-device centroids and pair coupling of an SG13G2 layout."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_LIMIT_UM = 20.0

# The true worst distance is found to this step. The disc that grows the ties has enough
# vertices to stay within a fraction of a nm of a circle at 50 um.
DISTANCE_STEP_UM = 0.002
DISC_VERTICES = 512

# name, layer, width above, parallel run above, minimum space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

FRONT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
                "PWell.block", "DigiSub.drawing"]
METAL_LAYERS = ["Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
                "Metal5.drawing", "TopMetal2.drawing", "IND.drawing"]
NET_LAYERS = ["GatPoly.drawing", "Cont.drawing", "Via1.drawing", "Metal1.text", "Metal2.text"]


class RuleError(Exception):
    pass


# layer map

def default_layer_map():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map can't be found")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the layer map {path}: {error}")

    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip().split("@")[0]
        if name and "/" in source:
            layer, datatype = source.split("/")
            try:
                sources[name] = (int(layer), int(datatype))
            except ValueError:
                continue

    missing = [name for name in FRONT_LAYERS + METAL_LAYERS + NET_LAYERS if name not in sources]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return sources


# layout

def open_cell(gds, cell_name):
    if not gds.is_file():
        raise RuleError(f"no such file: {gds}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"can't read {gds}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{gds} has no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{gds} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


class Shapes:
    """Flattened, merged polygons of one cell, by kit layer name."""

    def __init__(self, layout, cell, sources):
        self.layout = layout
        self.cell = cell
        self.sources = sources

    def drawn(self, name):
        index = self.layout.find_layer(*self.sources[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


# LU.b

def substrate_layers(shapes):
    """N+ active and substrate ties outside n-wells, derived as the kit's DRC deck does."""
    activ = shapes.drawn("Activ.drawing")
    psd = shapes.drawn("pSD.drawing")
    digisub = shapes.drawn("DigiSub.drawing")

    # The deck cuts a 1 nm seam along the DigiSub outline out of the p-well.
    chip = db.Region(shapes.cell.bbox())
    seam = digisub - digisub.sized(-1)
    pwell = chip - shapes.drawn("PWell.block") - shapes.drawn("NWell.drawing") - seam

    nplus = (activ - (psd + shapes.drawn("nSD.block"))) & pwell
    ties = (activ & psd) & pwell
    return activ, nplus, ties


def disc(radius):
    # Vertices are truncated toward the centre, so the disc never reaches beyond the radius.
    points = []
    for step in range(DISC_VERTICES):
        angle = 2 * math.pi * step / DISC_VERTICES
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, tie_pieces, radius):
    if radius <= 0:
        return nplus.dup()
    # Region.minkowski_sum is far slower than summing the pieces one by one.
    shape = disc(radius)
    grown = db.Region()
    for piece in tie_pieces.each():
        grown.insert(piece.minkowski_sum(shape, False))
    grown.merge()
    return nplus - grown


def tie_distance(layout, nplus, ties):
    """Worst distance from any N+ point to its nearest tie (um), and the N+ areas beyond the limit."""
    # Convex pieces keep the Minkowski sum simple for guard rings with holes.
    tie_pieces = ties.decompose_convex_to_region()
    limit = to_dbu(layout, TIE_LIMIT_UM)

    beyond = uncovered(nplus, tie_pieces, limit)
    violating = nplus.interacting(beyond)

    # The worst distance is bisected between a covered and an uncovered radius.
    if beyond.is_empty():
        low, high = 0, limit
    else:
        box = (nplus + ties).bbox()
        low, high = limit, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    step = max(1, to_dbu(layout, DISTANCE_STEP_UM))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, tie_pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    return high * layout.dbu, violating


# wide-line spacing

def run_along(part, other):
    """Length of part's projection onto the other edge."""
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
             for point in (part.p1, part.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def beside_wide(pair, wide_edges, run):
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges(edge) & wide_edges).each():
            if run_along(part, other) > run:
                return True
    return False


def wide_spacing(layout, shapes):
    """Markers where a line beside a wide line is closer than its rule allows, by layer."""
    markers = []
    checked = []
    ind = shapes.drawn("IND.drawing")

    for layer in dict.fromkeys(rule[1] for rule in WIDE_RULES):
        metal = shapes.drawn(f"{layer}.drawing")
        if metal.is_empty():
            continue
        checked.append(layer)

        # A two-layer check of the metal against its own wide part, as in the kit's deck,
        # misses the gap between two wide lines because the coincident edges shield it.
        # We take every close pair of the metal instead and keep those with a wide side.
        found = []
        for name, rule_layer, width, run, space in WIDE_RULES:
            if rule_layer != layer:
                continue
            # TM2.bR is not checked within inductors
            base = metal - ind if layer == "TopMetal2" else metal
            half = to_dbu(layout, width / 2)
            wide_edges = base.sized(-half).sized(half).edges()
            if wide_edges.is_empty():
                continue
            pairs = metal.space_check(to_dbu(layout, space), metrics=db.Metrics.Projection)
            for pair in pairs.each():
                if beside_wide(pair, wide_edges, to_dbu(layout, run)):
                    found.append((name, space, pair))

        # Overlapping markers are merged, so a gap flagged from both sides or by both
        # the .e and .f rules counts once.
        if not found:
            continue
        zones = db.Region()
        for _, _, pair in found:
            zones.insert(pair.polygon(1))
        zones.merge()
        for zone in zones.each():
            zone_region = db.Region(zone)
            hits = [(name, space, pair) for name, space, pair in found
                    if not zone_region.interacting(db.Region(pair.polygon(1))).is_empty()]
            box = zone.bbox()
            markers.append({
                "layer": layer,
                "rules": sorted({name for name, _, _ in hits}),
                "required_um": max(space for _, space, _ in hits),
                "space_um": min(pair.distance() for _, _, pair in hits) * layout.dbu,
                "x_um": box.center().x * layout.dbu,
                "y_um": box.center().y * layout.dbu,
            })
    return markers, checked


# matched devices

def cell_lines(path, what, cell_name, dollar_comments):
    """The lines inside the cell's subcircuit, continuations joined and comments dropped, or None
    when the netlist has no such subcircuit."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"can't read the {what} {path}: {error}")

    lines = []
    for line in text.splitlines():
        if dollar_comments:
            line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    inside, found, body = False, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell_name.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return body if found else None


def read_schematic(path, cell_name):
    """Devices of the cell's subcircuit: name -> (kind, gate net, {drain, source} nets)."""
    devices = {}
    for line in cell_lines(path, "schematic", cell_name, dollar_comments=True) or []:
        words = line.split()
        keyword = words[0].lower()
        if keyword[0] in "xm":
            # nets, then the model or subcircuit, then parameters
            positional = [word.lower() for word in words[1:] if "=" not in word]
            model = positional[-1] if positional else ""
            if "pmos" in model:
                kind = "PMOS"
            elif "nmos" in model:
                kind = "NMOS"
            else:
                continue
            if len(positional) != 5:
                raise RuleError(f"{path}: can't read the device line '{line}'")
            name = words[0][1:].lower() if keyword[0] == "x" else words[0].lower()
            drain, gate, source = positional[:3]
            devices[name] = (kind, gate, frozenset((drain, source)))
    if not devices:
        raise RuleError(f"the schematic {path} has no MOS devices in a subcircuit {cell_name}")
    return devices


def layout_devices(layout, cell, sources):
    """Every transistor of the layout as (kind, gate net, {drain, source} nets, x, y, W*L), in um."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return l2n.make_layer(layout.layer(*sources[name]), name)

    def text(name):
        return l2n.make_text_layer(layout.layer(*sources[name]), name)

    activ, poly, nwell, psd = (drawn(name) for name in
                               ("Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing"))
    cont, metal1, via1, metal2 = (drawn(name) for name in
                                  ("Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing"))
    labels1, labels2 = text("Metal1.text"), text("Metal2.text")

    pactiv = activ & psd
    nactiv = activ - psd
    pgate = pactiv & poly & nwell
    ngate = (nactiv & poly) - nwell
    psource = pactiv - poly
    nsource = nactiv - poly
    substrate = pactiv - nwell
    for region, name in ((pgate, "pgate"), (ngate, "ngate"), (psource, "psource"), (nsource, "nsource"),
                         (substrate, "substrate")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psource, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": nsource, "G": ngate, "P": poly, "W": substrate})

    for region in (psource, nsource, substrate, poly, cont, metal1, via1, metal2, nwell):
        l2n.connect(region)
    for region in (psource, nsource, substrate, poly):
        l2n.connect(region, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels1)
    l2n.connect(metal2, labels2)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = []
    for device in circuit.each_device() if circuit else []:
        nets = []
        for terminal in ("D", "G", "S"):
            net = device.net_for_terminal(terminal)
            nets.append(net.expanded_name().lower() if net else "")
        drain, gate, source = nets
        w, l = device.parameter("W"), device.parameter("L")
        place = device.trans.disp
        found.append((device.device_class().name, gate, frozenset((drain, source)), place.x, place.y, w * l))
    return found


def parse_groups(texts):
    """Groups from 'a,b' options; a member joins the devices of a composite with '+' (q7a+q7b)."""
    groups = []
    for text in texts:
        members = [tuple(name.strip().lower() for name in member.split("+")) for member in text.split(",")]
        if len(members) < 2 or any(not name for member in members for name in member):
            raise RuleError(f"matched group '{text}' needs at least two named members")
        groups.append((text, members))
    return groups


def centroid_distances(schematic, devices, groups):
    """Per group, the largest distance between two members' area-weighted gate centroids (um)."""
    by_signature = {}
    for name, signature in schematic.items():
        by_signature.setdefault(signature, []).append(name)

    gates = {name: [] for name in schematic}
    for kind, gate, channel, x, y, area in devices:
        # a dummy has every terminal on one net, and LVS drops it
        if channel | {gate} == {gate}:
            continue
        names = by_signature.get((kind, gate, channel), [])
        if len(names) != 1:
            nets = "/".join(sorted(channel))
            problem = "matches no schematic device" if not names else f"matches {', '.join(sorted(names))}"
            raise RuleError(f"{kind} at ({x:.3f}, {y:.3f}) um with gate {gate} and channel {nets} {problem}")
        gates[names[0]].append((x, y, area))

    results = []
    for text, members in groups:
        centres = []
        for member in members:
            pieces = []
            for name in member:
                if name not in schematic:
                    raise RuleError(f"matched group '{text}' names {name}, which is not in the schematic")
                if not gates[name]:
                    raise RuleError(f"matched group '{text}' names {name}, which the layout does not hold")
                pieces += gates[name]
            total = sum(area for _, _, area in pieces)
            centres.append((sum(x * area for x, _, area in pieces) / total,
                            sum(y * area for _, y, area in pieces) / total))
        worst = max(math.hypot(first[0] - second[0], first[1] - second[1])
                    for index, first in enumerate(centres) for second in centres[index + 1:])
        results.append((text, worst))
    return results


# netlist

def check_netlist(path, cell_name):
    """The checked cell must be a subcircuit of the netlist that is simulated."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"can't read the netlist {path}: {error}")
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    if cell_name.lower() not in names:
        raise RuleError(f"the netlist {path} has no subcircuit {cell_name}")


# coupling of differential pairs

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?")


def spice_number(text):
    """A SPICE value such as 3.2e-15, 3.2f or 3.2fF, in base units."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_couplings(path, cell_name):
    """Capacitance between each two nets of the cell's subcircuit, in fF, keyed by a frozenset of net names."""
    body = cell_lines(path, "netlist", cell_name, dollar_comments=False)
    if body is None:
        raise RuleError(f"the netlist {path} has no subcircuit {cell_name}")
    couplings = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c":
            try:
                first, second, value = words[1].lower(), words[2].lower(), spice_number(words[3])
            except (IndexError, ValueError):
                raise RuleError(f"{path}: can't read the capacitor line '{line}'")
            if first == second:
                continue
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + value * 1e15
    if not couplings:
        raise RuleError(f"the netlist {path} has no capacitors in {cell_name}, so the pairs' coupling "
                        "can't be measured")
    return couplings


def parse_pairs(texts):
    pairs, seen = [], set()
    for text in texts:
        members = [name.strip().lower() for name in text.split(",")]
        if len(members) != 2 or not all(members) or members[0] == members[1]:
            raise RuleError(f"differential pair '{text}' needs two different nets")
        for name in members:
            if name in seen:
                raise RuleError(f"net {name} is named in two differential pairs")
            seen.add(name)
        pairs.append((text, members[0], members[1]))
    return pairs


def coupling_asymmetry(couplings, pairs):
    """Per pair, the largest difference (fF) between its two nets' coupling to any third net.

    A third net that is itself one of a pair is compared with its partner, so that INP to D1 is
    set against INN to D2.
    """
    partner = {}
    for _, first, second in pairs:
        partner[first], partner[second] = second, first
    nets = {net for key in couplings for net in key}

    results = []
    for text, first, second in pairs:
        for name in (first, second):
            if name not in nets:
                raise RuleError(f"differential pair '{text}': net {name} has no capacitor in the netlist")
        worst = (0.0, "", 0.0, 0.0)
        for net in sorted(nets - {first, second}):
            mine = couplings.get(frozenset((first, net)), 0.0)
            theirs = couplings.get(frozenset((second, partner.get(net, net))), 0.0)
            if abs(mine - theirs) > worst[0]:
                worst = (abs(mine - theirs), net, mine, theirs)
        results.append((text, *worst))
    return results


# command line

def measure(gds, cell_name, layer_map, netlist=None, schematic=None, groups=(), pairs=()):
    groups = parse_groups(groups)
    if groups and schematic is None:
        raise RuleError("matched groups need --schematic, which names the devices")
    pairs = parse_pairs(pairs)
    if pairs and netlist is None:
        raise RuleError("differential pairs need --netlist, which holds the extracted capacitors")
    sources = read_layer_map(layer_map)
    layout, cell = open_cell(gds, cell_name)
    if netlist is not None:
        check_netlist(netlist, cell.name)
    shapes = Shapes(layout, cell, sources)

    activ, nplus, ties = substrate_layers(shapes)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name} has no Activ ({sources['Activ.drawing'][0]}/"
                        f"{sources['Activ.drawing'][1]}), so LU.b can't be measured")
    if nplus.is_empty():
        raise RuleError(f"cell {cell.name} has no N+ active outside an n-well, so LU.b has "
                        "nothing to measure")
    if ties.is_empty():
        raise RuleError(f"cell {cell.name} has N+ active outside an n-well but no substrate tie "
                        f"at all ({nplus.count()} N+ areas untied)")

    distance, violating = tie_distance(layout, nplus, ties)
    markers, checked = wide_spacing(layout, shapes)
    if not checked:
        raise RuleError(f"cell {cell.name} has no Metal1 to Metal5 or TopMetal2, so the "
                        "wide-line spacing can't be checked")

    matching = []
    if groups:
        devices = read_schematic(schematic, cell.name)
        matching = centroid_distances(devices, layout_devices(layout, cell, sources), groups)

    coupling = []
    if pairs:
        coupling = coupling_asymmetry(read_couplings(netlist, cell.name), pairs)

    areas = [area.bbox().to_dtype(layout.dbu) for area in violating.each()]
    return {
        "matching": matching,
        "coupling": coupling,
        "cell": cell.name,
        "nplus_areas": nplus.count(),
        "ties": ties.count(),
        "tie_distance_um": distance,
        "tie_violations": areas,
        "markers": markers,
        "metal_layers": checked,
    }


def report(result):
    print(f"tie_distance_um = {result['tie_distance_um']:.3f}")
    print(f"tie_violations = {len(result['tie_violations'])}")
    print(f"wide_spacing_violations = {len(result['markers'])}")
    if result["matching"]:
        print(f"centroid_distance_um = {max(distance for _, distance in result['matching']):.3f}")
    if result["coupling"]:
        print(f"coupling_asymmetry_ff = {max(entry[1] for entry in result['coupling']):.3f}")

    for box in result["tie_violations"]:
        print(f"LU.b violation: N+ area from ({box.left:.3f}, {box.bottom:.3f}) to "
              f"({box.right:.3f}, {box.top:.3f}) um reaches beyond {TIE_LIMIT_UM:g} um "
              "of every tie")
    for marker in result["markers"]:
        print(f"{'/'.join(marker['rules'])} violation: {marker['layer']} space "
              f"{marker['space_um']:.3f} um, needs {marker['required_um']:.2f} um, at "
              f"({marker['x_um']:.3f}, {marker['y_um']:.3f}) um")

    print(f"cell {result['cell']}: {result['nplus_areas']} N+ areas outside n-wells, "
          f"{result['ties']} substrate ties, worst N+ to tie distance "
          f"{result['tie_distance_um']:.3f} um (LU.b allows {TIE_LIMIT_UM:g} um)")
    print(f"wide-line spacing checked on {', '.join(result['metal_layers'])}: "
          f"{len(result['markers'])} violations")
    for text, distance in result["matching"]:
        print(f"matched group {text}: centroids up to {distance:.3f} um apart")
    for text, difference, net, mine, theirs in result["coupling"]:
        if net:
            print(f"differential pair {text}: couplings differ by up to {difference:.3f} fF "
                  f"(to {net}: {mine:.3f} against {theirs:.3f} fF)")
        else:
            print(f"differential pair {text}: couplings differ by up to 0.000 fF")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of SG13G2 on a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", type=Path,
                        help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist that must hold the cell as a subcircuit")
    parser.add_argument("--schematic", type=Path,
                        help="schematic that names the devices of the matched groups")
    parser.add_argument("--match", action="append", default=[], metavar="A,B",
                        help="a group of matched devices whose gate centroids must coincide "
                             "(repeatable; join a composite's devices with +)")
    parser.add_argument("--pair", action="append", default=[], metavar="P,N",
                        help="two nets of a differential pair whose coupling to every other net "
                             "must agree in the netlist (repeatable)")
    args = parser.parse_args(argv)

    try:
        layer_map = args.layers or default_layer_map()
        result = measure(args.gds, args.cell, layer_map, args.netlist, args.schematic, args.match, args.pair)
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1

    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
