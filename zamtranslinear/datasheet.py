import argparse
import csv
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

CELL = "translinear_divider"
CONFIG = Path("signoff/divider.toml")
RUN = Path("build/signoff/divider")
TRANSFER = Path("build/signoff/divider.sim.transfer")
DATASHEET = Path("doc/translinear_divider_datasheet.md")
PLOT = Path("doc/translinear_divider_transfer.png")
RUN_COMMAND = "signoff run signoff/divider.toml"
TRANSFER_COMMAND = "signoff sim signoff/divider.toml transfer --corner tt"
GENERATOR = "python -m zamtranslinear.datasheet"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
STATUS = re.compile(r"(?:not measured|(?:met|missed|measured)(?: on the schematic)?)(?: \(stretch\))?")
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")
BOUNDING_BOX = "the bounding box of "
TRANSFER_LINE = re.compile(r"^(i1_na|i2_na|iout_na|i3_na|vout_v) = (\S+)\s*$")
EXTRACTED = f"* {CELL}, extracted by Magic"
PLOT_LIMIT_BYTES = 150_000
VERDICT_WORDS = {"fail": "failed", "error": "could not run", "open": "open"}


class DatasheetError(Exception):
    pass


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
def read_report(run):
    path = existing(Path(run) / "report.json")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks, so not a report of signoff run")
    if report.get("early") or report["verdict"] == "PARTIAL" or report.get("not_run"):
        left_out = ", ".join(report.get("not_run") or []) or "checks"
        raise DatasheetError(f"{path}: a partial run ({left_out} not run); run `{RUN_COMMAND}` in whole")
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


def read_corners(config, root="."):
    root = Path(root)
    pending = [Path(config)]
    corners = []
    while pending:
        path = existing(pending.pop(0))
        try:
            settings = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        corners += settings.get("corner", [])
        include = settings.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
    if not corners or not all("name" in corner for corner in corners):
        raise DatasheetError(f"{config}: no [[corner]] entry, or one without a name")
    return corners


def corner_of(where, corners):
    first = re.split(r"[ ,]", where, maxsplit=1)[0]
    return first if first in corners else None


# TRANSFER RUN
def read_transfer(folder, typical):
    folder = Path(folder) / "spec" / "transfer" / "tt"
    deck = existing(folder / "run.sp").read_text()
    log = existing(folder / "run.log")
    cells = existing(folder / "cells.spice").read_text()
    if EXTRACTED not in cells.splitlines()[:5]:
        raise DatasheetError(f"{folder / 'cells.spice'}: not the extracted netlist of {CELL}; run `{TRANSFER_COMMAND}` without --schematic")
    header = f"* run at tt, {typical.get('vdd', 0):g} V, {typical.get('temp', 0):g} C"
    if deck.splitlines()[:1] != [header]:
        raise DatasheetError(f"{folder / 'run.sp'}: the deck does not begin {header!r}, so it is not a run at the typical corner")

    found = {"i1_na": [], "i2_na": [], "iout_na": [], "i3_na": [], "vout_v": []}
    order = []
    for index, line in enumerate(log.read_text().splitlines(), start=1):
        match = TRANSFER_LINE.match(line)
        if match:
            name = match.group(1)
            found[name].append(number(match.group(2), f"{log}:{index}"))
            order.append(name)

    expected = deck.count('echo "iout_na = ')
    points = order.count("iout_na")
    if expected == 0 or points != expected:
        raise DatasheetError(f"{log}: {points} output values, the deck prints {expected}")
    if len(found["i3_na"]) != 1 or len(found["vout_v"]) != 1:
        raise DatasheetError(f"{log}: i3_na and vout_v must each be printed once")
    triples = [name for name in order if name in ("i1_na", "i2_na", "iout_na")]
    if triples != ["i1_na", "i2_na", "iout_na"] * points:
        raise DatasheetError(f"{log}: the i1_na, i2_na, iout_na lines are out of order")
    if min(found["iout_na"]) <= 0:
        raise DatasheetError(f"{log}: an output current that is not positive")

    curves = {}
    for i1, i2, iout in zip(found["i1_na"], found["i2_na"], found["iout_na"]):
        curves.setdefault(i2, []).append((i1, iout))
    for i2, curve in curves.items():
        if len(curve) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
            raise DatasheetError(f"{log}: the curve at I2 = {i2:g} nA has under two points or an I1 that does not rise")
    return {"i3_na": found["i3_na"][0], "vout_v": found["vout_v"][0], "curves": curves}


def same_extraction(run, transfer):
    whole = existing(Path(run) / "netlists" / f"{CELL}.spice").read_text()
    sim = existing(Path(transfer) / "netlists" / f"{CELL}.spice").read_text()
    if whole != sim:
        raise DatasheetError(f"the transfer run and the last whole run extracted different netlists; "
                             f"run `{RUN_COMMAND}` and `{TRANSFER_COMMAND}` on the same layout")


def deviation_pct(transfer):
    ideal = [(100 * (iout / (i1 * i2 / transfer["i3_na"]) - 1))
             for i2, curve in transfer["curves"].items() for i1, iout in curve]
    return min(ideal), max(ideal)


# PLOT
def draw(transfer, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.6), dpi=100)
    for index, (i2, curve) in enumerate(sorted(transfer["curves"].items())):
        colour = f"C{index}"
        i1 = [point[0] for point in curve]
        axes.plot(i1, [point[1] for point in curve], "o", color=colour, markersize=3.5, label=f"I2 = {i2:g} nA")
        ends = [i1[0], i1[-1]]
        axes.plot(ends, [current * i2 / transfer["i3_na"] for current in ends], "--", color=colour, linewidth=0.9)
    axes.plot([], [], "k--", linewidth=0.9, label="I1·I2/I3")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("I1 (nA)")
    axes.set_ylabel("Iout (nA)")
    axes.set_title(f"{CELL}, extracted, tt, I3 = {transfer['i3_na']:g} nA, out at {transfer['vout_v']:g} V", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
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


def compose(report, table, values, corners, transfer, plot_name):
    low, high = deviation_pct(transfer)
    points = sum(len(curve) for curve in transfer["curves"].values())
    levels = ", ".join(f"{i2:g}" for i2 in sorted(transfer["curves"]))
    first = min(point[0] for curve in transfer["curves"].values() for point in curve)
    last = max(point[0] for curve in transfer["curves"].values() for point in curve)
    lines = [
        f"Generated by `{GENERATOR}` from the tables of the last whole `{RUN_COMMAND}` and from `{TRANSFER_COMMAND}`, do not edit.",
        "",
        f"# {CELL} datasheet",
        "",
        "The divider computes Iout = I1·I2/I3 with a stacked NMOS translinear loop (Nonlinear Mean Analog Filters, "
        "Section 3, Fig. 3 and Eq. 3). Every simulated figure below comes from the netlist extracted from the layout, "
        "unless its line says schematic.",
        "",
        f"The run that made these tables was `{RUN_COMMAND}`, and its verdict was SIGNOFF {report['verdict']}"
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

    lines += ["", "## Figures by corner", "",
              "Each line is a row of the specification by its name. Where a bench prints a figure more than once "
              "at a corner, as the dc bench prints the error at every point, the least and greatest values are given.", ""]
    lines += corner_table(values, corners)
    others = other_lines(values, corners)
    if others:
        lines += ["", "Figures that belong to no single corner:", ""] + others

    lines += ["", "## Area", ""] + area_text(table, values)

    lines += ["", "## Transfer", "",
              f"The plot shows Iout against I1 from {first:g} to {last:g} nA for I2 of {levels} nA, with "
              f"I3 = {transfer['i3_na']:g} nA and the output held at {transfer['vout_v']:g} V, on the extracted netlist at tt "
              f"(`{TRANSFER_COMMAND}`). The dashed lines are the ideal I1·I2/I3. "
              f"Over its {points} points the simulated output is {low:+.2f} % to {high:+.2f} % from the ideal.",
              "", f"![Iout against I1 at tt]({plot_name})", ""]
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


def build(run=RUN, transfer_run=TRANSFER, config=CONFIG, datasheet=DATASHEET, plot=PLOT, root="."):
    run, datasheet, plot = Path(run), Path(datasheet), Path(plot)
    report = read_report(run)
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    check_agree(table, values, run / "spec" / "values.csv")
    settings = read_corners(config, root)
    corners = [corner["name"] for corner in settings]
    typical = next((corner for corner in settings if corner["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError(f"{config}: no corner named tt")
    transfer = read_transfer(transfer_run, typical)
    same_extraction(run, transfer_run)

    text = compose(report, table, values, corners, transfer, os.path.relpath(plot, datasheet.parent))
    plot.parent.mkdir(parents=True, exist_ok=True)
    temporary = temporary_beside(plot)
    try:
        draw(transfer, temporary)
        os.replace(temporary, plot)
    finally:
        temporary.unlink(missing_ok=True)
    write_atomic(datasheet, text.encode())
    return datasheet, plot


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--run", default=RUN, help="folder of the last whole signoff run")
    parser.add_argument("--transfer", default=TRANSFER, help="folder of the transfer bench's signoff sim")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--plot", default=PLOT)
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.transfer, args.config, args.datasheet, args.plot)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
