import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zamtranslinear import benches

CONFIG = "signoff/divider.toml"
RUNS = Path("build/crossings")
TUBS = Path("build/tubs/translinear_divider.txt")
POINT = (30, 30)
FIGURES = ("error_pct", "vin2_min_v", "vin3_min_v")
AGREEMENT_PCT = 0.01  # signoff's own runs land up to 0.001 away from ours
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

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted", re.I)


class CrossingError(Exception):
    pass


# PARSING

def parse_figures(text, names=FIGURES):
    """Each name printed exactly once as a finite number, and no ngspice error."""
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise CrossingError(f"ngspice reported: {line.strip()}")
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
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise CrossingError(f"signoff's run reported: {line.strip()}")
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


# DECKS

def _replace(pattern, replacement, text, count):
    text, made = re.subn(pattern, replacement, text, flags=re.M)
    if made != count:
        raise CrossingError(f"signoff's header has {made} lines matching {pattern!r}, expected {count}")
    return text


def header(run_deck, name, vdd, passives):
    """Signoff's corner header with vdd and the res and cap corner changed."""
    title, _, rest = run_deck.partition("\n")
    head, marker, _ = rest.partition(".include cells.spice\n")
    if not title.startswith("* run at ") or not marker:
        raise CrossingError("signoff's deck lacks its '* run at' title or its '.include cells.spice' line")
    head = _replace(r"^\.param vdd=\S+$", f".param vdd={vdd}", head, 1)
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


def body(tubs=TUBS):
    context = dict(benches.values(), **benches.tub_context(benches.read_tubs(tubs)), points=[POINT])
    text = benches.render(benches.environment(), "dc.sp.j2", context)
    return text.partition("\n")[2]


# RUNS

def signoff_decks(folder):
    corners = sorted({corner for _, corner, _, _ in CROSSINGS})
    command = ["signoff", "sim", CONFIG, "dc", "--corner", ",".join(corners), "-j", "2", "--out", str(folder)]
    # signoff exits 1 when a row is missed at these corners, so its decks and logs are checked instead
    result = subprocess.run(command, capture_output=True, text=True)
    decks = {}
    for corner in corners:
        run = folder / "spec" / "dc" / corner
        if not all((run / part).is_file() for part in ("run.sp", "cells.spice", "run.log")):
            raise CrossingError(f"signoff sim left no deck, netlist or log for {corner}:\n{result.stdout}{result.stderr}")
        decks[corner] = run
    return decks


def simulate(folder, deck, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(cells, folder / "cells.spice")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"ngspice ran past {NGSPICE_MINUTES} minutes in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CrossingError(f"ngspice exited with {result.returncode} in {folder}")
    return parse_figures(log)


def run(folder=RUNS):
    if folder.exists():
        shutil.rmtree(folder)
    decks = signoff_decks(folder / "signoff")
    points = benches.values()["points"]
    rows, failures = [], []
    for name, corner, vdd, passives in CROSSINGS:
        try:
            source = decks[corner]
            deck = header((source / "run.sp").read_text(), name, vdd, passives) + body()
            stated = conditions(deck)
            figures = simulate(folder / name, deck, source / "cells.spice")
            if name == corner:
                agree(figures["error_pct"], signoff_point_error((source / "run.log").read_text(), points))
            rows.append((name, stated, figures))
        except (CrossingError, OSError) as problem:
            failures.append(f"{name}: {problem}")
    return rows, failures


def table(rows):
    lines = ["| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at 30/30 nA | in2 V | in3 V |",
             "|---|---|---|---|---|---|---|---|"]
    for name, stated, figures in rows:
        lines.append(f"| {name} | {stated['process']} | {stated['vdd']} | {stated['temp']} | "
                     f"{stated['res']}, {stated['cap']} | {figures['error_pct']:+.3f} | "
                     f"{figures['vin2_min_v']:.3f} | {figures['vin3_min_v']:.3f} |")
    return "\n".join(lines)


def main():
    try:
        rows, failures = run()
    except CrossingError as problem:
        print(f"CROSSINGS FAILED\n{problem}", file=sys.stderr)
        return 1
    print(table(rows))
    if failures:
        print("\n".join(["CROSSINGS FAILED"] + failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
