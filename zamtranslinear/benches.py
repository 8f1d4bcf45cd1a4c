import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from zamtranslinear.netlist import NetlistError, read_subckt

TEMPLATES = Path(__file__).parent / "templates"
LEVELS_NA = (5, 10, 30, 60, 100)
I3_NA = 30
IBIAS_NA = 30

# MONTE CARLO POINTS
MC_POINTS = (("ratio", 30, 30), ("ratio_low", 5, 5), ("ratio_high", 100, 100))

# SUPPLY RIPPLE
PSR_AMPLITUDE_V = 0.1
PSR_FREQUENCY_MHZ = 1
PSR_STOP_US = 40
PSR_WINDOW_US = 5
PSR_STEP_NS = 5

# SUPPLY SWEEP
SUPPLY_START_V = 3.0
SUPPLY_STOP_V = 3.6
SUPPLY_STEP_V = 0.05
SUPPLY_NOMINAL_V = 3.3

# INPUT STEPS
STEP_LOW_NA = 30
STEP_HIGH_NA = 60
STEP_LEAD_US = 20
STEP_SEGMENT_US = 50
STEP_EDGE_NS = 10
STEP_WINDOW_US = 5
STEP_MAX_STEP_NS = 20
STEP_ORDER = (("i1", STEP_HIGH_NA), ("i1", STEP_LOW_NA), ("i2", STEP_HIGH_NA), ("i2", STEP_LOW_NA))

# DEVICE UNDER TEST
SCHEMATIC = Path(__file__).parents[1] / "cells" / "translinear_divider.spice"
DUT = "translinear_divider"
DUT_NODES = ("in1", "in2", "in3", "ibias", "out", "vdd", "0")  # bench nets on the divider's ports, in port order
DUT_LINE = re.compile(r"^Xdut (.*) translinear_divider$", re.M | re.I)
TUB_LINE = re.compile(r"^Xtub\d+ ", re.M | re.I)
# The transient benches leave the tub diodes out. Magic's extraction already holds each tub's capacitance to
# the substrate (dnwell area cap), which the diode would count twice, and the leakage only moves the dc level.
WITHOUT_TUBS = ("psr.sp.j2", "step.sp.j2")
TUB_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class TubError(ValueError):
    pass


@dataclass(frozen=True)
class Tub:
    net: str
    node: str
    area_um2: float
    perimeter_um: float


def step_edges():
    levels = {"i1": STEP_LOW_NA, "i2": STEP_LOW_NA}
    edges = []
    for index, (source, level) in enumerate(STEP_ORDER):
        before = dict(levels)
        levels[source] = level
        edges.append({
            "source": source,
            "time_us": STEP_LEAD_US + index * STEP_SEGMENT_US,
            "before": before,
            "after": dict(levels),
        })
    return edges


def step_stop_us():
    return STEP_LEAD_US + len(STEP_ORDER) * STEP_SEGMENT_US


def ideal_out_na(levels):
    return levels["i1"] * levels["i2"] / I3_NA


def pwl(source, edges, start_na):
    points = [(0, start_na)]
    for edge in edges:
        if edge["source"] != source:
            continue
        points.append((edge["time_us"], edge["before"][source]))
        points.append((edge["time_us"] + STEP_EDGE_NS / 1000, edge["after"][source]))
    return " ".join(f"{time:g}u {level}n" for time, level in points)


def values():
    edges = step_edges()
    return {
        "points": [(i1, i2) for i1 in LEVELS_NA for i2 in LEVELS_NA],
        "i3_na": I3_NA,
        "ibias_na": IBIAS_NA,
        "mc_points": MC_POINTS,
        "psr_amplitude_v": PSR_AMPLITUDE_V,
        "psr_frequency_mhz": PSR_FREQUENCY_MHZ,
        "psr_stop_us": PSR_STOP_US,
        "psr_step_ns": PSR_STEP_NS,
        "supply_start_v": SUPPLY_START_V,
        "supply_stop_v": SUPPLY_STOP_V,
        "supply_step_v": SUPPLY_STEP_V,
        "step_low_na": STEP_LOW_NA,
        "step_i1_pwl": pwl("i1", edges, STEP_LOW_NA),
        "step_i2_pwl": pwl("i2", edges, STEP_LOW_NA),
        "step_stop_us": step_stop_us(),
        "step_max_step_ns": STEP_MAX_STEP_NS,
    }


# TUBS

def _subckt(schematic, name, where):
    try:
        return read_subckt(schematic, name)
    except NetlistError as error:
        raise TubError(f"{where}: {error}") from None


def bench_node(net, schematic=SCHEMATIC, where="tubs"):
    """Bench node of a net named inside the divider (a port, a net of the top subckt or an instance path)."""
    top = _subckt(schematic, DUT, where)
    if len(top.ports) != len(DUT_NODES):
        raise TubError(f"{schematic}: {DUT} has {len(top.ports)} ports, the benches wire {len(DUT_NODES)}")
    *path, name = net.lower().split(".")

    # Instance path
    chain, instances = [top], []
    for step in path:
        instance = next((unit for unit in chain[-1].instances if unit.name.lower() == step), None)
        if instance is None:
            raise TubError(f"{where}: {net}: {chain[-1].name} holds no instance {step!r}")
        inner = _subckt(schematic, instance.model, where)
        if len(instance.nets) != len(inner.ports):
            raise TubError(f"{where}: {net}: {instance.name} wires {len(instance.nets)} nets to "
                           f"{len(inner.ports)} ports of {inner.name}")
        chain.append(inner)
        instances.append(instance)

    # ngspice names a port of an inner subckt after the net it is wired to one level up
    while instances:
        ports = [port.lower() for port in chain[-1].ports]
        if name not in ports:
            break
        name = instances.pop().nets[ports.index(name)].lower()
        chain.pop()

    ports = [port.lower() for port in top.ports]
    if not instances and name in ports:
        node = DUT_NODES[ports.index(name)]
    elif any(name == wired.lower() for unit in chain[-1].instances for wired in unit.nets):
        node = ".".join(["xdut", *(unit.name.lower() for unit in instances), name])
    else:
        raise TubError(f"{where}: {net} is not a net of {DUT} ({schematic})")
    if node == "0":
        raise TubError(f"{where}: {net} is the ground of the benches, and a tub on vss has no junction to add")
    return node


def _positive(text, what, where):
    if not NUMBER.fullmatch(text):
        raise TubError(f"{where}: {what} {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise TubError(f"{where}: {what} {text} is not a positive finite number")
    return value


def read_tubs(path, schematic=SCHEMATIC):
    """Deep n-well tubs off vss, one 'net area_um2 perimeter_um' line each."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise TubError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TubError(f"{path}: not a text file") from None

    tubs = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.partition("#")[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise TubError(f"{where}: expected 'net area_um2 perimeter_um', found {line.strip()!r}")
        net, area, perimeter = fields
        tubs.append(Tub(net, bench_node(net, schematic, where),
                        _positive(area, "area", where), _positive(perimeter, "perimeter", where)))
    if not tubs:
        raise TubError(f"{path}: lists no tubs")
    return tubs


def tub_diodes(tubs):
    # The kit's diode is a subcircuit that takes perim; it ignores pj without a word and keeps a perimeter of 1 um.
    return "\n".join(f"Xtub{index} 0 {tub.node} {TUB_DIODE} area={tub.area_um2} perim={tub.perimeter_um}"
                     for index, tub in enumerate(tubs, start=1))


def tub_context(tubs):
    return {
        "tub_diodes": tub_diodes(tubs),
        "tub_nodes": list(dict.fromkeys(tub.node for tub in tubs)),
    }


# RENDERING

def environment(folder=TEMPLATES):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def render(env, name, context):
    title, _, rest = env.get_template(name).render(context).partition("\n")
    if not title.strip():
        raise ValueError(f"{name}: the first line must be the deck's title")
    return f"{title}\n* generated by zamtranslinear.benches from templates/{name}, do not edit\n{rest}"


def check_tubs(name, text, tubs):
    """A deck that holds the divider wires it as the tub nodes assume and carries every tub diode."""
    wired = DUT_LINE.findall(text)
    placed = len(TUB_LINE.findall(text))
    if not wired:
        if placed:
            raise TubError(f"{name}: tub diodes without the divider")
        return
    if len(wired) != 1 or tuple(wired[0].split()) != DUT_NODES:
        raise TubError(f"{name}: Xdut must be wired to {' '.join(DUT_NODES)}, as the tub nodes assume")
    if placed != len(tubs):
        raise TubError(f"{name}: {placed} tub diodes for {len(tubs)} tubs")


def build(target, tubs, folder=TEMPLATES):
    names = sorted(path.name for path in Path(folder).glob("*.sp.j2"))
    if not names:
        raise FileNotFoundError(f"no bench templates in {folder}")
    env = environment(folder)
    context = dict(values(), **tub_context(tubs))
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        text = render(env, name, context)
        check_tubs(name, text, [] if name in WITHOUT_TUBS else tubs)
        deck = target / name.removesuffix(".j2")
        deck.write_text(text)
        written.append(deck)
    return written


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m zamtranslinear.benches FOLDER TUBS")
    try:
        decks = build(sys.argv[1], read_tubs(sys.argv[2]))
    except TubError as error:
        sys.exit(f"benches: {error}")
    for deck in decks:
        print(deck)
