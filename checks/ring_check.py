#!/usr/bin/env python3
import argparse
import math
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
          "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20)}
LABELS = {"met4": [(71, 5), (71, 16)], "met3": [(70, 5), (70, 16)], "met2": [(69, 5), (69, 16)],
          "met1": [(68, 5), (68, 16)],
          "li": [(67, 5), (67, 16)]}           # label and pin texts
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
TAP_WIDTH = 0.15                                # difftap.1
NWELL_WIDTH = 0.84                              # nwell.1
JOIN = 10.0                                     # um between unenclosed transistors of one group

MISSING_P = "missing p+ ring on vss"
MISSING_N = "missing n-well ring on vdd"
ORDER = "p+ ring not inside the n-well ring"


class RingCheckError(Exception):
    """The check cannot run on this input."""


@dataclass
class Ring:
    polygon: db.Polygon
    holes: db.Region
    area: int
    contacted: bool
    net: int
    on_supply: bool = False

    @property
    def hull(self):
        return db.Region(db.Polygon(list(self.polygon.each_point_hull())))

    def encloses(self, shape):
        return shape.not_inside(self.holes).is_empty()


@dataclass
class Transistor:
    gate: db.Polygon
    body: db.Region                             # the diffusion under the gate


@dataclass
class Group:
    count: int
    problem: str = None
    centre: tuple = (0.0, 0.0)

    def line(self):
        x, y = self.centre
        where = f"group of {self.count} transistors at ({x:.2f}, {y:.2f}) um"
        return f"ring check: {where}: {self.problem}"


@dataclass
class Result:
    groups: list = field(default_factory=list)
    n_supplies: tuple = ("vdd",)                # nets an n-well ring may carry: vdd and the rails named

    @property
    def bad(self):
        return sorted((g for g in self.groups if g.problem), key=lambda g: (g.centre[0], g.centre[1]))

    def lines(self):
        if self.bad:
            return [group.line() for group in self.bad]
        return [f"ring check: {len(self.groups)} transistor groups, "
                f"each inside a p+ ring on vss inside an n-well ring on {' or '.join(self.n_supplies)}"]


# INPUT
def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RingCheckError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RingCheckError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def top_labels(layout, top):
    """Texts placed in the top cell itself: subcell labels name no top-level net."""
    labels = []
    for metal, specs in LABELS.items():
        for layer, datatype in specs:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, metal, shape.text_trans.disp))
    return labels


# NETS
def extract(layout, top):
    """Nets through taps, wells, licon, li and metal only, so that no resistor or channel joins two nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in STACK + ["tap", "psdm", "nsdm", "nwell", "dnwell"]}
    layers["ptap"] = layers["tap"] & layers["psdm"]
    layers["ntap"] = layers["tap"] & layers["nsdm"]
    l2n.register(layers["ptap"], "ptap")
    l2n.register(layers["ntap"], "ntap")

    for name in STACK + ["ptap", "ntap", "nwell", "dnwell"]:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["ptap"], layers["licon"])
    l2n.connect(layers["ntap"], layers["licon"])
    l2n.connect(layers["ntap"], layers["nwell"])
    l2n.connect(layers["nwell"], layers["dnwell"])
    l2n.extract_netlist()
    return l2n, layers


def probe(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return None if net is None else net.cluster_id


def supply_nets(l2n, layers, labels, rails=()):
    """Net of each supply label, and of each rail: a quiet supply that a label in the top cell names."""
    nets = {"vdd": set(), "vss": set()}
    for rail in rails:
        if rail in nets:
            raise RingCheckError(f"rail {rail} is a supply already")
        nets[rail] = set()
    for text, metal, point in labels:
        if text in nets:
            net = probe(l2n, layers[metal], point)
            if net is not None:
                nets[text].add(net)
    for name, found in nets.items():
        if not found:
            raise RingCheckError(f"no {name} label on metal in the top cell")
        if len(found) > 1:
            raise RingCheckError(f"{name} labels name {len(found)} separate nets")
    for name in ["vdd"] + list(rails):
        if nets[name] == nets["vss"]:
            raise RingCheckError(f"{name} and vss labels name the same net")
    return nets


# GEOMETRY
def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def inner_point(polygon, dbu):
    """A point inside the polygon: the vertex mean of its largest convex piece."""
    pieces = polygon.decompose_convex(db.Polygon.PO_any)
    piece = max(pieces, key=lambda p: p.area())
    points = list(piece.each_point())
    return db.DPoint(sum(p.x for p in points) / len(points) * dbu, sum(p.y for p in points) / len(points) * dbu)


def closed_rings(shapes, width, dbu):
    """Polygons of shapes that still have a hole once every neck narrower than width is cut."""
    # Trim in half units: a whole-unit trim cannot cut a neck one unit under an even width and keep one at it.
    least = math.ceil(round(width / dbu, 6))       # narrowest neck kept, in units
    opened = shapes.transformed(db.ICplxTrans(2.0)).sized(1 - least).sized(least - 1)
    # Touching corners must not close a ring, so merge with minimum coherence.
    opened.min_coherence = True
    opened.merge()
    return [polygon.transformed(db.ICplxTrans(0.5)) for polygon in opened.each() if polygon.holes()]


def filled_holes(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def make_ring(polygon, net, contacted, dbu):
    if net is None:
        raise RingCheckError(f"cannot resolve the net of the ring at {polygon.bbox().to_dtype(dbu)} um")
    return Ring(polygon, filled_holes(polygon), polygon.bbox().area(), contacted, net)


def find_rings(layout, top, l2n, layers, nets, rails=()):
    dbu = layout.dbu
    dnwell = region(layout, top, "dnwell")
    licon = region(layout, top, "licon")
    tap, psdm, nsdm = (region(layout, top, name) for name in ("tap", "psdm", "nsdm"))
    ptap, ntap = tap & psdm, tap & nsdm
    nwell = region(layout, top, "nwell")

    # A p+ ring in a deep n-well and an n-well ring on a deep n-well edge belong to a tub. A p+ ring in
    # an n-well is no substrate tap.
    p_rings = []
    for polygon in closed_rings(ptap.not_interacting(dnwell).not_overlapping(nwell), TAP_WIDTH, dbu):
        shape = db.Region(polygon)
        contacted = not (licon & shape).is_empty()
        ring = make_ring(polygon, probe(l2n, layers["ptap"], inner_point(polygon, dbu)), contacted, dbu)
        ring.on_supply = contacted and ring.net in nets["vss"]
        p_rings.append(ring)

    n_rings = []
    for polygon in closed_rings(nwell.not_interacting(dnwell), NWELL_WIDTH, dbu):
        shape = db.Region(polygon)
        contacted = not (ntap & shape).interacting(licon).is_empty()
        ring = make_ring(polygon, probe(l2n, layers["nwell"], inner_point(polygon, dbu)), contacted, dbu)
        ring.on_supply = contacted and any(ring.net in nets[name] for name in ["vdd"] + list(rails))
        n_rings.append(ring)
    return p_rings, n_rings


# GROUPS
def classify(device, p_rings, n_rings, missing_n=MISSING_N):
    """The innermost good ring pair round a transistor, or the reason there is none."""
    p_around = [ring for ring in p_rings if ring.encloses(device.body)]
    n_around = [ring for ring in n_rings if ring.encloses(device.body)]
    pairs = [(p, n) for p in p_around if p.on_supply for n in n_around if n.on_supply and n.encloses(p.hull)]
    if pairs:
        p, n = min(pairs, key=lambda pair: (pair[0].area, pair[1].area))
        return ("pair", id(p), id(n)), None
    if not any(ring.on_supply for ring in p_around):
        problem = MISSING_P
    elif not any(ring.on_supply for ring in n_around):
        problem = missing_n
    else:
        problem = ORDER
    around = p_around + n_around
    return ("ring", id(min(around, key=lambda ring: ring.area)) if around else None), problem


def clusters(devices, dnwell, dbu):
    """Indices of devices in clusters within JOIN of each other, a tub counting as one footprint."""
    footprints = db.Region()
    for device in devices:
        tub = dnwell.interacting(device.body)
        footprints.insert(tub if not tub.is_empty() else device.body)
    grown = footprints.sized(int(round(JOIN / 2 / dbu)))
    grown.merge()
    found = {}
    for index, device in enumerate(devices):
        cluster = next(number for number, polygon in enumerate(grown.each())
                       if not device.body.interacting(db.Region(polygon)).is_empty())
        found.setdefault(cluster, []).append(index)
    return list(found.values())


def check(path, top_name=None, rails=()):
    layout, top = load(path, top_name)
    labels = top_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    dbu = layout.dbu

    diff = region(layout, top, "diff")
    gates = list((region(layout, top, "poly") & diff).each())
    if not gates:
        raise RingCheckError(f"{path} has no transistor (poly over diff) in cell {top.name}")
    devices = [Transistor(gate, diff.interacting(db.Region(gate))) for gate in gates]
    l2n, layers = extract(layout, top)
    nets = supply_nets(l2n, layers, labels, rails)
    p_rings, n_rings = find_rings(layout, top, l2n, layers, nets, rails)
    n_supplies = ("vdd",) + tuple(rails)
    missing_n = f"missing n-well ring on {' or '.join(n_supplies)}"

    # Good transistors group by their ring pair, the rest by their innermost ring and by distance.
    keyed, problems = {}, {}
    for index, device in enumerate(devices):
        key, problem = classify(device, p_rings, n_rings, missing_n)
        keyed.setdefault(key, []).append(index)
        problems[index] = problem
    dnwell = region(layout, top, "dnwell")
    members = []
    for key, indices in keyed.items():
        if key[0] == "pair":
            members.append(indices)
        else:
            near = clusters([devices[i] for i in indices], dnwell, dbu)
            members += [[indices[i] for i in cluster] for cluster in near]

    result = Result(n_supplies=n_supplies)
    for indices in members:
        box = db.Box()
        for index in indices:
            box += gates[index].bbox()
        centre = box.to_dtype(dbu).center()
        found = {problems[index] for index in indices}
        problem = next((p for p in (MISSING_P, missing_n, ORDER) if p in found), None)
        result.groups.append(Group(len(indices), problem, (centre.x, centre.y)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring check on a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the GDS has several")
    parser.add_argument("--rail", action="append", default=[],
                        help="a quiet supply, named by a label in the top cell, that an n-well ring may carry")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.top, args.rail)
    except RingCheckError as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("ring check: crashed, no verdict", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    return 1 if result.bad else 0


if __name__ == "__main__":
    sys.exit(main())
