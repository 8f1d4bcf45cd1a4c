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
SIDE_TRACKS = ["d2", "d4", "d3", "in1", "out", "ibias", "r1", "r2", "bd"]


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
    d3_x = core.x1 - 3.0
    cell.stub_m2("d3", drain("M3"), "left", d3_x)

    # SIDE CHANNEL AND PERIPHERY
    side_x0 = outline.x2 + 1.5
    side = {net: side_x0 + index * 1.3 for index, net in enumerate(SIDE_TRACKS)}
    column_x = side[SIDE_TRACKS[-1]] + 1.5 + 4.0
    cell.stub_m2("d2", drain("M2"), "right", side["d2"])
    cell.stub_m2("d4", drain("M4"), "right", side["d4"])

    top = outline.y2 + 1.0
    cell.track("d3", d3_x, None, top + 0.8)
    cell.jog_m2("d3", d3_x, side["d3"], top + 0.8)
    cell.jog_m2("in1", tracks["in1"], side["in1"], top + 2.0)

    # PERIPHERY COLUMN, TOP DOWN
    periphery = []
    y = top + 4.0
    spacing = 2.0

    def place(name, primitive, keepout=0.0):
        """Stack a primitive under the previous one, left-aligned in the column."""
        nonlocal y
        if isinstance(primitive, IsolatedNfet):
            width, height = primitive.size()
            found = primitive.draw(layout, column_x + keepout, y - keepout - height)
        else:
            extent = primitive.extent()
            width, height = extent.width, extent.height
            found = primitive.draw(layout, column_x + keepout - extent.x1, y - keepout - height - extent.y1)
        periphery.append((name, found, Rect(column_x, y - height - 2 * keepout, column_x + width + 2 * keepout, y)))
        y -= height + 2 * keepout + spacing
        return found

    strips = {}
    for name in ("MC3", "MC2", "MC4", "MB"):
        w, l, count = size(units, name)
        strips[name] = place(name, native_nfet(w, l, count))
    w, l, count = size(units, "MR1")
    strips["MR1"] = place("MR1", IsolatedNfet(w, l, count, dummies=1 if count % 2 == 0 else 0), keepout=2.7)
    w, l, count = size(units, "MR2")
    strips["MR2"] = place("MR2", mos_capacitor(w, l, count))
    w, l, count = size(units, "CB")
    strips["CB"] = place("CB", mos_capacitor(w, l, count))
    w, l, count = size(units, "CD")
    strips["CD"] = place("CD", mos_capacitor(w, l, count))
    segment = units["RD"][0].params["l"]
    resistor = SeriesResistor(segment, len(units["RD"]))
    res_terms = resistor.draw(layout, column_x + 1.0, y - resistor.size()[1])
    periphery.append(("RD", res_terms, res_terms.get("extent").grow(0.5)))
    y -= resistor.size()[1] + spacing

    column = Rect(column_x, y + spacing, max(p[2].x2 for p in periphery), top + 4.0)
    side_ring = DoubleGuardRing(column, gap=1.5, spacing=2.4)
    side_terms = side_ring.draw(layout)
    side_vss = side_terms.get("vss", "m1")
    side_vdd = side_terms.get("vdd", "m1")

    def to_vss(rect, level):
        """Bridge a terminal rightwards onto the periphery p+ ring."""
        if level == "m1":
            layout.paint("metal1", Rect(rect.x2 - 0.3, rect.y1, side_vss.x2, rect.y2))
        else:
            cell.m2("vss", Rect(rect.x1, rect.y1, side_vss.x2 - 0.1, rect.y2))
            point_via(layout, side_vss.x2 - 0.2, rect.cy, "m1", "m2")

    def to_vdd(rect):
        cell.m2("vdd", Rect(rect.x1, rect.y1, side_vdd.x2 - 0.1, rect.y2))
        point_via(layout, side_vdd.x2 - 0.2, rect.cy, "m1", "m2")

    # PERIPHERY WIRING
    for name, cascode in (("MC2", "d2"), ("MC3", "d3"), ("MC4", "d4")):
        t = strips[name]
        cell.stub_m1("ibias", t.get("gate", "m1"), "left", side["ibias"])
        cell.stub_m1(cascode, t.get("source", "m1"), "left", side[cascode])
        if name == "MC4":
            cell.stub_m2("out", t.get("drain", "m2"), "left", side["out"])
        else:
            to_vdd(t.get("drain", "m2"))
    t = strips["MB"]
    cell.stub_m1("ibias", t.get("gate", "m1"), "left", side["ibias"])
    cell.stub_m2("ibias", t.get("drain", "m2"), "left", side["ibias"])
    cell.stub_m1("r1", t.get("source", "m1"), "left", side["r1"])
    t = strips["MR1"]
    cell.stub_m1("r1", t.get("gate", "m1"), "left", side["r1"])
    cell.stub_m2("r1", t.get("drain", "m2"), "left", side["r1"])
    cell.stub_m1("r2", t.get("source", "m1"), "left", side["r2"])
    t = strips["MR2"]
    cell.stub_m1("r2", t.get("gate", "m1"), "left", side["r2"])
    cell.stub_m2("r2", t.get("drain", "m2"), "left", side["r2"])
    to_vss(t.get("source", "m1"), "m1")
    for name, net in (("CB", "ibias"), ("CD", "bd")):
        t = strips[name]
        cell.stub_m1(net, t.get("gate", "m1"), "left", side[net])
        to_vss(t.get("source", "m1"), "m1")
        to_vss(t.get("drain", "m2"), "m2")
    cell.stub_m1("in1", res_terms.get("start", "m1"), "left", side["in1"], at="low")
    cell.stub_m1("bd", res_terms.get("end", "m1"), "left", side["bd"], at="high")

    # RINGS TOGETHER
    loop_vdd = ring_terms.get("vdd", "m1")
    bridge_y = outline.y1 + 3.0
    layout.paint("metal1", Rect(loop_vdd.x2 - 0.5, bridge_y, side_vdd.x1 + 0.5, bridge_y + 1.0))
    loop_vss = ring_terms.get("vss", "m1")
    cell.jog_m2("vss", loop_vss.x2 - 0.2, side_vss.x1 + 0.2, bridge_y + 2.5, vias=("m1", "m1"))

    # PINS
    pin_y = max(side_ring.outline.y2, top + 3.0) + 2.0
    for net in LOOP_TRACKS:
        cell.track(net, tracks[net], None, pin_y)
    for net in SIDE_TRACKS:
        cell.track(net, side[net], None, pin_y if net in ("out", "ibias") else None)
    for net, x in (("in1", tracks["in1"]), ("in2", tracks["in2"]), ("in3", tracks["in3"]),
                   ("out", side["out"]), ("ibias", side["ibias"])):
        cell.pin(net, x, pin_y)
    cell.pin_on_ring("vdd", loop_vdd, core.x1 + 4.0, pin_y)
    cell.pin_on_ring("vss", loop_vss, core.x1 + 7.0, pin_y)

    cell.check_stubs()
    cell.write(build_dir)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    build(Path(sys.argv[1]))
