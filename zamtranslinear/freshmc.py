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
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b.*", re.I | re.M)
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
    where = Path(folder) / "run.log"
    where.write_text(log)
    error = ERROR_LINE.search(log)
    if result.returncode != 0 or error:
        said = f", {error[0].strip()!r}" if error else ""
        raise FreshError(f"{where}: ngspice failed (exit {result.returncode}{said})")
    return log


def sample_figures(log, names, where):
    found = figures(log, where)
    missing = [name for name in names if name not in found]
    if missing:
        raise FreshError(f"{where}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def sigma_over_mean(values):
    if len(values) < 2:
        raise FreshError(f"{len(values)} samples, at least two are needed for a sigma")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise FreshError(f"mean {mean:g} is not positive")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return math.sqrt(variance) / mean


def spread(samples, names):
    return {name: sigma_over_mean([found[name] for found in samples.values()]) for name in names}


# RUNS
def run(sample, work, first, count, jobs, names):
    seeds = range(first, first + count)
    folders = [prepare(sample, work, seed) for seed in seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [(seed, folder, pool.submit(simulate, folder)) for seed, folder in zip(seeds, folders)]

    # A failed seed is voided and the rest still count. A missing ngspice or a time-out is
    # no FreshError and stops the whole run.
    samples, voided = {}, {}
    for seed, folder, future in pending:
        try:
            samples[seed] = sample_figures(future.result(), names, folder / "run.log")
        except FreshError as error:
            voided[seed] = str(error)
    return samples, voided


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
        samples, voided = run(args.sample, args.work, args.first, args.count, args.jobs, args.figure)
        for seed, reason in voided.items():
            print(f"freshmc: seed {seed} voided, {reason}", file=sys.stderr)
        result = spread(samples, args.figure)
    except (FreshError, OSError, subprocess.TimeoutExpired) as error:
        print(f"freshmc: {error}", file=sys.stderr)
        return 1

    last = args.first + args.count - 1
    over = f"{len(samples)} of {args.count}" if voided else f"{args.count}"
    less = f", voided seeds {', '.join(str(seed) for seed in voided)}" if voided else ""
    for name, value in result.items():
        print(f"{name}: sigma/mean {100 * value:.3f} % over {over} samples, seeds {args.first} to {last}{less}")
    if voided:
        print(f"freshmc: {len(voided)} of {args.count} seeds voided, the figures are over the other {len(samples)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
