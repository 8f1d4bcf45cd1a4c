from pathlib import Path

import pytest

from zamtranslinear.netlist import NetlistError, group_units, parse_number, read_subckt, read_subckts

CASES = Path(__file__).parent / "cases"


# READER

def test_reads_ports_and_instances():
    pair = read_subckt(CASES / "netlist_good.spice", "pair")
    assert pair.name == "pair"
    assert pair.ports == ["in", "out", "vss"]
    assert [unit.name for unit in pair.instances] == ["XM1_1", "XM1_2", "xm2_1", "xm2_2", "XMC_A_1"]


def test_continuation_and_inline_comments():
    pair = read_subckt(CASES / "netlist_good.spice", "pair")
    second = pair.instances[1]
    assert second.nets == ["in", "in", "vss", "vss"]
    assert second.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert second.params == {"w": 17.5, "l": 2.0, "nf": 1.0}


def test_keywords_ignore_case():
    upper = read_subckt(CASES / "netlist_good.spice", "PAIR").instances[2]
    assert upper.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert upper.params == {"w": 17.5, "l": 2.0, "nf": 1.0, "m": 1.0}


def test_dollar_inside_a_name_is_kept():
    cascode = read_subckt(CASES / "netlist_good.spice", "pair").instances[4]
    assert cascode.nets[0] == "vdd$1"


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("1M", 1e-3), ("0.35u", 0.35e-6),
    ("10k", 1e4), ("1e-6", 1e-6), ("17.5", 17.5), ("2", 2.0), ("4.7f", 4.7e-15),
    ("2G", 2e9), ("-3n", -3e-9), (".5", 0.5),
])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1x", "2um", "1e", "{w}", "1e999", "nan", "1 k"])
def test_parse_number_refuses(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_suffixes_in_a_file():
    params = read_subckt(CASES / "netlist_good.spice", "suffixes").instances[0].params
    assert params["p1"] == 1e6
    assert params["p2"] == 1e-3
    assert params["p3"] == pytest.approx(0.35e-6, rel=1e-12)
    assert params["p6"] == 1e6
    assert params["p7"] == 1e-3


# READER ERRORS

@pytest.mark.parametrize("case, name, message", [
    ("netlist_unterminated.spice", "open", "netlist_unterminated.spice:3: subckt open is not closed"),
    ("netlist_unterminated_end.spice", "open", "netlist_unterminated_end.spice:3: subckt open is not closed"),
    ("netlist_mult.spice", "scaled", ":4: XM1_1: m=2 is not allowed"),
    ("netlist_mult_long.spice", "scaled", ":4: XM1_1: mult=4 is not allowed"),
    ("netlist_garbled.spice", "broken", ":5: cannot read '.param wunit=17.5'"),
    ("netlist_garbled_top.spice", "fine", ":6: cannot read 'this line is not spice'"),
    ("netlist_ideal.spice", "damped", ":5: R1 is not a subcircuit instance"),
    ("netlist_bad_value.spice", "sized", ":4: XM1_1: cannot read w = '{wunit}'"),
    ("netlist_bad_suffix.spice", "sized", ":4: XM1_1: cannot read l = '2um'"),
    ("netlist_orphan_continuation.spice", "cell", ":1: continuation line with nothing to continue"),
    ("netlist_short_instance.spice", "cell", ":4: XM1_1: needs at least one net and a model"),
    ("netlist_duplicate.spice", "cell", ":5: xm1_1 appears twice"),
    ("netlist_ends_mismatch.spice", "cell", ":5: '.ends other' does not close subckt cell"),
    ("netlist_nested.spice", "outer", ":4: .subckt inside subckt outer"),
    ("netlist_good.spice", "nosuch", "no subckt named 'nosuch'; found: pair, suffixes"),
    ("netlist_missing.spice", "cell", "netlist_missing.spice: cannot read"),
])
def test_read_errors(case, name, message):
    with pytest.raises(NetlistError) as error:
        read_subckt(CASES / case, name)
    assert message in str(error.value)


# SEVERAL FILES

def test_reads_every_file():
    found = read_subckts([CASES / "netlist_good.spice", CASES / "tubs_nested.spice"])
    assert {"pair", "suffixes", "tubs_inner", "tubs_outer", "translinear_divider"} <= set(found)
    assert found["pair"].ports == ["in", "out", "vss"]


def test_name_in_two_files_fails():
    with pytest.raises(NetlistError, match="subckt pair is also defined in .*netlist_good.spice"):
        read_subckts([CASES / "netlist_good.spice", CASES / "netlist_good.spice"])


@pytest.mark.parametrize("second, message", [
    ("netlist_missing.spice", "netlist_missing.spice: cannot read"),
    ("netlist_ideal.spice", ":5: R1 is not a subcircuit instance"),
])
def test_bad_second_file_fails(second, message):
    with pytest.raises(NetlistError) as error:
        read_subckts([CASES / "netlist_good.spice", CASES / second])
    assert message in str(error.value)


# UNITS

def test_group_units():
    devices = group_units(read_subckt(CASES / "netlist_good.spice", "pair"))
    assert list(devices) == ["M1", "m2", "MC_A"]
    assert [unit.name for unit in devices["M1"]] == ["XM1_1", "XM1_2"]
    assert [unit.name for unit in devices["m2"]] == ["xm2_1", "xm2_2"]


@pytest.mark.parametrize("name, message", [
    ("model_differs", "units of M1 differ in model"),
    ("size_differs", "units of M1 differ in parameters"),
    ("nets_differ", "units of M1 differ in nets"),
    ("no_unit_number", "XM1 is not named X<device>_<unit>"),
    ("letter_unit", "XM1_a is not named X<device>_<unit>"),
])
def test_group_units_errors(name, message):
    subckt = read_subckt(CASES / "netlist_units.spice", name)
    with pytest.raises(NetlistError) as error:
        group_units(subckt)
    assert message in str(error.value)
