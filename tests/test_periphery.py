from pathlib import Path

import pytest

from zamtranslinear import rules as r
from zamtranslinear.cell import CellRecipe, RoutingError
from zamtranslinear.magic import Layout, Rect
from zamtranslinear.mirror import MirrorArray
from zamtranslinear.periphery import WELL_KEEPOUT, CellDevices, Columns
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


def test_pmos_terminal_on_vss_crosses_its_well_tap_in_met2():
    devices = CellDevices(DEMO, "pmos_gate_on_vss")
    cell = CellRecipe("pmos_gate_on_vss", ["a", "b", "vss"])
    columns = Columns(cell, devices, 30.0)
    ring = columns.column(["MR"], 0.0)
    gate = columns.drawn["MR"].get("gate", "m1")
    vss = [rect for net, rect in cell.wires if net == "vss"]
    assert len(vss) == 1
    assert vss[0].x1 < gate.x2 < vss[0].x2 - 1.0 < ring.x2
    # no met1 bridge from the gate: the only landing is the via pad on the p+ ring
    assert [round(landing.width, 3) for landing in cell.landings] == [0.4]


def ring_gaps(names_of):
    devices = CellDevices(DEMO, "caps_only")
    columns = Columns(CellRecipe("caps_only", ["a", "vdd", "vss"]), devices, 30.0)
    left = 0.0
    for names in names_of:
        left = columns.column(names, left).x2
    outlines = [found.get("outline") for found in columns.rings]
    return [right.x1 - left.x2 for left, right in zip(outlines, outlines[1:])]


@pytest.mark.parametrize("second", ["CB", "CS"])
def test_column_without_tracks_keeps_the_room_of_one(second):
    # CB has no signal net and CS one: after a ring, both start as far from it, which keeps the n-wells of the
    # two rings nwell.8 apart (without that room the gap was 1.5 um smaller)
    gap, = ring_gaps([["CA"], [second]])
    assert gap == pytest.approx(ring_gaps([["CA"], ["CS"]])[0])
    assert gap - 1.5 < r.MV_NWELL_SPACE < gap


def test_first_column_without_tracks_starts_at_its_left():
    # with no ring on its left, a column without tracks takes no room for one: its ring starts 1.5 um further
    # left than that of a column with one track
    devices = CellDevices(DEMO, "caps_only")

    def first(names):
        return Columns(CellRecipe("caps_only", ["a", "vdd", "vss"]), devices, 30.0).column(names, 0.0)

    assert first(["CA"]).x1 == pytest.approx(first(["CS"]).x1 - 1.5)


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


# MIRROR ARRAYS

STACKS = CASES / "periphery_stacks.spice"
ARRAYS = {"NCOPY": ["MR", "MA"], "PCOPY": ["QD", "QA", "QB"]}
HMEAN = Path(__file__).parent.parent / "cells" / "harmonic_mean3.spice"
HMEAN_ARRAYS = {"NCOPY": ["MNR", "MN1", "MN2", "MN3", "MN4A", "MN4B", "MN4C"],
                "PCOPY": ["MQD", "MQO1", "MQO2", "MQO3", "MQO4"]}


@pytest.fixture
def stacks():
    return CellDevices(STACKS, "stacks", arrays=ARRAYS)


def test_stacks_become_one_array_each(stacks):
    assert sorted(stacks.devices) == ["CQ", "NCOPY", "PCOPY"]
    nmos, pmos = stacks["NCOPY"], stacks["PCOPY"]
    assert isinstance(nmos.primitive, MirrorArray) and nmos.primitive.kind == "n"
    assert (nmos.primitive.depth, pmos.primitive.depth) == (2, 3)
    assert (nmos.body, pmos.body) == ("vss", "vq")
    assert not nmos.tub and not pmos.tub
    assert (nmos.keepout, pmos.keepout) == (0.0, WELL_KEEPOUT)


def test_array_terminals_name_each_drain(stacks):
    assert stacks["NCOPY"].terminals() == [("gate", "m1", "vf"), ("drain_MR", "m1", "vf"),
                                           ("drain_MA", "m1", "n1"), ("source", "m1", "vss")]
    assert stacks["PCOPY"].terminals() == [("gate", "m1", "pd"), ("drain_QD", "m1", "pd"),
                                           ("drain_QA", "m1", "p1"), ("drain_QB", "m1", "vq"),
                                           ("source", "m1", "vq")]


def test_units_are_read_in_series_order(stacks):
    assert [unit.name for unit in stacks["NCOPY"].units["MA"]] == ["XMA_1", "XMA_2"]


@pytest.mark.parametrize("kind", ["NCOPY", "PCOPY"])
def test_array_pads_sit_on_the_left_edge(stacks, kind):
    device = stacks[kind]
    layout = Layout("pads")
    terms = device.draw(layout, 10.0, 20.0)
    box = Rect(10.0, 20.0, 10.0 + device.size()[0], 20.0 + device.size()[1])
    signals = [terms.get(name, level) for name, level, net in device.terminals() if net != "vss"]
    for pad in signals:
        assert box.x1 <= pad.x1 < box.x1 + 2.0 and pad.width < 1.0
    ys = sorted(pad.cy for pad in signals)
    assert min(high - low for low, high in zip(ys, ys[1:])) >= 1.3 - 1e-9
    assert all(box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2
               for _, _, rect in layout.operations)


def test_nmos_array_source_reaches_the_right_edge(stacks):
    device = stacks["NCOPY"]
    layout = Layout("source")
    source = device.draw(layout, 0.0, 0.0).get("source", "m1")
    assert source.x2 == pytest.approx(device.size()[0])
    assert source.x1 > max(pad.x2 for pad in layout.rects("metal1") if pad.x1 == 0.0)


def test_pmos_array_sits_in_one_well(stacks):
    layout = Layout("well")
    stacks["PCOPY"].draw(layout, 0.0, 0.0)
    (well,) = layout.rects("nwell")
    assert (well.width, well.height) == pytest.approx(stacks["PCOPY"].primitive.size())


def test_array_in_a_column(stacks):
    cell = CellRecipe("stacks", ["vf", "n1", "pd", "p1", "vq", "vdd", "vss"])
    columns = Columns(cell, stacks, 100.0)
    left = columns.column(["NCOPY"], 0.0).x2
    columns.column(["PCOPY"], left)
    assert sorted(columns.spots) == ["n1", "p1", "pd", "vf", "vq"]
    cell.check_stubs()


def test_bias_array_groups():
    devices = CellDevices(HMEAN, "bias_array", arrays=HMEAN_ARRAYS)
    nmos, pmos = devices["NCOPY"], devices["PCOPY"]
    assert [net for _, _, net in nmos.terminals()] == ["vf", "vf", "n1", "n2", "n3", "n4", "n4", "n4", "vss"]
    assert [net for _, _, net in pmos.terminals()] == ["pdq", "pdq", "p1", "p2", "p3", "p4", "vq"]
    assert nmos.primitive.size() == pytest.approx((23.17, 207.56))
    assert pmos.primitive.size() == pytest.approx((27.21, 150.32))
    assert "MNR" not in devices.devices and "MNQ" in devices.devices


@pytest.mark.parametrize("name, arrays, message", [
    ("broken_chain", {"NCOPY": ["MR", "MA"]}, "chain of MA is broken"),
    ("other_gate", {"NCOPY": ["MR", "MA"]}, "XMA_2 differs in gate"),
    ("other_width", {"NCOPY": ["MR", "MA"]}, "XMA_2 differs in parameters"),
    ("mixed", {"NCOPY": ["MR", "MA"]}, "XMA_1 differs in model"),
    ("stacks", {"NCOPY": ["MR", "MX"]}, "no stack named MX"),
    ("stacks", {"NCOPY": []}, "no stacks listed"),
    ("stacks", {"NCOPY": ["MR", "MA"], "PCOPY": ["QD", "MA"]}, "MA is listed in NCOPY and PCOPY"),
    ("stacks", {"CQ": ["MR", "MA"], "PCOPY": ["QD", "QA", "QB"]}, "CQ is already a device"),
    ("tapped_node", {"NCOPY": ["MR", "MA"]}, "inner node mas1 of MA connects more"),
    ("short_stack", {"NCOPY": ["MR", "MA"]}, "MA has 1 units and MR has 2"),
    ("gap_in_units", {"NCOPY": ["MR", "MA"]}, r"numbered \[1, 3\]"),
    ("tub_stack", {"NCOPY": ["MR", "MA"]}, "body must be vss"),
])
def test_bad_stacks_fail(name, arrays, message):
    with pytest.raises(ValueError, match=message):
        CellDevices(STACKS, name, arrays=arrays)


@pytest.mark.parametrize("arguments, message", [
    ((0.5, 20, ["A"], 2, "x"), "kind"),
    ((0.5, 20, ["A"], 2, "n", 0), "dummies"),
    ((0.5, 20, ["A"], 2, "n", True), "dummies"),
    ((0.5, 0.63, ["A"], 2, "n"), "gate strap"),
    ((0.5, 21, ["A"], 2, "n"), "model range"),
    ((0.5, 20, ["A", "B"], 3, "p"), "no common-centroid grid"),
])
def test_bad_mirror_array_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        MirrorArray(*arguments)


def test_mirror_array_at_the_shortest_length():
    assert MirrorArray(0.5, 0.64, ["A"], 2, "n").row_height == pytest.approx(0.64 + 2 * 0.29)


# LATCH-UP REACH OF AN NMOS ARRAY

def wide_array(tmp_path, count):
    lines = [f".subckt wide vf {' '.join(f'n{k}' for k in range(count))} vss"]
    for k in range(count):
        lines.append(f"XM{k}_1 n{k} vf m{k}s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1")
        lines.append(f"XM{k}_2 m{k}s1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1")
    lines.append(".ends wide")
    path = tmp_path / "wide.spice"
    path.write_text("\n".join(lines) + "\n")
    devices = CellDevices(path, "wide", arrays={"COPY": [f"M{k}" for k in range(count)]})
    cell = CellRecipe("wide", devices.subckt.ports)
    return devices, Columns(cell, devices, devices["COPY"].size()[1])


def test_narrow_nmos_array_reaches_the_ring(tmp_path):
    devices, columns = wide_array(tmp_path, 11)
    assert devices["COPY"].size()[0] / 2 + 1.0 < 15.0
    columns.column(["COPY"], 0.0)


def test_wide_nmos_array_fails_lu2(tmp_path):
    devices, columns = wide_array(tmp_path, 13)
    assert devices["COPY"].size()[0] / 2 + 1.0 >= 15.0
    with pytest.raises(RoutingError, match=r"COPY: the middle of the array is .* um from the column's p\+ ring"):
        columns.column(["COPY"], 0.0)
