import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from zamtranslinear import benches, crossings
from zamtranslinear.crossings import (DIVIDER, HMEAN, USAGE, CrossingError, agree, agree_settles, body, coefficients,
                                      conditions, edge_names, flat_names, header, main, parse_figures, printed,
                                      rd_factor, rd_segments, same_tubs, scale_rd, settle_limit, settles,
                                      sheet_resistance, signoff_point_error, signoff_settles, simulate, startup,
                                      step_body, step_table, table, temperature_factor, worst)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

LOG = """Circuit: * crossing ss_cold_3v6
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1
error_pct = -0.111628
vin2_min_v = 0.67311
vin3_min_v = 0.67311
Note: Simulation executed from .control section
"""

HEADER = """* run at ss, 3 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp -40
.param vdd=3.0
.include cells.spice
.param i1=30n i2=30n
Vout out 0 1.5
.end
"""


# FIGURES

def test_reads_each_figure():
    assert parse_figures(LOG) == {"error_pct": -0.111628, "vin2_min_v": 0.67311, "vin3_min_v": 0.67311}


@pytest.mark.parametrize("name", ["error_pct", "vin2_min_v", "vin3_min_v"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(CrossingError, match="0 times"):
        parse_figures(text)


@pytest.mark.parametrize("value", ["-0.11.16", "nan", "inf", "1.2e", "$&point_error"])
def test_garbled_figure_fails(value):
    with pytest.raises(CrossingError):
        parse_figures(LOG.replace("error_pct = -0.111628", f"error_pct = {value}"))


def test_empty_figure_fails():
    with pytest.raises(CrossingError):
        parse_figures(LOG.replace("vin3_min_v = 0.67311", "vin3_min_v ="))


def test_repeated_figure_fails():
    with pytest.raises(CrossingError, match="2 times"):
        parse_figures(LOG + "error_pct = 0.2\n")


@pytest.mark.parametrize("line", ["Error: no such vector v(in2)", "ERROR: fatal error in ngspice, exit(1)",
                                  "doAnalyses: op simulation(s) aborted"])
def test_ngspice_error_fails(line):
    with pytest.raises(CrossingError, match="ngspice reported"):
        parse_figures(LOG + line + "\n")


def test_empty_log_fails():
    with pytest.raises(CrossingError):
        parse_figures("")


# SIGNOFF'S OWN RUN

def _signoff_log(values):
    return "".join(f"error_pct = {value}\n" for value in values) + "vin2_min_v = 0.2\nvin3_min_v = 0.1\n"


def test_takes_the_point_by_position():
    points = [(5, 5), (30, 30), (100, 100)]
    assert signoff_point_error(_signoff_log([1.5, -0.25, 0.75]), points) == -0.25
    assert signoff_point_error(_signoff_log([0.75, 1.5, -0.25]), points) == 1.5


def test_real_point_order():
    points = benches.values()["points"]
    values = [index / 100 for index in range(len(points))]
    assert signoff_point_error(_signoff_log(values), points) == values[points.index((30, 30))]


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 2.0, 3.0, 4.0]])
def test_wrong_count_in_signoff_log_fails(values):
    with pytest.raises(CrossingError, match="error_pct values"):
        signoff_point_error(_signoff_log(values), [(5, 5), (30, 30), (100, 100)])


def test_garbled_signoff_figure_fails():
    with pytest.raises(CrossingError):
        signoff_point_error(_signoff_log([1.0, "x1", 3.0]), [(5, 5), (30, 30), (100, 100)])


def test_agreement_limit():
    agree(0.269, 0.260)
    agree(0.260, 0.269)
    with pytest.raises(CrossingError):
        agree(0.271, 0.260)
    with pytest.raises(CrossingError):
        agree(0.260, 0.271)


# HEADERS

def test_supply_crossing_changes_vdd_only():
    deck = header(HEADER, "ss_cold_3v6", 3.6, "high")
    assert conditions(deck) == {"process": "ss", "vdd": "3.6", "temp": "-40", "res": "high", "cap": "high"}
    assert deck.splitlines()[0] == "* crossing ss_cold_3v6"
    assert "* run at" not in deck


def test_passive_crossing_changes_every_rescap_line():
    deck = header(HEADER, "ss_cold_rc_low", 3.0, "low")
    assert conditions(deck)["res"] == conditions(deck)["cap"] == "low"
    assert "/rescap/res_low__cap_low.spice" in deck
    assert "/rescap/res_low__cap_low__lin.spice" in deck
    assert "high" not in deck


def test_header_stops_at_the_cells():
    deck = header(HEADER, "ss_cold", 3.0, "high")
    assert deck.endswith(".include cells.spice\n")
    assert "Vout" not in deck


@pytest.mark.parametrize("missing", [".param vdd=3.0\n", ".include cells.spice\n",
                                     "* run at ss, 3 V, -40 C, res high, cap high\n",
                                     ".include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice\n"])
def test_header_without_a_line_fails(missing):
    with pytest.raises(CrossingError):
        header(HEADER.replace(missing, ""), "ss_cold_3v6", 3.6, "high")


def test_doubled_temperature_fails():
    with pytest.raises(CrossingError, match="temp"):
        conditions(header(HEADER, "ss_cold", 3.0, "high") + ".temp 27\n")


# BODY

def test_body_runs_one_point():
    text = body(CASES / "tubs_good.txt")
    assert text.count("alterparam i1=") == 1
    assert "alterparam i1=30n\nalterparam i2=30n" in text
    assert text.count('echo "error_pct = ') == 1
    assert "bench of translinear_divider" not in text


def test_table_row():
    deck = header(HEADER, "ss_cold_3v6", 3.6, "high")
    line = table([("ss_cold_3v6", conditions(deck), parse_figures(LOG))]).splitlines()[2]
    assert line == "| ss_cold_3v6 | ss | 3.6 | -40 | high, high | -0.112 | 0.673 | 0.673 |"


def test_table_row_signs_a_positive_error():
    deck = header(HEADER, "ss_cold", 3.0, "high")
    line = table([("ss_cold", conditions(deck), dict(parse_figures(LOG), error_pct=0.25))]).splitlines()[2]
    assert line == "| ss_cold | ss | 3.0 | -40 | high, high | +0.250 | 0.673 | 0.673 |"


# CROSSING TABLES
# A crossing keeps its corner's vdd and passives unless its name moves it to the other end of the supply range
# (_3v6, _3v0) or to the other passives (_rc_low, _rc_high).
@pytest.mark.parametrize("setup", [DIVIDER, HMEAN], ids=["divider", "hmean"])
def test_crossings_take_their_corners_values(setup):
    corners = {row["name"]: row for row in tomllib.loads((ROOT / setup.limits).read_text())["corner"]}
    ends = {benches.SUPPLY_START_V, benches.SUPPLY_STOP_V}
    assert ends == {3.0, 3.6}
    for name, corner, vdd, passives in setup.crossings + setup.step_crossings:
        stated = corners[corner]
        supply = re.search(r"_(\d)v(\d)$", name)
        if supply:
            assert vdd == float(f"{supply[1]}.{supply[2]}") != stated["vdd"], name
            assert vdd in ends, name
        else:
            assert vdd == stated["vdd"], name
        moved = re.search(r"_rc_(low|high)$", name)
        if moved:
            assert passives == moved[1] != stated["res"], name
        else:
            assert passives in (None, stated.get("res")), name


def test_runs_two_at_a_time(monkeypatch):
    sizes = []

    class Recording(ThreadPoolExecutor):
        def __init__(self, max_workers=None, *args, **kwargs):
            sizes.append(max_workers)
            super().__init__(max_workers, *args, **kwargs)

    monkeypatch.setattr(crossings, "ThreadPoolExecutor", Recording)
    assert crossings.in_turn(lambda item: 2 * item, [1, 2, 3]) == [(2, None), (4, None), (6, None)]
    assert sizes == [2]


# NGSPICE

ECHOES = """.control
op
echo "error_pct = 0.25"
echo "vin2_min_v = 0.5"
echo "vin3_min_v = 0.4"
.endc
.end
"""


INIT = "set ngbehavior=hsa\nset num_threads=1\n"


def test_simulate_reads_a_clean_run(tmp_path):
    cells = ".subckt load a\nR1 a 0 1k\n.ends load\n"
    deck = "* crossing clean\n.include cells.spice\nV1 a 0 1\nX1 a load\n" + ECHOES
    log = simulate(tmp_path / "run", deck, cells, INIT)
    assert parse_figures(log) == {"error_pct": 0.25, "vin2_min_v": 0.5, "vin3_min_v": 0.4}
    assert (tmp_path / "run" / ".spiceinit").read_text() == INIT
    assert "Compatibility modes selected: hs a" in log


def test_simulate_fails_on_an_unknown_cell(tmp_path):
    deck = "* crossing broken\n.include cells.spice\nV1 a 0 1\nX1 a nokit_load\n" + ECHOES
    with pytest.raises(CrossingError):
        simulate(tmp_path / "run", deck, "* no cells\n", INIT)


def test_startup_takes_signoffs_settings_on_one_thread(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\n")
    init = startup(tmp_path)
    assert init.startswith("set num_threads=4\nset ngbehavior=hsa\n")
    assert init.splitlines()[-1] == "set num_threads=1"


def test_startup_without_signoffs_settings_fails(tmp_path):
    with pytest.raises(CrossingError, match="start-up"):
        startup(tmp_path)


def test_missing_signoff_decks_report_sims_own_output(tmp_path, monkeypatch, capfd):
    # a child that leaves no decks stands in for signoff sim, so the output shown is what the run captured
    launch = subprocess.run
    commands = []

    def child(command, **options):
        commands.append(command)
        script = "import sys; print('rows missed'); print('no decks written', file=sys.stderr)"
        return launch([sys.executable, "-c", script], **options)

    monkeypatch.setattr(crossings.subprocess, "run", child)
    with pytest.raises(CrossingError) as failure:
        crossings.signoff_decks(tmp_path, "dc", ["tt"])
    assert str(failure.value) == ("signoff sim left no run.sp, cells.spice, run.log for tt:\n"
                                  "rows missed\nno decks written\n")
    assert commands == [["signoff", "sim", "signoff/divider.toml", "dc", "--corner", "tt", "-j", "2",
                         "--out", str(tmp_path)]]
    shown = capfd.readouterr()
    assert "rows missed" not in shown.out + shown.err
    assert "no decks written" not in shown.out + shown.err


# STEP DECKS

def test_corner_header_keeps_its_passives():
    deck = header(HEADER, "ss_cold", 3.0)
    assert conditions(deck) == {"process": "ss", "vdd": "3.0", "temp": "-40", "res": "high", "cap": "high"}
    assert "/rescap/res_high__cap_high__lin.spice" in deck


def test_step_body_is_the_bench():
    text = step_body()
    assert "Xdut in1 in2 in3 ibias out vdd 0 translinear_divider" in text
    assert "wrdata step.txt iout" in text
    assert "step bench of translinear_divider" not in text


# SETTLING

US = 1e-6
NA = 1e-9


def single_pole(path, tau, block=benches.DIVIDER):
    """A waveform that follows each edge's ideal output with one pole, written as ngspice's wrdata does."""
    time = numpy.linspace(0, benches.step_stop_us(block) * US, benches.step_stop_us(block) * 100 + 1)
    value = numpy.full_like(time, benches.I3_NA * NA)
    for edge in benches.step_edges(block):
        level = block.ideal(edge["after"]) * NA
        after = time >= edge["time_us"] * US
        start = numpy.interp(edge["time_us"] * US, time, value)
        value[after] = level + (start - level) * numpy.exp(-(time[after] - edge["time_us"] * US) / tau)
    path.write_text(" time iout\n" + "".join(f"{moment:.12e} {level:.12e}\n" for moment, level in zip(time, value)))
    return path


def test_settles_by_hand(tmp_path):
    # A rise of 30 nA into a band of 0.6 nA takes ln 50 time constants, a fall of 30 nA into 0.3 nA ln 100.
    settled = settles(single_pole(tmp_path / "step.txt", 1 * US))
    expected = [math.log(50), math.log(100), math.log(50), math.log(100)]
    assert settled == pytest.approx(expected, abs=0.02)


def test_settles_without_a_waveform_fails(tmp_path):
    with pytest.raises(CrossingError, match="no such file"):
        settles(tmp_path / "step.txt")


def test_settles_of_a_cut_waveform_fails():
    with pytest.raises(CrossingError, match="measure step: .*data span"):
        settles(CASES / "crossings_step_cut.txt")


POST = "settle_us = 4.93914\nsettle_us = 7.55582\nsettle_us = 6.886\nsettle_us = 9.06825\n"


def test_reads_signoffs_settles():
    assert signoff_settles(POST) == [4.93914, 7.55582, 6.886, 9.06825]


def test_missing_settle_in_signoffs_log_fails():
    with pytest.raises(CrossingError, match="3 times, expected 4"):
        signoff_settles((CASES / "crossings_post_missing.txt").read_text())


@pytest.mark.parametrize("text", [POST + "settle_us = 5.1\n", POST.replace("6.886", "6.8.86"),
                                  POST.replace("6.886", "nan"), POST + "Error: measure step failed\n", ""])
def test_garbled_signoff_settles_fail(text):
    with pytest.raises(CrossingError):
        signoff_settles(text)


def test_printed_counts():
    assert printed("ohm = 12\n", "ohm", 1) == [12.0]
    with pytest.raises(CrossingError):
        printed("ohm = 12\nohm = 13\n", "ohm", 1)


def test_settle_agreement_limit():
    agree_settles([5.0, 6.0, 7.0, 8.00009], [5.0, 6.0, 7.0, 8.0])
    agree_settles([5.0, 6.0, 7.0, 8.0], [5.0, 6.0, 7.0, 8.00009])
    with pytest.raises(CrossingError, match="edge 4"):
        agree_settles([5.0, 6.0, 7.0, 8.00011], [5.0, 6.0, 7.0, 8.0])
    with pytest.raises(CrossingError, match="edge 1"):
        agree_settles([5.0, 6.0, 7.0, 8.0], [5.00011, 6.0, 7.0, 8.0])
    with pytest.raises(CrossingError):
        agree_settles([5.0, 6.0, 7.0], [5.0, 6.0, 7.0, 8.0])


def test_worst_in_both_orders():
    assert worst([4.9, 9.1, 6.9, 7.6]) == 9.1
    assert worst([9.1, 4.9, 7.6, 6.9]) == 9.1
    assert worst([4.9, 6.9, 7.6, 9.1]) == 9.1


def test_limit_is_the_projects_row():
    assert settle_limit() == 10


def test_limit_without_its_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "bias"\nfigure = "bias.idd_ua"\nmax = 1\n')
    with pytest.raises(CrossingError, match="0 rows"):
        settle_limit(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "settling"\nfigure = "step.settle_us"\nmax = 10 us\n')
    with pytest.raises(CrossingError):
        settle_limit(limits)


def test_step_table_rows_at_and_past_the_limit():
    stated = conditions(header(HEADER, "ss_cold", 3.0))
    text = step_table([("ss_cold", stated, 1.0, [4.9, 10.0, 6.9, 7.6]),
                       ("ss_cold_rd_tc", stated, 1.1817075, [4.9, 6.9, 10.001, 7.6])], 10)
    lines = text.splitlines()
    assert lines[0] == ("| Crossing | Process | vdd V | Temp C | Res, cap | RD factor | I1 rise us | I1 fall us | "
                        "I2 rise us | I2 fall us | Worst us | At most 10 us |")
    assert lines[2] == "| ss_cold | ss | 3.0 | -40 | high, high | 1.0000 | 4.90 | 10.00 | 6.90 | 7.60 | 10.00 | yes |"
    assert lines[3] == "| ss_cold_rd_tc | ss | 3.0 | -40 | high, high | 1.1817 | 4.90 | 6.90 | 10.00 | 7.60 | 10.00 | no |"


def test_unknown_bench_is_refused():
    assert main(["mc"]) == 2


@pytest.mark.parametrize("argv, setup", [([], DIVIDER), (["--block", "hmean"], HMEAN),
                                         (["--block", "divider"], DIVIDER)], ids=["none", "hmean", "divider"])
def test_shortest_usage_runs_the_dc_crossings(argv, setup, monkeypatch, capsys):
    chosen = []

    def dc(setup):
        chosen.append(setup)
        return [], []

    monkeypatch.setattr(crossings, "run", dc)
    assert main(argv) == 0
    assert chosen == [setup]
    assert capsys.readouterr().out == table([], setup) + "\n"


def test_block_without_its_name_runs_nothing(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run", lambda setup: pytest.fail("ran without a block name"))
    assert main(["--block"]) == 2
    assert capsys.readouterr().err == USAGE + "\n"


# RD TEMPERATURE FACTOR

def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder with sky130A")
    return Path(root) / "sky130A" / "libs.tech"


def continuous(name):
    return (pdk() / "combined" / "continuous" / name).read_text()


def test_factor_at_and_past_known_temperatures():
    # By hand with tc1 = -2.47e-3 (rs = 2000) and tc2 = 2.7e-6 about 25 C
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, 25) == 1
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, 27) == pytest.approx(1 - 4.94e-3 + 1.08e-5, abs=1e-9)
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, 85) == pytest.approx(1 - 0.1482 + 0.00972, abs=1e-9)
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, -40) == pytest.approx(1 + 0.16055 + 0.0114075, abs=1e-9)
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, 86) < temperature_factor(-2.47e-3, 2.7e-6, 25, 85)
    assert temperature_factor(-2.47e-3, 2.7e-6, 25, -41) > temperature_factor(-2.47e-3, 2.7e-6, 25, -40)
    assert 0.99 < temperature_factor(-2.47e-3, 2.7e-6, 25, 27) < 1


def test_kit_coefficients():
    assert coefficients(continuous("models_resistors.spice")) == {
        "body": {"tc1": -1.47e-3, "tc1_per_rs": -5e-7, "tc2": 2.7e-6, "tnom": 25},
        "head": {"tc1": -4.3e-4, "tc2": -1.3e-5, "tnom": 25},
    }


@pytest.mark.parametrize("corner, sheet", [("nom", 2000), ("high", 2300), ("low", 1700)])
def test_kit_sheet_resistance(corner, sheet):
    assert sheet_resistance(continuous(f"parameters_res_{corner}.spice"), 1) == sheet


@pytest.mark.parametrize("old, new", [("tc1 = {-1.47e-3-5e-7*", "tc1 = {-1.47e-35e-7*"),
                                      ("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6"),
                                      (".model resbody r", ".model resbody2 r"),
                                      ("tc1 = -4.3e-4", "tc1 = -4.3e-4x")])
def test_garbled_coefficients_fail(old, new):
    text = continuous("models_resistors.spice")
    assert text.count(old) == 1
    with pytest.raises(CrossingError):
        coefficients(text.replace(old, new))


def test_doubled_body_model_fails():
    text = continuous("models_resistors.spice")
    line = next(line for line in text.splitlines() if line.startswith(".model resbody r"))
    with pytest.raises(CrossingError, match="2 body models"):
        coefficients(text.replace(line, f"{line}\n{line}"))


@pytest.mark.parametrize("old, new", [("{2000.0+corner_factor*300.0}", "{2000.0+300.0}"),
                                      ("{2000.0+corner_factor*300.0}", "{2000.0+corner_factor*3O0.0}"),
                                      ("sw_sky130_fd_pr__res_xhigh_po_rs =", "sw_sky130_fd_pr__res_xhigh_po_r =")])
def test_garbled_sheet_resistance_fails(old, new):
    text = continuous("parameters_res_high.spice")
    with pytest.raises(CrossingError):
        sheet_resistance(text.replace(old, new), 1)


@pytest.mark.parametrize("temp, passives, factor", [(-40, "high", 1.1817075), (-40, "low", 1.1622075),
                                                    (85, "high", 0.85252), (85, "low", 0.87052)])
def test_deck_factor_follows_temperature_and_res_corner(temp, passives, factor):
    pdk()
    deck = header(HEADER.replace(".temp -40", f".temp {temp}"), "x", 3.0, passives)
    assert rd_factor(deck) == (pytest.approx(factor, abs=1e-9), 2000 + (300 if passives == "high" else -300))


@pytest.mark.parametrize("old, new", [(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1"),
                                      (".param corner_factor=1\n", ""),
                                      ("continuous/models_resistors.spice", "continuous/models_nokit.spice"),
                                      ("$PDK_ROOT", "$NOKIT_ROOT")])
def test_deck_factor_without_its_inputs_fails(old, new, monkeypatch):
    pdk()
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    with pytest.raises(CrossingError):
        rd_factor(header(HEADER, "ss_cold", 3.0).replace(old, new))


# RD SCALING

def lengths(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith("X") and "xhigh_po" in line]


def test_scales_every_segment_by_its_own_length():
    text = (CASES / "crossings_cells.spice").read_text()
    scaled = scale_rd(text, 0.85)
    assert lengths(scaled) == ["l=34.136", "l=17"]
    assert [line for line in scaled.splitlines() if "xhigh_po" not in line or line.startswith("*")] == \
           [line for line in text.splitlines() if "xhigh_po" not in line or line.startswith("*")]


def test_scaling_in_both_orders():
    text = (CASES / "crossings_cells.spice").read_text()
    lines = text.splitlines(keepends=True)
    swapped = "".join(lines[:3] + [lines[5], lines[4], lines[3]] + lines[6:])
    assert lengths(scale_rd(swapped, 1.18)) == ["l=23.6", "l=47.3888"]
    assert lengths(scale_rd(scale_rd(text, 0.85), 1.18)) == lengths(scale_rd(scale_rd(text, 1.18), 0.85))


def test_netlist_without_rd_fails():
    with pytest.raises(CrossingError, match="holds no sky130_fd_pr__res_xhigh_po_0p35"):
        scale_rd((CASES / "crossings_cells_no_rd.spice").read_text(), 0.85)


@pytest.mark.parametrize("end", ["\n", ""], ids=["newline", "no_newline"])
def test_segment_on_the_last_line(end):
    text = (CASES / "crossings_cells.spice").read_text().partition("Cw0")[0].rstrip("\n") + end
    assert text.splitlines()[-1].endswith("xhigh_po_0p35 l=20")
    assert lengths(scale_rd(text, 0.85)) == ["l=34.136", "l=17"]
    with pytest.raises(CrossingError, match="continues"):
        scale_rd(text.rstrip("\n") + "\n+ w=0.35", 0.85)


def test_garbled_length_fails():
    with pytest.raises(CrossingError, match="l=2.0.0"):
        scale_rd((CASES / "crossings_cells_garbled_l.spice").read_text(), 0.85)


@pytest.mark.parametrize("new", ["l=", "l=20u", "l=-20", "l=20 l=21", "w=0.35", "l=20\n+ w=0.35",
                                 "l=20 sky130_fd_pr__res_xhigh_po_0p69"])
def test_unusual_segment_fails(new):
    text = (CASES / "crossings_cells.spice").read_text().replace("l=20\n", new + "\n")
    with pytest.raises(CrossingError):
        scale_rd(text, 0.85)


def test_other_xhigh_po_width_fails():
    text = (CASES / "crossings_cells.spice").read_text().replace("xhigh_po_0p35 l=20", "xhigh_po_0p69 l=20")
    with pytest.raises(CrossingError, match="0p69"):
        scale_rd(text, 0.85)


# RD SCALING IN NGSPICE

SEGMENT = """* one 40 um xhigh_po segment
.lib {library} tt
.temp {temp}
.include cells.spice
V1 r0 0 0.1
X1 r0 0 segment
.control
op
let ohm = 0.1/(-i(V1))
echo "ohm = $&ohm"
.endc
.end
"""


def segment_ohm(folder, temp, factor):
    libs = pdk()
    cells = ".subckt segment r0 r1\nX1 r0 r1 0 sky130_fd_pr__res_xhigh_po_0p35 l=40\n.ends segment\n"
    if factor != 1:
        cells = scale_rd(cells, factor)
    deck = SEGMENT.format(library=libs / "combined" / "sky130.lib.spice", temp=temp)
    init = (libs / "ngspice" / "spinit").read_text() + "set num_threads=1\n"
    return printed(simulate(folder, deck, cells, init), "ohm", 1)[0]


def test_scaled_segment_in_ngspice(tmp_path):
    body = coefficients(continuous("models_resistors.spice"))["body"]
    sheet = sheet_resistance(continuous("parameters_res_nom.spice"), 1)
    factor = temperature_factor(body["tc1"] + body["tc1_per_rs"] * sheet, body["tc2"], body["tnom"], 85)
    assert factor == pytest.approx(0.86152, abs=1e-9)

    # ngspice leaves the body at its 25 C value at either end of the range, so the scaling does not count twice
    assert segment_ohm(tmp_path / "cold", -40, 1) == pytest.approx(294.8e3, rel=1e-3)
    assert segment_ohm(tmp_path / "hot", 85, 1) == pytest.approx(294.8e3, rel=1e-3)
    assert segment_ohm(tmp_path / "scaled", 85, factor) == pytest.approx(294.8e3 * factor, rel=0.01)


# STEP RUNS

def step_run(folder, monkeypatch, cells):
    """run_step on two crossings of ss_cold, with signoff sim and ngspice stood in for.

    The schematic holds the two RD segments of crossings_cells.spice, signoff's deck is HEADER, its cells are the
    given file, and every run leaves the same single-pole waveform, which signoff's post step agrees with.
    """
    block = dataclasses.replace(benches.DIVIDER, schematics=(CASES / "crossings_schematic.spice",))
    setup = dataclasses.replace(DIVIDER, bench=block, runs=folder / "runs",
                                step_crossings=(("ss_cold", "ss_cold", 3.0, None),
                                                ("ss_cold_rc_low", "ss_cold", 3.0, "low")))
    source = folder / "ss_cold"
    source.mkdir()
    waveform = single_pole(folder / "step.txt", 1 * US)
    (source / "run.sp").write_text(HEADER)
    (source / "cells.spice").write_text((CASES / cells).read_text())
    (source / "run.log").write_text("Note: Simulation executed from .control section\n")
    (source / "post.log").write_text("".join(f"settle_us = {float(value)!r}\n" for value in settles(waveform)))

    def decks(signoff, bench, corners, parts, config):
        assert (bench, corners, parts, config) == ("step", ["ss_cold"], ("run.sp", "cells.spice", "run.log",
                                                                          "post.log"), DIVIDER.config)
        (signoff / "spice").mkdir(parents=True)
        (signoff / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
        return {"ss_cold": source}

    runs = {}

    def ngspice(run, deck, netlist, init):
        assert init == "set ngbehavior=hsa\nset num_threads=1\n"
        runs[run.name] = deck, netlist
        run.mkdir(parents=True)
        shutil.copy(waveform, run / "step.txt")
        return ""

    monkeypatch.setattr(crossings, "signoff_decks", decks)
    monkeypatch.setattr(crossings, "simulate", ngspice)
    rows, failures = crossings.run_step(setup=setup)
    return rows, failures, runs, settles(waveform)


def test_step_run_scales_rd_by_its_temperature_factor(tmp_path, monkeypatch):
    pdk()
    rows, failures, runs, settled = step_run(tmp_path, monkeypatch, "crossings_cells.spice")
    assert failures == []

    # By hand at -40 C against tnom = 25 C with tc2 = 2.7e-6, where tc1 = -1.47e-3 - 5e-7 * rs is -2.62e-3 at
    # the high sheet resistance (2300) and -2.32e-3 at the low one (1700).
    high = 1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2
    low = 1 + 2.32e-3 * 65 + 2.7e-6 * 65 ** 2
    assert (high, low) == (pytest.approx(1.1817075, abs=1e-12), pytest.approx(1.1622075, abs=1e-12))
    assert [row[0] for row in rows] == ["ss_cold", "ss_cold_rd_tc", "ss_cold_rc_low", "ss_cold_rc_low_rd_tc"]
    assert [row[1]["res"] for row in rows] == ["high", "high", "low", "low"]
    assert [row[2] for row in rows] == [1.0, pytest.approx(high, abs=1e-9), 1.0, pytest.approx(low, abs=1e-9)]
    assert all(row[3] == settled for row in rows)

    # each scaled run gets the cells with its own factor, each unscaled run signoff's cells as they are
    cells = (CASES / "crossings_cells.spice").read_text()
    assert runs["ss_cold"][1] == runs["ss_cold_rc_low"][1] == cells
    assert lengths(runs["ss_cold_rd_tc"][1]) == [f"l={40.16 * high:.6g}", f"l={20 * high:.6g}"]
    assert lengths(runs["ss_cold_rc_low_rd_tc"][1]) == [f"l={40.16 * low:.6g}", f"l={20 * low:.6g}"]
    assert [runs[name][0].partition("\n")[0] for name in runs] == [f"* crossing {name}" for name in runs]


def test_failing_scaled_step_run_names_its_crossing(tmp_path, monkeypatch):
    pdk()
    rows, failures, runs, _ = step_run(tmp_path, monkeypatch, "crossings_cells_no_rd.spice")
    assert [row[0] for row in rows] == ["ss_cold", "ss_cold_rc_low"]
    assert failures == ["ss_cold_rd_tc: the netlist holds no sky130_fd_pr__res_xhigh_po_0p35",
                        "ss_cold_rc_low_rd_tc: the netlist holds no sky130_fd_pr__res_xhigh_po_0p35"]
    assert sorted(runs) == ["ss_cold", "ss_cold_rc_low"]


# FILTER

HMEAN_LOG = """Circuit: * crossing ff_cold_3v0
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
error_pct = -0.843127
vx_min_v = 0.79418
ibias_v_max = 1.62744
tub_min_v = 0.31266
Note: Simulation executed from .control section
"""


def test_filter_reads_its_figures():
    assert parse_figures(HMEAN_LOG, HMEAN.figures) == {"error_pct": -0.843127, "vx_min_v": 0.79418}


@pytest.mark.parametrize("old, new", [("vx_min_v = 0.79418\n", ""), ("vx_min_v = 0.79418", "vx_min_v = 0.79.418"),
                                      ("error_pct = -0.843127", "error_pct = nan"),
                                      ("error_pct = -0.843127", "error_pct = -0.84\nerror_pct = -0.85")])
def test_filter_without_a_clean_figure_fails(old, new):
    with pytest.raises(CrossingError):
        parse_figures(HMEAN_LOG.replace(old, new), HMEAN.figures)


def test_filter_point_by_position():
    points = benches.values(benches.HMEAN)["points"]
    assert len(points) == 27
    values = [index / 100 for index in range(len(points))]
    text = "".join(f"error_pct = {value}\n" for value in values)
    assert signoff_point_error(text, points, HMEAN.point) == values[points.index((30, 30, 30))] == 0.13
    assert signoff_point_error("".join(f"error_pct = {value}\n" for value in reversed(values)), points,
                               HMEAN.point) == 0.13
    with pytest.raises(CrossingError, match="expected 27"):
        signoff_point_error(text + "error_pct = 1.0\n", points, HMEAN.point)


def test_filter_body_runs_one_point():
    text = body(CASES / "tubs_hmean.txt", HMEAN)
    assert text.count("alterparam x1=") == 1
    assert "alterparam x1=30n\nalterparam x2=30n\nalterparam x3=30n" in text
    assert text.count('echo "error_pct = ') == 1
    assert 'echo "vx_min_v = $&lowest_x"' in text
    assert "Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3" in text
    assert len(re.findall(r"^Xtub\d+ 0 ", text, re.M)) == 6
    assert "bench of harmonic_mean3" not in text


def test_filter_body_names_inner_nets_as_the_flat_netlist():
    text = body(CASES / "tubs_hmean.txt", HMEAN)
    assert "Xtub1 0 xdut.xr1_vl " in text
    assert "Xtub5 0 xdut.xf_xcore_vl " in text
    assert "if v(xdut.xf_xcore_vl) < const.lowest_tub" in text
    assert "Xtub3 0 x2 " in text and "Xtub4 0 xdut.vn " in text
    assert not re.search(r"xdut\.\w+\.", text)


@pytest.mark.parametrize("net, flat", [("v(xdut.xr1.vl)", "v(xdut.xr1_vl)"),
                                       ("xdut.xf.xcore.vl ", "xdut.xf_xcore_vl "), ("xdut.vn", "xdut.vn"),
                                       ("x1", "x1"), ("let const.lowest_x", "let const.lowest_x")])
def test_flat_names(net, flat):
    assert flat_names(net) == flat


RUN_TUBS = """.include cells.spice
Xtub1 0 xdut.vn sky130_fd_pr__model__parasitic__diode_ps2dn area=442.02 perim=85.58
Xtub2 0 xdut.xr1_vl sky130_fd_pr__model__parasitic__diode_ps2dn area=442.02 perim=85.58
.control
"""


def test_same_tubs_as_signoffs_deck():
    same_tubs(RUN_TUBS.replace("\n", "  \n"), RUN_TUBS)


@pytest.mark.parametrize("old, new", [("xdut.xr1_vl", "xdut.xr1.vl"),
                                      ("area=442.02 perim=85.58\n.control", "area=442.03 perim=85.58\n.control"),
                                      (RUN_TUBS.splitlines(keepends=True)[2], "")])
def test_tubs_apart_from_signoffs_fail(old, new):
    with pytest.raises(CrossingError, match="first apart"):
        same_tubs(RUN_TUBS.replace(old, new), RUN_TUBS)
    with pytest.raises(CrossingError, match="first apart"):
        same_tubs(RUN_TUBS, RUN_TUBS.replace(old, new))


@pytest.mark.parametrize("tubs", ["tubs_good.txt", "tubs_nokit.txt"])
def test_filter_body_with_wrong_tubs_fails(tubs):
    # the divider's table names xcore, which the filter does not hold, and the other is missing
    with pytest.raises(CrossingError):
        body(CASES / tubs, HMEAN)


def test_filter_table_rows():
    deck = header(HEADER, "ff_cold_3v0", 3.0, "low").replace("parameters_fet_ss", "parameters_fet_ff")
    lines = table([("ff_cold_3v0", conditions(deck), {"error_pct": -0.843127, "vx_min_v": 0.29951})], HMEAN)
    assert lines.splitlines() == [
        "| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at 30/30/30 nA | vx_min V |",
        "|---|---|---|---|---|---|---|",
        "| ff_cold_3v0 | ff | 3.0 | -40 | low, low | -0.843 | 0.300 |"]


def test_filter_step_body_is_its_bench():
    text = step_body(HMEAN)
    assert "Xdut x1 x2 x3 ibias out vdd 0 harmonic_mean3" in text
    assert "wrdata step.txt iout" in text
    assert text.count("pwl(0u 30n 20u 30n 20.01u 60n 70u 60n 70.01u 30n") == 3
    assert "Xtub" not in text
    assert "step bench of harmonic_mean3" not in text


def test_filter_settles_by_hand(tmp_path):
    # All three inputs step 30 to 60 nA and back, so H moves 30 nA; then x1 alone takes H from 30 to 36 nA
    # (a 6 nA move into a 0.36 nA band) and back (into 0.3 nA).
    settled = settles(single_pole(tmp_path / "step.txt", 1 * US, benches.HMEAN), benches.HMEAN)
    expected = [math.log(50), math.log(100), math.log(6 / 0.36), math.log(20)]
    assert settled == pytest.approx(expected, abs=0.02)


def test_filter_settles_against_the_dividers_edges_fails(tmp_path):
    with pytest.raises(CrossingError, match="measure step"):
        settles(single_pole(tmp_path / "step.txt", 1 * US, benches.HMEAN))


def test_filter_signoff_settles():
    assert signoff_settles(POST, benches.HMEAN) == [4.93914, 7.55582, 6.886, 9.06825]
    with pytest.raises(CrossingError, match="3 times, expected 4"):
        signoff_settles((CASES / "crossings_post_missing.txt").read_text(), benches.HMEAN)


def test_filter_limit_is_its_row():
    assert settle_limit(HMEAN.limits) == 10


def test_filter_step_table_at_and_past_the_limit():
    stated = conditions(header(HEADER, "ss_cold", 3.0))
    text = step_table([("ss_cold", stated, 1.0, [9.2, 10.0, 7.1, 8.3]),
                       ("ss_cold_rd_tc", stated, 1.1817075, [9.2, 8.3, 7.1, 10.001])], 10, benches.HMEAN)
    lines = text.splitlines()
    assert lines[0] == ("| Crossing | Process | vdd V | Temp C | Res, cap | RD factor | X1 X2 X3 rise us | "
                        "X1 X2 X3 fall us | X1 rise us | X1 fall us | Worst us | At most 10 us |")
    assert lines[2].endswith("| 9.20 | 10.00 | 7.10 | 8.30 | 10.00 | yes |")
    assert lines[3].endswith("| 9.20 | 8.30 | 7.10 | 10.00 | 10.00 | no |")


def test_edges_of_mixed_sense_fail():
    block = dataclasses.replace(benches.HMEAN, steps=(("x1 x2", 60), ("x1", 30)))
    assert edge_names(block) == ["X1 X2 rise us", "X1 fall us"]
    with pytest.raises(CrossingError, match="both senses"):
        edge_names(dataclasses.replace(block, steps=block.steps + (("x1 x2", 45),)))


@pytest.mark.parametrize("argv", [["--block"], ["--block", "nokit", "dc"], ["--block", "hmean", "mc"],
                                  ["dc", "--block", "hmean"]])
def test_filter_usage_is_refused(argv):
    assert main(argv) == 2


# RD OF THE FILTER

def flat_filter(final=5):
    """The filter's RD segments as Magic's flat extraction writes them: twelve in each reciprocal core, then final."""
    lines = ["* harmonic_mean3, extracted by Magic", ".subckt harmonic_mean3 x1 x2 x3 ibias out vdd vss",
             "X0 vss x1 xr1_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8"]
    number = 1
    for core, prefix, count in ((1, "xr1", 12), (2, "xr2", 12), (3, "xr3", 12), (4, "xf_xcore", final)):
        if not count:
            continue
        nets = [f"b{core}"] + [f"net_{core}_{segment}" for segment in range(1, count)] + [f"{prefix}_bd"]
        for start, end in zip(nets, nets[1:]):
            lines.append(f"X{number} {start} {end} vss sky130_fd_pr__res_xhigh_po_0p35 l=40.16")
            number += 1
    lines += ["Cw0 ib1 ibias 2.28828e-15", ".ends harmonic_mean3"]
    return "\n".join(lines) + "\n"


def test_rd_segments_of_both_schematics():
    assert rd_segments(benches.DIVIDER) == 12
    assert rd_segments(benches.HMEAN) == 3 * 12 + 5


def test_scaling_reaches_every_filter_segment():
    scaled = scale_rd(flat_filter(), 0.85252, rd_segments(benches.HMEAN))
    assert lengths(scaled) == ["l=34.2372"] * 41
    assert [line.split()[-1] for line in scaled.splitlines() if "xf_xcore" in line] == ["l=34.2372"]
    assert len(re.findall(r"^X\d+ (?:b4|net_4_\d+) .* l=34\.2372$", scaled, re.M)) == 5


@pytest.mark.parametrize("final", [0, 4, 6])
def test_filter_segment_count_off_by_any_fails(final):
    with pytest.raises(CrossingError, match=f"holds {36 + final} RD segments, the schematic 41"):
        scale_rd(flat_filter(final), 0.85252, rd_segments(benches.HMEAN))


def test_hierarchical_filter_netlist_fails():
    # each subckt of the schematic holds its segments once, so the count falls short of the flat 41
    text = "".join(path.read_text() for path in benches.HMEAN.schematics)
    with pytest.raises(CrossingError, match="holds 17 RD segments"):
        scale_rd(text, 0.85252, rd_segments(benches.HMEAN))


def test_segments_of_an_unreadable_schematic_fail(tmp_path):
    broken = tmp_path / "harmonic_mean3.spice"
    broken.write_text(".subckt harmonic_mean3 x1 x2 x3 ibias out vdd vss\nXr1 b1 nokit_core\n")
    block = dataclasses.replace(benches.HMEAN, schematics=(broken,))
    with pytest.raises(CrossingError):
        rd_segments(block)
    with pytest.raises(CrossingError, match="no subckt harmonic_mean3"):
        rd_segments(dataclasses.replace(block, schematics=(CASES / "netlist_good.spice",)))
