import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zamtranslinear import benches, measure
from zamtranslinear.netlist import NetlistError, read_subckts

CONFIG = "signoff/divider.toml"
LIMITS = Path("signoff/divider.limits.toml")
RUNS = Path("build/crossings")
TUBS = Path("build/tubs/translinear_divider.txt")
POINT = (30, 30)
FIGURES = ("error_pct", "vin2_min_v", "vin3_min_v")
AGREEMENT_PCT = 0.01  # 2e-5 apart with signoff's start-up settings, 0.001 without them
SETTLE_AGREEMENT_US = 1e-4  # a run without signoff's start-up settings lands up to 4e-4 us away
NGSPICE_MINUTES = 5

# name, corner whose signoff deck is taken, vdd, passives
CROSSINGS = (
    ("ss_cold", "ss_cold", 3.0, "high"),
    ("ss_hot", "ss_hot", 3.0, "high"),
    ("ff_cold", "ff_cold", 3.6, "low"),
    ("ff_hot", "ff_hot", 3.6, "low"),
    ("ss_cold_3v6", "ss_cold", 3.6, "high"),
    ("ss_hot_3v6", "ss_hot", 3.6, "high"),
    ("ff_cold_3v0", "ff_cold", 3.0, "low"),
    ("ff_hot_3v0", "ff_hot", 3.0, "low"),
    ("ss_cold_rc_low", "ss_cold", 3.0, "low"),
    ("ss_hot_rc_low", "ss_hot", 3.0, "low"),
    ("ff_cold_rc_high", "ff_cold", 3.6, "high"),
    ("ff_hot_rc_high", "ff_hot", 3.6, "high"),
)

# Each is run as signoff netlists it and again with RD scaled to its temperature. None keeps the corner's passives.
STEP_CROSSINGS = (
    ("tt", "tt", 3.3, None),
    ("ss_cold", "ss_cold", 3.0, None),
    ("ss_hot", "ss_hot", 3.0, None),
    ("ff_cold", "ff_cold", 3.6, None),
    ("ff_hot", "ff_hot", 3.6, None),
    ("ss_cold_rc_low", "ss_cold", 3.0, "low"),
    ("ss_hot_rc_low", "ss_hot", 3.0, "low"),
    ("ff_cold_rc_high", "ff_cold", 3.6, "high"),
    ("ff_hot_rc_high", "ff_hot", 3.6, "high"),
)
SCALED = "_rd_tc"
WORKERS = 2  # ngspice runs at a time, as signoff sim's -j 2


@dataclass(frozen=True)
class Setup:
    bench: benches.Block
    config: str
    limits: Path
    tubs: Path
    runs: Path
    point: tuple
    figures: tuple  # error_pct first, then the headroom figures that the dc table shows
    headings: tuple  # dc table heading of each figure after error_pct
    crossings: tuple
    step_crossings: tuple


DIVIDER = Setup(
    bench=benches.DIVIDER,
    config=CONFIG,
    limits=LIMITS,
    tubs=TUBS,
    runs=RUNS,
    point=POINT,
    figures=FIGURES,
    headings=("in2 V", "in3 V"),
    crossings=CROSSINGS,
    step_crossings=STEP_CROSSINGS,
)
# The filter's dc table also takes tt, so that all five corners are held against signoff's own figures
HMEAN = Setup(
    bench=benches.HMEAN,
    config="signoff/hmean.toml",
    limits=Path("signoff/hmean.limits.toml"),
    tubs=Path("build/tubs/harmonic_mean3.txt"),
    runs=RUNS / "hmean",
    point=(30, 30, 30),
    figures=("error_pct", "vx_min_v"),
    headings=("vx_min V",),
    crossings=(("tt", "tt", 3.3, None),) + CROSSINGS,
    step_crossings=STEP_CROSSINGS,
)
SETUPS = {"divider": DIVIDER, "hmean": HMEAN}

# RD
RD_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VALUE = rf"[+-]?{UNSIGNED}"

INNER_NODE = re.compile(r"\bxdut\.(\w+(?:\.\w+)+)", re.I)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted", re.I)


class CrossingError(Exception):
    pass


# PARSING

def check_log(text, who="ngspice"):
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise CrossingError(f"{who} reported: {line.strip()}")


def printed(text, name, count):
    """The values printed as 'name = value', exactly count of them, each a finite number."""
    values = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != count:
        raise CrossingError(f"{name} printed {len(values)} times, expected {count}")
    numbers = []
    for value in values:
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise CrossingError(f"{name} = {value} is not finite")
        numbers.append(number)
    return numbers


def parse_figures(text, names=FIGURES):
    """Each name printed exactly once as a finite number, and no ngspice error."""
    check_log(text)
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise CrossingError(f"{name} printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise CrossingError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def signoff_point_error(text, points, point=POINT):
    """The error_pct that signoff's own dc run printed for one point."""
    check_log(text, "signoff's run")
    values = [match.group(2) for match in map(FIGURE_LINE.match, text.splitlines())
              if match and match.group(1) == "error_pct"]
    if len(values) != len(points):
        raise CrossingError(f"signoff's dc run printed {len(values)} error_pct values, expected {len(points)}")
    try:
        return float(values[points.index(point)])
    except ValueError:
        raise CrossingError(f"signoff's error_pct = {values[points.index(point)]} is not a number") from None


def agree(measured, expected):
    if abs(measured - expected) > AGREEMENT_PCT:
        raise CrossingError(f"error_pct {measured} differs from signoff's own {expected}")


# SETTLING

def settles(path, block=benches.DIVIDER):
    """Settling time of each step edge in us, from the waveform by the measure command's own code."""
    try:
        figures = measure.step_figures(path, block)
    except measure.MeasureError as problem:
        raise CrossingError(f"measure step: {problem}") from None
    edges = len(benches.step_edges(block))
    if len(figures) != edges or any(name != "settle_us" for name, _ in figures):
        raise CrossingError(f"measure step gave {[name for name, _ in figures]}, expected settle_us {edges} times")
    return [value for _, value in figures]


def signoff_settles(text, block=benches.DIVIDER):
    """The settle_us values that signoff's own post step printed, one for each edge."""
    check_log(text, "signoff's post step")
    return printed(text, "settle_us", len(benches.step_edges(block)))


def agree_settles(measured, expected):
    if len(measured) != len(expected):
        raise CrossingError(f"{len(measured)} settle_us values against signoff's {len(expected)}")
    for index, (ours, theirs) in enumerate(zip(measured, expected), start=1):
        if abs(ours - theirs) > SETTLE_AGREEMENT_US:
            raise CrossingError(f"settle_us of edge {index} is {ours}, signoff's own is {theirs}")


def worst(settled):
    return max(settled)


def settle_limit(path=LIMITS):
    try:
        specification = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as problem:
        raise CrossingError(f"{path}: {problem}") from None
    rows = [row for row in specification.get("spec", []) if row.get("figure") == "step.settle_us"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise CrossingError(f"{path} holds {len(rows)} rows on step.settle_us, expected one with a max")
    return float(rows[0]["max"])


# RD TEMPERATURE

def coefficients(text):
    """Temperature coefficients of the body and head models of the kit's xhigh_po resistor."""
    block = re.search(rf"^\.subckt\s+{RESISTOR}\s.*?^\.ends\s+{RESISTOR}\s*$", text, re.M | re.S)
    if not block:
        raise CrossingError(f"the model file holds no subckt {RESISTOR}")
    number = rf"({VALUE})"
    patterns = {
        "body": rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{{number}([+-]{UNSIGNED})\*{SHEET}\}}\s+"
                rf"tc2\s*=\s*{number}\s+tnom\s*=\s*{number}\s*$",
        "head": rf"^\.model\s+reshead\s+r\s+tc1\s*=\s*{number}\s+tc2\s*=\s*{number}\s+tnom\s*=\s*{number}\s*$",
    }
    found = {}
    for part, pattern in patterns.items():
        matches = re.findall(pattern, block.group(0), re.M)
        if len(matches) != 1:
            raise CrossingError(f"{RESISTOR} holds {len(matches)} {part} models in the expected form, expected 1")
        values = [float(value) for value in matches[0]]
        if part == "body":
            found[part] = dict(zip(("tc1", "tc1_per_rs", "tc2", "tnom"), values))
        else:
            found[part] = dict(zip(("tc1", "tc2", "tnom"), values))
    return found


def sheet_resistance(text, corner_factor):
    """The xhigh_po sheet resistance of a res parameters file, with its Monte Carlo term off."""
    pattern = (rf"^\.param\s+{SHEET}\s*=\s*\{{({VALUE})\+corner_factor\*({VALUE})\}}"
               rf"(\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*GAUSS\([^)]*\))?\s*$")
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1 or len(re.findall(rf"\b{SHEET}\s*=", text)) != 1:
        raise CrossingError(f"the res parameters file sets {SHEET} in an unexpected form")
    nominal, spread, _ = matches[0]
    return float(nominal) + corner_factor * float(spread)


def temperature_factor(tc1, tc2, tnom, temp):
    difference = temp - tnom
    return 1 + tc1 * difference + tc2 * difference ** 2


def deck_parameter(deck, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*({VALUE})\s*$", deck, re.M)
    if len(found) != 1:
        raise CrossingError(f"the deck sets {name} {len(found)} times")
    return float(found[0])


def included(deck, name):
    found = re.findall(rf"^\.include\s+(\S*/{re.escape(name)})\s*$", deck, re.M)
    if len(found) != 1:
        raise CrossingError(f"the deck includes {name} {len(found)} times")
    path = os.path.expandvars(found[0])
    if "$" in path:
        raise CrossingError(f"{found[0]}: an unset variable")
    return Path(path)


def rd_factor(deck):
    """Factor on RD for the deck's temperature and res corner, and the sheet resistance it was taken at."""
    if deck_parameter(deck, "MC_PR_SWITCH") != 0:
        raise CrossingError("the deck draws process samples, so the sheet resistance is not the corner's")
    stated = conditions(deck)
    body = coefficients(included(deck, "models_resistors.spice").read_text())["body"]
    sheet = sheet_resistance(included(deck, f"parameters_res_{stated['res']}.spice").read_text(),
                             deck_parameter(deck, "corner_factor"))
    tc1 = body["tc1"] + body["tc1_per_rs"] * sheet
    return temperature_factor(tc1, body["tc2"], body["tnom"], float(stated["temp"])), sheet


def rd_segments(block):
    """RD segments of the block's schematic, counted through every instance, as a flat netlist holds them."""
    try:
        library = read_subckts(block.schematics)
    except NetlistError as problem:
        raise CrossingError(str(problem)) from None
    counted = {}

    def count(name):
        if name not in counted:
            counted[name] = 0  # a subckt that holds itself counts nothing the second time
            counted[name] = sum(count(unit.model) if unit.model in library else unit.model == RD_DEVICE
                                for unit in library[name].instances)
        return counted[name]

    if block.top.lower() not in library:
        raise CrossingError(f"no subckt {block.top} in {', '.join(map(str, block.schematics))}")
    return count(block.top.lower())


def scale_rd(text, factor, segments=None):
    """The netlist with the l of every RD segment scaled by factor, and exactly segments of them if given."""
    # The kit's body is a voltage-dependent expression resistor, for which ngspice drops the model's tc1 and
    # tc2, so every segment simulates at its 25 C value. Scaling l puts the body's temperature coefficient back.
    # The two heads (224 ohm of 294.8 kohm) do not depend on l and keep the coefficients that ngspice does apply
    # to them. The body goes with l - 0.0592 um rather than l, so it moves 0.02 % short of the factor, and the
    # poly capacitance to substrate, drawn on l + 2.08 um, moves with the factor (about 2 fF over twelve
    # segments at 85 C).
    lines = text.splitlines(keepends=True)
    scaled = 0
    for index, line in enumerate(lines):
        words = line.split()
        devices = [word for word in words if word.lower().startswith(RESISTOR)]
        if not devices or words[0].startswith("*"):
            continue
        where = f"line {index + 1}"
        if devices != [RD_DEVICE] or not words[0].lower().startswith("x"):
            raise CrossingError(f"{where}: {' '.join(devices)} is not a single {RD_DEVICE} instance")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise CrossingError(f"{where}: {words[0]} continues on the next line")
        lengths = [position for position, word in enumerate(words) if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise CrossingError(f"{where}: {words[0]} has {len(lengths)} l= parameters, expected 1")
        value = words[lengths[0]][2:]
        if not re.fullmatch(VALUE, value) or float(value) <= 0:
            raise CrossingError(f"{where}: {words[0]} has l={value}, not a positive plain number")
        words[lengths[0]] = f"l={float(value) * factor:.6g}"
        lines[index] = " ".join(words) + "\n"
        scaled += 1
    if not scaled:
        raise CrossingError(f"the netlist holds no {RD_DEVICE}")
    if segments is not None and scaled != segments:
        raise CrossingError(f"the netlist holds {scaled} RD segments, the schematic {segments}")
    return "".join(lines)


# DECKS

def _replace(pattern, replacement, text, count):
    text, made = re.subn(pattern, replacement, text, flags=re.M)
    if made != count:
        raise CrossingError(f"signoff's header has {made} lines matching {pattern!r}, expected {count}")
    return text


def header(run_deck, name, vdd, passives=None):
    """Signoff's corner header with vdd and the res and cap corner changed."""
    title, _, rest = run_deck.partition("\n")
    head, marker, _ = rest.partition(".include cells.spice\n")
    if not title.startswith("* run at ") or not marker:
        raise CrossingError("signoff's deck lacks its '* run at' title or its '.include cells.spice' line")
    head = _replace(r"^\.param vdd=\S+$", f".param vdd={vdd}", head, 1)
    if passives:
        head = _replace(r"parameters_res_\w+?\.spice", f"parameters_res_{passives}.spice", head, 1)
        head = _replace(r"parameters_cap_\w+?\.spice", f"parameters_cap_{passives}.spice", head, 1)
        head = _replace(r"/res_\w+?__cap_\w+?(__lin)?\.spice", rf"/res_{passives}__cap_{passives}\1.spice", head, 2)
    return f"* crossing {name}\n{head}{marker}"


def conditions(deck):
    """Process, vdd, temperature and passives as the deck states them."""
    patterns = {
        "process": r"parameters_fet_(\w+)\.spice",
        "vdd": r"^\.param vdd=(\S+)$",
        "temp": r"^\.temp (\S+)$",
        "res": r"parameters_res_(\w+)\.spice",
        "cap": r"parameters_cap_(\w+)\.spice",
    }
    stated = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, deck, re.M)
        if len(found) != 1:
            raise CrossingError(f"the deck states {key} {len(found)} times")
        stated[key] = found[0]
    return stated


def flat_names(text):
    """Inner nets as signoff names them in a deck on an extracted netlist, which is flat (xdut.xr1_vl)."""
    return INNER_NODE.sub(lambda match: "xdut." + match.group(1).replace(".", "_"), text)


def same_tubs(deck, run_deck):
    """Our deck carries exactly the tub diodes of signoff's, on the same nodes."""
    def diodes(text):
        return [line.split() for line in text.splitlines() if benches.TUB_LINE.match(line)]

    ours, theirs = diodes(deck), diodes(run_deck)
    if ours != theirs:
        different = next((" ".join(left), " ".join(right)) for left, right in zip(ours + [[]], theirs + [[]])
                         if left != right)
        raise CrossingError(f"{len(ours)} tub diodes against signoff's {len(theirs)}, first apart: "
                            f"{different[0] or 'none'} against {different[1] or 'none'}")


def body(tubs=None, setup=DIVIDER):
    """The dc bench at the setup's point alone, with inner nets named as in the extracted netlist."""
    block = setup.bench
    try:
        found = benches.read_tubs(setup.tubs if tubs is None else tubs, block=block)
    except benches.TubError as problem:
        raise CrossingError(str(problem)) from None
    context = dict(benches.values(block), **benches.tub_context(found), points=[setup.point])
    text = benches.render(benches.environment(block.templates), "dc.sp.j2", context, block.source)
    return flat_names(text.partition("\n")[2])


def step_body(setup=DIVIDER):
    block = setup.bench
    text = benches.render(benches.environment(block.templates), "step.sp.j2", benches.values(block), block.source)
    return text.partition("\n")[2]


# RUNS

def signoff_decks(folder, bench, corners, parts=("run.sp", "cells.spice", "run.log"), config=CONFIG):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", "2", "--out", str(folder)]
    # signoff exits 1 when a row is missed at these corners, so its decks and logs are checked instead
    result = subprocess.run(command, capture_output=True, text=True)
    decks = {}
    for corner in corners:
        run = folder / "spec" / bench / corner
        if not all((run / part).is_file() for part in parts):
            raise CrossingError(f"signoff sim left no {', '.join(parts)} for {corner}:\n{result.stdout}{result.stderr}")
        decks[corner] = run
    return decks


def startup(folder):
    """Signoff's own ngspice start-up settings, so that our runs parse the kit as its runs do."""
    path = folder / "spice" / ".spiceinit"
    if not path.is_file():
        raise CrossingError(f"signoff sim left no start-up settings in {path}")
    return path.read_text().rstrip("\n") + "\nset num_threads=1\n"


def simulate(folder, deck, cells, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    # ngspice reads .spiceinit from the working folder ahead of SPICE_USERINIT_DIR, which signoff uses
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"ngspice ran past {NGSPICE_MINUTES} minutes in {folder}") from None
    except FileNotFoundError:
        raise CrossingError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CrossingError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(log)
    return log


def in_turn(work, items):
    """work(item) for each item, WORKERS at a time, as (result, None) or (None, failure) in the items' order."""
    def guarded(item):
        try:
            return work(item), None
        except (CrossingError, OSError) as problem:
            return None, str(problem)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(guarded, items))


def run(folder=None, setup=DIVIDER):
    folder = setup.runs / "dc" if folder is None else folder
    if folder.exists():
        shutil.rmtree(folder)
    corners = sorted({corner for _, corner, _, _ in setup.crossings})
    decks = signoff_decks(folder / "signoff", "dc", corners, config=setup.config)
    init = startup(folder / "signoff")
    points = benches.values(setup.bench)["points"]
    text = body(setup=setup)

    def crossing(item):
        name, corner, vdd, passives = item
        source = decks[corner]
        run_deck = (source / "run.sp").read_text()
        deck = header(run_deck, name, vdd, passives) + text
        same_tubs(deck, run_deck)
        stated = conditions(deck)
        log = simulate(folder / name, deck, (source / "cells.spice").read_text(), init)
        figures = parse_figures(log, setup.figures)
        if name == corner:
            agree(figures["error_pct"], signoff_point_error((source / "run.log").read_text(), points, setup.point))
        return name, stated, figures

    rows, failures = [], []
    for item, (row, failure) in zip(setup.crossings, in_turn(crossing, setup.crossings)):
        if failure:
            failures.append(f"{item[0]}: {failure}")
        else:
            rows.append(row)
    return rows, failures


def run_step(folder=None, setup=DIVIDER):
    folder = setup.runs / "step" if folder is None else folder
    if folder.exists():
        shutil.rmtree(folder)
    corners = sorted({corner for _, corner, _, _ in setup.step_crossings})
    decks = signoff_decks(folder / "signoff", "step", corners, ("run.sp", "cells.spice", "run.log", "post.log"),
                          setup.config)
    init = startup(folder / "signoff")
    segments = rd_segments(setup.bench)
    text = step_body(setup)
    block = setup.bench

    def crossing(item):
        name, corner, vdd, passives, scaled = item
        label = name + SCALED if scaled else name
        source = decks[corner]
        deck = header((source / "run.sp").read_text(), label, vdd, passives) + text
        stated = conditions(deck)
        factor = rd_factor(deck)[0] if scaled else 1.0
        cells = (source / "cells.spice").read_text()
        if scaled:
            cells = scale_rd(cells, factor, segments)
        simulate(folder / label, deck, cells, init)
        settled = settles(folder / label / "step.txt", block)
        if label == corner:
            check_log((source / "run.log").read_text(), "signoff's run")
            agree_settles(settled, signoff_settles((source / "post.log").read_text(), block))
        return label, stated, factor, settled

    items = [(*crossing_row, scaled) for crossing_row in setup.step_crossings for scaled in (False, True)]
    rows, failures = [], []
    for item, (row, failure) in zip(items, in_turn(crossing, items)):
        if failure:
            failures.append(f"{item[0] + SCALED if item[-1] else item[0]}: {failure}")
        else:
            rows.append(row)
    return rows, failures


# TABLES

def table(rows, setup=DIVIDER):
    point = "/".join(map(str, setup.point))
    lines = [f"| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at {point} nA | "
             + " | ".join(setup.headings) + " |",
             "|---|---|---|---|---|---|" + "---|" * len(setup.headings)]
    for name, stated, figures in rows:
        lines.append(f"| {name} | {stated['process']} | {stated['vdd']} | {stated['temp']} | "
                     f"{stated['res']}, {stated['cap']} | {figures['error_pct']:+.3f} | "
                     + " | ".join(f"{figures[figure]:.3f}" for figure in setup.figures[1:]) + " |")
    return "\n".join(lines)


def edge_names(block=benches.DIVIDER):
    names = []
    for edge in benches.step_edges(block):
        sources = edge["source"].split()
        if len({edge["after"][source] > edge["before"][source] for source in sources}) != 1:
            raise CrossingError(f"the inputs {edge['source']} step in both senses on one edge")
        sense = "rise" if edge["after"][sources[0]] > edge["before"][sources[0]] else "fall"
        names.append(f"{edge['source'].upper()} {sense} us")
    return names


def step_table(rows, limit, block=benches.DIVIDER):
    names = edge_names(block)
    lines = ["| Crossing | Process | vdd V | Temp C | Res, cap | RD factor | " + " | ".join(names)
             + f" | Worst us | At most {limit:g} us |",
             "|---|---|---|---|---|---|" + "---|" * len(names) + "---|---|"]
    for name, stated, factor, settled in rows:
        highest = worst(settled)
        lines.append(f"| {name} | {stated['process']} | {stated['vdd']} | {stated['temp']} | "
                     f"{stated['res']}, {stated['cap']} | {factor:.4f} | "
                     + " | ".join(f"{value:.2f}" for value in settled)
                     + f" | {highest:.2f} | {'yes' if highest <= limit else 'no'} |")
    return "\n".join(lines)


USAGE = f"usage: python -m zamtranslinear.crossings [--block {'|'.join(SETUPS)}] [dc|step]"


def main(argv):
    setup = DIVIDER
    if argv[:1] == ["--block"]:
        if len(argv) < 2 or argv[1] not in SETUPS:
            print(USAGE, file=sys.stderr)
            return 2
        setup = SETUPS[argv[1]]
        argv = argv[2:]
    if argv not in ([], ["dc"], ["step"]):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if argv == ["step"]:
            limit = settle_limit(setup.limits)
            rows, failures = run_step(setup=setup)
            text = step_table(rows, limit, setup.bench)
        else:
            rows, failures = run(setup=setup)
            text = table(rows, setup)
    except (CrossingError, OSError) as problem:
        print(f"CROSSINGS FAILED\n{problem}", file=sys.stderr)
        return 1
    print(text)
    if failures:
        print("\n".join(["CROSSINGS FAILED"] + failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
