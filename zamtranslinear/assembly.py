"""Cells built from subcells placed in rows by a floorplan, their pins on one line and joined by met2 jogs above them."""
import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.cell import TRACK_WIDTH, CellRecipe, RoutingError
from zamtranslinear.magic import Rect, bounding
from zamtranslinear.netlist import read_subckt
from zamtranslinear.periphery import DEVICE_GAP, CellDevices, Columns, free_y
from zamtranslinear.primitives import point_via

CELL_GAP = 3.0                  # n-well rings of neighbouring cells, nwell.8 with margin
JOG_PITCH = 1.2
SPAN = "^"                      # a floorplan entry: the cell above reaches down into this row
RISER_WIDTH = 0.6               # met4 risers and tracks
LEVEL_WIDTH = 0.4               # met3 levels of a lower row
LEVEL_FIRST = 1.05              # first level above the row's pin line: half a pin square, met3 space, half a level
LEVEL_PITCH = 0.9               # a via3 pad and met3 space
CHANNEL_GAP = 1.5               # last box to the first channel track
CHANNEL_PITCH = 1.2             # met4 tracks in the channel, 0.6 um apart


@dataclass
class Built:
    """A drawn cell as its parent sees it: pins on one line, outer rings, wires and tubs in its own frame."""
    cell: CellRecipe
    pin_y: float
    left_ring: tuple                    # (vdd li rect, vss met1 rect) of the leftmost guard ring
    right_ring: tuple                   # the same of the rightmost
    box: Rect
    wires: list                         # (net, met2 rect) of the cell and everything in it
    shields: list                       # vss met1 shields of the cell and everything in it
    landings: list                      # met1 landings on its p+ rings, of the cell and everything in it
    tubs: list                          # (net, area um2, perimeter um) of each deep n-well off vss
    cells: list = field(default_factory=list)      # subcells to draw first, innermost first

    def script(self):
        """Magic Tcl for every cell, subcells first, each saved before its parent loads it."""
        done, text = set(), ""
        for sub in self.cells:
            if sub.name not in done:
                text += sub.layout.tcl() + f"save {sub.name}\n"
                done.add(sub.name)
        return text + self.cell.script()


def from_columns(cell, columns):
    """A cell drawn from device columns."""
    def ring(found):
        return found.get("vdd", "li"), found.get("vss", "m1")

    left = min(columns.rings, key=lambda found: found.get("outline").x1)
    right = max(columns.rings, key=lambda found: found.get("outline").x2)
    return Built(cell, columns.pin_y, ring(left), ring(right), cell.layout.extent(), list(cell.wires),
                 list(cell.shields), list(cell.landings), columns.tub_table())


def connections(top, subcells):
    """Instance name -> {subcell port: parent net}, from the schematic."""
    found = {}
    for instance in top.instances:
        name = instance.name.lower()
        if name not in subcells or instance.model.lower() != subcells[name].cell.name:
            raise ValueError(f"{top.name}: unexpected instance {instance.name} of {instance.model}")
        ports = subcells[name].cell.ports
        if len(ports) != len(instance.nets):
            raise ValueError(f"{top.name}: {instance.name} has {len(instance.nets)} nets for {len(ports)} ports")
        found[name] = {port.lower(): net.lower() for port, net in zip(ports, instance.nets)}
    if set(found) != set(subcells):
        raise ValueError(f"{top.name}: expected instances {sorted(subcells)}, found {sorted(found)}")
    return found


def floorplan_rows(order):
    """The recipe's floorplan as rows, top row first; a plain list of instances is one row."""
    if not order:
        raise ValueError("empty floorplan")
    if all(isinstance(entry, str) for entry in order):
        return [list(order)]
    if not all(isinstance(row, (list, tuple)) and row and all(isinstance(entry, str) for entry in row)
               for row in order):
        raise ValueError("a floorplan is a list of instances or a list of non-empty rows of instances")
    return [list(row) for row in order]


def row_nets(subcells, wiring, row, ring="vdd"):
    """Signal nets on the pins of the cells placed in one floorplan row, in order of first appearance; ring is the
    net that the guard rings carry."""
    nets = []
    for entry in row:
        if entry == SPAN:
            continue
        for port in subcells[entry].cell.pin_places:
            net = wiring[entry].get(port, port)
            if net not in nets and net not in (ring, "vss"):
                nets.append(net)
    return nets


def level_gap(count):
    """Room between a lower row's box tops and the boxes above it for count met3 levels."""
    return max(CELL_GAP, LEVEL_FIRST - 0.5 + (count - 1) * LEVEL_PITCH + LEVEL_WIDTH / 2 + 0.5)


def place_rows(subcells, wiring, rows, shielded=(), ring="vdd"):
    """Offsets of every instance and the instances of each row, spans resolved.

    Rows are stacked downward, each cell's pin line on its row's line, cells left to right with CELL_GAP
    between them. A SPAN entry keeps the place of the cell at the same position in the row above. A lower row
    stands low enough that its met3 levels pass under every box above it, from its first cell rightwards.
    """
    listed = [entry for row in rows for entry in row if entry != SPAN]
    twice = sorted({entry for entry in listed if listed.count(entry) > 1})
    if twice:
        raise ValueError(f"the floorplan places {', '.join(twice)} twice")
    if set(listed) != set(subcells):
        raise ValueError(f"the floorplan holds {sorted(set(listed))}, the schematic {sorted(subcells)}")
    offsets, boxes, resolved_rows = {}, {}, []
    above, line = [], None
    for index, row in enumerate(rows):
        resolved, xs, right = [], {}, None
        for position, entry in enumerate(row):
            if entry == SPAN:
                if position >= len(above):
                    raise ValueError(f"floorplan row {index + 1}: the span at position {position + 1} "
                                     f"has no cell above it")
                entry = above[position]
                if right is not None and right + CELL_GAP > boxes[entry].x1 + 1e-9:
                    raise RoutingError(f"floorplan row {index + 1}: the cells left of {entry} run into it")
                right = boxes[entry].x2
            else:
                sub = subcells[entry]
                xs[entry] = 0.0 if right is None else right + CELL_GAP - sub.box.x1
                right = sub.box.x2 + xs[entry]
            resolved.append(entry)
        fresh = list(xs)
        if line is None:
            line = subcells[fresh[0]].pin_y if fresh else 0.0
        elif fresh:
            # the levels run from the row's first cell to the channel on the right, under every box there
            gap = level_gap(len(row_levels(subcells, wiring, row, shielded, ring)))
            start = min(subcells[entry].box.x1 + xs[entry] for entry in fresh)
            top = max(subcells[entry].box.y2 - subcells[entry].pin_y for entry in fresh)
            overhead = [box for box in boxes.values() if box.x2 > start]
            if not overhead:
                raise RoutingError(f"floorplan row {index + 1}: nothing stands above {', '.join(fresh)}, "
                                   f"so it belongs in the row above")
            line = min(line, min(box.y1 for box in overhead) - gap - top)
        for entry in fresh:
            sub = subcells[entry]
            offsets[entry] = (xs[entry], line - sub.pin_y)
            boxes[entry] = sub.box.moved(*offsets[entry])
        resolved_rows.append(resolved)
        above = resolved
    names = list(boxes)
    for first, entry in enumerate(names):
        for other in names[first + 1:]:
            if boxes[entry].grow(CELL_GAP - 1e-6).overlaps(boxes[other]):
                raise RoutingError(f"the floorplan puts {entry} within {CELL_GAP:g} um of {other}")
    return offsets, resolved_rows, boxes


def shield(index):
    """The name of the index-th vss shield of the channel."""
    return f"vss shield {index}"


def is_shield(name):
    return name.startswith("vss shield ")


def channel_order(nets, shielded, ring="vdd"):
    """Levels bottom to top, or tracks left to right: the shielded signals, each between two vss shields, then
    the other signals, then vss, which carries the shields."""
    signals = [net for net in nets if net not in ("vss", ring)]
    guarded = [net for net in signals if net in shielded]
    order = [shield(0)] if guarded else []
    for index, net in enumerate(guarded):
        order += [net, shield(index + 1)]
    order += [net for net in signals if net not in shielded]
    return order + [net for net in ("vss", ring) if net in nets]


def row_levels(subcells, wiring, row, shielded, ring="vdd"):
    return channel_order(row_nets(subcells, wiring, row, ring), shielded, ring)


def channel(cell, subcells, wiring, rows, offsets, boxes, drop_y, shielded, ring="vdd"):
    """Carry every pin of the lower rows to the channel right of all cells, and up it to drop_y.

    Each lower row has one met3 level for each of its nets, in the gap above the row, and each net one met4
    track in the channel, in channel_order. A pin climbs in met4 to its level, the level runs in met3 to the net's
    track, and the track climbs in met4. Shield levels run from the row's first pin to the vss track between the
    levels of the shielded nets, and shield tracks between their tracks climb to the vss run. Nothing crosses a
    cell.
    Returns {net: [x of each of its tracks]}.
    """
    lower = [(index, row) for index, row in enumerate(rows) if index > 0 and any(e != SPAN for e in row)]
    nets = []
    for _, row in lower:
        nets += [net for net in row_nets(subcells, wiring, row, ring) if net not in nets]
    if any(net in shielded for net in nets):
        nets.append("vss")
    start = max(box.x2 for box in boxes.values()) + CHANNEL_GAP
    tracks = {net: start + index * CHANNEL_PITCH for index, net in enumerate(channel_order(nets, shielded, ring))}
    lowest = {}
    layout = cell.layout
    for index, row in lower:
        fresh = [entry for entry in row if entry != SPAN]
        line = offsets[fresh[0]][1] + subcells[fresh[0]].pin_y
        pins = {}
        for entry in fresh:
            dx, dy = offsets[entry]
            for port, (x, y) in subcells[entry].cell.pin_places.items():
                pins.setdefault(wiring[entry].get(port, port), []).append((x + dx, y + dy))
        first = min(x for net, found in pins.items() if net not in (ring, "vss") for x, _ in found)
        # vss has no level of its own: the shields run to its track
        for level, net in enumerate(row_levels(subcells, wiring, row, shielded, ring)):
            y = line + LEVEL_FIRST + level * LEVEL_PITCH
            xs = [first] if is_shield(net) else [x for x, _ in pins[net]]
            end = tracks["vss"] if is_shield(net) else tracks[net]
            run = Rect(min(xs) - 0.3, y - LEVEL_WIDTH / 2, end + 0.3, y + LEVEL_WIDTH / 2)
            for name, box in boxes.items():
                if box.overlaps(run):
                    raise RoutingError(f"floorplan row {index + 1}: the level of {net} runs into {name}")
            layout.paint("metal3", run)
            point_via(layout, end, y, "m3", "m4")
            lowest[net] = min(lowest.get(net, y), y)
            if is_shield(net):
                lowest["vss"] = min(lowest.get("vss", y), y)
                continue
            for x, pin_y in pins[net]:
                point_via(layout, x, pin_y, "m3", "m4")
                point_via(layout, x, y, "m3", "m4")
                layout.paint("metal4", Rect(x - RISER_WIDTH / 2, pin_y - 0.3, x + RISER_WIDTH / 2, y + 0.3))
    found = {}
    for net, x in tracks.items():
        if net == "vss" and net not in lowest:
            lowest[net] = min(lowest.values())
        bottom = min(lowest.values()) if is_shield(net) else lowest[net]
        point_via(layout, x, drop_y, "m3", "m4")
        layout.paint("metal4", Rect(x - RISER_WIDTH / 2, bottom - 0.3, x + RISER_WIDTH / 2, drop_y + 0.3))
        found.setdefault("vss" if is_shield(net) else net, []).append(x)
    return found


def feed_lower_rows(cell, subcells, wiring, rows, offsets, boxes, ring="vdd"):
    """Join the supplies of each lower row to the cell above its first cell.

    The pins of the row's first cell on the rings' net (vdd, or ring) and on vss climb in met4 to the bottom side
    of the guard ring above them, of the cell whose box stands lowest over them, and drop there onto the n+ ring
    (the rings' net) and the p+ ring (vss). The rest of the row is linked ring to ring. The pins lie left of every
    signal pin of the row, so the climb crosses no level of the channel.
    """
    for index, row in enumerate(rows):
        fresh = [entry for entry in row if entry != SPAN]
        if index == 0 or not fresh:
            continue
        first = fresh[0]
        dx, dy = offsets[first]
        places = {wiring[first].get(port, port): (x + dx, y + dy)
                  for port, (x, y) in subcells[first].cell.pin_places.items()}
        for net, level in ((ring, "li"), ("vss", "m1")):
            if net not in places:
                raise RoutingError(f"floorplan row {index + 1}: {first} has no {net} pin")
            x, y = places[net]
            over = [(box.y1, name) for name, box in boxes.items() if box.x1 < x < box.x2 and box.y1 > y]
            if not over:
                raise RoutingError(f"floorplan row {index + 1}: no cell stands above the {net} pin of {first}")
            upper = min(over)[1]
            sides = [subcells[upper].left_ring, subcells[upper].right_ring]
            rings = [(vdd if net == ring else vss).moved(*offsets[upper]) for vdd, vss in sides]
            band = next((band for band in rings if band.x1 + 1.0 < x < band.x2 - 1.0), None)
            if band is None:
                raise RoutingError(f"floorplan row {index + 1}: the {net} pin of {first} lies under no guard ring "
                                   f"of {upper}")
            side = band.y1 + (r.LICON / 2 if level == "li" else (r.LICON + 2 * r.M1_ENCLOSE_MCON) / 2)
            point_via(cell.layout, x, y, "m3", "m4")
            point_via(cell.layout, x, side, level, "m4")
            # the stack's own met3 pad is smaller than met3.6 allows
            cell.layout.paint("metal3", Rect(x - 0.3, side - 0.3, x + 0.3, side + 0.3))
            cell.layout.paint("metal4", Rect(x - RISER_WIDTH / 2, y - 0.3, x + RISER_WIDTH / 2, side + 0.3))


def assemble(schematic, name, subcells, order, shielded=(), labels=(), ring="vdd"):
    """Place the built subcells by the floorplan order and wire them.

    order is one row of instances, left to right, or a list of rows, top row first, where SPAN continues the
    cell above. Every pin of the top row rises in met3 to the jogs above it. The signal pins of the lower rows reach
    a channel right of all cells in met3 levels above their rows and climb it in met4, so that no wire crosses a
    cell, and each lower row takes its supplies from the ring above its first cell. The ports and the nets in shielded run between vss shields there. Signal ports leave on one
    line at the top; the supply pins stay on the top row's pin line. Each inner net in labels gets a text on its
    first riser, or on its supply pin, which names it for checks that read the top cell's labels, and no port.
    ring is the net that the subcells' guard rings carry: vdd, unless a subcell stands between vdd and the rest,
    and vdd is then a signal port.
    """
    top = read_subckt(schematic, name)
    wiring = connections(top, subcells)
    rows = floorplan_rows(order)
    cell = CellRecipe(name, top.ports)
    layout = cell.layout

    # PLACEMENT
    ports = [port.lower() for port in top.ports]
    shielded = ports + [net for net in shielded if net not in ports]
    offsets, resolved, boxes = place_rows(subcells, wiring, rows, shielded, ring)
    placed = [entry for row in rows for entry in row if entry != SPAN]
    for instance in placed:
        layout.place(subcells[instance].cell.name, instance, *offsets[instance])
    pin_y = subcells[rows[0][0]].pin_y
    top_row = resolved[0]

    def moved(instance, rect):
        return rect.moved(*offsets[instance])

    # RISERS AND JOGS
    # Every pin of the top row rises to the common line, and every net of the lower rows reaches it up its
    # channel track; nets on two risers meet in a met2 jog above every cell.
    risers = {}
    for instance in top_row:
        dx, dy = offsets[instance]
        sub = subcells[instance]
        for port, (x, y) in sub.cell.pin_places.items():
            net = wiring[instance][port]
            if abs(y - sub.pin_y) > 1e-6:
                # an assembled subcell keeps its supply pins below its own jogs, and its rings carry them
                if net in (ring, "vss"):
                    continue
                raise RoutingError(f"{instance} pin {port} is not on its cell's pin line")
            risers.setdefault(net, []).append(x + dx)
    drop_y = pin_y + 0.8
    tracks = channel(cell, subcells, wiring, rows, offsets, boxes, drop_y, shielded, ring) if len(rows) > 1 else {}
    for net in ports:
        if net not in risers and net not in tracks:
            raise RoutingError(f"{name}: port {net} reaches no subcell pin")

    # The top row joins its supplies ring to ring across the gaps, not in long jogs beside the bias nets, and
    # their pins stay on its pin line. The lower rows' supply tracks meet them in runs at the top of the jogs,
    # vss between the signals and vdd.
    for net in (ring, "vss"):
        if net not in risers:
            raise RoutingError(f"{name}: no cell of the top row has a pin on the supply {net}")
    supplies = {net: min(risers.pop(net)) for net in (ring, "vss")}
    for net, xs in tracks.items():
        risers[net] = sorted(risers.get(net, []) + xs + ([supplies[net]] if net in supplies else []))
    if len(rows) > 1:
        feed_lower_rows(cell, subcells, wiring, rows, offsets, boxes, ring)
    risers = {net: sorted(xs) for net, xs in risers.items() if len(xs) > 1 or net in ports}
    shared = [net for net, xs in risers.items() if len(xs) > 1 and net not in supplies]
    shared += [net for net in ("vss", ring) if net in risers]
    jog_y = {net: pin_y + 1.5 + index * JOG_PITCH for index, net in enumerate(shared)}
    top_y = pin_y + 1.5 + len(shared) * JOG_PITCH + 1.5
    for net, xs in risers.items():
        for x in xs:
            high = top_y if net in ports and x == xs[0] and net not in supplies else jog_y[net] + 0.3
            low = drop_y - 0.3 if x in tracks.get(net, []) else pin_y
            layout.paint("metal3", Rect(x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high))
        for x_from, x_to in zip(xs, xs[1:]):
            cell.jog_m2(net, x_from, x_to, jog_y[net])
    for net in ports:
        if net not in supplies:
            cell.pin(net, risers[net][0], top_y)
        else:
            cell.pin(net, supplies[net], pin_y)
    for net in labels:
        if net in ports or (net not in risers and net not in supplies):
            raise RoutingError(f"{name}: label {net} names no inner net with a riser or a supply pin")
        if net in risers:
            x, y = risers[net][0], pin_y + 0.75
        else:
            # on the supply pin of the leftmost cell, under a square of the label's own
            x, y = supplies[net], pin_y
            layout.paint("metal3", Rect(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        layout.label(net, "metal3", Rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    # SUPPLY LINKS
    inside, shields, landings = [], [], []
    for instance in placed:
        inside += [(net, moved(instance, rect)) for net, rect in subcells[instance].wires]
        shields += [moved(instance, rect) for rect in subcells[instance].shields]
        landings += [moved(instance, rect) for rect in subcells[instance].landings]
    wires = inside + cell.wires
    # neighbours in one row join ring to ring; a cell that reaches down from a row above joins nothing there
    for row, plan in zip(resolved, rows):
        for (left, right), (left_plan, right_plan) in zip(zip(row, row[1:]), zip(plan, plan[1:])):
            if SPAN not in (left_plan, right_plan):
                link_rings(cell, [moved(left, rect) for rect in subcells[left].right_ring],
                           [moved(right, rect) for rect in subcells[right].left_ring], wires, shields, landings)
    cell.check_stubs()

    # TUBS OFF VSS
    tubs = []
    for instance in placed:
        for net, area, perimeter in subcells[instance].tubs:
            outer = wiring[instance].get(net)
            tubs.append((outer if outer is not None else f"{instance}.{net}", area, perimeter))

    inner = []
    for instance in placed:
        inner += subcells[instance].cells + [subcells[instance].cell]
    box = bounding([moved(instance, subcells[instance].box) for instance in placed] + [layout.extent()])
    first, last = resolved[0][0], resolved[0][-1]
    return Built(cell, top_y, tuple(moved(first, rect) for rect in subcells[first].left_ring),
                 tuple(moved(last, rect) for rect in subcells[last].right_ring), box,
                 inside + cell.wires, shields + cell.shields, landings + cell.landings, tubs, inner)


def link_rings(cell, left, right, wires, shields, landings):
    """Vdd in met1 and vss in met2 from one cell's last guard ring to the next cell's first.

    The vdd link keeps clear of the vss shields in met1 too, which run along a ring under a signal track.
    """
    left_vdd, left_vss = left
    right_vdd, right_vss = right
    low, high = max(left_vdd.y1, right_vdd.y1) + 1.0, min(left_vdd.y2, right_vdd.y2) - 1.0
    y = free_y(wires + [("shield", rect) for rect in shields], left_vdd.x2 - r.LICON, right_vdd.x1 + r.LICON, low, high)
    cell.tie_vdd(left_vdd, left_vdd.x2 - r.LICON / 2, y)
    cell.tie_vdd(right_vdd, right_vdd.x1 + r.LICON / 2, y)
    cell.supply_m1_rect(Rect(left_vdd.x2 - r.LICON / 2, y - 0.25, right_vdd.x1 + r.LICON / 2, y + 0.25))
    # The vss jog in met2 may pass over the vdd link in met1, whose pads sit on the n+ rings outside the p+ rings.
    # Its vias land on both p+ rings, which are shorter than the n+ rings round them.
    low, high = max(left_vss.y1, right_vss.y1) + 1.0, min(left_vss.y2, right_vss.y2) - 1.0
    # Its end vias keep met1 spacing from the bridges that land on the same ring lines.
    obstacles = wires + [("landing", rect) for rect in landings]
    y = free_y(obstacles, left_vss.x2 - 0.5, right_vss.x1 + 0.5, low, high, clear=0.8, net="vss")
    cell.jog_m2("vss", left_vss.x2 - 0.2, right_vss.x1 + 0.2, y, vias=("m1", "m1"))


def write_tubs(path, tubs):
    lines = ["# deep n-well tubs off vss, written by the layout recipe", "# net area_um2 perimeter_um"]
    lines += [f"{net} {area:.2f} {perimeter:.2f}" for net, area, perimeter in tubs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def build(built, build_dir, name):
    """Write the Magic script of a cell and its subcells and the table of its tubs."""
    for sub in ("tcl", "mag", "gds"):
        (build_dir / sub).mkdir(parents=True, exist_ok=True)
    (build_dir / "tcl" / f"{name}.tcl").write_text(built.script())
    write_tubs(build_dir / "tubs" / f"{name}.txt", built.tubs)


def column_cell(schematic, name, columns_of, pins, **options):
    """A cell of device columns in one row, each inside its own double guard ring."""
    devices = CellDevices(schematic, name, **options)
    devices.check_placement(columns_of)
    cell = CellRecipe(name, devices.subckt.ports)
    height = max(sum(devices[device].size()[1] for device in names) + DEVICE_GAP * (len(names) - 1)
                 for names in columns_of)
    columns = Columns(cell, devices, height)
    left = 0.0
    for names in columns_of:
        left = columns.column(names, left).x2
    columns.join_rings()
    first = columns.rings[0].get("outline")
    columns.pin_y = columns.finish(pins, first.x1 + 4.0)
    return from_columns(cell, columns)


def assemble_recipes(folder, schematic, name, subcells, shared_schematic=False, floorplan=None, shielded=(),
                     labels=(), ring="vdd"):
    """Draw each subcell once by its recipe in folder and place the instances by the floorplan, or in one row
    in the order of subcells.

    With shared_schematic, every subcell recipe reads the parent's schematic file.
    """
    drawn, built = {}, {}
    for instance, cell in subcells.items():
        if cell not in drawn:
            module = load_recipe(folder, cell)
            if shared_schematic:
                module.SCHEMATIC = schematic
            drawn[cell] = module.make()
        built[instance] = drawn[cell]
    return assemble(schematic, name, built, floorplan or list(subcells), shielded, labels, ring)


def load_recipe(folder, name):
    """The layout recipe cells/<name>.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{name}_recipe", folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(make, name, usage, argv=None):
    """Command line of a recipe that places subcells: write its script and tub table into BUILD_DIR."""
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        sys.exit(usage)
    build(make(), Path(argv[1]), name)
