"""Cells built from subcells placed in a row, their pins on one line and joined by met2 jogs above them."""
import importlib.util
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.cell import TRACK_WIDTH, CellRecipe, RoutingError
from zamtranslinear.magic import Rect, bounding
from zamtranslinear.netlist import read_subckt
from zamtranslinear.periphery import DEVICE_GAP, CellDevices, Columns, free_y

CELL_GAP = 3.0                  # n-well rings of neighbouring cells, nwell.8 with margin
JOG_PITCH = 1.2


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


def assemble(schematic, name, subcells, order):
    """Place the built subcells left to right in the given order, pins on one line, and wire them."""
    top = read_subckt(schematic, name)
    wiring = connections(top, subcells)
    cell = CellRecipe(name, top.ports)
    layout = cell.layout

    # PLACEMENT
    pin_y = subcells[order[0]].pin_y
    offsets = {}
    right = None
    for instance in order:
        sub = subcells[instance]
        dx = 0.0 if right is None else right + CELL_GAP - sub.box.x1
        offsets[instance] = (dx, pin_y - sub.pin_y)
        right = sub.box.x2 + dx
        layout.place(sub.cell.name, instance, *offsets[instance])

    def moved(instance, rect):
        return rect.moved(*offsets[instance])

    # RISERS AND JOGS
    # Every subcell pin rises in met3; nets on two pins meet in a met2 jog above every cell.
    risers = {}
    for instance in order:
        dx, dy = offsets[instance]
        for port, (x, y) in subcells[instance].cell.pin_places.items():
            net = wiring[instance][port]
            if abs(y + dy - pin_y) > 1e-6:
                # an assembled subcell keeps its supply pins below its own jogs, and its rings carry them
                if net in ("vdd", "vss"):
                    continue
                raise RoutingError(f"{instance} pin {port} is not on the common pin line")
            risers.setdefault(net, []).append(x + dx)
    ports = [port.lower() for port in top.ports]
    for net in ports:
        if net not in risers:
            raise RoutingError(f"{name}: port {net} reaches no subcell pin")

    # Supplies join ring to ring across the gaps, not in long jogs beside the bias nets, and their pins stay on
    # the pin line, so that no vdd riser crosses the jogs above.
    supplies = {net: min(risers.pop(net)) for net in ("vdd", "vss")}
    risers = {net: sorted(xs) for net, xs in risers.items() if len(xs) > 1 or net in ports}
    shared = [net for net, xs in risers.items() if len(xs) > 1]
    jog_y = {net: pin_y + 1.5 + index * JOG_PITCH for index, net in enumerate(shared)}
    top_y = pin_y + 1.5 + len(shared) * JOG_PITCH + 1.5
    for net, xs in risers.items():
        for x in xs:
            high = top_y if net in ports and x == xs[0] else jog_y[net] + 0.3
            layout.paint("metal3", Rect(x - TRACK_WIDTH / 2, pin_y, x + TRACK_WIDTH / 2, high))
        for x_from, x_to in zip(xs, xs[1:]):
            cell.jog_m2(net, x_from, x_to, jog_y[net])
    for net in ports:
        if net in supplies:
            cell.pin(net, supplies[net], pin_y)
        else:
            cell.pin(net, risers[net][0], top_y)

    # SUPPLY LINKS
    inside, shields, landings = [], [], []
    for instance in order:
        inside += [(net, moved(instance, rect)) for net, rect in subcells[instance].wires]
        shields += [moved(instance, rect) for rect in subcells[instance].shields]
        landings += [moved(instance, rect) for rect in subcells[instance].landings]
    wires = inside + cell.wires
    for left, right in zip(order, order[1:]):
        link_rings(cell, [moved(left, rect) for rect in subcells[left].right_ring],
                   [moved(right, rect) for rect in subcells[right].left_ring], wires, shields, landings)
    cell.check_stubs()

    # TUBS OFF VSS
    tubs = []
    for instance in order:
        for net, area, perimeter in subcells[instance].tubs:
            outer = wiring[instance].get(net)
            tubs.append((outer if outer is not None else f"{instance}.{net}", area, perimeter))

    inner = []
    for instance in order:
        inner += subcells[instance].cells + [subcells[instance].cell]
    box = bounding([moved(instance, subcells[instance].box) for instance in order] + [layout.extent()])
    first, last = order[0], order[-1]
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


def assemble_recipes(folder, schematic, name, subcells, shared_schematic=False):
    """Draw each subcell once by its recipe in folder and place the instances in the given order.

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
    return assemble(schematic, name, built, list(subcells))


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
