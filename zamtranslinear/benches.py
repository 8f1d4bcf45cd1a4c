import argparse
import itertools
import math
import re
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import jinja2

from zamtranslinear.netlist import NetlistError, read_subckts

TEMPLATES = Path(__file__).parent / "templates"
CELLS = Path(__file__).parents[1] / "cells"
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
# The ripple row holds over the whole input range, and a small output takes the largest share of a given coupling,
# so the bench runs the nominal point, both ends and both skewed points. Each is (label, level in nA of each input).
PSR_POINTS = (("30_30", (30, 30)), ("5_5", (5, 5)), ("100_100", (100, 100)), ("5_100", (5, 100)),
              ("100_5", (100, 5)))
HMEAN_PSR_POINTS = (("30_30_30", (30, 30, 30)), ("5_5_5", (5, 5, 5)), ("100_100_100", (100, 100, 100)),
                    ("100_5_5", (100, 5, 5)), ("5_100_100", (5, 100, 100)))

# SUPPLY SWEEP
SUPPLY_START_V = 3.0
SUPPLY_STOP_V = 3.6
SUPPLY_STEP_V = 0.05
SUPPLY_NOMINAL_V = 3.3

# STAIRCASES
# The divider's supply and transfer benches step a source through its levels inside a transient instead of
# sweeping it in dc, and read each level 180 us after its edge.
STAIR_HOLD_US = 200
TRANSFER_STEP_NA = 2.5


def staircase(levels, unit="", hold=STAIR_HOLD_US):
    """PWL pairs that take a source on from levels[0]: level k from k*hold + hold/10 us, after a 1 us edge."""
    pairs = []
    for k in range(1, len(levels)):
        edge = k * hold + hold / 10
        pairs += [f"{edge}u {levels[k - 1]:.6g}{unit}", f"{edge + 1}u {levels[k]:.6g}{unit}"]
    return "".join(f" {pair}" for pair in pairs)


# INPUT STEPS
STEP_LOW_NA = 30
STEP_HIGH_NA = 60
STEP_LEAD_US = 20
STEP_SEGMENT_US = 50
STEP_EDGE_NS = 10
STEP_WINDOW_US = 5
STEP_MAX_STEP_NS = 20
STEP_ORDER = (("i1", STEP_HIGH_NA), ("i1", STEP_LOW_NA), ("i2", STEP_HIGH_NA), ("i2", STEP_LOW_NA))
HMEAN_STEP_ORDER = (("x1 x2 x3", STEP_HIGH_NA), ("x1 x2 x3", STEP_LOW_NA), ("x1", STEP_HIGH_NA), ("x1", STEP_LOW_NA))

# HARMONIC MEAN POINTS
HMEAN_LEVELS_NA = (5, 30, 100)
HMEAN_RECIPROCAL_CORES = ("xr1", "xr2", "xr3")
# name and (x1, x2, x3) in nA; at the skewed point one reciprocal loop carries most of S, so its mismatch is
# not averaged by three
HMEAN_MC_POINTS = (("ratio", (30, 30, 30)), ("ratio_low", (5, 5, 5)), ("ratio_high", (100, 100, 100)),
                   ("ratio_skew", (5, 100, 100)))
# The filter's mc bench powers the block up in a transient and steps the inputs through the points, because its
# op can land on a state with no output (the bench's note). Each point holds for its time, the first from the
# start of the supply ramp, and is read as the mean output over the window that ends its hold.
HMEAN_MC_HOLDS_US = (400, 200, 120, 150)
HMEAN_MC_WINDOW_US = 5
HMEAN_MC_EDGE_US = 1
HMEAN_MC_MAX_STEP_NS = 1000
HMEAN_COMPLIANCE_NA = (30, 100, 5)
HMEAN_INPUT_NA = 30  # each input in the bias, psr, supply and start-up benches

# START-UP
STARTUP_RAMP_US = 10
STARTUP_STOP_US = 800
STARTUP_WINDOW_US = 20
STARTUP_MAX_STEP_NS = 100

TUB_LINE = re.compile(r"^Xtub\d+ ", re.M | re.I)
TUB_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def ideal_out_na(levels):
    return levels["i1"] * levels["i2"] / I3_NA


def harmonic_mean_na(levels):
    return len(levels) / sum(1 / level for level in levels.values())


# DEVICES UNDER TEST
@dataclass(frozen=True)
class Block:
    name: str
    templates: Path
    schematics: tuple  # files that together hold the top subckt and every subckt below it
    top: str
    nodes: tuple  # bench nets on the top subckt's ports, in port order
    inputs: tuple  # input currents that the step bench moves
    steps: tuple  # (space-separated sources, level in nA) for each edge
    ideal: Callable  # output in nA from the input levels in nA
    without_tubs: tuple  # templates that leave the tub diodes out
    psr_points: tuple  # (label, level in nA of each input) of each point of the psr bench
    rails: tuple = ()  # (column, figure) of each inner voltage whose supply ripple the psr bench writes

    @property
    def source(self):
        return self.templates.relative_to(TEMPLATES.parent).as_posix()


# The transient benches leave the tub diodes out. Magic's extraction already holds each tub's capacitance to
# the substrate (dnwell area cap), which the diode would count twice, and the leakage only moves the dc level.
DIVIDER = Block(
    name="divider",
    templates=TEMPLATES,
    schematics=(CELLS / "translinear_divider.spice",),
    top="translinear_divider",
    nodes=("in1", "in2", "in3", "ibias", "out", "vdd", "0"),
    inputs=("i1", "i2"),
    steps=STEP_ORDER,
    ideal=ideal_out_na,
    without_tubs=("psr.sp.j2", "step.sp.j2"),
    psr_points=PSR_POINTS,
)
HMEAN = Block(
    name="hmean",
    templates=TEMPLATES / "hmean",
    schematics=(CELLS / "harmonic_mean3.spice",),
    top="harmonic_mean3",
    nodes=("x1", "x2", "x3", "ibias", "out", "vdd", "0"),
    inputs=("x1", "x2", "x3"),
    steps=HMEAN_STEP_ORDER,
    ideal=harmonic_mean_na,
    without_tubs=("mc.sp.j2", "psr.sp.j2", "step.sp.j2", "startup.sp.j2"),
    psr_points=HMEAN_PSR_POINTS,
    rails=(("vq", "vq_ripple_mv"), ("cb", "cb_ripple_mv")),
)
BLOCKS = {block.name: block for block in (DIVIDER, HMEAN)}


class TubError(ValueError):
    pass


@dataclass(frozen=True)
class Tub:
    net: str
    node: str
    area_um2: float
    perimeter_um: float


def step_edges(block=DIVIDER):
    """Edges of the step bench. source names the inputs that step, and before and after hold every input's level."""
    levels = dict.fromkeys(block.inputs, STEP_LOW_NA)
    edges = []
    for index, (source, level) in enumerate(block.steps):
        before = dict(levels)
        unknown = set(source.split()) - set(levels)
        if unknown:
            raise ValueError(f"{block.name}: step of {', '.join(sorted(unknown))}, which is no input of the block")
        levels.update(dict.fromkeys(source.split(), level))
        edges.append({
            "source": source,
            "time_us": STEP_LEAD_US + index * STEP_SEGMENT_US,
            "before": before,
            "after": dict(levels),
        })
    return edges


def step_stop_us(block=DIVIDER):
    return STEP_LEAD_US + len(block.steps) * STEP_SEGMENT_US


def pwl(source, edges, start_na):
    points = [(0, start_na)]
    for edge in edges:
        if source not in edge["source"].split():
            continue
        points.append((edge["time_us"], edge["before"][source]))
        points.append((edge["time_us"] + STEP_EDGE_NS / 1000, edge["after"][source]))
    return " ".join(f"{time:g}u {level}n" for time, level in points)


def mc_staircase(points, holds, inputs, ramp_us):
    """End of each point's hold in us, and the PWL pairs of each input: up with the supply ramp to the first
    point's level, then to each next point's level over an edge at the end of the hold before it."""
    if len(points) != len(holds) or not points:
        raise ValueError(f"{len(points)} mc points for {len(holds)} hold times")
    if any(hold <= max(HMEAN_MC_WINDOW_US, ramp_us) for hold in holds):
        raise ValueError(f"mc hold times {holds} us must exceed the window and the supply ramp")
    for name, levels in points:
        if len(levels) != len(inputs):
            raise ValueError(f"mc point {name} has {len(levels)} levels for {len(inputs)} inputs")
    ends = list(itertools.accumulate(holds))
    pairs = {source: [(0, 0), (ramp_us, points[0][1][k])] for k, source in enumerate(inputs)}
    for end, (_, before), (_, after) in zip(ends, points, points[1:]):
        for k, source in enumerate(inputs):
            pairs[source] += [(end, before[k]), (end + HMEAN_MC_EDGE_US, after[k])]
    return ends, {source: " ".join(f"{time:g}u {level:g}n" for time, level in found)
                  for source, found in pairs.items()}


def psr_points(block=DIVIDER):
    """Points of the psr bench as (label, level in nA of each input by name)."""
    labels = [label for label, _ in block.psr_points]
    if not labels or len(set(labels)) != len(labels):
        raise ValueError(f"{block.name}: psr point labels {labels} are empty or repeated")
    for label, levels in block.psr_points:
        if len(levels) != len(block.inputs):
            raise ValueError(f"{block.name}: psr point {label} has {len(levels)} levels for {len(block.inputs)} inputs")
    return [(label, dict(zip(block.inputs, levels))) for label, levels in block.psr_points]


def common_values(block):
    edges = step_edges(block)
    return {
        "ibias_na": IBIAS_NA,
        "psr_amplitude_v": PSR_AMPLITUDE_V,
        "psr_frequency_mhz": PSR_FREQUENCY_MHZ,
        "psr_stop_us": PSR_STOP_US,
        "psr_step_ns": PSR_STEP_NS,
        "psr_points": psr_points(block),
        "supply_start_v": SUPPLY_START_V,
        "supply_stop_v": SUPPLY_STOP_V,
        "supply_step_v": SUPPLY_STEP_V,
        "stair_hold_us": STAIR_HOLD_US,
        "staircase": staircase,
        "supply_levels": [SUPPLY_START_V + SUPPLY_STEP_V * k
                          for k in range(round((SUPPLY_STOP_V - SUPPLY_START_V) / SUPPLY_STEP_V) + 1)],
        "step_low_na": STEP_LOW_NA,
        "step_stop_us": step_stop_us(block),
        "step_max_step_ns": STEP_MAX_STEP_NS,
        **{f"step_{source}_pwl": pwl(source, edges, STEP_LOW_NA) for source in block.inputs},
    }


BLOCK_VALUES = {
    "divider": {
        "points": [(i1, i2) for i1 in LEVELS_NA for i2 in LEVELS_NA],
        # the transfer bench's I1 levels, 2.5 nA apart over the input range
        "transfer_i1_na": [min(LEVELS_NA) + TRANSFER_STEP_NA * k
                           for k in range(round((max(LEVELS_NA) - min(LEVELS_NA)) / TRANSFER_STEP_NA) + 1)],
        "i3_na": I3_NA,
        "mc_points": MC_POINTS,
    },
    "hmean": {
        "points": list(itertools.product(HMEAN_LEVELS_NA, repeat=3)),
        "mc_points": HMEAN_MC_POINTS,
        "compliance_points": HMEAN_COMPLIANCE_NA,
        "cores": HMEAN_RECIPROCAL_CORES,
        "input_na": HMEAN_INPUT_NA,
        "startup_ramp_us": STARTUP_RAMP_US,
        "startup_stop_us": STARTUP_STOP_US,
        "startup_max_step_ns": STARTUP_MAX_STEP_NS,
        "mc_window_us": HMEAN_MC_WINDOW_US,
        "mc_max_step_ns": HMEAN_MC_MAX_STEP_NS,
        **dict(zip(("mc_ends_us", "mc_pwl"),
                   mc_staircase(HMEAN_MC_POINTS, HMEAN_MC_HOLDS_US, HMEAN.inputs, STARTUP_RAMP_US))),
    },
}


def values(block=DIVIDER):
    return dict(common_values(block), **BLOCK_VALUES[block.name])


# TUBS

def _library(schematics, where):
    try:
        return read_subckts(schematics)
    except NetlistError as error:
        raise TubError(f"{where}: {error}") from None


def _subckt(library, name, schematics, where):
    if name.lower() not in library:
        raise TubError(f"{where}: no subckt named {name!r} in {', '.join(map(str, schematics))}")
    return library[name.lower()]


def bench_node(net, schematic=None, where="tubs", block=DIVIDER):
    """Bench node of a net named inside the block (a port, a net of the top subckt or an instance path).

    schematic, one file or a list of files, stands in for the block's own.
    """
    if schematic is None:
        schematics = list(block.schematics)
    elif isinstance(schematic, (str, Path)):
        schematics = [schematic]
    else:
        schematics = list(schematic)
    library = _library(schematics, where)
    top = _subckt(library, block.top, schematics, where)
    if len(top.ports) != len(block.nodes):
        raise TubError(f"{schematics[0]}: {block.top} has {len(top.ports)} ports, "
                       f"the benches wire {len(block.nodes)}")
    *path, name = net.lower().split(".")

    # Instance path
    chain, instances = [top], []
    for step in path:
        instance = next((unit for unit in chain[-1].instances if unit.name.lower() == step), None)
        if instance is None:
            raise TubError(f"{where}: {net}: {chain[-1].name} holds no instance {step!r}")
        inner = _subckt(library, instance.model, schematics, where)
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
        node = block.nodes[ports.index(name)]
    elif any(name == wired.lower() for unit in chain[-1].instances for wired in unit.nets):
        node = ".".join(["xdut", *(unit.name.lower() for unit in instances), name])
    else:
        raise TubError(f"{where}: {net} is not a net of {block.top} ({', '.join(map(str, schematics))})")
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


def read_tubs(path, schematic=None, block=DIVIDER):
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
        tubs.append(Tub(net, bench_node(net, schematic, where, block),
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


def render(env, name, context, source="templates"):
    title, _, rest = env.get_template(name).render(context).partition("\n")
    if not title.strip():
        raise ValueError(f"{name}: the first line must be the deck's title")
    return f"{title}\n* generated by zamtranslinear.benches from {source}/{name}, do not edit\n{rest}"


def check_tubs(name, text, tubs, block=DIVIDER):
    """A deck that holds the block wires it as the tub nodes assume and carries every tub diode."""
    wired = re.findall(rf"^Xdut (.*) {re.escape(block.top)}$", text, re.M | re.I)
    placed = len(TUB_LINE.findall(text))
    if not wired:
        if placed:
            raise TubError(f"{name}: tub diodes without the {block.name}")
        return
    if len(wired) != 1 or tuple(wired[0].split()) != block.nodes:
        raise TubError(f"{name}: Xdut must be wired to {' '.join(block.nodes)}, as the tub nodes assume")
    if placed != len(tubs):
        raise TubError(f"{name}: {placed} tub diodes for {len(tubs)} tubs")


def build(target, tubs, folder=None, block=DIVIDER):
    folder = block.templates if folder is None else folder
    names = sorted(path.name for path in Path(folder).glob("*.sp.j2"))
    if not names:
        raise FileNotFoundError(f"no bench templates in {folder}")
    env = environment(folder)
    context = dict(values(block), **tub_context(tubs))
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        text = render(env, name, context, block.source)
        check_tubs(name, text, [] if name in block.without_tubs else tubs, block)
        deck = target / name.removesuffix(".j2")
        deck.write_text(text)
        written.append(deck)
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m zamtranslinear.benches")
    parser.add_argument("--block", choices=sorted(BLOCKS), default=DIVIDER.name)
    parser.add_argument("folder")
    parser.add_argument("tubs")
    arguments = parser.parse_args(argv)
    block = BLOCKS[arguments.block]
    try:
        decks = build(arguments.folder, read_tubs(arguments.tubs, block=block), block=block)
    except TubError as error:
        sys.exit(f"benches: {error}")
    for deck in decks:
        print(deck)


if __name__ == "__main__":
    main(sys.argv[1:])
