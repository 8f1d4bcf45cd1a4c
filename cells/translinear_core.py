"""Layout of translinear_core, placed as a subcell by the recipe of translinear_divider."""
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.assembly import from_columns
from zamtranslinear.cell import TRACK_WIDTH, CellRecipe
from zamtranslinear.magic import Rect
from zamtranslinear.patterns import loop_2x2
from zamtranslinear.periphery import TRACK_PITCH, CellDevices, Columns
from zamtranslinear.primitives import DoubleGuardRing, IsolatedNfet

NAME = "translinear_core"
SCHEMATIC = Path(__file__).with_name("translinear_divider.spice")
LOOP_TRACKS = ["in3", "in1", "in2", "vl"]      # central channel, left to right
COLUMNS = [["MC4", "MC3", "MC2", "MLS", "CG"],
           ["MLF", "CB", "CR"],
           ["RD", "CD"]]
TAP = r.LICON + 2 * r.DIFF_ENCLOSE_LICON


def make(name=None, schematic=None, columns_of=None):
    """The core cell; the fourth divider's core is drawn from its own schematic by the same recipe."""
    name = name or NAME
    devices = CellDevices(schematic or SCHEMATIC, name)
    cell = CellRecipe(name, devices.subckt.ports)
    layout = cell.layout

    # LOOP TUBS
    pattern = loop_2x2()
    devices.check_placement([list(pattern)] + list(columns_of or COLUMNS))
    tubs = {name: devices[name].primitive for name in pattern}
    for name, tub in tubs.items():
        if not isinstance(tub, IsolatedNfet):
            raise ValueError(f"loop device {name} is not drawn in a tub")
    # EQUAL TUBS
    # A device with fewer fingers fills its strip with dummies to the longest strip, so every tub of the loop has
    # the same outline and the 2 x 2 centroid holds for unequal devices.
    units = max(tub.units for tub in tubs.values())
    for name, tub in tubs.items():
        if (units - tub.units) % 2:
            raise ValueError(f"loop device {name} has {tub.units} fingers against {units}: "
                             f"the difference must be even to fill its strip symmetrically")
        if tub.units < units:
            tubs[name] = IsolatedNfet(tub.w, tub.l, tub.units, dummies=tub.dummies + (units - tub.units) // 2)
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

    columns = Columns(cell, devices, core.y2)
    columns.rings.append(ring_terms)
    for name in pattern:
        placed = terms[name].get("outline")
        dnw = tubs[name].dnw.moved(placed.x1 - tubs[name].outline.x1, placed.y1 - tubs[name].outline.y1)
        columns.tubs.append((devices[name].body, dnw))

    centre = tub_w + channel / 2
    tracks = {net: centre + (index - (len(LOOP_TRACKS) - 1) / 2) * TRACK_PITCH
              for index, net in enumerate(LOOP_TRACKS)}
    for net, x in tracks.items():
        columns.add_spot(net, x)

    # D3 ROUND THE LEFT
    # d3 climbs over the loop's p+ ring beside the n-well ring, so it needs no vss shield there
    d3_x = ring_terms.get("vss", "m1").x1 + TRACK_WIDTH / 2
    columns.add_spot("d3", d3_x)

    # PERIPHERY
    left = loop_ring.outline.x2
    for names in columns_of or COLUMNS:
        left = columns.column(names, left).x2
    periphery = {net: xs[-1] for net, xs in columns.spots.items()}

    # LOOP WIRING
    def gate(name):
        return terms[name].get("gate", "m1")

    def source(name):
        return terms[name].get("source", "m1")

    def drain(name):
        return terms[name].get("drain", "m2")

    def well_top(name):
        """Top side of a tub's n+ ring, which is strapped in met1 and tied to the source."""
        ring = terms[name].get("outline").grow(-(r.DNW_RING_WIDTH - TAP) / 2)
        return Rect(ring.x1, ring.y2 - TAP, ring.x2, ring.y2)

    cell.stub_m1("in2", gate("M1"), "right", tracks["in2"])
    cell.stub_m2("in1", drain("M1"), "right", tracks["in1"])
    cell.stub_m1("vl", well_top("M1"), "right", tracks["vl"])
    cell.stub_m1("in3", gate("M4"), "left", tracks["in3"])
    cell.stub_m1("vl", well_top("M4"), "left", tracks["vl"])
    cell.stub_m1("in1", gate("M3"), "right", tracks["in1"])
    cell.stub_m1("in3", source("M3"), "right", tracks["in3"])
    cell.stub_m1("in1", gate("M2"), "left", tracks["in1"])
    cell.stub_m1("in2", source("M2"), "left", tracks["in2"])
    cell.stub_m2("d3", drain("M3"), "left", d3_x)
    cell.stub_m2("d2", drain("M2"), "right", periphery["d2"])
    cell.stub_m2("d4", drain("M4"), "right", periphery["d4"])

    columns.join_rings()
    pins = [port.lower() for port in devices.subckt.ports if port.lower() not in ("vdd", "vss")]
    columns.pin_y = columns.finish(pins, core.x1 + 4.0)
    return from_columns(cell, columns)

