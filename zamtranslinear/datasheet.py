import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from zamtranslinear import benches

GENERATOR = "python -m zamtranslinear.datasheet"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
STATUS = re.compile(r"(?:not measured|(?:met|missed|measured)(?: on the schematic)?)(?: \(stretch\))?")
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
BOUNDING_BOX = "the bounding box of "
PLOT_LIMIT_BYTES = 150_000
FEED_LIMIT_PCT = 0.25  # the inputs reach their pins this close to the currents that the ideal law takes
VERDICT_WORDS = {"fail": "failed", "error": "could not run", "open": "open"}


class DatasheetError(Exception):
    pass


# BLOCKS
def point_labels(points, name):
    """Labels of a bench's input points, each with its place in the input range."""
    levels = [level for _, point in points for level in point]
    low, high = min(levels), max(levels)
    labels = []
    for _, point in points:
        text = name(point)
        if len(set(point)) > 1:
            text += " (a skewed point)"
        elif point[0] == low:
            text += " (the low end of the input range)"
        elif point[0] == high:
            text += " (the high end of the input range)"
        labels.append(text)
    return tuple(labels)


@dataclass(frozen=True)
class Sheet:
    name: str  # name of the signoff configuration and the --block choice
    cell: str
    generator: str
    about: str  # the paragraph under the title
    sweep: str  # transfer line of the input along the x axis
    level: str  # transfer line of the input held for each curve
    output: str
    constants: tuple  # transfer lines printed once
    ideal: Callable  # ideal output in nA from the swept input, the level and the constants
    sweep_symbol: str
    level_symbol: str
    output_symbol: str
    ideal_symbol: str
    title: str  # plot title, formatted with the constants
    transfer_text: str  # formatted with the constants and the figures of the transfer run
    straight_ideal: bool  # the ideal is proportional to the swept input, so two points draw it
    deviation_panel: bool  # a lower panel shows the deviation from the ideal in percent
    pin_line: str = None  # transfer line of the lowest input pin voltage at each point
    feed_line: str = None  # transfer line of the worst input feed error at each point, in percent
    conditions: str = ""  # what the ripple and settling figures assume of the load and the sources
    points: tuple = ()  # (row, labels) of a row whose bench prints one value per input point, in the bench's order

    @property
    def config(self):
        return Path(f"signoff/{self.name}.toml")

    @property
    def run(self):
        return Path(f"build/signoff/{self.name}")

    @property
    def transfer(self):
        return Path(f"build/signoff/{self.name}.sim.transfer")

    @property
    def datasheet(self):
        return Path(f"doc/{self.cell}_datasheet.md")

    @property
    def plot(self):
        return Path(f"doc/{self.cell}_transfer.png")

    @property
    def run_command(self):
        return f"signoff run {self.config}"

    @property
    def transfer_command(self):
        return f"signoff sim {self.config} transfer --corner tt"

    @property
    def extracted(self):
        return f"* {self.cell}, extracted by Magic"


DIVIDER = Sheet(
    name="divider",
    cell="translinear_divider",
    generator=GENERATOR,
    about="The divider computes Iout = I1·I2/I3 with a stacked NMOS translinear loop (Nonlinear Mean Analog Filters, "
          "Section 3, Fig. 3 and Eq. 3).",
    sweep="i1_na",
    level="i2_na",
    output="iout_na",
    constants=("i3_na", "vout_v"),
    ideal=lambda i1, i2, constants: i1 * i2 / constants["i3_na"],
    sweep_symbol="I1",
    level_symbol="I2",
    output_symbol="Iout",
    ideal_symbol="I1·I2/I3",
    title="{cell}, extracted, tt, I3 = {i3_na:g} nA, out at {vout_v:g} V",
    transfer_text="The plot shows Iout against I1 from {first:g} to {last:g} nA for I2 of {levels} nA, with "
                  "I3 = {i3_na:g} nA and the output held at {vout_v:g} V, on the extracted netlist at tt "
                  "(`{command}`). The dashed lines are the ideal I1·I2/I3. Each input reaches its pin through a "
                  "cascoded mirror, as a user's source would, and the generator refuses a point where a pin sits "
                  "below vss or a mirror delivers more than 0.25 % off its set current. "
                  "Over its {points} points the simulated output is {low:+.2f} % to {high:+.2f} % from the ideal.",
    straight_ideal=True,
    deviation_panel=False,
    pin_line="vpin_min_v",
    feed_line="feed_error_pct",
    conditions="The ripple figures are for out held at a fixed voltage to vss, as every bench holds it (1.5 V); a "
               "load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row. The "
               "settling figures are for ideal input sources: a sink's own capacitance on in2 slows the I2 edges, and "
               "a sink larger than a simple mirror, such as the transfer bench's cascoded mirror, can miss the "
               "settling row. The mismatch figures are over signoff's 30 fixed seeds. At -40 C a fresh draw of seeds "
               "reads 3.05 to 3.16 %, so the design misses the three mismatch rows at -40 C (the divider's design "
               "note, Mismatch at -40 C).",
    points=(("ripple", point_labels(benches.PSR_POINTS, lambda point: f"I1/I2 = {point[0]}/{point[1]} nA")),),
)
HMEAN = Sheet(
    name="hmean",
    cell="harmonic_mean3",
    generator=f"{GENERATOR} --block hmean",
    about="The filter computes H = 3/(1/x1 + 1/x2 + 1/x3) from four translinear dividers (Nonlinear Mean Analog "
          "Filters, Section 2, Table 1 and Fig. 2a).",
    sweep="x1_na",
    level="x23_na",
    output="h_na",
    constants=("ibias_na", "vout_v"),
    ideal=lambda x1, x23, constants: 3 / (1 / x1 + 2 / x23),
    sweep_symbol="x1",
    level_symbol="x2 = x3",
    output_symbol="H",
    ideal_symbol="3/(1/x1 + 1/x2 + 1/x3)",
    title="{cell}, extracted, tt, ibias = {ibias_na:g} nA, out at {vout_v:g} V",
    transfer_text="The plot shows H against x1 from {first:g} to {last:g} nA for x2 = x3 of {levels} nA, with "
                  "{ibias_na:g} nA into the ibias pin and the output held at {vout_v:g} V, on the extracted netlist "
                  "at tt (`{command}`). The dashed lines are the ideal harmonic mean 3/(1/x1 + 1/x2 + 1/x3), and "
                  "the lower panel gives the deviation from it. Each input is drawn from its pin by a cascoded "
                  "NMOS mirror, as a user's sink would be, and the generator refuses a point where a pin sits below "
                  f"vss or a mirror's current lies more than {FEED_LIMIT_PCT} % off its set current. "
                  "Over its {points} points the simulated output is {low:+.2f} % to {high:+.2f} % from the ideal.",
    straight_ideal=False,
    deviation_panel=True,
    pin_line="vpin_min_v",
    feed_line="feed_error_pct",
    conditions="The ripple figures are for out held at a fixed voltage to vss, as every bench holds it (1.5 V); a "
               "load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row. The "
               "mismatch figures are over signoff's 30 fixed seeds, but for mismatch_skew_cold, which is over 200 "
               "of them. At -40 C that row reads above 3 % at the skewed point x = (5, 100, 100) nA, so the design "
               "misses the mismatch row there (the filter's design note, The mc check).",
    points=(("ripple", point_labels(benches.HMEAN_PSR_POINTS,
                                    lambda point: f"x = {', '.join(str(x) for x in point)} nA")),),
)
BLOCKS = {sheet.name: sheet for sheet in (DIVIDER, HMEAN)}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


# WHOLE RUN
def read_report(run, sheet=DIVIDER):
    path = existing(Path(run) / "report.json")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks, so not a report of signoff run")
    if report.get("early") or report["verdict"] == "PARTIAL" or report.get("not_run"):
        left_out = ", ".join(report.get("not_run") or []) or "checks"
        raise DatasheetError(f"{path}: a partial run ({left_out} not run); run `{sheet.run_command}` in whole")
    if report["verdict"] not in WHOLE_VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']!r} is not one of a whole run")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run has no spec check")
    return report


def split_row(line, where):
    if not (line.startswith("| ") and line.endswith(" |")):
        raise DatasheetError(f"{where}: not a table row: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    path = existing(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path}: {max(len(lines) - 2, 0)} rows, the table is empty or cut")
    if split_row(lines[0], f"{path}:1") != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not {' | '.join(TABLE_HEADER)}")
    if lines[1] != "|---" * len(TABLE_HEADER) + "|":
        raise DatasheetError(f"{path}:2: not the separator line")

    rows = []
    for index, line in enumerate(lines[2:], start=3):
        where = f"{path}:{index}"
        cells = split_row(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, cells))
        if not row["Row"] or not row["Limit"]:
            raise DatasheetError(f"{where}: no row name or limit")
        if not STATUS.fullmatch(row["Status"]):
            raise DatasheetError(f"{where}: unknown status {row['Status']!r}")
        measured = row["Status"] != "not measured"
        for column in ("Worst", "Least", "Greatest"):
            if measured:
                number(row[column], f"{where} {column}")
            elif row[column]:
                raise DatasheetError(f"{where}: {column} holds {row[column]!r} on a row that was not measured")
        if measured and not row["Where"]:
            raise DatasheetError(f"{where}: a measured row with no corner")
        rows.append(row)
    return rows


def read_values(path):
    path = existing(path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, place, text, unit, netlist = fields
        if not row or not place:
            raise DatasheetError(f"{where}: no row name or corner")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        values.append({"row": row, "where": place, "value": number(text, where), "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def check_agree(table, values, path):
    measured = sum(row["Status"] != "not measured" for row in table)
    names = len({value["row"] for value in values})
    if measured != names:
        raise DatasheetError(f"{path}: {names} rows hold values, but the table shows {measured} measured rows")


def read_settings(config, root="."):
    """The configuration and every file it includes, parsed, in the order signoff reads them."""
    root = Path(root)
    pending = [Path(config)]
    found = []
    while pending:
        path = existing(pending.pop(0))
        try:
            settings = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        found.append(settings)
        include = settings.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
    return found


def read_corners(config, root="."):
    corners = [corner for settings in read_settings(config, root) for corner in settings.get("corner", [])]
    if not corners or not all("name" in corner for corner in corners):
        raise DatasheetError(f"{config}: no [[corner]] entry, or one without a name")
    return corners


def read_specs(config, root="."):
    found = read_settings(config, root)
    # the included limits first, as signoff's table gives them
    specs = [row for settings in found[1:] + found[:1] for row in settings.get("spec", [])]
    for row in specs:
        if "name" not in row:
            raise DatasheetError(f"{config}: a [[spec]] row without a name")
        for bound in ("min", "max"):
            if bound in row and not isinstance(row[bound], (int, float)):
                raise DatasheetError(f"{config}: row {row['name']}: {bound} is not a number: {row[bound]!r}")
    return specs


def corner_of(where, corners):
    first = re.split(r"[ ,]", where, maxsplit=1)[0]
    return first if first in corners else None


# MISSED ROWS
def outside(value, row):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def limit_text(row):
    bounds = [f"{word} {row[bound]:g}" for bound, word in (("min", "at least"), ("max", "at most")) if bound in row]
    return " and ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def corner_words(names, settings):
    if len(names) == len(settings):
        return "every corner"
    temps = {corner["name"]: corner.get("temp") for corner in settings}
    shared = {temps[name] for name in names}
    if len(shared) == 1 and None not in shared:
        return f"{joined(names)} ({shared.pop():g} C)"
    return joined([f"{name} ({temps[name]:g} C)" if temps[name] is not None else name for name in names])


def missed_lines(specs, values, settings, sheet=DIVIDER):
    """One line for each binding row that a value misses, naming the corners and, where the bench has input
    points, the points at which it is missed."""
    corners = [corner["name"] for corner in settings]
    points = dict(sheet.points)
    lines = []
    for row in specs:
        if row.get("stretch") or not ("min" in row or "max" in row):
            continue
        labels = points.get(row["name"])
        misses = {}
        for corner in corners:
            found = [value["value"] for value in values
                     if value["row"] == row["name"] and corner_of(value["where"], corners) == corner]
            if labels is not None and found and len(found) != len(labels):
                raise DatasheetError(f"values.csv: {len(found)} values of {row['name']} at {corner}, "
                                     f"but its bench has {len(labels)} input points")
            for index, value in enumerate(found):
                where = misses.setdefault(labels[index] if labels else "", [])
                if outside(value, row) and corner not in where:
                    where.append(corner)
        misses = {label: where for label, where in misses.items() if where}
        if not misses:
            continue
        if not labels:
            lines.append(f"- {row['name']} ({limit_text(row)}): missed at {corner_words(misses[''], settings)}.")
            continue
        lines.append(f"- {row['name']} ({limit_text(row)}), missed:")
        lines += [f"  - {label}, at {corner_words(misses[label], settings)}" for label in labels if label in misses]
    return lines



def check_missed(specs, table, missed):
    """The rows that the values miss must be the rows that signoff's table gives as missed."""
    named = {line.split(" ", 2)[1] for line in missed if line.startswith("- ")}
    for row in specs:
        if row.get("stretch") or not ("min" in row or "max" in row):
            continue
        shown = [entry for entry in table if entry["Row"] == row.get("about")]
        if not shown:
            continue
        said = shown[0]["Status"].startswith("missed")
        if said != (row["name"] in named):
            raise DatasheetError(f"row {row['name']}: the table gives it as {shown[0]['Status']}, but its values "
                                 f"{'miss' if row['name'] in named else 'meet'} the limit {limit_text(row)}")


# TRANSFER RUN
def read_transfer(folder, typical, sheet=DIVIDER):
    folder = Path(folder) / "spec" / "transfer" / "tt"
    deck = existing(folder / "run.sp").read_text()
    log = existing(folder / "run.log")
    cells = existing(folder / "cells.spice").read_text()
    if sheet.extracted not in cells.splitlines()[:5]:
        raise DatasheetError(f"{folder / 'cells.spice'}: not the extracted netlist of {sheet.cell}; "
                             f"run `{sheet.transfer_command}` without --schematic")
    header = f"* run at tt, {typical.get('vdd', 0):g} V, {typical.get('temp', 0):g} C"
    if deck.splitlines()[:1] != [header]:
        raise DatasheetError(f"{folder / 'run.sp'}: the deck does not begin {header!r}, so it is not a run at the typical corner")

    triple = (sheet.sweep, sheet.level, sheet.output)
    guards = tuple(name for name in (sheet.pin_line, sheet.feed_line) if name)
    line_pattern = re.compile(rf"^({'|'.join(triple + sheet.constants + guards)}) = (\S+)\s*$")
    found = {name: [] for name in triple + sheet.constants + guards}
    order = []
    for index, line in enumerate(log.read_text().splitlines(), start=1):
        match = line_pattern.match(line)
        if match:
            name = match.group(1)
            found[name].append(number(match.group(2), f"{log}:{index}"))
            order.append(name)

    expected = deck.count(f'echo "{sheet.output} = ')
    points = order.count(sheet.output)
    if expected == 0 or points != expected:
        raise DatasheetError(f"{log}: {points} output values, the deck prints {expected}")
    if any(len(found[name]) != 1 for name in sheet.constants):
        raise DatasheetError(f"{log}: {' and '.join(sheet.constants)} must each be printed once")
    if [name for name in order if name in triple] != list(triple) * points:
        raise DatasheetError(f"{log}: the {', '.join(triple)} lines are out of order")
    for name in guards:
        if len(found[name]) != points:
            raise DatasheetError(f"{log}: {len(found[name])} {name} values for {points} points")
    for index, (sweep, level) in enumerate(zip(found[sheet.sweep], found[sheet.level])):
        point = f"{sheet.sweep_symbol} = {sweep:g} nA, {sheet.level_symbol} = {level:g} nA"
        if sheet.pin_line and found[sheet.pin_line][index] < 0:
            raise DatasheetError(f"{log}: at {point} an input pin sits at {found[sheet.pin_line][index]:.3g} V, "
                                 f"below vss, so the solution is not physical")
        if sheet.feed_line and not 0 <= found[sheet.feed_line][index] <= FEED_LIMIT_PCT:
            raise DatasheetError(f"{log}: at {point} an input feed is {found[sheet.feed_line][index]:.3g} % off "
                                 f"its set current, beyond the {FEED_LIMIT_PCT} % that the ideal law allows")
    if min(found[sheet.output]) <= 0:
        raise DatasheetError(f"{log}: an output current that is not positive")

    curves = {}
    for sweep, level, output in zip(*(found[name] for name in triple)):
        curves.setdefault(level, []).append((sweep, output))
    for level, curve in curves.items():
        if len(curve) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
            raise DatasheetError(f"{log}: the curve at {sheet.level_symbol} = {level:g} nA has under two points "
                                 f"or an {sheet.sweep_symbol} that does not rise")
    return {"constants": {name: found[name][0] for name in sheet.constants}, "curves": curves}


def same_extraction(run, transfer, sheet=DIVIDER):
    whole = existing(Path(run) / "netlists" / f"{sheet.cell}.spice").read_text()
    sim = existing(Path(transfer) / "netlists" / f"{sheet.cell}.spice").read_text()
    if whole != sim:
        raise DatasheetError(f"the transfer run and the last whole run extracted different netlists; "
                             f"run `{sheet.run_command}` and `{sheet.transfer_command}` on the same layout")


def deviation(output, sweep, level, constants, sheet):
    return 100 * (output / sheet.ideal(sweep, level, constants) - 1)


def deviation_pct(transfer, sheet=DIVIDER):
    found = [deviation(output, sweep, level, transfer["constants"], sheet)
             for level, curve in transfer["curves"].items() for sweep, output in curve]
    return min(found), max(found)


# PLOT
def draw(transfer, path, sheet=DIVIDER):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    constants = transfer["constants"]
    if sheet.deviation_panel:
        figure, (axes, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 6.4), dpi=100,
                                                gridspec_kw={"height_ratios": (3, 1.4)})
    else:
        figure, axes = pyplot.subplots(figsize=(6.4, 4.6), dpi=100)
    for index, (level, curve) in enumerate(sorted(transfer["curves"].items())):
        colour = f"C{index}"
        sweep = [point[0] for point in curve]
        axes.plot(sweep, [point[1] for point in curve], "o", color=colour, markersize=3.5,
                  label=f"{sheet.level_symbol} = {level:g} nA")
        reference = [sweep[0], sweep[-1]] if sheet.straight_ideal else sweep
        axes.plot(reference, [sheet.ideal(value, level, constants) for value in reference], "--", color=colour,
                  linewidth=0.9)
        if sheet.deviation_panel:
            lower.plot(sweep, [deviation(output, value, level, constants, sheet) for value, output in curve], "o-",
                       color=colour, markersize=3, linewidth=0.8)
    axes.plot([], [], "k--", linewidth=0.9, label=sheet.ideal_symbol)
    axes.set_xscale("log")
    axes.set_yscale("log")
    (lower if sheet.deviation_panel else axes).set_xlabel(f"{sheet.sweep_symbol} (nA)")
    axes.set_ylabel(f"{sheet.output_symbol} (nA)")
    axes.set_title(sheet.title.format(cell=sheet.cell, **constants), fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    if sheet.deviation_panel:
        lower.axhline(0, color="k", linewidth=0.6)
        lower.set_ylabel("deviation (%)")
        lower.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)
    if Path(path).stat().st_size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"the plot is {Path(path).stat().st_size} bytes, over {PLOT_LIMIT_BYTES}")


# DATASHEET TEXT
def cell(text):
    return str(text).replace("|", r"\|")


def figure_text(value):
    return f"{value:.4g}"


def corner_table(values, corners):
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in dict.fromkeys(value["row"] for value in values):
        chosen = [value for value in values if value["row"] == name and corner_of(value["where"], corners)]
        if not chosen:
            continue
        unit = f" ({chosen[0]['unit']})" if chosen[0]["unit"] else ""
        schematic = ", schematic" if any(value["netlist"] == "schematic" for value in chosen) else ""
        by_corner = {corner: [value["value"] for value in chosen if corner_of(value["where"], corners) == corner]
                     for corner in corners}
        if any(len(found) > 1 for found in by_corner.values()):
            picks = [("least", min), ("greatest", max)]
        else:
            picks = [("", lambda found: found[0])]
        for word, pick in picks:
            title = " ".join(filter(None, [name, word])) + unit + schematic
            lines.append(f"| {title} | " + " | ".join(figure_text(pick(found)) if found else "n/a"
                                                      for found in by_corner.values()) + " |")
    if len(lines) == 2:
        raise DatasheetError("values.csv holds no value at a configured corner")
    return lines


def area_text(table, values):
    boxes = [value for value in values if value["where"].startswith(BOUNDING_BOX)]
    if not boxes:
        raise DatasheetError("values.csv holds no bounding box figure")
    lines = []
    for box in boxes:
        rows = [row for row in table if row["Where"] == box["where"]]
        judged = f" Its row asks for {rows[0]['Limit']} {box['unit']} and is {rows[0]['Status']}." if rows else ""
        lines.append(f"The bounding box of {box['where'].removeprefix(BOUNDING_BOX)} is {box['value']:,.0f} {box['unit']}.{judged}")
    return lines


def other_lines(values, corners):
    return [f"- {value['row']} at {value['where']}: {figure_text(value['value'])} {value['unit']}".rstrip()
            for value in values if not corner_of(value["where"], corners) and not value["where"].startswith(BOUNDING_BOX)]


def verdict_causes(report):
    causes = [f"{name} {VERDICT_WORDS[result['status']]}" for name, result in report["checks"].items()
              if isinstance(result, dict) and result.get("status") in ("fail", "error", "open")]
    return f" ({', '.join(causes)})" if causes else ""


def compose(report, table, values, corners, transfer, plot_name, sheet=DIVIDER, missed=()):
    low, high = deviation_pct(transfer, sheet)
    points = sum(len(curve) for curve in transfer["curves"].values())
    levels = ", ".join(f"{level:g}" for level in sorted(transfer["curves"]))
    first = min(point[0] for curve in transfer["curves"].values() for point in curve)
    last = max(point[0] for curve in transfer["curves"].values() for point in curve)
    lines = [
        f"Generated by `{sheet.generator}` from the tables of the last whole `{sheet.run_command}` and from "
        f"`{sheet.transfer_command}`, do not edit.",
        "",
        f"# {sheet.cell} datasheet",
        "",
        f"{sheet.about} Every simulated figure below comes from the netlist extracted from the layout, "
        "unless its line says schematic.",
        "",
        f"The run that made these tables was `{sheet.run_command}`, and its verdict was SIGNOFF {report['verdict']}"
        f"{verdict_causes(report)}. "
        "Rows that are missed or not measured have their reasons in the project's pending list.",
        "",
        "## Specification",
        "",
        "| Row | Limit | Worst | Unit | Corner | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append("| " + " | ".join(cell(row[key]) for key in ("Row", "Limit", "Worst", "Unit", "Where", "Status")) + " |")
    if missed:
        lines += ["", "Where the binding rows are missed, by the values of the same run:", ""] + list(missed)

    lines += ["", "## Figures by corner", "",
              "Each line is a row of the specification by its name. Where a bench prints a figure more than once "
              "at a corner, as the dc bench prints the error at every point, the least and greatest values are given.", ""]
    lines += corner_table(values, corners)
    if sheet.conditions:
        lines += ["", sheet.conditions]
    others = other_lines(values, corners)
    if others:
        lines += ["", "Figures that belong to no single corner:", ""] + others

    lines += ["", "## Area", ""] + area_text(table, values)

    lines += ["", "## Transfer", "",
              sheet.transfer_text.format(first=first, last=last, levels=levels, command=sheet.transfer_command,
                                         points=points, low=low, high=high, **transfer["constants"]),
              "", f"![{sheet.output_symbol} against {sheet.sweep_symbol} at tt]({plot_name})", ""]
    return "\n".join(lines)


def temporary_beside(path):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    os.chmod(temporary, 0o644)
    return Path(temporary)


def write_atomic(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = temporary_beside(path)
    temporary.write_bytes(data)
    os.replace(temporary, path)


def build(run=None, transfer_run=None, config=None, datasheet=None, plot=None, root=".", sheet=DIVIDER):
    run = Path(sheet.run if run is None else run)
    transfer_run = sheet.transfer if transfer_run is None else transfer_run
    config = sheet.config if config is None else config
    datasheet = Path(sheet.datasheet if datasheet is None else datasheet)
    plot = Path(sheet.plot if plot is None else plot)
    report = read_report(run, sheet)
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    check_agree(table, values, run / "spec" / "values.csv")
    settings = read_corners(config, root)
    corners = [corner["name"] for corner in settings]
    typical = next((corner for corner in settings if corner["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError(f"{config}: no corner named tt")
    transfer = read_transfer(transfer_run, typical, sheet)
    same_extraction(run, transfer_run, sheet)

    specs = read_specs(config, root)
    missed = missed_lines(specs, values, settings, sheet)
    check_missed(specs, table, missed)
    text = compose(report, table, values, corners, transfer, os.path.relpath(plot, datasheet.parent), sheet, missed)
    plot.parent.mkdir(parents=True, exist_ok=True)
    temporary = temporary_beside(plot)
    try:
        draw(transfer, temporary, sheet)
        os.replace(temporary, plot)
    finally:
        temporary.unlink(missing_ok=True)
    write_atomic(datasheet, text.encode())
    return datasheet, plot


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--block", choices=sorted(BLOCKS), default=DIVIDER.name)
    parser.add_argument("--run", help="folder of the last whole signoff run (build/signoff/BLOCK)")
    parser.add_argument("--transfer",
                        help="folder of the transfer bench's signoff sim (build/signoff/BLOCK.sim.transfer)")
    parser.add_argument("--config", help="signoff configuration (signoff/BLOCK.toml)")
    parser.add_argument("--datasheet", help="datasheet to write (doc/CELL_datasheet.md)")
    parser.add_argument("--plot", help="transfer plot to write (doc/CELL_transfer.png)")
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.transfer, args.config, args.datasheet, args.plot, sheet=BLOCKS[args.block])
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
