from pathlib import Path

import pytest

from zamtranslinear import benches
from zamtranslinear.crossings import (CrossingError, agree, body, conditions, header, parse_figures,
                                      signoff_point_error, simulate, table)

CASES = Path(__file__).parent / "cases"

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
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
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


# NGSPICE

ECHOES = """.control
op
echo "error_pct = 0.25"
echo "vin2_min_v = 0.5"
echo "vin3_min_v = 0.4"
.endc
.end
"""


def test_simulate_reads_a_clean_run(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt load a\nR1 a 0 1k\n.ends load\n")
    deck = "* crossing clean\n.include cells.spice\nV1 a 0 1\nX1 a load\n" + ECHOES
    assert simulate(tmp_path / "run", deck, cells) == {"error_pct": 0.25, "vin2_min_v": 0.5, "vin3_min_v": 0.4}
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_simulate_fails_on_an_unknown_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    deck = "* crossing broken\n.include cells.spice\nV1 a 0 1\nX1 a nokit_load\n" + ECHOES
    with pytest.raises(CrossingError):
        simulate(tmp_path / "run", deck, cells)
