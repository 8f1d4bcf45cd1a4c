"""Layout recipe of translinear_divider: draws its core and bias cells and places them.

Writes one Magic Tcl script for all three cells and the table of deep n-well tubs off vss.

Usage: python3 cells/translinear_divider.py BUILD_DIR
"""
import importlib.util
import sys
from pathlib import Path

from zamtranslinear import rules as r
from zamtranslinear.cell import TRACK_WIDTH, CellRecipe
from zamtranslinear.magic import Rect
from zamtranslinear.netlist import read_subckt
from zamtranslinear.periphery import free_y

NAME = "translinear_divider"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "translinear_divider.spice"
SUBCELLS = {"xcore": "translinear_core", "xbias": "translinear_bias"}
CELL_GAP = 3.0                                  # n-well rings of the two cells, nwell.8 with margin
JOG_PITCH = 1.2


def recipe(name):
    spec = importlib.util.spec_from_file_location(f"{name}_recipe", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.SCHEMATIC = SCHEMATIC
    return module


def connections(top):
    """Instance name -> {subcell port: top net}, from the schematic."""
    found = {}
    for instance in top.instances:
        name = instance.name.lower()
        if name not in SUBCELLS or instance.model.lower() != SUBCELLS[name]:
            raise ValueError(f"{NAME}: unexpected instance {instance.name} of {instance.model}")
        ports = read_subckt(SCHEMATIC, SUBCELLS[name]).ports
        if len(ports) != len(instance.nets):
            raise ValueError(f"{NAME}: {instance.name} has {len(instance.nets)} nets for {len(ports)} ports")
        found[name] = {port.lower(): net.lower() for port, net in zip(ports, instance.nets)}
    if set(found) != set(SUBCELLS):
        raise ValueError(f"{NAME}: expected instances {sorted(SUBCELLS)}, found {sorted(found)}")
    return found



def make():
    top = read_subckt(SCHEMATIC, NAME)
    wiring = connections(top)
    built = {instance: recipe(cell).make() for instance, cell in SUBCELLS.items()}
    cell = CellRecipe(NAME, top.ports)
    layout = cell.layout

    # PLACEMENT
    core, core_columns = built["xcore"]
    bias, bias_columns = built["xbias"]
    core_box = core.layout.extent()
    bias_box = bias.layout.extent()
    offsets = {"xcore": (0.0, 0.0),
               "xbias": (core_box.x2 + CELL_GAP - bias_box.x1, core_columns.pin_y - bias_columns.pin_y)}
    for instance, (dx, dy) in offsets.items():
        layout.place(SUBCELLS[instance], instance, dx, dy)

    # RISERS AND JOGS
    # Every subcell pin rises in met3; nets on two pins meet in a met2 jog above both cells.
    pin_y = core_columns.pin_y
    risers = {}
    for instance, (subcell, _) in built.items():
        dx, dy = offsets[instance]
        for port, (x, y) in subcell.pin_places.items():
            if abs(y + dy - pin_y) > 1e-6:
                raise ValueError(f"{instance} pin {port} is not on the common pin line")
            risers.setdefault(wiring[instance][port], []).append(x + dx)
    # Supplies join ring to ring across the gap, not in long jogs beside the bias nets.
    for net in ("vdd", "vss"):
        risers[net] = [min(risers[net])]
    shared = [net for net, xs in risers.items() if len(xs) > 1]
    jog_y = {net: pin_y + 1.5 + index * JOG_PITCH for index, net in enumerate(shared)}
    top_y = pin_y + 1.5 + len(shared) * JOG_PITCH + 1.5
    for net, xs in risers.items():
        xs = sorted(xs)
        for x in xs:
            high = top_y if net in top.ports and x == xs[0] else jog_y[net] + 0.3
            cell.layout.paint("metal3", Rect(x - TRACK_WIDTH / 2, pin_y, x + TRACK_WIDTH / 2, high))
        for x_from, x_to in zip(xs, xs[1:]):
            cell.jog_m2(net, x_from, x_to, jog_y[net])
    for net in top.ports:
        net = net.lower()
        if net not in risers:
            raise ValueError(f"{NAME}: port {net} reaches no subcell pin")
        cell.pin(net, min(risers[net]), top_y)
    link_rings(cell, core_columns.rings[-1], bias_columns.rings[0], offsets["xbias"],
               [(net, rect) for net, rect in core.wires]
               + [(net, rect.moved(*offsets["xbias"])) for net, rect in bias.wires])
    cell.check_stubs()

    # TUBS OFF VSS
    tubs = []
    for instance, (_, columns) in built.items():
        for net, area, perimeter in columns.tub_table():
            outer = wiring[instance].get(net)
            tubs.append((outer if outer is not None else f"{instance}.{net}", area, perimeter))
    return cell, [subcell for subcell, _ in built.values()], tubs


def link_rings(cell, left, right, offset, wires):
    """Vdd in met1 and vss in met2 from the core's last guard ring to the bias cell's first."""
    left_vdd, left_vss = left.get("vdd", "li"), left.get("vss", "m1")
    right_vdd, right_vss = (right.get(name, level).moved(*offset) for name, level in (("vdd", "li"), ("vss", "m1")))
    low, high = max(left_vdd.y1, right_vdd.y1) + 1.0, min(left_vdd.y2, right_vdd.y2) - 1.0
    y = free_y(wires, left_vdd.x1, right_vdd.x2, low, high)
    cell.tie_vdd(left_vdd, left_vdd.x2 - r.LICON / 2, y)
    cell.tie_vdd(right_vdd, right_vdd.x1 + r.LICON / 2, y)
    cell.supply_m1_rect(Rect(left_vdd.x2 - r.LICON / 2, y - 0.25, right_vdd.x1 + r.LICON / 2, y + 0.25))
    y = free_y(wires, left_vss.x1, right_vss.x2, y + 3.0, high)
    cell.jog_m2("vss", left_vss.x2 - 0.2, right_vss.x1 + 0.2, y, vias=("m1", "m1"))


def write_tubs(path, tubs):
    lines = ["# deep n-well tubs off vss, written by the layout recipe", "# net area_um2 perimeter_um"]
    lines += [f"{net} {area:.2f} {perimeter:.2f}" for net, area, perimeter in tubs]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def build(build_dir):
    build_dir = Path(build_dir)
    cell, subcells, tubs = make()
    script = "".join(sub.layout.tcl() + f"save {sub.name}\n" for sub in subcells) + cell.script()
    for sub in ("tcl", "mag", "gds"):
        (build_dir / sub).mkdir(parents=True, exist_ok=True)
    (build_dir / "tcl" / f"{NAME}.tcl").write_text(script)
    write_tubs(build_dir / "tubs" / f"{NAME}.txt", tubs)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    build(Path(sys.argv[1]))
