"""Device columns of a cell: each stacks devices beside a channel of met3 tracks, inside its own guard ring."""
from zamtranslinear import rules as r
from zamtranslinear.cell import CellRecipe, RoutingError
from zamtranslinear.devices import check_device
from zamtranslinear.magic import Rect
from zamtranslinear.mirror import MirrorArray, drain_terminal
from zamtranslinear.netlist import UNIT_NAME, NetlistError, Subckt, group_units, read_subckt
from zamtranslinear.primitives import (DoubleGuardRing, FingerStrip, IsolatedNfet, SeriesResistor, WellPfet,
                                       mos_capacitor, native_nfet, point_via)

SUPPLIES = ("vdd", "vss")
TRACK_PITCH = 1.3
DEVICE_GAP = 2.0
TUB_KEEPOUT = 2.7                  # with the ring gap, 4.5 um from deep n-well to the ring's n-well
WELL_KEEPOUT = 0.2                 # pmos n-wells 2.4 um apart and 2.09 um from the ring (nwell.8)


def free_y(wires, x1, x2, start, stop, clear=1.5, net=None):
    """The lowest y from start at which a supply link from x1 to x2 keeps clear of every signal wire.

    Given its net, the link keeps clear of the other supply's wires too.
    """
    def blocks(other):
        return other != net if net is not None else other not in SUPPLIES

    for step in range(int((stop - start) / 0.5) + 1):
        y = start + 0.5 * step
        span = Rect(x1, y - clear, x2, y + clear)
        if not any(blocks(other) and rect.overlaps(span) for other, rect in wires):
            return y
    raise RoutingError(f"no room for a supply link between x = {x1:.2f} and {x2:.2f} um")


class Device:
    """One schematic device of repeated units, with the primitive that draws it."""

    def __init__(self, name, units):
        self.name = name
        self.units = units
        first = units[0]
        self.model = first.model.removeprefix("sky130_fd_pr__")
        self.params = first.params
        if self.model.startswith("res_"):
            self.nets = {"start": units[0].nets[0].lower(), "end": units[-1].nets[1].lower()}
            self.body = units[0].nets[2].lower()
            self.primitive = SeriesResistor(first.params["l"], len(units), flip=True)
            self.keepout = 0.0
            return
        drain, gate, source, body = (net.lower() for net in first.nets)
        check_device("sky130", first.model, first.params["w"], first.params["l"])
        w, l, count = first.params["w"], first.params["l"], len(units)
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.body = body
        self.keepout = 0.0
        if self.model == "nfet_03v3_nvt":
            self.primitive = native_nfet(w, l, count)
        elif self.model == "pfet_g5v0d10v5":
            if body != source:
                raise ValueError(f"{name}: a pmos body must sit on its source, found {body} and {source}")
            self.primitive = WellPfet(w, l, count)
            self.keepout = WELL_KEEPOUT
        elif body != "vss":
            if body != source:
                raise ValueError(f"{name}: a tub must sit on its source, found {body} and {source}")
            self.primitive = IsolatedNfet(w, l, count, dummies=1 if count % 2 == 0 else 0)
            self.keepout = TUB_KEEPOUT
        elif drain == source == "vss":
            self.primitive = mos_capacitor(w, l, count)
        else:
            self.primitive = FingerStrip(w, l, count, dummies=1 if count % 2 == 0 else 0)

    @property
    def tub(self):
        return isinstance(self.primitive, IsolatedNfet)

    def size(self):
        """Width and height of the device's own box, keepout included."""
        if hasattr(self.primitive, "outline"):
            box = self.primitive.outline
        elif isinstance(self.primitive, SeriesResistor):
            width, height = self.primitive.size()
            box = Rect(0, 0, width, height)
        else:
            box = self.primitive.extent()
        return box.width + 2 * self.keepout, box.height + 2 * self.keepout

    def draw(self, layout, x, y):
        """Draw with the lower-left of the device's box at (x, y)."""
        k = self.keepout
        if isinstance(self.primitive, SeriesResistor):
            return self.primitive.draw(layout, x, y)
        if hasattr(self.primitive, "outline"):
            return self.primitive.draw(layout, x + k, y + k)
        bounds = self.primitive.extent()
        return self.primitive.draw(layout, x - bounds.x1, y - bounds.y1)

    def terminals(self):
        """(terminal, level, net) in the order the column wires them."""
        if isinstance(self.primitive, SeriesResistor):
            return [("start", "m1", self.nets["start"]), ("end", "m1", self.nets["end"])]
        found = [("gate", "m1", self.nets["gate"]), ("source", "m1", self.nets["source"])]
        if "d" in self.primitive_columns():
            found.insert(1, ("drain", "m2", self.nets["drain"]))
        return found

    def primitive_columns(self):
        strip = getattr(self.primitive, "strip", self.primitive)
        return strip.columns()


class StackArray(Device):
    """Series stacks of one mirror group, drawn together in a MirrorArray."""

    KINDS = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}

    def __init__(self, name, subckt, stacks):
        self.name = name
        self.units = read_stacks(subckt, name, stacks)
        first = self.units[stacks[0]][0]
        self.model = first.model.removeprefix("sky130_fd_pr__")
        self.params = first.params
        _, gate, _, body = (net.lower() for net in first.nets)
        kind = self.KINDS[self.model]
        if kind == "n" and body != "vss":
            raise NetlistError(f"{name}: an nmos array sits in the p-substrate, so its body must be vss, found {body}")
        self.primitive = MirrorArray(first.params["w"], first.params["l"], list(stacks), len(self.units[stacks[0]]),
                                     kind)
        self.keepout = WELL_KEEPOUT if kind == "p" else 0.0
        self.body = body
        self.drains = {stack: units[0].nets[0].lower() for stack, units in self.units.items()}
        self.nets = {"gate": gate, "source": body}

    def terminals(self):
        return ([("gate", "m1", self.nets["gate"])]
                + [(drain_terminal(stack), "m1", net) for stack, net in self.drains.items()]
                + [("source", "m1", self.nets["source"])])


def _device_name(instance):
    match = UNIT_NAME.fullmatch(instance.name)
    return match.group(1) if match else None


def read_stacks(subckt, group, stacks):
    """Units of each named stack in series order, checked to form one group of equal chains.

    Unit k's source is unit k+1's drain, the last source is the body, and every unit of every stack
    has the same model, parameters, gate and body. An inner node must connect nothing else.
    """
    where = f"subckt {subckt.name}: {group}"
    if not stacks:
        raise NetlistError(f"{where}: no stacks listed")
    found = {}
    for instance in subckt.instances:
        match = UNIT_NAME.fullmatch(instance.name)
        if match and match.group(1) in stacks:
            found.setdefault(match.group(1), []).append((int(match.group(2)), instance))
    missing = [stack for stack in stacks if stack not in found]
    if missing:
        raise NetlistError(f"{where}: no stack named {', '.join(missing)}")

    chains = {}
    for stack in stacks:
        numbered = sorted(found[stack], key=lambda pair: pair[0])
        numbers = [number for number, _ in numbered]
        if numbers != list(range(1, len(numbers) + 1)):
            raise NetlistError(f"{where}: units of {stack} are numbered {numbers}, not 1 to {len(numbers)}")
        chains[stack] = [instance for _, instance in numbered]

    first = chains[stacks[0]][0]
    depth = len(chains[stacks[0]])
    bottom = chains[stacks[0]][-1].nets[2].lower()
    usage = {}
    for instance in subckt.instances:
        for net in instance.nets:
            usage[net.lower()] = usage.get(net.lower(), 0) + 1
    ports = {port.lower() for port in subckt.ports}
    for stack, units in chains.items():
        if len(units) != depth:
            raise NetlistError(f"{where}: {stack} has {len(units)} units and {stacks[0]} has {depth}")
        for unit in units:
            if len(unit.nets) != 4:
                raise NetlistError(f"{where}: {unit.name} has {len(unit.nets)} nets, not drain, gate, source, body")
            for what, left, right in (("model", first.model.lower(), unit.model.lower()),
                                      ("parameters", first.params, unit.params),
                                      ("gate", first.nets[1].lower(), unit.nets[1].lower()),
                                      ("body", first.nets[3].lower(), unit.nets[3].lower())):
                if left != right:
                    raise NetlistError(f"{where}: {unit.name} differs in {what} from {first.name}: "
                                       f"{right} against {left}")
        for upper, lower in zip(units, units[1:]):
            node = upper.nets[2].lower()
            if node != lower.nets[0].lower():
                raise NetlistError(f"{where}: chain of {stack} is broken: {upper.name} has source {node}, "
                                   f"{lower.name} has drain {lower.nets[0].lower()}")
            if usage[node] != 2 or node in ports:
                raise NetlistError(f"{where}: inner node {node} of {stack} connects more than its two units")
        if units[-1].nets[2].lower() != bottom:
            raise NetlistError(f"{where}: {stack} ends on {units[-1].nets[2].lower()} and {stacks[0]} on {bottom}")

    body = first.nets[3].lower()
    if bottom != body:
        raise NetlistError(f"{where}: the stacks end on {bottom}, but their body is {body}")
    model = first.model.lower().removeprefix("sky130_fd_pr__")
    if model not in StackArray.KINDS:
        raise NetlistError(f"{where}: {first.name} is a {model}; an array takes "
                           f"{' or '.join(StackArray.KINDS)}")
    return chains


class CellDevices:
    """The devices of one subcircuit of a schematic, by name.

    arrays maps a new device name to the stacks it draws as one MirrorArray.
    """

    def __init__(self, schematic, name, arrays=None):
        self.subckt = read_subckt(schematic, name)
        arrays = {group: list(stacks) for group, stacks in (arrays or {}).items()}
        grouped = {}
        for group, stacks in arrays.items():
            for stack in stacks:
                if stack in grouped:
                    raise NetlistError(f"subckt {self.subckt.name}: stack {stack} is listed in {grouped[stack]} "
                                       f"and {group}")
                grouped[stack] = group
        stacked = {group: StackArray(group, self.subckt, stacks) for group, stacks in arrays.items()}
        rest = Subckt(self.subckt.name, self.subckt.ports,
                      [instance for instance in self.subckt.instances if _device_name(instance) not in grouped])
        units = group_units(rest, chains=("RD",))
        self.devices = {device: Device(device, found) for device, found in units.items()}
        for group, device in stacked.items():
            if group in self.devices:
                raise NetlistError(f"subckt {self.subckt.name}: array name {group} is already a device")
            self.devices[group] = device

    def __getitem__(self, name):
        return self.devices[name]

    def check_placement(self, names):
        """Every device of the schematic is drawn exactly once."""
        names = [name for group in names for name in group]
        twice = sorted({name for name in names if names.count(name) > 1})
        missing = sorted(set(self.devices) - set(names))
        unknown = sorted(set(names) - set(self.devices))
        for what, found in (("placed twice", twice), ("not placed", missing), ("not in the schematic", unknown)):
            if found:
                raise ValueError(f"{self.subckt.name}: {', '.join(found)} {what}")


class Columns:
    """Columns placed left to right from a starting outline, top-aligned at top."""

    def __init__(self, cell: CellRecipe, devices: CellDevices, top):
        self.cell = cell
        self.devices = devices
        self.top = top
        self.spots = {}                       # net -> x of every track of it
        self.rings = []                       # terminals of every guard ring, loop first
        self.tubs = []                        # (net, dnwell rect) of every tub off vss
        self.drawn = {}

    def add_spot(self, net, x):
        self.spots.setdefault(net, []).append(x)

    def column(self, names, left, gap=1.0):
        """Stack the named devices below top, right of left, with their channel between."""
        nets = []
        for name in names:
            for _, _, net in self.devices[name].terminals():
                if net not in SUPPLIES and net not in nets:
                    nets.append(net)
        channel = {net: left + 1.5 + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, x in channel.items():
            self.add_spot(net, x)
        # a column without tracks keeps the room of one from the ring on its left, whose n-well it must clear
        # (nwell.8)
        start = left + 1.5 if self.rings else left
        column_x = (max(channel.values()) if channel else start) + 1.5 + 3.4
        for name in names:
            device = self.devices[name]
            # An nmos array has no taps of its own, so the middle of its width must reach the column's p+ ring.
            if isinstance(device, StackArray) and device.body == "vss":
                reach = device.size()[0] / 2 + gap
                if reach >= r.LU_TAP_DISTANCE:
                    raise RoutingError(f"{name}: the middle of the array is {reach:.2f} um from the column's p+ ring, "
                                       f"at least {r.LU_TAP_DISTANCE:g} um (LU.2)")
        layout = self.cell.layout
        y = self.top
        extent = None
        placed = []
        for name in names:
            device = self.devices[name]
            width, height = device.size()
            terms = device.draw(layout, column_x, y - height)
            box = Rect(column_x, y - height, column_x + width, y)
            placed.append((device, terms))
            if device.tub and device.body != "vss":
                self.tubs.append((device.body, device.primitive.dnw.moved(
                    terms.get("outline").x1 - device.primitive.outline.x1,
                    terms.get("outline").y1 - device.primitive.outline.y1)))
            extent = box if extent is None else extent.union(box)
            y = box.y1 - DEVICE_GAP
        guard = DoubleGuardRing(extent, gap=gap, spacing=0.6)
        found = guard.draw(layout)
        self.rings.append(found)
        for device, terms in placed:
            self.drawn[device.name] = terms
            for terminal, level, net in device.terminals():
                rect = terms.get(terminal, level)
                if net == "vss":
                    # a pmos terminal crosses its own well tap, which carries its body, in met2
                    self.to_vss(rect, level, found, climb=isinstance(device.primitive, WellPfet))
                elif net == "vdd":
                    self.to_vdd(rect, level, found)
                elif terminal == "start":
                    self.cell.stub_m1(net, rect, "left", channel[net], at="high")
                elif terminal == "end":
                    self.cell.stub_m1(net, rect, "left", channel[net], at="low")
                elif level == "m1":
                    self.cell.stub_m1(net, rect, "left", channel[net])
                else:
                    self.cell.stub_m2(net, rect, "left", channel[net])
        return guard.outline

    def climb(self, rect):
        """A via from a met1 terminal to met2 near its right end, and the met2 pad round it."""
        x = rect.x2 - 0.3
        point_via(self.cell.layout, x, rect.cy, "m1", "m2")
        width = r.VIA1 + 2 * r.M2_ENCLOSE_VIA1
        return Rect(x - width / 2, rect.cy - width / 2, x + width / 2, rect.cy + width / 2)

    def to_vss(self, rect, level, found, climb=False):
        """Bridge a terminal rightwards onto the column's p+ ring, in met2 where it must climb over other met1."""
        ring_vss = found.get("vss", "m1")
        if level == "m1" and climb:
            rect, level = self.climb(rect), "m2"
        if level == "m1":
            bridge = Rect(rect.x2 - 0.3, rect.y1, ring_vss.x2, rect.y2)
            self.cell.layout.paint("metal1", bridge)
            self.cell.landings.append(bridge)
        else:
            self.cell.m2("vss", Rect(rect.x1, rect.y1, ring_vss.x2 - 0.1, rect.y2))
            point_via(self.cell.layout, ring_vss.x2 - 0.2, rect.cy, "m1", "m2")
            self.cell.landings.append(Rect(ring_vss.x2 - 0.4, rect.cy - 0.2, ring_vss.x2, rect.cy + 0.2))

    def to_vdd(self, rect, level, found):
        """Carry a terminal rightwards in met2 over the p+ ring onto the n+ ring."""
        ring_vdd = found.get("vdd", "li")
        if level == "m1":
            rect = self.climb(rect)
        self.cell.m2("vdd", Rect(rect.x1, rect.y1, ring_vdd.x2, rect.y2))
        self.cell.tie_vdd(ring_vdd, ring_vdd.x2 - r.LICON / 2, rect.cy, top="m2")

    def free_y(self, x1, x2, start, stop, clear=1.5, net=None):
        return free_y(self.cell.wires, x1, x2, start, stop, clear, net)

    def join_rings(self):
        """Each ring to the next: vdd in met1 over the gap, vss in met2."""
        for inner, outer in zip(self.rings, self.rings[1:]):
            inner_vdd, outer_vdd = inner.get("vdd", "li"), outer.get("vdd", "li")
            inner_vss, outer_vss = inner.get("vss", "m1"), outer.get("vss", "m1")
            low = self.free_y(inner_vdd.x2 - r.LICON, outer_vdd.x1 + r.LICON, max(inner_vdd.y1, outer_vdd.y1) + 1.0,
                              min(inner_vdd.y2, outer_vdd.y2) - 1.0)
            self.cell.tie_vdd(inner_vdd, inner_vdd.x2 - r.LICON / 2, low)
            self.cell.tie_vdd(outer_vdd, outer_vdd.x1 + r.LICON / 2, low)
            self.cell.supply_m1_rect(Rect(inner_vdd.x2 - r.LICON / 2, low - 0.25,
                                          outer_vdd.x1 + r.LICON / 2, low + 0.25))
            # the vss jog keeps met2 spacing from every stub that crosses the gap
            clear = r.STRAP_WIDTH / 2 + r.M2_SPACE + 0.01
            y = self.free_y(inner_vss.x2 - 0.2, outer_vss.x1 + 0.2, max(inner_vss.y1, outer_vss.y1) + 2.2,
                            min(inner_vss.y2, outer_vss.y2) - 2.2, clear, net="vss")
            self.cell.jog_m2("vss", inner_vss.x2 - 0.2, outer_vss.x1 + 0.2, y, vias=("m1", "m1"))

    def finish(self, pins, supply_x):
        """Join each net's tracks over the top, raise pins, shield the ring crossings and check."""
        cell = self.cell
        top = max(found.get("outline").y2 for found in self.rings) + 1.0
        joined = [net for net, xs in self.spots.items() if len(xs) > 1]
        for index, net in enumerate(joined):
            xs = sorted(self.spots[net])
            for x_from, x_to in zip(xs, xs[1:]):
                cell.jog_m2(net, x_from, x_to, top + 0.8 + 1.2 * index)
        pin_y = top + 0.8 + 1.2 * len(joined) + 1.5
        for net, xs in self.spots.items():
            for x in xs:
                cell.track(net, x, None, pin_y if net in pins and x == xs[0] else
                           (top + 0.8 + 1.2 * joined.index(net) if net in joined else None))
        for net in pins:
            cell.pin(net, self.spots[net][0], pin_y)
        first = self.rings[0]
        cell.pin_on_ring("vdd", first.get("vdd", "li"), supply_x, pin_y, bottom="li")
        cell.pin_on_ring("vss", first.get("vss", "m1"), supply_x + 3.0, pin_y)
        cell.shield_rings(self.rings)
        cell.check_stubs()
        return pin_y

    def tub_table(self):
        """(net, area um2, perimeter um) of each deep n-well off vss."""
        return [(net, rect.width * rect.height, 2 * (rect.width + rect.height)) for net, rect in self.tubs]
