from pathlib import Path

import pytest

from zamtranslinear import rules as r
from zamtranslinear.assembly import (CELL_GAP, SPAN, assemble, assemble_recipes, channel_order, column_cell,
                                     connections, level_gap, load_recipe, row_levels, shield)
from zamtranslinear.cell import RoutingError
from zamtranslinear.magic import Rect
from zamtranslinear.netlist import read_subckt

CELLS = Path(__file__).resolve().parent.parent / "cells"
# two of the divider's cells, placed by a top cell of their own (the divider adds its supply low-pass)
DIVIDER = Path(__file__).resolve().parent / "cases" / "assembly_two_cells.spice"
FILTER = CELLS / "harmonic_mean3.spice"
DIVIDER_PORTS = ["in1", "in2", "in3", "ibias", "out", "vdd", "vss"]


@pytest.fixture(scope="module")
def divider_parts():
    return {"xcore": load_recipe(CELLS, "translinear_core").make(),
            "xbias": load_recipe(CELLS, "translinear_bias").make()}


@pytest.fixture(scope="module")
def final():
    return load_recipe(CELLS, "translinear_divider_final").make()


# PLACEMENT

def test_cells_sit_left_to_right_with_a_gap(divider_parts):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, ["xcore", "xbias"])
    places = [op for op in built.cell.layout.operations if op[0] == "use"]
    assert [op[2] for op in places] == ["xcore", "xbias"]
    core_x2 = divider_parts["xcore"].box.x2
    bias_x1 = divider_parts["xbias"].box.x1 + places[1][3]
    assert bias_x1 - core_x2 == pytest.approx(3.0)


def test_either_order_places_the_first_at_the_origin(divider_parts):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, ["xbias", "xcore"])
    places = {op[2]: (op[3], op[4]) for op in built.cell.layout.operations if op[0] == "use"}
    assert places["xbias"] == (0.0, 0.0)
    assert places["xcore"][0] > divider_parts["xbias"].box.x2


# FLOORPLAN IN ROWS

def boxes(built, parts):
    places = {op[2]: (op[3], op[4]) for op in built.cell.layout.operations if op[0] == "use"}
    return {name: parts[name].box.moved(*place) for name, place in places.items()}


def lower_levels(parts, plan):
    wiring = connections(read_subckt(DIVIDER, "translinear_divider"), parts)
    return row_levels(parts, wiring, plan[1], DIVIDER_PORTS)


@pytest.mark.parametrize("plan", [[["xcore"], ["xbias"]]])
def test_two_rows_stack_top_row_first(divider_parts, plan):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, plan)
    found = boxes(built, divider_parts)
    upper, lower = found[plan[0][0]], found[plan[1][0]]
    # the gap holds one met3 level for each net of the lower cell and a shield for each port among them
    levels = lower_levels(divider_parts, plan)
    assert upper.y1 - lower.y2 == pytest.approx(level_gap(len(levels)))
    assert level_gap(len(levels)) > CELL_GAP
    assert upper.x1 == pytest.approx(divider_parts[plan[0][0]].box.x1)


def test_lower_supply_pins_need_a_ring_above(divider_parts):
    # the bias cell's first ring is narrower than the core and stands left of the core's supply pins
    with pytest.raises(RoutingError, match="under no guard ring"):
        assemble(DIVIDER, "translinear_divider", divider_parts, [["xbias"], ["xcore"]])


@pytest.mark.parametrize("plan", [[["xcore"], ["xbias"]]])
def test_two_rows_keep_the_pins_on_the_outline(divider_parts, plan):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, plan)
    top = built.box.y2
    for net, (x, y) in built.cell.pin_places.items():
        if net in ("vdd", "vss"):
            assert y < top
        else:
            assert y + r.PIN_SIZE / 2 == pytest.approx(top)
            assert built.box.x1 <= x <= built.box.x2


def crossings(built, found, layer):
    """Rects of a layer drawn in the top cell that reach into one of the given boxes, above the strip at its
    bottom where the lower row's supplies land on its guard ring and below the pin strip at its top."""
    return [(name, rect) for rect in built.cell.layout.rects(layer) for name, box in found.items()
            if rect.overlaps(Rect(box.x1, box.y1 + 6.0, box.x2, box.y2 - 1.0))]


@pytest.mark.parametrize("plan", [[["xcore"], ["xbias"]]])
def test_lower_row_reaches_the_channel_without_crossing_a_cell(divider_parts, plan):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, plan)
    found = boxes(built, divider_parts)
    right = max(box.x2 for box in found.values())
    tracks = [rect for rect in built.cell.layout.rects("metal4") if rect.height > 5.0 and rect.x1 > right]
    # one track for each net on the lower cell's pins and one shield for each port among them
    # and the vss track that the shields join
    assert len(tracks) == len(lower_levels(divider_parts, plan)) + 1
    upper = {plan[0][0]: found[plan[0][0]]}
    assert not crossings(built, upper, "metal4")
    assert not crossings(built, upper, "metal3")


def test_filter_lower_row_wires_cross_no_cell_above(filter_built):
    places = {op[2]: (op[1], op[3], op[4]) for op in filter_built.cell.layout.operations if op[0] == "use"}
    recipes = {"bias_array": load_recipe(CELLS, "bias_array").make(),
               "translinear_core_rail": load_recipe(CELLS, "translinear_core_rail").make(),
               "translinear_bias3": load_recipe(CELLS, "translinear_bias3").make(),
               "translinear_divider_final": load_recipe(CELLS, "translinear_divider_final").make()}
    found = {name: recipes[cell].box.moved(x, y) for name, (cell, x, y) in places.items()
             if name in ("xa", "xr1", "xr2", "xr3")}
    # only the climbs of xf's supplies enter xr1, to its loop ring's bottom side
    feeds = [recipes["translinear_divider_final"].cell.pin_places[net][0] + places["xf"][1] for net in ("vdd", "vss")]
    entering = crossings(filter_built, found, "metal4")
    assert {name for name, _ in entering} == {"xr1"}
    assert all(any(abs(rect.cx - x) < 0.01 for x in feeds) for _, rect in entering)


@pytest.mark.parametrize("plan, message", [
    ([["xcore"], ["xbias", "xcore"]], "twice"),
    ([["xcore"]], "holds"),
    ([["xcore"], [SPAN, SPAN, "xbias"]], "no cell above"),
    ([["xcore"], []], "non-empty rows"),
    ([], "empty floorplan"),
])
def test_floorplan_errors(divider_parts, plan, message):
    with pytest.raises(ValueError, match=message):
        assemble(DIVIDER, "translinear_divider", divider_parts, plan)


@pytest.mark.parametrize("nets, expected", [
    (["cb", "out"], [shield(0), "out", shield(1), "cb"]),
    (["vn", "out", "in1", "vss"], [shield(0), "out", shield(1), "in1", shield(2), "vn", "vss"]),
    (["vn", "vss"], ["vn", "vss"]),
])
def test_channel_puts_the_shielded_nets_between_shields(nets, expected):
    assert channel_order(nets, DIVIDER_PORTS) == expected


def test_filter_out_track_lies_between_its_shields(filter_built):
    xs = sorted(rect.cx for rect in filter_built.cell.layout.rects("metal4") if rect.height > 50.0)
    out_x = filter_built.cell.pin_places["out"][0]
    index = min(range(len(xs)), key=lambda i: abs(xs[i] - out_x))
    assert xs[index] == pytest.approx(out_x) and 0 < index < len(xs) - 1
    assert xs[index] - xs[index - 1] == pytest.approx(xs[index + 1] - xs[index]) == pytest.approx(1.2)
    # both neighbours are shields, which join the vss run above the cells
    ends = {round(x, 6) for net, rect in filter_built.cell.wires if net == "vss" and rect.height < 1.0
            for x in (rect.x1, rect.x2)}
    assert all(any(abs(x - end) < 0.5 for end in ends) for x in (xs[index - 1], xs[index + 1]))
    assert not any(abs(out_x - end) < 0.5 for end in ends)


def test_row_with_nothing_above_fails(divider_parts):
    with pytest.raises(RoutingError, match="nothing stands above"):
        assemble(DIVIDER, "translinear_divider", divider_parts, [["xcore"], [SPAN, "xbias"]])


def test_span_keeps_the_cell_above_and_packs_right_of_it(filter_built):
    places = {op[2]: (op[1], op[3], op[4]) for op in filter_built.cell.layout.operations if op[0] == "use"}
    xa = load_recipe(CELLS, "bias_array").make().box.moved(*places["xa"][1:])
    xf = load_recipe(CELLS, "translinear_divider_final").make().box.moved(*places["xf"][1:])
    assert xf.x1 == pytest.approx(xa.x2 + CELL_GAP)
    assert xf.y2 < xa.y2 - 80.0 and xf.y1 > xa.y1 - 20.0


# PINS

def test_supply_pins_stay_on_the_pin_line(divider_parts):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, ["xcore", "xbias"])
    places = built.cell.pin_places
    pin_y = divider_parts["xcore"].pin_y
    assert places["vdd"][1] == pytest.approx(pin_y) and places["vss"][1] == pytest.approx(pin_y)
    assert places["in1"][1] == pytest.approx(built.pin_y) and built.pin_y > pin_y


def test_nested_cell_pins_are_signal_pins_only(final):
    assert final.cell.pin_places["vdd"][1] < final.pin_y
    assert all(y == pytest.approx(final.pin_y) for net, (_, y) in final.cell.pin_places.items()
               if net not in ("vdd", "vss"))


def test_inner_net_label_names_its_first_riser(divider_parts):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, ["xcore", "xbias"], labels=("vr",))
    labels = [op for op in built.cell.layout.operations if op[0] == "label" and op[3] == "vr"]
    assert len(labels) == 1
    _, layer, rect, _, port = labels[0]
    assert (layer, port) == ("metal3", None)
    core_x = divider_parts["xcore"].cell.pin_places["vr"][0]
    assert rect.cx == pytest.approx(core_x)


@pytest.mark.parametrize("net", ["out", "nonet"])
def test_label_on_a_port_or_an_unknown_net_fails(divider_parts, net):
    with pytest.raises(RoutingError, match=f"label {net} names no inner net"):
        assemble(DIVIDER, "translinear_divider", divider_parts, ["xcore", "xbias"], labels=(net,))


def test_rings_on_a_net_that_no_pin_carries_fails(divider_parts):
    with pytest.raises(RoutingError, match="no cell of the top row has a pin on the supply nonet"):
        assemble(DIVIDER, "translinear_divider", divider_parts, ["xcore", "xbias"], ring="nonet")


def test_port_without_subcell_pin_fails(divider_parts, tmp_path):
    text = DIVIDER.read_text().replace(".subckt translinear_divider in1 in2 in3 ibias out vdd vss",
                                       ".subckt translinear_divider in1 in2 in3 ibias out spare vdd vss")
    schematic = tmp_path / "divider.spice"
    schematic.write_text(text)
    with pytest.raises(RoutingError, match="port spare reaches no subcell pin"):
        assemble(schematic, "translinear_divider", divider_parts, ["xcore", "xbias"])


def test_unexpected_instance_fails(divider_parts):
    parts = dict(divider_parts)
    parts["xspare"] = parts["xbias"]
    with pytest.raises(ValueError, match=r"expected instances \['xbias', 'xcore', 'xspare'\]"):
        assemble(DIVIDER, "translinear_divider", parts, ["xcore", "xbias", "xspare"])


def test_wrong_cell_for_an_instance_fails(divider_parts):
    parts = {"xcore": divider_parts["xbias"], "xbias": divider_parts["xcore"]}
    with pytest.raises(ValueError, match="unexpected instance Xcore of translinear_core"):
        assemble(DIVIDER, "translinear_divider", parts, ["xcore", "xbias"])


# TUBS

def test_nested_tubs_take_the_instance_path(final):
    nets = sorted(net for net, _, _ in final.tubs)
    assert nets == ["in2", "in3", "vr", "xcore.vl", "xcore.vl"]


def test_tub_sizes_follow_the_unit_count(final):
    # By hand: fourteen 2.09 um finger pitches (twelve units, two dummies) and 4.89 um of strip end, tap and ring,
    # by the divider's 25.36 um tub height: 34.15 by 25.36 um.
    areas = {net: (area, perimeter) for net, area, perimeter in final.tubs}
    assert areas["in2"][0] == pytest.approx(34.15 * 25.36, abs=0.01)
    assert areas["in2"][1] == pytest.approx(2 * (34.15 + 25.36), abs=0.01)


def unequal_loop(tmp_path, units):
    """The fourth divider's schematic with M1 of the given number of units."""
    text = FILTER.read_text()
    lines = [line for line in text.splitlines() if line.startswith("XM1_1 in1 in2 vl vl")]
    assert len(lines) == 2  # the reciprocal core's and the fourth divider's
    body = text.split(".subckt translinear_core_final ")[1].split(".ends translinear_core_final")[0]
    header, rest = body.split("\n", 1)
    kept = [header] + [line for line in rest.splitlines() if not line.startswith("XM1_")]
    added = [f"XM1_{k} in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1" for k in range(1, units + 1)]
    schematic = tmp_path / "harmonic_mean3.spice"
    schematic.write_text(text.replace(body, "\n".join(kept[:1] + added + kept[1:]) + "\n"))
    return schematic


@pytest.mark.parametrize("units", [2, 6])
def test_smaller_loop_device_fills_its_tub(tmp_path, units):
    # M1 of two or six units against twelve in the others: every tub keeps the outline of twelve units, 34.15 by
    # 25.36 um, the smaller strip filled with dummies
    built = load_recipe(CELLS, "translinear_core").make("translinear_core_final", unequal_loop(tmp_path, units))
    areas = {round(area, 2) for net, area, _ in built.tubs}
    assert areas == {round(34.15 * 25.36, 2)}


@pytest.mark.parametrize("units", [3, 5])
def test_odd_unit_difference_fails(tmp_path, units):
    core = load_recipe(CELLS, "translinear_core")
    with pytest.raises(ValueError, match=f"loop device M1 has {units} fingers against 12"):
        core.make("translinear_core_final", unequal_loop(tmp_path, units))


# FILTER RECIPE

@pytest.fixture(scope="module")
def filter_built():
    return load_recipe(CELLS, "harmonic_mean3").make()


def loads(script):
    return [line.split()[1] for line in script.splitlines() if line.startswith("load ")]


def test_filter_draws_each_cell_once_before_its_parent(filter_built):
    order = loads(filter_built.script())
    assert order == ["bias_array", "translinear_core_rail", "hmean_rail", "translinear_core_final",
                     "translinear_bias_final", "translinear_divider_final", "translinear_bias3", "harmonic_mean3"]


def test_filter_places_every_instance_of_the_schematic(filter_built):
    places = [(op[1], op[2]) for op in filter_built.cell.layout.operations if op[0] == "use"]
    assert places == [("bias_array", "xa"), ("translinear_core_rail", "xr1"), ("translinear_core_rail", "xr2"),
                      ("translinear_core_rail", "xr3"), ("hmean_rail", "xrail"), ("translinear_divider_final", "xf"),
                      ("translinear_bias3", "xrb")]


def test_filter_labels_its_ports_and_its_rail(filter_built):
    labels = {op[3]: op[4] for op in filter_built.cell.layout.operations if op[0] == "label"}
    assert sorted(labels) == sorted(["x1", "x2", "x3", "ibias", "out", "vdd", "vss", "vs"])
    assert labels["vs"] is None and None not in [labels[net] for net in labels if net != "vs"]


def test_filter_rail_label_sits_on_the_first_cells_ring_pin(filter_built):
    # vs is the rings' net, so its label goes on the supply pin of the leftmost cell of the top row, over a
    # met3 square of its own
    (rect,) = [op[2] for op in filter_built.cell.layout.operations if op[0] == "label" and op[3] == "vs"]
    x, y = load_recipe(CELLS, "bias_array").make().cell.pin_places["vdd"]
    assert (rect.cx, rect.cy) == pytest.approx((x, y))
    squares = [op[2] for op in filter_built.cell.layout.operations if op[0] == "paint" and op[1] == "metal3"
               and op[2].width == pytest.approx(0.3) and op[2].cx == pytest.approx(x)]
    assert len(squares) == 1


def test_filter_vdd_reaches_the_low_pass_only(filter_built):
    # vdd is a signal port of the top cell: one riser from the low-pass cell's vsup pin to the pin line
    rail = load_recipe(CELLS, "hmean_rail").make()
    places = {op[2]: (op[3], op[4]) for op in filter_built.cell.layout.operations if op[0] == "use"}
    vsup_x = rail.cell.pin_places["vsup"][0] + places["xrail"][0]
    risers = [rect for op in filter_built.cell.layout.operations if op[0] == "paint" and op[1] == "metal3"
              for rect in [op[2]] if rect.height > 2.0 and abs(rect.cx - vsup_x) < 1e-6]
    assert len(risers) == 1
    (pin,) = [op[2] for op in filter_built.cell.layout.operations if op[0] == "label" and op[3] == "vdd"]
    assert pin.cx == pytest.approx(vsup_x) and pin.cy == pytest.approx(filter_built.pin_y)


def test_filter_in_three_rows_feeds_each_lower_row_from_the_rings_net():
    # each lower row's first cell climbs to the ring above it on vs and on vss; the second lower row once found
    # the rings' net replaced by the ring of the row above
    recipe = load_recipe(CELLS, "harmonic_mean3")
    built = assemble_recipes(CELLS, recipe.SCHEMATIC, recipe.NAME, recipe.SUBCELLS,
                             floorplan=[["xa", "xr1", "xr2", "xr3", "xrail"], ["^", "xf"], ["^", "xrb"]],
                             shielded=recipe.SHIELDED, labels=("vs",), ring="vs")
    places = {op[2]: op[4] for op in built.cell.layout.operations if op[0] == "use"}
    assert places["xrb"] < places["xf"] < places["xr1"]


def test_filter_sum_node_joins_three_outputs_and_in3(filter_built):
    jogs = [rect for net, rect in filter_built.cell.wires if net == "c4" and rect.width > 1.0]
    assert len(jogs) == 3
    assert len({round(rect.cy, 6) for rect in jogs}) == 1


def test_filter_quiet_rail_stays_inside_the_bias_array(filter_built):
    assert not [rect for net, rect in filter_built.cell.wires if net == "vq"]


# SUPPLY LINKS

def link_vias(built):
    return [op[2] for op in built.cell.layout.operations if op[0] == "paint" and op[1] == "via1"]


def within(rect, outer):
    return outer.x1 <= rect.x1 and rect.x2 <= outer.x2 and outer.y1 <= rect.y1 and rect.y2 <= outer.y2


@pytest.mark.parametrize("order", [["xcore", "xbias"], ["xbias", "xcore"]])
def test_vss_link_lands_on_both_p_rings(divider_parts, order):
    built = assemble(DIVIDER, "translinear_divider", divider_parts, order)
    places = {op[2]: (op[3], op[4]) for op in built.cell.layout.operations if op[0] == "use"}
    left = divider_parts[order[0]].right_ring[1].moved(*places[order[0]])
    right = divider_parts[order[1]].left_ring[1].moved(*places[order[1]])
    vias = sorted(link_vias(built), key=lambda rect: rect.x1)
    assert len(vias) == 2
    assert within(vias[0], left) and within(vias[1], right)


def test_filter_links_neighbours_in_each_row(filter_built):
    # xa-xr1, xr1-xr2, xr2-xr3 and xr3-xrail in the top row, xf-xrb in the second; xa reaches down beside xf and
    # is not linked again. The second row's vs and vss climb from xf to the ring of xr1, with one via1 each.
    assert len(link_vias(filter_built)) == 2 * 5 + 2


def test_core_has_no_long_shield(divider_parts):
    # d3 rides the loop's p+ ring beside the n-well band; a shield along the band would leave a neighbour's vdd
    # link no room on that side
    assert max(rect.height for rect in divider_parts["xcore"].shields) < 5.0


# PLACEMENT CHECK

@pytest.mark.parametrize("columns, message", [
    ([["MR1", "MB", "MR2"], ["MPD", "MPE", "MPO", "MPC", "CP", "CPC"]], "MN not placed"),
    ([["MR1", "MB", "MR2", "MN", "MB"], ["MPD", "MPE", "MPO", "MPC", "CP", "CPC"]], "MB placed twice"),
    ([["MR1", "MB", "MR2", "MN", "MX"], ["MPD", "MPE", "MPO", "MPC", "CP", "CPC"]], "MX not in the schematic"),
])
def test_column_cell_draws_every_device_once(columns, message):
    with pytest.raises(ValueError, match=message):
        column_cell(CELLS / "translinear_divider.spice", "translinear_bias", columns, ["cb", "vr", "ib"])


def test_core_recipe_draws_every_device_once():
    recipe = load_recipe(CELLS, "translinear_core")
    with pytest.raises(ValueError, match="translinear_core: CD not placed"):
        recipe.make(columns_of=[["MC4", "MC3", "MC2", "MLS", "CG"], ["MLF", "CB", "CR"], ["RD"]])
