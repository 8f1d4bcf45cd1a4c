import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SEED_LINE = re.compile(r"^\.option seed=\d+(?P<rest>.*)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT_S = 1800


class FreshError(Exception):
    pass


# DECKS
def seeded_deck(text, seed):
    if len(SEED_LINE.findall(text)) != 1:
        raise FreshError("the deck holds no single '.option seed=N' line, so it is not one of signoff's sample decks")
    if "MC_MM_SWITCH=1" not in text:
        raise FreshError("the deck does not switch the kit's mismatch on (MC_MM_SWITCH=1)")
    return SEED_LINE.sub(lambda match: f".option seed={seed}{match['rest']}", text)


def prepare(sample, work, seed):
    sample = Path(sample)
    deck, cells = sample / "run.sp", sample / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise FreshError(f"{path}: not found; run signoff on the block first")
    folder = Path(work) / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(seeded_deck(deck.read_text(), seed))
    shutil.copyfile(cells, folder / "cells.spice")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return folder


# FIGURES
def figures(log, where):
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise FreshError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FreshError(f"{where}: {name} = {text!r} is not finite")
        if name in found:
            raise FreshError(f"{where}: {name} printed twice")
        found[name] = value
    return found


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT_S, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (Path(folder) / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b", log, re.I | re.M):
        raise FreshError(f"{folder}: ngspice failed, see run.log")
    return log


def sigma_over_mean(values):
    if len(values) < 2:
        raise FreshError(f"{len(values)} samples, at least two are needed for a sigma")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise FreshError(f"mean {mean:g} is not positive")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return math.sqrt(variance) / mean


def collect(logs, names):
    per_name = {name: [] for name in names}
    for where, log in logs:
        found = figures(log, where)
        missing = [name for name in names if name not in found]
        if missing:
            raise FreshError(f"{where}: no {', '.join(missing)}")
        for name in names:
            per_name[name].append(found[name])
    return {name: sigma_over_mean(values) for name, values in per_name.items()}


def run(sample, work, first, count, jobs, names):
    seeds = range(first, first + count)
    folders = [prepare(sample, work, seed) for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(simulate, folders))
    return collect(list(zip(folders, logs)), names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="freshmc",
                                     description="Reruns one of signoff's Monte Carlo sample decks with other seeds "
                                                 "and prints sigma/mean of each named figure.")
    parser.add_argument("sample", help="a sample folder of a signoff run, holding run.sp and cells.spice")
    parser.add_argument("work", help="an empty folder for the runs")
    parser.add_argument("--first", type=int, required=True, help="first seed")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, one thread each")
    parser.add_argument("--figure", action="append", required=True, help="a figure the deck prints")
    args = parser.parse_args(argv)
    try:
        if args.count < 2 or args.jobs < 1:
            raise FreshError("--count must be at least 2 and --jobs at least 1")
        result = run(args.sample, args.work, args.first, args.count, args.jobs, args.figure)
    except (FreshError, OSError, subprocess.TimeoutExpired) as error:
        print(f"freshmc: {error}", file=sys.stderr)
        return 1
    last = args.first + args.count - 1
    for name, value in result.items():
        print(f"{name}: sigma/mean {100 * value:.3f} % over {args.count} samples, seeds {args.first} to {last}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
