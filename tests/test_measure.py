import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from zamtranslinear import benches, measure
from zamtranslinear.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NA = 1e-9
NS = 1e-9
US = 1e-6


def write_table(path, header, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(f" {header}\n{rows}\n")
    return path


# STEP WAVEFORMS
def step_schedule():
    return [(edge["time_us"] * US, benches.ideal_out_na(edge["before"]) * NA, benches.ideal_out_na(edge["after"]) * NA)
            for edge in benches.step_edges()]


def single_pole(time, tau, levels=None):
    """Output of a single pole driven by the ideal output of each edge, from 30 nA."""
    schedule = step_schedule()
    levels = levels or [after for _, _, after in schedule]
    value = numpy.full_like(time, benches.I3_NA * NA)
    for (edge, _, _), level in zip(schedule, levels):
        after = time >= edge
        start = numpy.interp(edge, time, value)
        value[after] = level + (start - level) * numpy.exp(-(time[after] - edge) / tau)
    return value


def step_time():
    stop = benches.step_stop_us() * US
    return numpy.linspace(0, stop, round(stop / (10 * NA)) + 1)


def settle(time, value):
    return measure.step_settling(time, value, step_schedule(), benches.STEP_SEGMENT_US * US,
                                 benches.STEP_WINDOW_US * US, 40 * NA)


def two_slope(time, schedule, knee, flat):
    """Straight to 4 % of each step at knee after the edge, then straight to the level at flat."""
    value = numpy.full_like(time, schedule[0][1])
    for edge, _, level in schedule:
        start = numpy.interp(edge, time, value)
        share = numpy.interp(time - edge, [0, knee, flat], [1, 0.04, 0])
        value[time >= edge] = (level + (start - level) * share)[time >= edge]
    return value


def test_single_pole_against_time_constants():
    time = step_time()
    tau = 1 * US
    rise, fall, rise_again, fall_again = settle(time, single_pole(time, tau))

    # band is 1 % of the final value: ln(50) on the way up, ln(100) on the way down
    assert rise / tau == pytest.approx(math.log(50), abs=0.01)
    assert fall / tau == pytest.approx(math.log(100), abs=0.01)
    assert rise_again == pytest.approx(rise, abs=2 * NA)
    assert fall_again == pytest.approx(fall, abs=2 * NA)


def test_cli_reads_the_bench_schedule(tmp_path):
    time = step_time()
    path = write_table(tmp_path / "step.txt", "time iout", [time, single_pole(time, 2 * US)])
    figures = measure.step_figures(path)
    assert [name for name, _ in figures] == ["settle_us"] * 4
    assert figures[1][1] == pytest.approx(2 * math.log(100), abs=0.02)


# The band is 2 % of a 30 nA rise and 1 % of a 30 nA fall, so the output crosses it halfway and three
# quarters along the slow slope, 7 ns past a sample. The trace is written at run time because the bench's
# 205 us at 40 ns spacing needs over 5000 rows.
def test_step_figures_between_samples(tmp_path):
    time = step_time()
    value = two_slope(time, step_schedule(), 1.007 * US, 2.007 * US)
    path = write_table(tmp_path / "step.txt", "time iout", [time, value])
    expected = [1.507, 1.757, 1.507, 1.757]
    assert measure.step_figures(path) == [("settle_us", pytest.approx(settled, abs=1e-4)) for settled in expected]


@pytest.mark.parametrize("share, fails", [(0.5001, False), (0.4999, True)])
def test_step_figures_half_step_rule(tmp_path, share, fails):
    time = step_time()
    levels = [30 * NA + share * 30 * NA, 30 * NA, 60 * NA, 30 * NA]
    path = write_table(tmp_path / "step.txt", "time iout", [time, single_pole(time, 1 * US, levels)])
    if fails:
        with pytest.raises(MeasureError, match="edge at 2e-05 s: output moved"):
            measure.step_figures(path)
    else:
        assert len(measure.step_figures(path)) == 4


def test_half_step_rule_either_side():
    time = step_time()
    ideal = [60 * NA, 30 * NA, 60 * NA, 30 * NA]
    just_over = [30 * NA + 0.5001 * 30 * NA] + ideal[1:]
    just_under = [30 * NA + 0.4999 * 30 * NA] + ideal[1:]

    assert len(settle(time, single_pole(time, 1 * US, just_over))) == 4
    with pytest.raises(MeasureError, match="moved"):
        settle(time, single_pole(time, 1 * US, just_under))


def test_step_the_wrong_way_fails():
    time = step_time()
    with pytest.raises(MeasureError, match="moved"):
        settle(time, single_pole(time, 1 * US, [20 * NA, 30 * NA, 60 * NA, 30 * NA]))


def test_unsettled_edge_fails():
    time = step_time()
    value = single_pole(time, 1 * US)
    late = (time > 67 * US) & (time < 68 * US)
    value[late] *= 1.05
    with pytest.raises(MeasureError, match="not settled"):
        settle(time, value)


def test_short_waveform_fails():
    time = step_time()
    keep = time < 200 * US
    with pytest.raises(MeasureError, match="span"):
        settle(time[keep], single_pole(time, 1 * US)[keep])


def test_sparse_waveform_fails():
    time = step_time()[::10]
    with pytest.raises(MeasureError, match="gap"):
        settle(time, single_pole(time, 1 * US))


# The bench's 20 ns maximum step allows 40 ns between samples. Three samples go at 100 us, and the one before
# the hole is moved by 0.1 ns either way.
@pytest.mark.parametrize("gap, fails", [(39.9, False), (40.1, True)])
def test_step_figures_sample_gap(tmp_path, gap, fails):
    time = step_time()
    index = numpy.searchsorted(time, 100 * US)
    time = numpy.delete(time, [index + 1, index + 2, index + 3])
    time[index] += (40 - gap) * NS
    path = write_table(tmp_path / "step.txt", "time iout", [time, single_pole(time, 1 * US)])
    if fails:
        with pytest.raises(MeasureError, match=r"^a 4\.01e-08 s gap between samples in 1\.5e-05 to 0\.00022 s$"):
            measure.step_figures(path)
    else:
        assert len(measure.step_figures(path)) == 4


# SHORT SCHEDULE
SHORT_EDGES = [(2 * US, 30 * NA, 60 * NA), (6 * US, 60 * NA, 30 * NA)]


def settle_case():
    time = numpy.linspace(0, 10 * US, 41)
    return time, two_slope(time, SHORT_EDGES, 0.55 * US, 1.55 * US)


def settle_short(time, value, window=1 * US):
    return measure.step_settling(time, value, SHORT_EDGES, 4 * US, window, 0.3 * US)


def short_case():
    return measure.read_table(CASES / "measure_settle.txt", ("time", "iout"))


def test_settling_between_samples():
    rise, fall = settle_short(*short_case())
    assert rise == pytest.approx(1.05 * US, abs=0.1 * NS)
    assert fall == pytest.approx(1.30 * US, abs=0.1 * NS)


@pytest.mark.parametrize("window, fails", [(2 * US, False), (2.01 * US, True)])
def test_final_value_window_before_the_first_edge(window, fails):
    if fails:
        with pytest.raises(MeasureError, match="no final-value window"):
            settle_short(*short_case(), window)
    else:
        assert len(settle_short(*short_case(), window)) == 2


def test_data_must_reach_back_a_window_before_the_first_edge():
    time, value = short_case()
    keep = time >= 1.25 * US
    with pytest.raises(MeasureError, match="span"):
        settle_short(time[keep], value[keep])


# BAND EDGE
def flat_after(settled_at, final=60 * NA):
    time = numpy.linspace(0, 40 * US, 4001)
    value = numpy.where(time < settled_at, final * 0.5, final)
    return time, value


@pytest.mark.parametrize("side", [1, -1])
def test_hair_outside_the_band_counts(side):
    time, value = flat_after(2.005 * US)
    blip = 799
    value[blip] = 60 * NA * (1 + side * 0.01 * 1.0001)
    settled = measure.settle_time(time, value, 0.0, 40 * US, 60 * NA)
    assert time[blip] < settled < time[blip + 1]


@pytest.mark.parametrize("side", [1, -1])
def test_hair_inside_the_band_does_not(side):
    time, value = flat_after(2.005 * US)
    blip = 799
    value[blip] = 60 * NA * (1 + side * 0.01 * 0.9999)
    settled = measure.settle_time(time, value, 0.0, 40 * US, 60 * NA)
    assert time[200] < settled < time[201]


@pytest.mark.parametrize("early, late", [(0.05, 0.015), (0.015, 0.05)])
def test_last_excursion_wins_in_either_order(early, late):
    time, value = flat_after(1.005 * US)
    value[300:350] = 60 * NA * (1 + early)
    value[600:650] = 60 * NA * (1 - late)
    settled = measure.settle_time(time, value, 0.0, 40 * US, 60 * NA)
    assert time[649] < settled < time[650]


def test_never_outside_fails():
    time = numpy.linspace(0, 40 * US, 4001)
    value = numpy.full_like(time, 60 * NA)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_time(time, value, 0.0, 40 * US, 60 * NA)


def test_outside_at_the_end_fails():
    time, value = flat_after(2.005 * US)
    value[-1] = 61 * NA
    with pytest.raises(MeasureError, match="outside the band"):
        measure.settle_time(time, value, 0.0, 40 * US, 60 * NA)


# RIPPLE
def sine(amplitude=0.3 * NA, stop=40 * US, step=5 * NA):
    time = numpy.arange(0, stop + step / 2, step)
    return time, 30 * NA + amplitude * numpy.sin(2 * math.pi * 1e6 * time)


def psr_case():
    """The bench's ripple window with 0.3 nA at 1 MHz on 30 nA, every 25 ns."""
    index = numpy.arange(201)
    time = (benches.PSR_STOP_US - benches.PSR_WINDOW_US) * US + index * 25 * NS
    return time, 30 * NA + 0.3 * NA * numpy.sin(2 * math.pi * index / 40)


def test_psr_figures_known_ripple():
    assert measure.psr_point_figures(CASES / "measure_psr.txt") == [("ripple_pct", pytest.approx(2.0, rel=1e-6))]


@pytest.mark.parametrize("dropped", [(2, 3), (3, 2)])
def test_psr_reports_the_widest_gap(tmp_path, dropped):
    time, value = psr_case()
    keep = numpy.ones(len(time), dtype=bool)
    keep[40:40 + dropped[0]] = False
    keep[120:120 + dropped[1]] = False
    path = write_table(tmp_path / "psr.txt", "time iout", [time[keep], value[keep]])
    with pytest.raises(MeasureError, match="psr.txt: a 1e-07 s gap"):
        measure.psr_point_figures(path)


# RIPPLE OVER THE INPUT RANGE
def psr_folder(folder, amplitudes, block=benches.DIVIDER, columns="time iout"):
    """One point file for each psr point, with the given ripple amplitude in nA on 30 nA."""
    folder.mkdir(exist_ok=True)
    time, _ = psr_case()
    phase = 2 * math.pi * numpy.arange(len(time)) / 40
    for (label, _), amplitude in zip(block.psr_points, amplitudes):
        value = 30 * NA + amplitude * NA * numpy.sin(phase)
        extra = [2.0 + 0.001 * numpy.sin(phase), 1.3 + 0.0005 * numpy.cos(phase)] if block.rails else []
        write_table(folder / f"psr_{label}.txt", columns, [time, value, *extra])
    return folder


def test_psr_points_hold_both_ends_and_the_skewed_points():
    levels = [levels for _, levels in benches.PSR_POINTS]
    assert (5, 5) in levels and (100, 100) in levels and (5, 100) in levels and (100, 5) in levels
    levels = [levels for _, levels in benches.HMEAN_PSR_POINTS]
    assert (5, 5, 5) in levels and (100, 100, 100) in levels and (100, 5, 5) in levels and (5, 100, 100) in levels


@pytest.mark.parametrize("amplitudes", [(0.3, 0.6, 0.15, 0.45, 0.75), (0.75, 0.45, 0.15, 0.6, 0.3)])
def test_psr_figures_every_point_in_the_bench_order(tmp_path, amplitudes):
    folder = psr_folder(tmp_path / "run", amplitudes)
    figures = measure.psr_figures(folder)
    assert [name for name, _ in figures] == ["ripple_pct"] * len(benches.PSR_POINTS)
    # peak-to-peak over the 30 nA mean: 2 * amplitude / 30 nA
    assert [value for _, value in figures] == [pytest.approx(200 * amplitude / 30, rel=1e-6) for amplitude in amplitudes]


def test_psr_figures_just_past_the_row(tmp_path):
    # 0.3 nA and 0.3015 nA of amplitude on 30 nA: 2 % and 2.01 % peak-to-peak
    folder = psr_folder(tmp_path / "run", (0.3, 0.3015, 0.3, 0.3, 0.3))
    values = [value for _, value in measure.psr_figures(folder)]
    assert values[0] == pytest.approx(2.0, rel=1e-6)
    assert values[1] == pytest.approx(2.01, rel=1e-6) and values[1] > 2


def test_psr_figures_fail_on_a_missing_point(tmp_path):
    folder = psr_folder(tmp_path / "run", (0.3,) * 5)
    (folder / "psr_5_5.txt").unlink()
    with pytest.raises(MeasureError, match="psr_5_5.txt: no such file"):
        measure.psr_figures(folder)


def test_psr_figures_fail_on_a_garbled_point(tmp_path):
    folder = psr_folder(tmp_path / "run", (0.3,) * 5)
    path = folder / "psr_100_5.txt"
    path.write_text(path.read_text().replace("e-08", "e-O8", 1))
    with pytest.raises(MeasureError, match="psr_100_5.txt:2: not a number"):
        measure.psr_figures(folder)


def test_psr_figures_fail_on_a_short_point(tmp_path):
    folder = psr_folder(tmp_path / "run", (0.3,) * 5)
    path = folder / "psr_100_100.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(MeasureError, match="psr_100_100.txt: data span"):
        measure.psr_figures(folder)


def test_psr_figures_need_a_folder(tmp_path):
    with pytest.raises(MeasureError, match="not a folder"):
        measure.psr_figures(tmp_path / "missing")
    with pytest.raises(MeasureError, match="not a folder"):
        measure.psr_figures(CASES / "measure_psr.txt")


def test_psr_command_prints_every_point(tmp_path, capsys):
    folder = psr_folder(tmp_path / "run", (0.3, 0.6, 0.15, 0.45, 0.75))
    assert measure.main(["psr", str(folder)]) == 0
    assert capsys.readouterr().out == "ripple_pct = 2\nripple_pct = 4\nripple_pct = 1\nripple_pct = 3\nripple_pct = 5\n"
    (folder / "psr_30_30.txt").unlink()
    assert measure.main(["psr", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "psr_30_30.txt: no such file" in captured.err and captured.out == ""


def test_known_sine():
    time, value = sine()
    assert measure.ripple_pct(time, value, 35 * US, 40 * US, 50 * NA) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("high, low", [(36 * US, 38 * US), (38 * US, 36 * US)])
def test_ripple_extremes_in_either_order(high, low):
    time, value = sine(amplitude=0.0)
    value[numpy.argmin(abs(time - high))] = 31 * NA
    value[numpy.argmin(abs(time - low))] = 29.5 * NA
    assert measure.ripple_pct(time, value, 35 * US, 40 * US, 50 * NA) == pytest.approx(5.0, rel=1e-3)


def test_ripple_ignores_what_precedes_the_window():
    time, value = sine()
    value[numpy.argmin(abs(time - 34.9 * US))] = 40 * NA
    assert measure.ripple_pct(time, value, 35 * US, 40 * US, 50 * NA) == pytest.approx(2.0, rel=1e-3)


# print rounding of the time column, in a window that does not start at 0
@pytest.mark.parametrize("end", ["start", "stop"])
@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_ripple_window_rounding(end, short, fails):
    start, stop = 35 * US, 40 * US
    time = numpy.linspace(start, stop, 1001)
    if end == "start":
        time[0] = start + short * (stop - start)
    else:
        time[-1] = stop - short * (stop - start)
    value = numpy.full_like(time, 30 * NA)
    if fails:
        with pytest.raises(MeasureError, match="^data span .* s, needed 3.5e-05 to 4e-05 s$"):
            measure.ripple_pct(time, value, start, stop, 50 * NA)
    else:
        assert measure.ripple_pct(time, value, start, stop, 50 * NA) == 0


def test_ripple_window_past_the_data_fails():
    time, value = sine(stop=39 * US)
    with pytest.raises(MeasureError, match="span"):
        measure.ripple_pct(time, value, 35 * US, 40 * US, 50 * NA)


def test_ripple_unresolved_sine_fails():
    time, value = sine(step=100 * NA)
    with pytest.raises(MeasureError, match="gap"):
        measure.ripple_pct(time, value, 35 * US, 40 * US, 50 * NA)


@pytest.mark.parametrize("offset", [30 * NA, 31 * NA])
def test_ripple_without_output_fails(offset):
    time, value = sine(amplitude=0.0)
    with pytest.raises(MeasureError, match="mean"):
        measure.ripple_pct(time, value - offset, 35 * US, 40 * US, 50 * NA)


# SUPPLY SHIFT
SWEEP = 3.0 + 0.05 * numpy.arange(13)


@pytest.mark.parametrize("order", [1, -1])
def test_shift_extremes_in_either_order(order):
    value = numpy.full(13, 30 * NA)
    value[1 if order > 0 else 11] = 30.3 * NA
    value[11 if order > 0 else 1] = 29.85 * NA
    assert measure.shift_pct(SWEEP, value, SWEEP, 3.3) == pytest.approx(1.5)


def test_shift_normalised_at_nominal():
    value = numpy.linspace(29 * NA, 31 * NA, 13)
    value[6] = 25 * NA
    assert measure.shift_pct(SWEEP, value, SWEEP, 3.3) == pytest.approx(100 * 6 / 25)


def test_supply_figures_known_shift():
    assert measure.supply_figures(CASES / "measure_supply.txt") == [("shift_pct", pytest.approx(0.6))]


@pytest.mark.parametrize("name", ["measure_supply_extra_point.txt", "measure_supply_missing_point.txt"])
def test_supply_sweep_of_wrong_length_fails(name):
    with pytest.raises(MeasureError, match="is not"):
        measure.supply_figures(CASES / name)


# STAIRCASE OF VDD
def write_staircase(path, rows):
    path.write_text(" time vdd_v iout\n" + "".join(f" {time:.10e} {vdd:.10e} {iout:.10e}\n" for time, vdd, iout in rows))
    return path


def staircase(rising=True, skip=None, off=None):
    """A linearized transient on a 200 us grid: level k of vdd read at (k + 1)*200 us, iout 30 to 30.18 nA."""
    rows = [(0.0, 3.3, 30 * NA)]
    for k in range(13):
        if k == skip:
            continue
        share = k / 12 if rising else 1 - k / 12
        vdd = 3.0 + 0.05 * k + (off if k == 6 and off else 0.0)
        rows.append(((k + 1) * 200e-6, vdd, 30 * NA * (1 + 0.006 * share)))
    return rows


@pytest.mark.parametrize("rising", [True, False])
def test_supply_staircase_known_shift(tmp_path, rising):
    path = write_staircase(tmp_path / "supply.txt", staircase(rising))
    nominal = 30 * (1 + 0.006 * (0.5 if rising else 0.5))
    assert measure.supply_figures(path) == [("shift_pct", pytest.approx(100 * 0.006 * 30 / nominal))]


def test_supply_staircase_missing_level_fails(tmp_path):
    path = write_staircase(tmp_path / "supply.txt", staircase(skip=12))
    with pytest.raises(MeasureError, match="no single row at 2600 us"):
        measure.supply_figures(path)


@pytest.mark.parametrize("off, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_supply_staircase_level_off_its_value(tmp_path, off, fails):
    path = write_staircase(tmp_path / "supply.txt", staircase(off=off))
    if fails:
        with pytest.raises(MeasureError, match="is not"):
            measure.supply_figures(path)
    else:
        measure.supply_figures(path)


def test_supply_staircase_garbled_header_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(write_staircase(path, staircase()).read_text().replace("vdd_v", "vdd"))
    with pytest.raises(MeasureError, match="header"):
        measure.supply_figures(path)


def test_supply_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.supply_figures(tmp_path / "absent.txt")


# print rounding of the sweep column
@pytest.mark.parametrize("error, fails", [(0.9e-6, False), (-0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_sweep_point_tolerance(error, fails):
    sweep = SWEEP.copy()
    sweep[3] += error
    if fails:
        with pytest.raises(MeasureError, match="sweep"):
            measure.shift_pct(sweep, numpy.full(13, 30 * NA), SWEEP, 3.3)
    else:
        assert measure.shift_pct(sweep, numpy.full(13, 30 * NA), SWEEP, 3.3) == 0


@pytest.mark.parametrize("error", [0.5e-6, -0.5e-6, 0.9e-6, -0.9e-6])
def test_nominal_point_off_by_print_rounding(error):
    sweep = SWEEP.copy()
    sweep[6] += error
    value = numpy.linspace(29 * NA, 31 * NA, 13)
    value[6] = 25 * NA
    assert measure.shift_pct(sweep, value, SWEEP, 3.3) == pytest.approx(100 * 6 / 25)


@pytest.mark.parametrize("nominal", [3.3 + 1.1e-6, 3.3 - 1.1e-6])
def test_nominal_just_off_every_point_fails(nominal):
    with pytest.raises(MeasureError, match=f"^no single sweep point at {nominal} V$"):
        measure.shift_pct(SWEEP, numpy.full(13, 30 * NA), SWEEP, nominal)


def test_shift_short_sweep_fails():
    with pytest.raises(MeasureError, match="sweep"):
        measure.shift_pct(SWEEP[:12], numpy.full(12, 30 * NA), SWEEP, 3.3)


def test_shift_missing_nominal_fails():
    with pytest.raises(MeasureError, match="3.3"):
        measure.shift_pct(SWEEP, numpy.full(13, 30 * NA), SWEEP, 3.33)


def test_shift_without_output_fails():
    with pytest.raises(MeasureError, match="output"):
        measure.shift_pct(SWEEP, numpy.zeros(13), SWEEP, 3.3)


# INPUT FILES
@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time iout\n", "rows"),
    (" time iout\n0 1e-8\n", "rows"),
    (" time out\n0 1e-8\n1 1e-8\n", "header"),
    (" time iout\n0 1e-8\n1 garbage\n", "not a number"),
    (" time iout\n0 1e-8\n1 1e-8 7\n", "columns"),
    (" time iout\n0 1e-8\n1 nan\n", "finite"),
    (" time iout\n0 1e-8\n1 1e-8\n1 1e-8\n", "rise"),
    (" time iout\n0 1e-8\n2 1e-8\n1 1e-8\n", "rise"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ("time", "iout"))


def test_first_data_row_is_line_two(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time iout\n0 garbage\n1 1e-8\n2 1e-8\n")
    with pytest.raises(MeasureError, match="wave.txt:2: not a number"):
        measure.read_table(path, ("time", "iout"))


# measure_psr.txt and measure_settle.txt were written once by write_table from these generators.
@pytest.mark.parametrize("name, generator", [("measure_psr.txt", psr_case), ("measure_settle.txt", settle_case)])
def test_cases_match_their_generators(name, generator):
    numpy.testing.assert_allclose(measure.read_table(CASES / name, ("time", "iout")), generator(), rtol=1e-10)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", ("time", "iout"))


@pytest.mark.parametrize("command", sorted(measure.COMMANDS))
def test_command_fails_without_data(tmp_path, command):
    result = subprocess.run([sys.executable, "-m", "zamtranslinear.measure", command, str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("command", sorted(measure.COMMANDS))
def test_command_fails_on_garbled_data(tmp_path, command):
    path = tmp_path / "garbled.txt"
    path.write_text("Error: no such vector iout\n")
    assert measure.main([command, str(path)]) == 1


def test_command_error_names_the_bench(capsys):
    assert measure.main(["supply", str(CASES / "measure_supply_missing_point.txt")]) == 1
    assert capsys.readouterr().err.startswith("measure supply: sweep")


def test_command_needs_a_known_name():
    assert measure.main(["ripple"]) == 2
    assert measure.main(["nosuch", "file"]) == 2


# FILTER STEPS
def hmean_schedule():
    ideal = benches.HMEAN.ideal
    return [(edge["time_us"] * US, ideal(edge["before"]) * NA, ideal(edge["after"]) * NA)
            for edge in benches.step_edges(benches.HMEAN)]


def test_hmean_schedule_by_hand():
    # all three inputs to 60 nA and back, then x1 alone: 3/(1/60 + 2/30) = 36 nA
    assert hmean_schedule() == [(20 * US, pytest.approx(30 * NA), pytest.approx(60 * NA)),
                                (70 * US, pytest.approx(60 * NA), pytest.approx(30 * NA)),
                                (120 * US, pytest.approx(30 * NA), pytest.approx(36 * NA)),
                                (170 * US, pytest.approx(36 * NA), pytest.approx(30 * NA))]


def hmean_single_pole(time, tau):
    value = numpy.full_like(time, 30 * NA)
    for edge, _, level in hmean_schedule():
        after = time >= edge
        start = numpy.interp(edge, time, value)
        value[after] = level + (start - level) * numpy.exp(-(time[after] - edge) / tau)
    return value


def test_hmean_step_figures_against_time_constants(tmp_path):
    time = step_time()
    path = write_table(tmp_path / "step.txt", "time iout", [time, hmean_single_pole(time, 1 * US)])

    # 30 nA into 0.6 nA, 30 nA into 0.3 nA, 6 nA into 0.36 nA and 6 nA into 0.3 nA
    expected = [math.log(50), math.log(100), math.log(6 / 0.36), math.log(20)]
    figures = measure.step_figures(path, benches.HMEAN)
    assert [name for name, _ in figures] == ["settle_us"] * 4
    assert [settled for _, settled in figures] == pytest.approx(expected, abs=0.01)


def test_divider_schedule_fails_on_a_filter_trace(tmp_path):
    # Under the divider's edges the third edge is i2 to 60 nA, which the filter's x1 step moves by 6 nA only.
    time = step_time()
    path = write_table(tmp_path / "step.txt", "time iout", [time, hmean_single_pole(time, 1 * US)])
    with pytest.raises(MeasureError, match="edge at 0.00012 s: output moved"):
        measure.step_figures(path)


# FILTER RIPPLE
def hmean_psr_case(vq_mv=2.0, cb_mv=0.5):
    time, value = psr_case()
    phase = 2 * math.pi * numpy.arange(len(time)) / 40
    return time, value, 2.0 + vq_mv / 1000 * numpy.sin(phase), 1.3 + cb_mv / 1000 * numpy.cos(phase)


def test_hmean_psr_figures(tmp_path):
    path = write_table(tmp_path / "psr.txt", "time iout vq cb", hmean_psr_case())
    assert measure.psr_point_figures(path, benches.HMEAN) == [
        ("ripple_pct", pytest.approx(2.0, rel=1e-6)),
        ("vq_ripple_mv", pytest.approx(4.0, rel=1e-6)),
        ("cb_ripple_mv", pytest.approx(1.0, rel=1e-6)),
    ]


def test_hmean_psr_reads_the_columns_by_name(tmp_path):
    time, value, vq, cb = hmean_psr_case()
    path = write_table(tmp_path / "psr.txt", "time iout cb vq", [time, value, cb, vq])
    with pytest.raises(MeasureError, match="header"):
        measure.psr_point_figures(path, benches.HMEAN)


def test_hmean_psr_on_a_divider_file_fails():
    with pytest.raises(MeasureError, match="header"):
        measure.psr_point_figures(CASES / "measure_psr.txt", benches.HMEAN)


def test_hmean_psr_figures_every_point(tmp_path):
    folder = psr_folder(tmp_path / "run", (0.3, 0.6, 0.15, 0.45, 0.75), benches.HMEAN, "time iout vq cb")
    figures = measure.psr_figures(folder, benches.HMEAN)
    assert [name for name, _ in figures] == ["ripple_pct", "vq_ripple_mv", "cb_ripple_mv"] * 5
    assert [value for name, value in figures if name == "ripple_pct"] == [
        pytest.approx(200 * amplitude / 30, rel=1e-6) for amplitude in (0.3, 0.6, 0.15, 0.45, 0.75)]
    # a divider's point files lack the rail columns
    divider = psr_folder(tmp_path / "divider", (0.3,) * 5)
    for (label, _), (hmean_label, _) in zip(benches.PSR_POINTS, benches.HMEAN_PSR_POINTS):
        (divider / f"psr_{label}.txt").rename(divider / f"psr_{hmean_label}.txt")
    with pytest.raises(MeasureError, match="header"):
        measure.psr_figures(divider, benches.HMEAN)


@pytest.mark.parametrize("high, low", [(36 * US, 38 * US), (38 * US, 36 * US)])
def test_swing_extremes_in_either_order(high, low):
    time, _ = sine(amplitude=0.0)
    value = numpy.full_like(time, 2.0)
    value[numpy.argmin(abs(time - high))] = 2.003
    value[numpy.argmin(abs(time - low))] = 1.998
    assert measure.swing_mv(time, value, 35 * US, 40 * US, 50 * NA) == pytest.approx(5.0, rel=1e-6)


def test_swing_ignores_what_precedes_the_window():
    time, _ = sine(amplitude=0.0)
    value = numpy.full_like(time, 2.0)
    value[numpy.argmin(abs(time - 34.9 * US))] = 2.5
    assert measure.swing_mv(time, value, 35 * US, 40 * US, 50 * NA) == 0


@pytest.mark.parametrize("stop, step, message", [(39 * US, 5 * NA, "span"), (40 * US, 100 * NA, "gap")])
def test_swing_needs_the_whole_window(stop, step, message):
    time, _ = sine(stop=stop, step=step)
    with pytest.raises(MeasureError, match=message):
        measure.swing_mv(time, numpy.full_like(time, 2.0), 35 * US, 40 * US, 50 * NA)


# START-UP
STARTUP_STOP = 40 * US
STARTUP_WINDOW = 4 * US
STARTUP_GAP = 1.0001 * US


def startup_case(name):
    time, value, _ = measure.read_table(CASES / name, ("time", "iout", "vq"))
    return time, value


def start_up(time, value, window=STARTUP_WINDOW, max_gap=STARTUP_GAP, ideal=30 * NA):
    return measure.startup_time(time, value, STARTUP_STOP, window, max_gap, ideal)


def test_startup_between_samples():
    # The last sample out of the band is 30.75 nA at 13 us, the next 30 nA at 14 us: 30.3 nA is crossed at 13.6 us.
    assert start_up(*startup_case("startup_known.txt")) == pytest.approx(13.6 * US, abs=1e-4 * NS)


def test_startup_ringing_to_the_end_fails():
    with pytest.raises(MeasureError, match="outside the band at 4e-05 s"):
        start_up(*startup_case("startup_ringing.txt"))


def test_startup_cut_trace_fails():
    with pytest.raises(MeasureError, match="data span 0 to 3e-05 s, needed 0 to 4e-05 s"):
        start_up(*startup_case("startup_cut.txt"))


def test_startup_garbled_trace_fails():
    with pytest.raises(MeasureError, match="startup_garbled.txt:5: 2 columns, expected 3"):
        startup_case("startup_garbled.txt")


@pytest.mark.parametrize("scale, fails", [(0.5001, False), (0.4999, True)])
def test_startup_half_the_ideal(scale, fails):
    time, value = startup_case("startup_known.txt")
    if fails:
        with pytest.raises(MeasureError, match="under half the ideal"):
            start_up(time, value * scale)
    else:
        assert start_up(time, value * scale) == pytest.approx(13.6 * US, abs=1e-4 * NS)


@pytest.mark.parametrize("max_gap, fails", [(1.0001 * US, False), (0.9999 * US, True)])
def test_startup_sample_gap(max_gap, fails):
    time, value = startup_case("startup_known.txt")
    if fails:
        with pytest.raises(MeasureError, match="gap"):
            start_up(time, value, max_gap=max_gap)
    else:
        assert start_up(time, value, max_gap=max_gap) == pytest.approx(13.6 * US, abs=1e-4 * NS)


# print rounding of the time column
@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_startup_trace_length(short, fails):
    time, value = startup_case("startup_known.txt")
    time[-1] = STARTUP_STOP * (1 - short)
    if fails:
        with pytest.raises(MeasureError, match="span"):
            start_up(time, value)
    else:
        assert start_up(time, value) == pytest.approx(13.6 * US, abs=1e-4 * NS)


def late_excursion(crossing):
    """The known trace with a 31 nA pulse whose falling edge crosses 30.3 nA at the given time."""
    time, value = startup_case("startup_known.txt")
    edges = numpy.array([35.5 * US, crossing - 0.7 * NS, crossing + 0.3 * NS])
    keep = (time < edges[0]) | (time > edges[-1])
    time = numpy.concatenate((time[keep], edges))
    value = numpy.concatenate((value[keep], [30 * NA, 31 * NA, 30 * NA]))
    order = numpy.argsort(time)
    return time[order], value[order]


@pytest.mark.parametrize("crossing, fails", [(35.995 * US, False), (36.005 * US, True)])
def test_startup_before_the_final_value_window(crossing, fails):
    time, value = late_excursion(crossing)
    if fails:
        with pytest.raises(MeasureError, match="not settled before the final-value window at 3.6e-05 s"):
            start_up(time, value)
    else:
        assert start_up(time, value) == pytest.approx(crossing, abs=1e-3 * NS)


@pytest.mark.parametrize("side", [1, -1])
def test_startup_hair_outside_the_band_counts(side):
    time, value = startup_case("startup_known.txt")
    value[25] = 30 * NA * (1 + side * 0.01 * 1.0001)
    assert time[25] < start_up(time, value) < time[26]


@pytest.mark.parametrize("side", [1, -1])
def test_startup_hair_inside_the_band_does_not(side):
    time, value = startup_case("startup_known.txt")
    value[25] = 30 * NA * (1 + side * 0.01 * 0.9999)
    assert start_up(time, value) == pytest.approx(13.6 * US, abs=1e-4 * NS)


@pytest.mark.parametrize("early, late", [(1.05, 0.95), (0.95, 1.05)])
def test_startup_last_excursion_wins_in_either_order(early, late):
    time, value = startup_case("startup_known.txt")
    value[20] = 30 * NA * early
    value[27] = 30 * NA * late
    # 1.5 nA out at 27 us and back at 28 us, so the 0.3 nA band edge is crossed four fifths of the way
    assert start_up(time, value) == pytest.approx(27.8 * US, abs=1e-4 * NS)


def test_startup_already_settled_fails():
    time, value = startup_case("startup_known.txt")
    with pytest.raises(MeasureError, match="never leaves the band"):
        start_up(time, numpy.full_like(value, 30 * NA))


def bench_startup(settled_at):
    """A start-up on the bench's grid that rises straight to 30 nA and reaches the band at settled_at."""
    stop = benches.STARTUP_STOP_US * US
    time = numpy.linspace(0, stop, round(stop / (100 * NS)) + 1)
    value = numpy.interp(time, [0, settled_at / 0.99, stop], [0, 30 * NA, 30 * NA])
    return time, value, numpy.minimum(time / (100 * US), 1) * 2.0


def test_startup_figures_on_the_bench_grid(tmp_path):
    # The bench's 800 us at 100 ns spacing needs over 8000 rows, so the trace is written at run time.
    path = write_table(tmp_path / "startup.txt", "time iout vq", bench_startup(123.456 * US))
    assert measure.startup_figures(path) == [("startup_us", pytest.approx(123.456, abs=1e-6))]


# A 31 nA pulse of 0.5 us falls back through the band 0.57 us after it starts, just before or just inside the
# bench's 20 us final-value window.
@pytest.mark.parametrize("pulse, fails", [(779.0, False), (780.0, True)])
def test_startup_figures_final_value_window(tmp_path, pulse, fails):
    time, value, vq = bench_startup(123.456 * US)
    value[(time > (pulse - 0.01) * US) & (time < (pulse + 0.51) * US)] = 31 * NA
    path = write_table(tmp_path / "startup.txt", "time iout vq", [time, value, vq])
    if fails:
        with pytest.raises(MeasureError, match="^output not settled before the final-value window at 0.00078 s$"):
            measure.startup_figures(path)
    else:
        assert measure.startup_figures(path) == [("startup_us", pytest.approx(779.57, abs=1e-6))]


def test_startup_figures_need_the_vq_column(tmp_path):
    time, value, _ = bench_startup(123.456 * US)
    path = write_table(tmp_path / "startup.txt", "time iout", [time, value])
    with pytest.raises(MeasureError, match="header"):
        measure.startup_figures(path)


def test_startup_command(tmp_path, capsys):
    path = write_table(tmp_path / "startup.txt", "time iout vq", bench_startup(200 * US))
    assert measure.main(["startup", str(path)]) == 0
    assert capsys.readouterr().out == "startup_us = 200\n"


@pytest.mark.parametrize("case, message", [
    ("startup_garbled.txt", "measure startup: "),
    ("startup_absent.txt", "measure startup: "),
    ("startup_known.txt", "measure startup: data span 0 to 4e-05 s, needed 0 to 0.0008 s"),
])
def test_startup_command_fails(capsys, case, message):
    assert measure.main(["startup", str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(message)
    assert captured.out == ""


# BLOCK OPTION
def test_block_option(tmp_path, capsys):
    folder = psr_folder(tmp_path / "run", (0.3,) * 5, benches.HMEAN, "time iout vq cb")
    assert measure.main(["--block", "hmean", "psr", str(folder)]) == 0
    assert capsys.readouterr().out == "ripple_pct = 2\nvq_ripple_mv = 2\ncb_ripple_mv = 1\n" * 5
    assert measure.main(["psr", str(folder)]) == 1


@pytest.mark.parametrize("argv", [["--block"], ["--block", "nosuch", "psr", "file"], ["--block", "hmean"],
                                  ["--block", "hmean", "psr"], ["psr", "--block", "hmean", "file"]])
def test_block_option_misused(argv):
    assert measure.main(argv) == 2
