from pathlib import Path

import pytest

from zamtranslinear.cell import CellRecipe, RoutingError
from zamtranslinear.magic import Rect
from zamtranslinear.periphery import CellDevices, Columns
from zamtranslinear.primitives import FingerStrip, IsolatedNfet, SeriesResistor, WellPfet

CASES = Path(__file__).parent / "cases"
DEMO = CASES / "periphery_cell.spice"


@pytest.fixture
def devices():
    return CellDevices(DEMO, "demo")


# DEVICE KINDS

def test_each_kind_gets_its_primitive(devices):
    assert isinstance(devices["MN"].primitive, FingerStrip) and devices["MN"].primitive.gate_type == "nnfet"
    assert isinstance(devices["MT"].primitive, IsolatedNfet)
    assert isinstance(devices["MP"].primitive, WellPfet)
    assert isinstance(devices["RD"].primitive, SeriesResistor)
    assert devices["CC"].primitive.gate_type == "mvnfet" and devices["CC"].primitive.dummies == 0


def test_even_units_get_dummies(devices):
    assert devices["MS"].primitive.dummies == 1
    assert devices["MT"].primitive.strip.dummies == 1
    assert devices["MN"].primitive.dummies == 0


def test_resistor_chain_ends(devices):
    assert devices["RD"].nets == {"start": "a", "end": "c"}
    assert [t for t, _, _ in devices["RD"].terminals()] == ["start", "end"]


def test_capacitor_has_drain_terminal(devices):
    assert ("drain", "m2", "vss") in devices["CC"].terminals()


def test_single_finger_nfet_has_drain(devices):
    assert devices["MN"].terminals() == [("gate", "m1", "b"), ("drain", "m2", "a"), ("source", "m1", "vss")]


@pytest.mark.parametrize("name, message", [("floating_pmos", "pmos body must sit on its source"),
                                           ("split_tub", "tub must sit on its source")])
def test_body_off_source_fails(name, message):
    with pytest.raises(ValueError, match=message):
        CellDevices(DEMO, name)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        CellDevices(tmp_path / "absent.spice", "demo")


def test_tub_and_well_keepouts_count_in_size(devices):
    tub = devices["MT"]
    assert tub.size()[0] == pytest.approx(tub.primitive.outline.width + 2 * tub.keepout)
    assert devices["MN"].size()[1] == pytest.approx(devices["MN"].primitive.extent().height)


# COLUMNS

def test_column_channel_holds_signal_nets_only(devices):
    cell = CellRecipe("demo", ["a", "b", "c", "vdd", "vss"])
    columns = Columns(cell, devices, 60.0)
    columns.column(["MN", "MS", "CC"], 0.0)
    assert sorted(columns.spots) == ["a", "b", "c"]
    assert columns.spots["b"][0] < columns.spots["a"][0] < columns.spots["c"][0]


def test_column_records_tubs_off_vss(devices):
    cell = CellRecipe("demo", ["a", "b", "c", "vdd", "vss"])
    columns = Columns(cell, devices, 60.0)
    columns.column(["MT"], 0.0)
    (net, area, perimeter), = columns.tub_table()
    dnw = devices["MT"].primitive.dnw
    assert net == "c"
    assert area == pytest.approx(dnw.width * dnw.height)
    assert perimeter == pytest.approx(2 * (dnw.width + dnw.height))


# VDD LINKS BETWEEN RINGS

def free(wires, stop=20.0):
    cell = CellRecipe("demo", ["a", "vdd", "vss"])
    cell.wires = wires
    return Columns(cell, None, 0.0).free_y(0.0, 10.0, 1.0, stop)


@pytest.mark.parametrize("order", [1, -1])
def test_vdd_link_clears_the_lowest_stubs(order):
    wires = [("a", Rect(2, 0.9, 8, 1.4)), ("a", Rect(2, 4.0, 8, 4.5))][::order]
    assert free(wires) == pytest.approx(6.0)


def test_vdd_link_ignores_supply_wires():
    assert free([("vss", Rect(2, 0.9, 8, 1.4))]) == pytest.approx(1.0)


def test_vdd_link_just_past_the_top_fails():
    with pytest.raises(RoutingError, match="no room for a supply link"):
        free([("a", Rect(2, 0.9, 8, 1.4))], stop=2.9)


def test_vdd_link_at_the_top_passes():
    assert free([("a", Rect(2, 0.9, 8, 1.4))], stop=3.0) == pytest.approx(3.0)
