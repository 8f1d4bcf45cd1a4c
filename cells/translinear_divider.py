"""Layout recipe of translinear_divider: writes the Magic Tcl that draws it.

Usage: python3 cells/translinear_divider.py BUILD_DIR
"""
import sys
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.cell import CellRecipe
from zamtranslinear.devices import check_device
from zamtranslinear.magic import Rect
from zamtranslinear.netlist import group_units, read_subckt
from zamtranslinear.patterns import loop_2x2
from zamtranslinear.primitives import (DoubleGuardRing, IsolatedNfet, SeriesResistor, mos_capacitor,
                                       native_nfet, point_via)

NAME = "translinear_divider"
SCHEMATIC = Path(__file__).with_suffix(".spice")
LOOP_TRACKS = ["in3", "in1", "in2"]            # central channel, left to right
COLUMNS = [(["MC4", "MC3", "MB", "MC2", "CB"], ["d2", "d4", "d3", "out", "ibias", "r1"]),
           (["MR1", "MR2"], ["r1", "r2"]),
           (["RD", "CD"], ["in1", "bd"])]
PINS = ["in1", "in2", "in3", "ibias", "out"]
TUB_KEEPOUT = 2.7                               # with the ring gap, 4.5 um from deep n-well to the ring's n-well


def size(units, device):
    first = units[device][0]
    check_device("sky130", first.model, first.params["w"], first.params["l"])
    return first.params["w"], first.params["l"], len(units[device])


def build(build_dir):
    schematic = read_subckt(SCHEMATIC, NAME)
    cell = CellRecipe(NAME, schematic.ports)
    units = group_units(schematic, chains=("RD",))
    layout = cell.layout

    # LOOP TUBS
    pattern = loop_2x2()
    tubs = {name: IsolatedNfet(*size(units, name)) for name in pattern}
    tub_w = max(t.size()[0] for t in tubs.values())
    tub_h = max(t.size()[1] for t in tubs.values())
    channel = r.DNW_SPACE - 2 * r.DNW_RING_OUTSIDE
    terms = {}
    for name, (column, row) in pattern.items():
        x = column * (tub_w + channel) + (tub_w - tubs[name].size()[0]) * (1 - column)
        terms[name] = tubs[name].draw(layout, x, row * (tub_h + channel), flip=column == 1)
    core = Rect(0, 0, 2 * tub_w + channel, 2 * tub_h + channel)
    loop_ring = DoubleGuardRing(core, gap=1.5, spacing=2.4)
    ring_terms = loop_ring.draw(layout)
    outline = loop_ring.outline

    centre = tub_w + channel / 2
    tracks = {net: centre + (index - 1) * 1.6 for index, net in enumerate(LOOP_TRACKS)}

    # LOOP WIRING
    def gate(name):
        return terms[name].get("gate", "m1")

    def source(name):
        return terms[name].get("source", "m1")

    def drain(name):
        return terms[name].get("drain", "m2")

    cell.stub_m1("in2", gate("M1"), "right", tracks["in2"])
    cell.stub_m2("in1", drain("M1"), "right", tracks["in1"])
    cell.stub_m1("in3", gate("M4"), "left", tracks["in3"])
    cell.stub_m1("in1", gate("M3"), "right", tracks["in1"])
    cell.stub_m1("in3", source("M3"), "right", tracks["in3"])
    cell.stub_m1("in1", gate("M2"), "left", tracks["in1"])
    cell.stub_m1("in2", source("M2"), "left", tracks["in2"])

    # M1 AND M4 SOURCES TO THE GUARD RING
    vss_ring = ring_terms.get("vss", "m1")
    for name, side in (("M1", "left"), ("M4", "right")):
        bar = source(name)
        tub = terms[name].get("outline")
        if side == "left":
            layout.paint("metal1", Rect(vss_ring.x1, bar.y1, tub.x1 + 1.0, bar.y2))
        else:
            layout.paint("metal1", Rect(tub.x2 - 1.0, bar.y1, vss_ring.x2, bar.y2))

    # D3 ROUND THE LEFT
    # d3 climbs over the loop's p+ ring, the vss line farthest from the n-well ring
    d3_x = ring_terms.get("vss", "m1").x1 + (r.LICON + 2 * r.M1_ENCLOSE_MCON) / 2
    spots = {"in1": [tracks["in1"]], "in2": [tracks["in2"]], "in3": [tracks["in3"]], "d3": [d3_x]}
    cell.stub_m2("d3", drain("M3"), "left", spots["d3"][0])

    # PERIPHERY COLUMNS, EACH WITH ITS CHANNEL ON THE LEFT AND ITS OWN GUARD RING
    left = outline
    rings = [ring_terms]
    column_of = {}                              # device -> (channel tracks, its ring's terminals)
    strips = {}
    resistor_terms = None
    for devices, nets in COLUMNS:
        channel = {net: left.x2 + 1.5 + index * 1.3 for index, net in enumerate(nets)}
        for net, x in channel.items():
            spots.setdefault(net, []).append(x)
        column_x = max(channel.values()) + 1.5 + 3.4
        y = core.y2
        extent = None
        for name in devices:
            if name == "RD":
                resistor = SeriesResistor(units["RD"][0].params["l"], len(units["RD"]), flip=True)
                width, height = resistor.size()
                resistor_terms = resistor.draw(layout, column_x, y - height)
                box = Rect(column_x, y - height, column_x + width, y)
            else:
                w, l, count = size(units, name)
                if name == "MR1":
                    primitive = IsolatedNfet(w, l, count, dummies=1 if count % 2 == 0 else 0)
                    width, height = primitive.size()
                    keep = TUB_KEEPOUT
                    strips[name] = primitive.draw(layout, column_x + keep, y - keep - height)
                    box = Rect(column_x, y - height - 2 * keep, column_x + width + 2 * keep, y)
                else:
                    primitive = native_nfet(w, l, count) if name.startswith("M") and units[name][0].model.endswith("nvt") \
                        else mos_capacitor(w, l, count)
                    bounds = primitive.extent()
                    strips[name] = primitive.draw(layout, column_x - bounds.x1, y - bounds.height - bounds.y1)
                    box = Rect(column_x, y - bounds.height, column_x + bounds.width, y)
            extent = box if extent is None else extent.union(box)
            y = box.y1 - 2.0
        guard = DoubleGuardRing(extent, gap=1.0, spacing=0.6)
        found = guard.draw(layout)
        rings.append(found)
        for name in devices:
            column_of[name] = (channel, found)
        left = guard.outline

    def channel_of(name):
        channel, found = column_of[name]
        return channel, found.get("vss", "m1"), found.get("vdd", "li")

    cell.stub_m2("d2", drain("M2"), "right", channel_of("MC2")[0]["d2"])
    cell.stub_m2("d4", drain("M4"), "right", channel_of("MC4")[0]["d4"])

    def to_vss(name, rect, level):
        """Bridge a terminal rightwards onto its column's p+ ring."""
        ring_vss = channel_of(name)[1]
        if level == "m1":
            layout.paint("metal1", Rect(rect.x2 - 0.3, rect.y1, ring_vss.x2, rect.y2))
        else:
            cell.m2("vss", Rect(rect.x1, rect.y1, ring_vss.x2 - 0.1, rect.y2))
            point_via(layout, ring_vss.x2 - 0.2, rect.cy, "m1", "m2")

    def to_vdd(name, rect):
        ring_vdd = channel_of(name)[2]
        cell.m2("vdd", Rect(rect.x1, rect.y1, ring_vdd.x2, rect.y2))
        cell.tie_vdd(ring_vdd, ring_vdd.x2 - r.LICON / 2, rect.cy, top="m2")

    def stub(net, name, terminal, level, **where):
        rect = strips[name].get(terminal, level)
        track = channel_of(name)[0][net]
        if level == "m1":
            cell.stub_m1(net, rect, "left", track, **where)
        else:
            cell.stub_m2(net, rect, "left", track)

    # PERIPHERY WIRING
    for name, cascode in (("MC2", "d2"), ("MC3", "d3"), ("MC4", "d4")):
        stub("ibias", name, "gate", "m1")
        stub(cascode, name, "source", "m1")
        if name == "MC4":
            stub("out", name, "drain", "m2")
        else:
            to_vdd(name, strips[name].get("drain", "m2"))
    stub("ibias", "MB", "gate", "m1")
    stub("ibias", "MB", "drain", "m2")
    stub("r1", "MB", "source", "m1")
    stub("r1", "MR1", "gate", "m1")
    stub("r1", "MR1", "drain", "m2")
    stub("r2", "MR1", "source", "m1")
    stub("r2", "MR2", "gate", "m1")
    stub("r2", "MR2", "drain", "m2")
    to_vss("MR2", strips["MR2"].get("source", "m1"), "m1")
    for name, net in (("CB", "ibias"), ("CD", "bd")):
        stub(net, name, "gate", "m1")
        to_vss(name, strips[name].get("source", "m1"), "m1")
        to_vss(name, strips[name].get("drain", "m2"), "m2")
    tracks_rd = channel_of("RD")[0]
    cell.stub_m1("in1", resistor_terms.get("start", "m1"), "left", tracks_rd["in1"], at="high")
    cell.stub_m1("bd", resistor_terms.get("end", "m1"), "left", tracks_rd["bd"], at="low")

    # RINGS TOGETHER
    for inner, outer in zip(rings, rings[1:]):
        inner_vdd, outer_vdd = inner.get("vdd", "li"), outer.get("vdd", "li")
        inner_vss, outer_vss = inner.get("vss", "m1"), outer.get("vss", "m1")
        low = max(inner_vdd.y1, outer_vdd.y1) + 1.0
        cell.tie_vdd(inner_vdd, inner_vdd.x2 - r.LICON / 2, low)
        cell.tie_vdd(outer_vdd, outer_vdd.x1 + r.LICON / 2, low)
        cell.supply_m1_rect(Rect(inner_vdd.x2 - r.LICON / 2, low - 0.25, outer_vdd.x1 + r.LICON / 2, low + 0.25))
        cell.jog_m2("vss", inner_vss.x2 - 0.2, outer_vss.x1 + 0.2, max(inner_vss.y1, outer_vss.y1) + 2.2,
                    vias=("m1", "m1"))

    # JOGS OVER THE TOP AND PINS
    top = max(found.get("outline").y2 for found in rings) + 1.0
    joined = [net for net, xs in spots.items() if len(xs) > 1]
    for index, net in enumerate(joined):
        xs = sorted(spots[net])
        for x_from, x_to in zip(xs, xs[1:]):
            cell.jog_m2(net, x_from, x_to, top + 0.8 + 1.2 * index)
    pin_y = top + 0.8 + 1.2 * len(joined) + 1.5
    for net, xs in spots.items():
        for x in xs:
            cell.track(net, x, None, pin_y if net in PINS and x == xs[0] else
                       (top + 0.8 + 1.2 * joined.index(net) if net in joined else None))
    for net in PINS:
        cell.pin(net, spots[net][0], pin_y)
    cell.pin_on_ring("vdd", ring_terms.get("vdd", "li"), core.x1 + 4.0, pin_y, bottom="li")
    cell.pin_on_ring("vss", ring_terms.get("vss", "m1"), core.x1 + 7.0, pin_y)
    cell.shield_rings(rings)

    cell.check_stubs()
    cell.write(build_dir)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    build(Path(sys.argv[1]))
