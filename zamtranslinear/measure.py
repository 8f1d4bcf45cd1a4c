import math
import sys
from pathlib import Path

import numpy

from zamtranslinear import benches

BAND = 0.01
HALF = 0.5


class MeasureError(Exception):
    pass


# WAVEFORM FILES
def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise MeasureError(f"{path}: header {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")

    columns = numpy.array(rows).T
    if numpy.any(numpy.diff(columns[0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not rise on every row")
    return columns


def covered(time, start, stop, max_gap):
    # Tolerate the rounding of the printed time column.
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"data span {time[0]:.6g} to {time[-1]:.6g} s, needed {start:.6g} to {stop:.6g} s")
    inside = (time >= start) & (time <= stop)
    gaps = numpy.diff(numpy.concatenate(([start], time[inside], [stop])))
    if gaps.max() > max_gap:
        raise MeasureError(f"a {gaps.max():.3g} s gap between samples in {start:.6g} to {stop:.6g} s")


def clipped(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return grid, numpy.interp(grid, time, value)


def mean(time, value, start, stop):
    grid, level = clipped(time, value, start, stop)
    return float(numpy.sum((level[1:] + level[:-1]) / 2 * numpy.diff(grid)) / (stop - start))


# RIPPLE
def ripple_pct(time, value, start, stop, max_gap):
    covered(time, start, stop, max_gap)
    _, level = clipped(time, value, start, stop)
    average = mean(time, value, start, stop)
    if average <= 0:
        raise MeasureError(f"mean output {average:.4g} A in the window")
    return 100 * (level.max() - level.min()) / average


# SUPPLY SHIFT
def shift_pct(sweep, value, expected, nominal):
    if len(sweep) != len(expected) or numpy.any(numpy.abs(sweep - expected) > 1e-6):
        raise MeasureError(f"sweep {list(sweep)} is not {list(expected)}")
    at_nominal = value[numpy.abs(sweep - nominal) < 1e-6]
    if len(at_nominal) != 1:
        raise MeasureError(f"no single sweep point at {nominal} V")
    if at_nominal[0] <= 0:
        raise MeasureError(f"output {at_nominal[0]:.4g} A at {nominal} V")
    return 100 * (value.max() - value.min()) / at_nominal[0]


# SETTLING
def settle_time(time, value, edge, stop, final):
    band = BAND * abs(final)
    grid, level = clipped(time, value, edge, stop)
    deviation = level - final
    outside = numpy.flatnonzero(numpy.abs(deviation) > band)
    if len(outside) == 0:
        raise MeasureError(f"output never leaves the band after the edge at {edge:.6g} s")
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasureError(f"output outside the band at {stop:.6g} s")

    # Crossing of the band edge on the side where the output last was.
    limit = math.copysign(band, deviation[last])
    fraction = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
    return grid[last] + fraction * (grid[last + 1] - grid[last]) - edge


def step_settling(time, value, edges, segment, window, max_gap):
    """Settling time of each edge in seconds. edges holds (time, ideal output before and after) in s and A."""
    if edges[0][0] < window:
        raise MeasureError("no final-value window before the first edge")
    covered(time, edges[0][0] - window, edges[-1][0] + segment, max_gap)
    previous = mean(time, value, edges[0][0] - window, edges[0][0])

    times = []
    for edge, before, after in edges:
        end = edge + segment
        final = mean(time, value, end - window, end)
        expected = after - before
        moved = final - previous
        if expected == 0 or moved / expected < HALF:
            raise MeasureError(f"edge at {edge:.6g} s: output moved {moved:.4g} A, expected {expected:.4g} A")
        settled = settle_time(time, value, edge, end, final)
        if settled > segment - window:
            raise MeasureError(f"edge at {edge:.6g} s: not settled before the final-value window")
        times.append(settled)
        previous = final
    return times


# START-UP
def startup_time(time, value, stop, window, max_gap, ideal):
    """Time in seconds from the start of the supply ramp after which the output stays in the band."""
    covered(time, 0.0, stop, max_gap)
    final = mean(time, value, stop - window, stop)
    if final < HALF * ideal:
        raise MeasureError(f"final output {final:.4g} A, under half the ideal {ideal:.4g} A")
    settled = settle_time(time, value, 0.0, stop, final)
    if settled > stop - window:
        raise MeasureError(f"output not settled before the final-value window at {stop - window:.6g} s")
    return settled


# RAIL RIPPLE
def swing_mv(time, value, start, stop, max_gap):
    covered(time, start, stop, max_gap)
    _, level = clipped(time, value, start, stop)
    return 1000 * (level.max() - level.min())


# COMMANDS
def step_figures(path, block=benches.DIVIDER):
    time, value = read_table(path, ("time", "iout"))
    edges = [(edge["time_us"] * 1e-6, block.ideal(edge["before"]) * 1e-9, block.ideal(edge["after"]) * 1e-9)
             for edge in benches.step_edges(block)]
    times = step_settling(time, value, edges, benches.STEP_SEGMENT_US * 1e-6, benches.STEP_WINDOW_US * 1e-6,
                          2 * benches.STEP_MAX_STEP_NS * 1e-9)
    return [("settle_us", settled * 1e6) for settled in times]


def psr_point_figures(path, block=benches.DIVIDER):
    """Ripple of the output and of each rail in one point's waveform file."""
    time, value, *rails = read_table(path, ("time", "iout", *(column for column, _ in block.rails)))
    stop = benches.PSR_STOP_US * 1e-6
    start = stop - benches.PSR_WINDOW_US * 1e-6
    max_gap = 1e-6 / benches.PSR_FREQUENCY_MHZ / 20
    try:
        figures = [("ripple_pct", ripple_pct(time, value, start, stop, max_gap))]
        for (_, name), rail in zip(block.rails, rails):
            figures.append((name, swing_mv(time, rail, start, stop, max_gap)))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return figures


def psr_figures(folder, block=benches.DIVIDER):
    """The figures of every point of the psr bench, in the bench's point order, from psr_LABEL.txt in folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")
    figures = []
    for label, _ in benches.psr_points(block):
        figures += psr_point_figures(folder / f"psr_{label}.txt", block)
    return figures


def first_column(path):
    """Name of the first column of a table, or None where the file holds no line."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    return lines[0].split()[0] if lines else None


def staircase_rows(time, count, hold):
    """Row of each level of a staircase read at (k + 1)*hold, from a linearized transient."""
    rows = []
    for k in range(count):
        at = numpy.flatnonzero(numpy.abs(time - (k + 1) * hold) < 1e-3 * hold)
        if len(at) != 1:
            raise MeasureError(f"no single row at {(k + 1) * hold * 1e6:g} us")
        rows.append(at[0])
    return rows


def supply_figures(path, block=benches.DIVIDER):
    """The shift from a dc sweep of vdd (v-sweep, iout) or a staircase of vdd in a transient (time, vdd_v, iout)."""
    count = round((benches.SUPPLY_STOP_V - benches.SUPPLY_START_V) / benches.SUPPLY_STEP_V) + 1
    expected = benches.SUPPLY_START_V + benches.SUPPLY_STEP_V * numpy.arange(count)
    if first_column(path) == "time":
        time, supply, value = read_table(path, ("time", "vdd_v", "iout"))
        rows = staircase_rows(time, count, benches.STAIR_HOLD_US * 1e-6)
        sweep, value = supply[rows], value[rows]
    else:
        sweep, value = read_table(path, ("v-sweep", "iout"))
    return [("shift_pct", shift_pct(sweep, value, expected, benches.SUPPLY_NOMINAL_V))]


def startup_figures(path, block=benches.HMEAN):
    time, value, _ = read_table(path, ("time", "iout", "vq"))
    ideal = block.ideal(dict.fromkeys(block.inputs, benches.HMEAN_INPUT_NA)) * 1e-9
    settled = startup_time(time, value, benches.STARTUP_STOP_US * 1e-6, benches.STARTUP_WINDOW_US * 1e-6,
                           2 * benches.STARTUP_MAX_STEP_NS * 1e-9, ideal)
    return [("startup_us", settled * 1e6)]


COMMANDS = {"step": step_figures, "psr": psr_figures, "supply": supply_figures, "startup": startup_figures}
USAGE = (f"usage: python -m zamtranslinear.measure [--block {'|'.join(benches.BLOCKS)}] {'|'.join(COMMANDS)} FILE"
         " (for psr, the folder of its point files)")


def main(argv):
    options = {}
    if argv[:1] == ["--block"]:
        if len(argv) < 2 or argv[1] not in benches.BLOCKS:
            print(USAGE, file=sys.stderr)
            return 2
        options["block"] = benches.BLOCKS[argv[1]]
        argv = argv[2:]
    if len(argv) != 2 or argv[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[0]](argv[1], **options)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
