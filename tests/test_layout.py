import importlib.util
import re
from pathlib import Path

import pytest

from zamtranslinear import rules as r
from zamtranslinear.cell import CellRecipe, RoutingError
from zamtranslinear.devices import DeviceRangeError
from zamtranslinear.magic import GRID, Layout, Rect, bounding, snap
from zamtranslinear.netlist import NetlistError
from zamtranslinear.primitives import (DoubleGuardRing, FingerStrip, IsolatedNfet, SeriesResistor, WellPfet,
                                       native_nfet)

ROOT = Path(__file__).resolve().parent.parent
RECIPE = ROOT / "cells" / "translinear_divider.py"
PORTS = ["in1", "in2", "in3", "ibias", "out", "vdd", "vss"]
STUB_MARGIN = 0.01                # check_stubs grows by the rule plus this


def inside(rect, outer, slack=1e-9):
    return (rect.x1 >= outer.x1 - slack and rect.y1 >= outer.y1 - slack
            and rect.x2 <= outer.x2 + slack and rect.y2 <= outer.y2 + slack)


def edges(rect):
    return tuple(round(v, 6) for v in (rect.x1, rect.y1, rect.x2, rect.y2))


def closed_ring(rects):
    """Four sides, each running the full length of the ring's bounding box."""
    box = bounding(rects)
    width = min(min(rect.width, rect.height) for rect in rects)
    sides = [Rect(box.x1, box.y1, box.x2, box.y1 + width), Rect(box.x1, box.y2 - width, box.x2, box.y2),
             Rect(box.x1, box.y1, box.x1 + width, box.y2), Rect(box.x2 - width, box.y1, box.x2, box.y2)]
    return sorted(map(edges, rects)) == sorted(map(edges, sides))


# RECT

def test_inverted_rect_raises():
    with pytest.raises(ValueError, match="inverted"):
        Rect(1, 0, 0, 1)
    with pytest.raises(ValueError, match="inverted"):
        Rect(0, 1, 1, 0)


def test_zero_size_rect_is_allowed():
    assert Rect(2, 3, 2, 3).width == 0


def test_grow_and_moved():
    rect = Rect(1, 2, 3, 5)
    assert rect.grow(0.5) == Rect(0.5, 1.5, 3.5, 5.5)
    assert rect.grow(1, 0.25) == Rect(0, 1.75, 4, 5.25)
    assert rect.grow(-0.5) == Rect(1.5, 2.5, 2.5, 4.5)
    assert rect.moved(-1, 4) == Rect(0, 6, 2, 9)


def test_union():
    left, right = Rect(0, 0, 1, 1), Rect(3, -2, 4, 0.5)
    assert left.union(right) == Rect(0, -2, 4, 1)
    assert right.union(left) == Rect(0, -2, 4, 1)


@pytest.mark.parametrize("other, expected", [
    (Rect(0.5, 0.5, 2, 2), True),
    (Rect(0.2, 0.2, 0.8, 0.8), True),
    (Rect(1, 0, 2, 1), False),         # shared edge
    (Rect(0, 1, 1, 2), False),
    (Rect(1, 1, 2, 2), False),         # shared corner
    (Rect(1.5, 0, 2, 1), False),
])
def test_overlaps_both_orders(other, expected):
    rect = Rect(0, 0, 1, 1)
    assert rect.overlaps(other) is expected
    assert other.overlaps(rect) is expected


# TCL WRITER

@pytest.mark.parametrize("value, expected", [
    (0.0012, 0.0), (0.0026, 0.005), (1.2345 + 0.0004, 1.235), (-0.0126, -0.015), (17.8301, 17.83), (3, 3.0)])
def test_snap_values(value, expected):
    assert snap(value) == expected


def test_snap_lands_on_grid():
    for step in range(-400, 400):
        value = snap(step * 0.00137)
        assert abs(value / GRID - round(value / GRID)) < 1e-9
        assert abs(value - step * 0.00137) <= GRID / 2 + 1e-12


def test_tcl_in_drawing_order():
    layout = Layout("demo")
    layout.paint("metal1", Rect(0, 0, 1.0012, 0.5))
    layout.erase("metal1", Rect(0.2, 0.1, 0.4, 0.3))
    layout.label("vdd", "metal3", Rect(-1, -1, 0, 0), port=2)
    layout.label("note", "metal1", Rect(0.5, 0.25, 0.5, 0.25))
    lines = layout.tcl().splitlines()
    assert lines[0] == "load demo"
    assert lines[lines.index("box values 0.000um 0.000um 1.000um 0.500um"):] == [
        "box values 0.000um 0.000um 1.000um 0.500um",
        "paint metal1",
        "box values 0.200um 0.100um 0.400um 0.300um",
        "erase metal1",
        "box values -1.000um -1.000um 0.000um 0.000um",
        "label vdd c metal3",
        "port make 2",
        "port use signal",
        "box values 0.500um 0.250um 0.500um 0.250um",
        "label note c metal1",
    ]


# FINGER STRIP

def test_columns_with_dummies():
    assert FingerStrip(19.5, 1.8, 4, dummies=1).columns() == ["s", "s", "d", "s", "d", "s", "s"]
    assert FingerStrip(19.5, 1.8, 2, dummies=2).columns() == ["s", "s", "s", "d", "s", "s", "s"]


def test_columns_single_finger():
    assert FingerStrip(10, 0.9, 1, dummies=0).columns() == ["s", "d"]


@pytest.mark.parametrize("units", [1, 3, 5])
def test_odd_units_with_dummies_raise(units):
    with pytest.raises(ValueError, match="even"):
        FingerStrip(19.5, 1.8, units, dummies=1)


@pytest.mark.parametrize("units, dummies", [(4, 1), (2, 1), (1, 0), (3, 0)])
def test_one_gate_per_finger(units, dummies):
    layout = Layout("strip")
    terms = FingerStrip(19.5, 1.8, units, dummies).draw(layout, 1.0, 2.0)
    assert len(layout.rects("mvnfet")) == units + 2 * dummies
    assert len(layout.rects("mvndiff")) == 1
    terms.get("gate", "m1")
    terms.get("source", "m1")
    terms.get("drain", "m2")


def test_native_strip_draws_native_gates():
    layout = Layout("native")
    native_nfet(10, 0.9, 1).draw(layout, 0, 0)
    assert len(layout.rects("nnfet")) == 1
    assert layout.rects("mvnfet") == []


@pytest.mark.parametrize("flip", [False, True])
def test_gate_side_follows_flip(flip):
    layout = Layout("strip")
    terms = FingerStrip(19.5, 1.8, 4).draw(layout, 3.0, 7.0, flip=flip)
    diffusion = layout.rects("mvndiff")[0]
    gate = terms.get("gate", "m1")
    if flip:
        assert gate.y2 < diffusion.y1
    else:
        assert gate.y1 > diffusion.y2


# ISOLATED NFET

@pytest.mark.parametrize("flip", [False, True])
def test_deep_nwell_inside_ring(flip):
    layout = Layout("tub")
    IsolatedNfet(19.5, 1.8, 4).draw(layout, 5.0, -2.0, flip=flip)
    ring = bounding(layout.rects("nwell"))
    [dnw] = layout.rects("dnwell")
    assert r.DNW_RING_OUTSIDE == 0.4
    for gap in (dnw.x1 - ring.x1, dnw.y1 - ring.y1, ring.x2 - dnw.x2, ring.y2 - dnw.y2):
        assert gap == pytest.approx(r.DNW_RING_OUTSIDE, abs=1e-9)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("units, dummies", [(4, 1), (3, 0)])
def test_outline_holds_every_shape(flip, units, dummies):
    layout = Layout("tub")
    terms = IsolatedNfet(19.5, 1.8, units, dummies).draw(layout, 5.0, -2.0, flip=flip)
    outline = terms.get("outline")
    assert (outline.x1, outline.y1) == pytest.approx((5.0, -2.0))
    outside = [op for op in layout.operations if not inside(op[2], outline)]
    assert outside == []


def test_same_sizes_draw_same_tub():
    first, second = IsolatedNfet(19.5, 1.8, 4), IsolatedNfet(19.5, 1.8, 4)
    assert first.size() == second.size()
    drawn = []
    for tub, x, y, flip in ((first, 0, 0, False), (second, 40.5, 12.25, True)):
        layout = Layout("tub")
        tub.draw(layout, x, y, flip=flip)
        extent = layout.extent()
        drawn.append((extent.width, extent.height))
    assert drawn[0] == pytest.approx(drawn[1])
    assert drawn[0] == pytest.approx(first.size())


# SERIES RESISTOR

@pytest.mark.parametrize("segments", [1, 2, 3, 12])
def test_resistor_bars_and_links(segments):
    layout = Layout("res")
    resistor = SeriesResistor(40, segments)
    resistor.draw(layout, 0, 0)
    assert len(layout.rects("xpolyres")) == segments
    links = [rect for rect in layout.rects("metal1") if rect.width > resistor.pitch]
    assert len(links) == segments - 1


@pytest.mark.parametrize("segments", [1, 2, 3, 12])
def test_resistor_end_head(segments):
    layout = Layout("res")
    resistor = SeriesResistor(40, segments)
    terms = resistor.draw(layout, 2.0, 1.0)
    last_x = 2.0 + (segments - 1) * resistor.pitch
    bottom = Rect(last_x, 1.0, last_x + resistor.width, 1.0 + resistor.end)
    top = bottom.moved(0, resistor.end + resistor.l)
    end = terms.get("end", "m1")
    head = top if segments % 2 else bottom
    assert head.x1 <= end.cx <= head.x2
    assert head.y1 <= end.cy <= head.y2
    start = terms.get("start", "m1")
    assert 1.0 <= start.cy <= 1.0 + resistor.end
    assert 2.0 <= start.cx <= 2.0 + resistor.width


# DOUBLE GUARD RING

@pytest.mark.parametrize("gap, spacing", [(1.0, 1.0), (1.5, 2.4)])
def test_guard_ring_gap_and_spacing(gap, spacing):
    inner = Rect(2, 3, 12, 11)
    layout = Layout("ring")
    DoubleGuardRing(inner, gap=gap, spacing=spacing).draw(layout)
    tap = layout.rects("mvpsubdiff")
    well = layout.rects("nwell")
    tap_width = min(rect.height for rect in tap)
    well_width = min(rect.height for rect in well)
    tap_outer = bounding(tap)
    tap_inner = tap_outer.grow(-tap_width)
    well_inner = bounding(well).grow(-well_width)
    for hole, ring in ((inner, tap_inner), (tap_outer, well_inner)):
        assert inside(hole, ring)
    wanted = [gap] * 4 + [spacing] * 4
    found = [inner.x1 - tap_inner.x1, inner.y1 - tap_inner.y1, tap_inner.x2 - inner.x2, tap_inner.y2 - inner.y2,
             tap_outer.x1 - well_inner.x1, tap_outer.y1 - well_inner.y1,
             well_inner.x2 - tap_outer.x2, well_inner.y2 - tap_outer.y2]
    assert found == pytest.approx(wanted, abs=1e-9)


def test_guard_rings_closed():
    layout = Layout("ring")
    DoubleGuardRing(Rect(0, 0, 10, 8), gap=1.5, spacing=2.4).draw(layout)
    for layer in ("mvpsubdiff", "nwell", "mvnsubdiff"):
        assert len(layout.rects(layer)) == 4
        assert closed_ring(layout.rects(layer)), layer


def test_closed_ring_helper_sees_a_gap():
    layout = Layout("ring")
    DoubleGuardRing(Rect(0, 0, 10, 8)).draw(layout)
    sides = layout.rects("nwell")
    short = Rect(sides[0].x1, sides[0].y1, sides[0].x2 - 1.0, sides[0].y2)
    assert not closed_ring([short, *sides[1:]])


# STUB SPACING

def stubs(first, second, net_first, net_second, order):
    """Two met2 runs, drawn in the given order."""
    cell = CellRecipe("stubs", PORTS)
    runs = [(net_first, *first), (net_second, *second)]
    for net, x_from, x_to, y in runs if order == "forward" else runs[::-1]:
        cell.jog_m2(net, x_from, x_to, y)
    return cell


def stacked(gap):
    """Parallel runs, gap apart edge to edge."""
    return (0.0, 5.0, 10.0), (1.0, 6.0, 10.0 + r.STRAP_WIDTH + gap)


PAD_OVERHANG = (r.VIA2 + 2 * r.M2_ENCLOSE_VIA2) / 2


def in_line(gap):
    """Collinear runs whose landing pads are gap apart end to end."""
    return (0.0, 5.0, 10.0), (5.0 + gap + 2 * PAD_OVERHANG, 9.0, 10.0)


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("layout", [stacked, in_line])
@pytest.mark.parametrize("gap", [0.0, r.M2_SPACE - 0.005, r.M2_SPACE + STUB_MARGIN - 0.005])
def test_stubs_too_close_fail(layout, gap, order):
    cell = stubs(*layout(gap), "in1", "in2", order)
    with pytest.raises(RoutingError, match="runs into"):
        cell.check_stubs()


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("layout", [stacked, in_line])
def test_stubs_just_far_enough_pass(layout, order):
    stubs(*layout(r.M2_SPACE + STUB_MARGIN + 0.005), "in1", "in2", order).check_stubs()
    stubs(*layout(r.M2_SPACE + 0.015), "in1", "in2", order).check_stubs()


@pytest.mark.parametrize("layout", [stacked, in_line])
def test_same_net_stubs_may_touch(layout):
    stubs(*layout(-0.2), "in1", "in1", "forward").check_stubs()
    stubs(*layout(0.0), "in1", "in1", "forward").check_stubs()


def test_close_pair_among_many_found():
    cell = CellRecipe("stubs", PORTS)
    for index, net in enumerate(["a", "b", "c", "d"]):
        cell.jog_m2(net, 0, 5, index * 2.0)
    cell.jog_m2("e", 0, 5, 6.0 + r.STRAP_WIDTH + 0.1)
    with pytest.raises(RoutingError, match="d at .* runs into e|e at .* runs into d"):
        cell.check_stubs()


def test_landing_pads_count_as_met2():
    cell = CellRecipe("stubs", PORTS)
    cell.jog_m2("in1", 0.0, 5.0, 10.0)
    cell.jog_m2("in2", 5.3, 9.0, 10.0)
    pads = [rect for rect in cell.layout.rects("metal2") if rect.width < 1.0]
    assert any(pad.overlaps(other) for pad in pads for other in pads if pad is not other)
    with pytest.raises(RoutingError):
        cell.check_stubs()


def test_empty_track_raises():
    cell = CellRecipe("stubs", PORTS)
    cell.jog_m2("in1", 0, 5, 1.0)
    with pytest.raises(RoutingError, match="nothing on it"):
        cell.track("in2", 5)
    with pytest.raises(RoutingError, match="nothing on it"):
        cell.track("in1", 2.5)


def test_track_spans_its_landings():
    cell = CellRecipe("stubs", PORTS)
    cell.jog_m2("in1", 0, 5, 1.0)
    cell.jog_m2("in1", 0, 5, 4.0)
    rect = cell.track("in1", 5, None, 9.0)
    assert (rect.y1, rect.y2) == pytest.approx((0.7, 9.3))


# DIVIDER RECIPE

@pytest.fixture
def recipe():
    spec = importlib.util.spec_from_file_location("translinear_divider_recipe", RECIPE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CELL_PORTS = {"translinear_core": ["in1", "in2", "in3", "out", "cb", "vr", "ib", "vdd", "vss"],
              "translinear_bias": ["cb", "vr", "ib", "vdd", "vss"],
              "translinear_rail": ["vsup", "vdd", "vss"],
              "translinear_divider": PORTS}
INNER_LABELS = {"translinear_divider": ["vq"]}       # texts that name an inner net and make no port


@pytest.fixture
def script(recipe, tmp_path):
    recipe.build(tmp_path)
    return (tmp_path / "tcl" / "translinear_divider.tcl").read_text().splitlines()


def sections(script):
    """Lines of each cell the script draws, by cell name."""
    found = {}
    for line in script:
        if line.startswith("load "):
            current = found.setdefault(line.split()[1], [])
        current.append(line)
    return found


def test_recipe_script_draws_subcells_first(script):
    assert [line.split()[1] for line in script if line.startswith("load ")] == list(CELL_PORTS)
    assert script[-2].startswith("gds write ")
    assert script[-1].startswith("quit")
    for cell in ("translinear_core", "translinear_bias", "translinear_rail"):
        assert script.index(f"save {cell}") < script.index("load translinear_divider")


def test_recipe_places_each_subcell_once(script):
    top = sections(script)["translinear_divider"]
    placed = [line.split()[1] for line in top if line.startswith("getcell ")]
    named = [line.split()[1] for line in top if line.startswith("identify ")]
    assert placed == ["translinear_core", "translinear_bias", "translinear_rail"]
    assert named == ["xcore", "xbias", "xrail"]


@pytest.mark.parametrize("cell", list(CELL_PORTS))
def test_recipe_labels_each_port_once(script, cell):
    labels = [line.split()[1] for line in sections(script)[cell] if line.startswith("label ")]
    assert sorted(labels) == sorted(CELL_PORTS[cell] + INNER_LABELS.get(cell, []))


@pytest.mark.parametrize("cell", list(CELL_PORTS))
def test_recipe_port_numbers_follow_schematic(script, cell):
    lines = sections(script)[cell]
    numbers = {}
    for line, following in zip(lines, lines[1:]):
        if line.startswith("label ") and following.startswith("port make "):
            numbers[line.split()[1]] = int(following.split()[2])
    assert numbers == {net: index for index, net in enumerate(CELL_PORTS[cell], start=1)}


def test_recipe_tub_table(recipe, tmp_path):
    recipe.build(tmp_path)
    lines = [line.split() for line in (tmp_path / "tubs" / "translinear_divider.txt").read_text().splitlines()
             if not line.startswith("#")]
    assert sorted(line[0] for line in lines) == ["in2", "in3", "vr", "xcore.vl", "xcore.vl"]
    # By hand: six 2.09 um finger pitches plus 0.29 by 19.5 + 2 x 0.63 um of strip, 0.67 um of tap and
    # 2.03 um of n-well ring round it, less 0.4 um of ring outside the deep n-well: 17.43 by 25.36 um.
    for _, area, perimeter in lines:
        assert float(area) == pytest.approx(17.43 * 25.36, abs=0.01)
        assert float(perimeter) == pytest.approx(2 * (17.43 + 25.36), abs=0.01)


def test_recipe_unknown_instance_fails(recipe, tmp_path, monkeypatch):
    text = recipe.SCHEMATIC.read_text().replace("Xbias ibias", "Xreplica ibias")
    schematic = tmp_path / "translinear_divider.spice"
    schematic.write_text(text)
    monkeypatch.setattr(recipe, "SCHEMATIC", schematic)
    with pytest.raises(ValueError, match="unexpected instance Xreplica"):
        recipe.build(tmp_path / "build")
    assert not (tmp_path / "build" / "tubs").exists()


def test_recipe_paints_deep_nwell(script):
    assert "paint dnwell" in script


def test_recipe_checks_stubs_before_writing(recipe, tmp_path, monkeypatch):
    def refuse(cell):
        raise RoutingError("planted")

    monkeypatch.setattr(CellRecipe, "check_stubs", refuse)
    with pytest.raises(RoutingError, match="planted"):
        recipe.build(tmp_path)
    assert not (tmp_path / "tcl" / "translinear_divider.tcl").exists()


def test_recipe_refuses_long_native(recipe, tmp_path, monkeypatch):
    text = recipe.SCHEMATIC.read_text()
    native = re.compile(r"^(X\S+ .*nfet_03v3_nvt.*\bl=)\S+", re.MULTILINE | re.IGNORECASE)
    changed, count = native.subn(r"\g<1>1", text)
    assert count >= 1
    schematic = tmp_path / "translinear_divider.spice"
    schematic.write_text(changed)
    monkeypatch.setattr(recipe, "SCHEMATIC", schematic)
    with pytest.raises(DeviceRangeError, match=r"^nfet_03v3_nvt: L = 1 um is outside the model range 0.5 to 0.9 um$"):
        recipe.build(tmp_path / "build")
    assert not (tmp_path / "build" / "tcl" / "translinear_divider.tcl").exists()


def test_recipe_missing_schematic_fails(recipe, tmp_path, monkeypatch):
    monkeypatch.setattr(recipe, "SCHEMATIC", tmp_path / "absent.spice")
    with pytest.raises(NetlistError, match="cannot read"):
        recipe.build(tmp_path / "build")
    assert not (tmp_path / "build").exists()


# SHIELDS AND FLIPPED RESISTOR
def shield_setup():
    cell = CellRecipe("shields", PORTS)
    guard = DoubleGuardRing(Rect(0, 0, 20, 20), gap=1.0, spacing=0.6)
    found = guard.draw(cell.layout)
    return cell, guard, found


def test_signal_crossing_ring_gets_vss_shield():
    cell, guard, found = shield_setup()
    before = len(cell.layout.rects("metal1"))
    cell._horizontal("in1", 10, guard.outline.x2 + 3, 10)
    cell.shield_rings([found])
    shields = cell.layout.rects("metal1")[before:]
    assert len(shields) == 1
    vss, outer = found.get("band")
    assert shields[0].x2 >= outer.x2 and shields[0].x1 < vss.x2


@pytest.mark.parametrize("net", ["vdd", "vss"])
def test_supply_wires_get_no_shield(net):
    cell, guard, found = shield_setup()
    before = len(cell.layout.rects("metal1"))
    cell._horizontal(net, 10, guard.outline.x2 + 3, 10)
    cell.shield_rings([found])
    assert len(cell.layout.rects("metal1")) == before


def test_shield_into_vdd_contact_fails():
    cell, guard, found = shield_setup()
    ring_vdd = found.get("vdd", "li")
    cell.tie_vdd(ring_vdd, ring_vdd.x2 - r.LICON / 2, 10.9)
    cell._horizontal("in1", 10, guard.outline.x2 + 3, 10)
    with pytest.raises(RoutingError, match="vdd met1"):
        cell.shield_rings([found])


def test_shield_clear_of_distant_vdd_contact():
    cell, guard, found = shield_setup()
    ring_vdd = found.get("vdd", "li")
    cell.tie_vdd(ring_vdd, ring_vdd.x2 - r.LICON / 2, 12.0)
    cell._horizontal("in1", 10, guard.outline.x2 + 3, 10)
    cell.shield_rings([found])


@pytest.mark.parametrize("segments", [1, 2, 3, 12])
def test_flipped_resistor_starts_on_top(segments):
    layout = Layout("flip")
    found = SeriesResistor(10, segments, flip=True).draw(layout, 0, 0)
    start, end = found.get("start", "m1"), found.get("end", "m1")
    middle = found.get("extent").cy
    assert start.cy > middle
    assert (end.cy > middle) == (segments % 2 == 0)


# WELL PFET

PFET_SIZES = [(2, 4, 1, 0), (10, 8, 1, 0), (2, 4, 2, 0), (2, 4, 2, 1)]


def enclosure(rect, outer):
    return [rect.x1 - outer.x1, rect.y1 - outer.y1, outer.x2 - rect.x2, outer.y2 - rect.y2]


def separation(first, second):
    """Edge distance on the larger axis, never more than the true distance."""
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return max(dx, dy)


def drawn_pfet(w, l, units, dummies, flip):
    layout = Layout("pfet")
    terms = WellPfet(w, l, units, dummies).draw(layout, 3.0, -1.5, flip=flip)
    return layout, terms


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("w, l, units, dummies", PFET_SIZES)
def test_pfet_well_encloses_diffusion_and_tap(w, l, units, dummies, flip):
    layout, _ = drawn_pfet(w, l, units, dummies, flip)
    [well] = layout.rects("nwell")
    device = bounding(layout.rects("mvpdiff") + layout.rects("mvpfet"))
    tap = bounding(layout.rects("mvnsubdiff"))
    assert min(enclosure(device, well)) >= r.MV_NWELL_ENCLOSE_PDIFF - 1e-9
    assert min(enclosure(tap, well)) >= r.MV_NWELL_ENCLOSE_NTAP - 1e-9


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("w, l, units, dummies", PFET_SIZES)
def test_pfet_tap_ring_clear_of_diffusion_and_poly_contacts(w, l, units, dummies, flip):
    layout, _ = drawn_pfet(w, l, units, dummies, flip)
    taps = layout.rects("mvnsubdiff")
    hole = bounding(taps).grow(-min(min(rect.width, rect.height) for rect in taps))
    [diffusion] = layout.rects("mvpdiff")
    assert min(enclosure(diffusion, hole)) >= r.MV_DIFF_TO_TAP - 1e-9
    poly_contacts = layout.rects("polycont")
    assert len(poly_contacts) == 1 + 2 * dummies
    for cut in poly_contacts:
        assert separation(cut, diffusion) >= r.POLYCONT_TO_PDIFF - 1e-9
        assert min(enclosure(cut, hole)) >= r.POLYCONT_TO_DIFF - 1e-9


@pytest.mark.parametrize("w, l, units, dummies", PFET_SIZES)
def test_pfet_tap_ring_closed(w, l, units, dummies):
    layout, _ = drawn_pfet(w, l, units, dummies, False)
    taps = layout.rects("mvnsubdiff")
    assert len(taps) == 4
    assert closed_ring(taps)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("w, l, units, dummies", PFET_SIZES)
def test_pfet_outline_holds_every_shape(w, l, units, dummies, flip):
    layout, terms = drawn_pfet(w, l, units, dummies, flip)
    outline = terms.get("outline")
    assert (outline.x1, outline.y1) == pytest.approx((3.0, -1.5))
    assert (outline.width, outline.height) == pytest.approx(WellPfet(w, l, units, dummies).size())
    assert [op for op in layout.operations if not inside(op[2], outline)] == []
    assert edges(layout.extent()) == edges(outline)


@pytest.mark.parametrize("w, l, units, dummies", PFET_SIZES)
def test_pfet_gate_count(w, l, units, dummies):
    layout, terms = drawn_pfet(w, l, units, dummies, False)
    assert len(layout.rects("mvpfet")) == units + 2 * dummies
    assert layout.rects("mvnfet") == [] and layout.rects("mvndiff") == []
    for name, level in (("gate", "m1"), ("source", "m1"), ("drain", "m2"), ("tie", "m1"), ("ring", "m1")):
        terms.get(name, level)


@pytest.mark.parametrize("flip", [False, True])
def test_pfet_tie_joins_source_bar_to_ring(flip):
    layout, terms = drawn_pfet(2, 4, 2, 0, flip)
    source, tie, ring = terms.get("source", "m1"), terms.get("tie", "m1"), terms.get("ring", "m1")
    tap_width = min(rect.height for rect in layout.rects("mvnsubdiff"))
    assert (tie.x1, tie.x2) == pytest.approx((source.x1, source.x2))
    if flip:
        assert (tie.y1, tie.y2) == pytest.approx((source.y2, ring.y2 - tap_width))
    else:
        assert (tie.y1, tie.y2) == pytest.approx((ring.y1 + tap_width, source.y1))


@pytest.mark.parametrize("w, l, units", [
    (2, 0.495, 1), (2, 20.005, 1), (0.415, 4, 1), (1000.005, 4, 1), (2, 4, 0), (2, 4, -1), (2, 4, 1.0), (2, 4, True)])
def test_pfet_past_a_limit_raises(w, l, units):
    with pytest.raises(ValueError):
        WellPfet(w, l, units)


@pytest.mark.parametrize("w, l, units", [(2, 0.5, 1), (2, 20, 1), (0.42, 4, 1), (2, 4, 1)])
def test_pfet_at_a_limit_draws(w, l, units):
    layout = Layout("pfet")
    WellPfet(w, l, units).draw(layout, 0, 0)
    assert len(layout.rects("mvpfet")) == units


def test_pfet_odd_units_with_dummies_raise():
    with pytest.raises(ValueError, match="even"):
        WellPfet(2, 4, 3, dummies=1)
