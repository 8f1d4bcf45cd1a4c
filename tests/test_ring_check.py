"""The flatten of the top cell has two mutants that no input can tell apart. KLayout takes any negative level
count as the whole hierarchy, so -2 flattens as -1 does. Without pruning, the flattened subcells stay in the
layout as orphans, but the check reads only the top cell after the flatten, whose shapes are the same either
way, and the layout is never written back or returned."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "ring_check.py"
CASES = Path(__file__).parent / "cases"
DIVIDER = ROOT / "build" / "gds" / "translinear_divider.gds"

spec = importlib.util.spec_from_file_location("ring_check", SCRIPT)
ring_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_check)

LAYER = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
         "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "via3": (70, 44), "met4": (71, 20), "label": (70, 5)}
TAP = 0.29
WELL = 1.43
GRID = 0.005
VSS_CONTACT = (-3.0 + TAP / 2, 0.0)                            # of guarded()
VDD_CONTACT = (6.0 - (WELL - TAP) / 2 - TAP / 2, 0.0)
PINS = [(67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16)]
OK = "each inside a p+ ring on vss inside an n-well ring on vdd"


# SKETCHES
class Sketch:
    """Rings, tubs and transistors drawn flat; pads of one net are joined by a met2 bus above."""

    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell("top")
        self.nodes = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))

    def ring(self, layer, x1, y1, x2, y2, width, gap=0.0):
        """Four sides; gap cuts the bottom side at its middle."""
        middle = (x1 + x2) / 2
        if gap:
            self.box(layer, x1, y1, middle - gap / 2, y1 + width)
            self.box(layer, middle + gap / 2, y1, x2, y1 + width)
        else:
            self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    def pad(self, net, x, y, join=True):
        self.box("met3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.top.shapes(self.layout.layer(*LAYER["label"])).insert(db.DText(net, db.DTrans(x, y)))
        if join:
            self.nodes.setdefault(net, []).append((x, y))

    def contact(self, net, x, y, licon=True):
        """A stack from licon to a labelled met3 pad."""
        for layer, half in (("licon", 0.085), ("li", 0.165), ("mcon", 0.085), ("met1", 0.145), ("via", 0.075),
                            ("met2", 0.15), ("via2", 0.1), ("met3", 0.2)):
            if layer != "licon" or licon:
                self.box(layer, x - half, y - half, x + half, y + half)
        self.pad(net, x, y)

    def transistor(self, x=0.0, y=0.0):
        self.box("diff", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        self.box("poly", x - 0.25, y - 0.8, x + 0.25, y + 0.8)

    def p_ring(self, half, net, x=0.0, y=0.0, gap=0.0, licon=True):
        """Contacted on its left side."""
        self.ring("tap", x - half, y - half, x + half, y + half, TAP, gap)
        self.ring("psdm", x - half - 0.125, y - half - 0.125, x + half + 0.125, y + half + 0.125, TAP + 0.25)
        self.contact(net, x - half + TAP / 2, y, licon)

    def n_ring(self, half, net, x=0.0, y=0.0, gap=0.0, licon=True):
        """Contacted on its right side."""
        self.ring("nwell", x - half, y - half, x + half, y + half, WELL, gap)
        inset = half - (WELL - TAP) / 2
        self.ring("tap", x - inset, y - inset, x + inset, y + inset, TAP)
        self.ring("nsdm", x - inset - 0.125, y - inset - 0.125, x + inset + 0.125, y + inset + 0.125, TAP + 0.25)
        self.contact(net, x + inset - TAP / 2, y, licon)

    def guarded(self, x=0.0, y=0.0):
        self.transistor(x, y)
        self.p_ring(3.0, "vss", x, y)
        self.n_ring(6.0, "vdd", x, y)

    def tub(self, source, well=None, x=0.0, y=0.0):
        """A deep n-well with its n-well ring and a p+ ring inside, both on the source unless well is named."""
        self.transistor(x, y)
        self.box("dnwell", x - 4.0, y - 4.0, x + 4.0, y + 4.0)
        self.n_ring(4.4, well or source, x, y)
        self.p_ring(2.5, source, x, y)

    def relabel(self, *labels):
        """Pad texts replaced by (text, layer, point) labels."""
        self.top.clear(self.layout.layer(*LAYER["label"]))
        for text, layer, (x, y) in labels:
            self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def supplies(self, x=30.0, y=0.0):
        self.pad("vdd", x, y)
        self.pad("vss", x + 2.0, y)

    def write(self, folder, name="case.gds"):
        # BUSES
        for index, (net, points) in enumerate(sorted(self.nodes.items())):
            bus_y = 40.0 + 2.0 * index
            xs = [x for x, _ in points]
            self.box("met2", min(xs) - 0.3, bus_y - 0.3, max(xs) + 0.3, bus_y + 0.3)
            for x, y in points:
                self.box("met3", x - 0.2, y, x + 0.2, bus_y + 0.3)
                self.box("via2", x - 0.1, bus_y - 0.1, x + 0.1, bus_y + 0.1)
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def necked(folder, dbu, kind, neck):
    """A guarded transistor whose p+ or n-well ring is cut at the bottom and bridged by a neck that high."""
    sketch = Sketch(dbu)
    sketch.transistor()
    sketch.p_ring(3.0, "vss", gap=0.2 if kind == "p" else 0.0)
    sketch.n_ring(6.0, "vdd", gap=0.2 if kind == "n" else 0.0)
    if kind == "p":
        sketch.box("tap", -0.2, -3.0, 0.2, -3.0 + neck)
    else:
        sketch.box("nwell", -0.2, -6.0, 0.2, -6.0 + neck)
    return sketch.write(folder)


def problems(path):
    return [(group.count, group.problem) for group in ring_check.check(path).bad]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=300)


# CLEAN CASES
def test_guarded_transistor_passes(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    path = sketch.write(tmp_path)
    assert problems(path) == []
    done = run(path)
    assert done.returncode == 0
    assert done.stdout == f"ring check: 1 transistor groups, {OK}\n"


def test_tub_inside_guard_ring_passes(tmp_path):
    sketch = Sketch()
    sketch.tub("a")
    sketch.p_ring(8.0, "vss")
    sketch.n_ring(11.0, "vdd")
    path = sketch.write(tmp_path)
    assert problems(path) == []
    assert len(ring_check.check(path).groups) == 1


# TUBS ONLY
@pytest.mark.parametrize("source, well", [("a", None), ("vss", None), ("vss", "vdd")])
def test_tub_rings_do_not_count(tmp_path, source, well):
    sketch = Sketch()
    sketch.tub(source, well)
    sketch.supplies()
    path = sketch.write(tmp_path)
    assert problems(path) == [(1, ring_check.MISSING_P)]
    done = run(path)
    assert done.returncode == 1
    assert done.stdout == f"ring check: group of 1 transistors at (0.00, 0.00) um: {ring_check.MISSING_P}\n"


def test_tub_n_well_ring_on_vdd_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.tub("vss", "vdd")
    sketch.p_ring(8.0, "vss")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_N)]


# CONTINUITY
def test_gap_of_one_grid_step_in_p_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss", gap=GRID)
    sketch.n_ring(6.0, "vdd")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


def test_gap_of_one_grid_step_in_n_well_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, "vdd", gap=GRID)
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_N)]


def test_p_ring_closed_only_at_a_corner_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.box("tap", -3.0, -3.0, 3.0, -3.0 + TAP)
    sketch.box("tap", -3.0, 3.0 - TAP, 3.0, 3.0)
    sketch.box("tap", 3.0 - TAP, -3.0, 3.0, 3.0)
    sketch.box("tap", -3.0 - TAP, -3.0 + TAP, -3.0, 3.0)       # left side touches the bottom at one point
    sketch.box("psdm", -3.5, -3.5, 3.5, 3.5)
    sketch.contact("vss", -3.0 - TAP / 2, 0.0)
    sketch.n_ring(6.0, "vdd")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


def test_p_ring_closed_by_a_sliver_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss", gap=0.1)
    sketch.box("tap", -0.06, -3.0, 0.06, -3.0 + GRID)
    sketch.n_ring(6.0, "vdd")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


@pytest.mark.parametrize("dbu, kind, neck", [(0.001, "p", 0.145), (0.001, "p", 0.149), (0.005, "p", 0.145),
                                             (0.1, "p", 0.1), (0.001, "n", 0.835), (0.001, "n", 0.839),
                                             (0.005, "n", 0.835), (0.1, "n", 0.8)])
def test_neck_under_minimum_width_opens_ring(tmp_path, dbu, kind, neck):
    expected = ring_check.MISSING_P if kind == "p" else ring_check.MISSING_N
    assert problems(necked(tmp_path, dbu, kind, neck)) == [(1, expected)]


@pytest.mark.parametrize("dbu, kind, neck", [(0.001, "p", 0.15), (0.005, "p", 0.15), (0.1, "p", 0.2),
                                             (0.001, "n", 0.84), (0.005, "n", 0.84), (0.1, "n", 0.9)])
def test_neck_at_minimum_width_keeps_ring_closed(tmp_path, dbu, kind, neck):
    assert problems(necked(tmp_path, dbu, kind, neck)) == []


# At 2.5e-8 um a unit, 7.105 um divides to 284200000.00000006 units. The noise must not lift the narrowest kept
# width to the next unit, while a ring one unit narrower still opens. The sizes stay inside 32-bit coordinates.
@pytest.mark.parametrize("side, rings", [(284200000, 1), (284199999, 0)])
def test_width_off_a_whole_unit_by_float_noise(side, rings):
    width, dbu, units = 7.105, 2.5e-8, 284200000
    assert round(width / dbu, 6) == units < round(width / dbu, 7)
    hole = units // 4
    outer = hole + side
    shapes = db.Region(db.Box(-outer, -outer, outer, outer)) - db.Region(db.Box(-hole, -hole, hole, hole))
    assert len(ring_check.closed_rings(shapes, width, dbu)) == rings


# NETS AND CONTACTS
def test_p_ring_on_a_signal_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "in1")
    sketch.n_ring(6.0, "vdd")
    sketch.supplies()
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


def test_n_well_ring_on_vss_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, "vss")
    sketch.supplies()
    path = sketch.write(tmp_path)
    assert problems(path) == [(1, ring_check.MISSING_N)]


def test_p_ring_without_licon_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss", licon=False)
    sketch.n_ring(6.0, "vdd")
    sketch.supplies()
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


def test_n_tap_without_licon_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, "vdd", licon=False)
    sketch.supplies()
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_N)]


def test_p_ring_in_an_n_well_fails(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    sketch.box("nwell", -3.4, -3.4, 3.4, 3.4)
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


# NESTING
def test_n_well_ring_inside_p_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.transistor()
    sketch.n_ring(5.0, "vdd")
    sketch.p_ring(7.0, "vss")
    path = sketch.write(tmp_path)
    assert problems(path) == [(1, ring_check.ORDER)]
    done = run(path)
    assert done.returncode == 1
    assert done.stdout == f"ring check: group of 1 transistors at (0.00, 0.00) um: {ring_check.ORDER}\n"


def test_rings_beside_the_transistor_fail(tmp_path):
    sketch = Sketch()
    sketch.transistor(20.0, 0.0)
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, "vdd")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


# GROUPS
@pytest.mark.parametrize("bad_first", [True, False])
@pytest.mark.parametrize("bad_x", [-30.0, 30.0])
def test_only_the_bad_group_is_named(tmp_path, bad_first, bad_x):
    sketch = Sketch()
    if bad_first:
        sketch.transistor(bad_x, 0.0)
        sketch.transistor(bad_x, 2.0)
    sketch.guarded()
    if not bad_first:
        sketch.transistor(bad_x, 0.0)
        sketch.transistor(bad_x, 2.0)
    result = ring_check.check(sketch.write(tmp_path))
    assert len(result.groups) == 2
    assert result.lines() == [f"ring check: group of 2 transistors at ({bad_x:.2f}, 1.00) um: {ring_check.MISSING_P}"]


# The left group sits higher and the two on the right share x, so an order by y alone would differ.
@pytest.mark.parametrize("reverse", [False, True])
def test_report_runs_by_x_then_y(tmp_path, reverse):
    places = [(-30.0, 20.0), (30.0, -20.0), (30.0, 40.0)]
    sketch = Sketch()
    for x, y in sorted(places, reverse=reverse):
        sketch.transistor(x, y)
    sketch.supplies(x=60.0)
    result = ring_check.check(sketch.write(tmp_path))
    assert result.lines() == [f"ring check: group of 1 transistors at ({x:.2f}, {y:.2f}) um: {ring_check.MISSING_P}"
                              for x, y in places]


@pytest.mark.parametrize("pitch, expected", [(12.0, [(2, (6.0, 0.0))]),
                                             (12.0 + GRID, [(1, (0.0, 0.0)), (1, (12.0 + GRID, 0.0))])])
@pytest.mark.parametrize("reverse", [False, True])
def test_bad_transistors_join_within_10_um(tmp_path, pitch, expected, reverse):
    sketch = Sketch()
    for x in sorted([0.0, pitch], reverse=reverse):
        sketch.transistor(x, 0.0)                              # diffusions 2 um wide
    sketch.supplies(x=40.0)
    result = ring_check.check(sketch.write(tmp_path))
    assert [(group.count, pytest.approx(group.centre)) for group in result.bad] == expected


@pytest.mark.parametrize("outer_first", [True, False])
def test_groups_take_the_innermost_pair(tmp_path, outer_first):
    sketch = Sketch()
    if outer_first:
        sketch.p_ring(20.0, "vss")
        sketch.n_ring(23.0, "vdd")
    sketch.guarded(x=-10.0)
    sketch.guarded(x=10.0)
    sketch.transistor(0.0, 12.0)
    if not outer_first:
        sketch.p_ring(20.0, "vss")
        sketch.n_ring(23.0, "vdd")
    result = ring_check.check(sketch.write(tmp_path))
    assert sorted(group.centre for group in result.groups) == [(-10.0, 0.0), (0.0, 12.0), (10.0, 0.0)]
    assert result.lines() == [f"ring check: 3 transistor groups, {OK}"]


def test_tubs_of_one_loop_are_one_group(tmp_path):
    sketch = Sketch()
    for x in (0.0, 14.3):
        for y in (0.0, 14.3):
            sketch.tub("a", x=x, y=y)
    sketch.supplies(x=40.0)
    assert problems(sketch.write(tmp_path)) == [(4, ring_check.MISSING_P)]


# HIERARCHY
def nested(folder, offset=(10.0, 5.0)):
    """The guarded transistor with its p+ ring three levels down, and the transistor and n-well ring above it."""
    sketch = Sketch()
    top, layout = sketch.top, sketch.layout
    cells = [layout.create_cell(name) for name in ("p_guard", "device", "n_guard")]
    sketch.top = cells[0]
    sketch.p_ring(3.0, "vss")
    sketch.top = cells[1]
    sketch.transistor()
    sketch.top = cells[2]
    sketch.n_ring(6.0, "vdd")
    for child, parent in zip(cells, cells[1:]):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(cells[2].cell_index(), db.DTrans(*offset)))

    # Subcell texts name no top-level net, so the supplies are labelled again in the top cell.
    sketch.top = top
    sketch.nodes = {}
    x, y = offset
    sketch.relabel(("vss", LAYER["label"], (VSS_CONTACT[0] + x, y)), ("vdd", LAYER["label"], (VDD_CONTACT[0] + x, y)))
    return sketch.write(folder)


def test_nested_rings_pass(tmp_path):
    result = ring_check.check(nested(tmp_path))
    assert result.lines() == [f"ring check: 1 transistor groups, {OK}"]
    assert [group.centre for group in result.groups] == [(10.0, 5.0)]


# BAD INPUT
def test_missing_file_exits_2(tmp_path):
    done = run(tmp_path / "nothing.gds")
    assert done.returncode == 2
    assert "no GDS file" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("garble", ["garbage", "truncated", "empty"])
def test_unreadable_file_exits_2(tmp_path, garble):
    sketch = Sketch()
    sketch.guarded()
    whole = sketch.write(tmp_path, "whole.gds").read_bytes()
    content = {"garbage": b"this is not a stream file\n" * 20, "truncated": whole[:len(whole) - 4], "empty": b""}
    path = tmp_path / "garbled.gds"
    path.write_bytes(content[garble])
    done = run(path)
    assert done.returncode == 2
    assert done.stderr.startswith(f"ring check: cannot read {path}: ")
    assert done.stdout == ""


def test_one_line_read_error_names_the_file():
    path = CASES / "ring_garbled.txt"
    with pytest.raises(RuntimeError) as raw:
        db.Layout().read(str(path))
    assert len(str(raw.value).splitlines()) == 1
    with pytest.raises(ring_check.RingCheckError, match=f"^cannot read {re.escape(str(path))}: "):
        ring_check.check(path)


def test_layout_without_transistor_exits_2(tmp_path):
    sketch = Sketch()
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, "vdd")
    path = sketch.write(tmp_path)
    with pytest.raises(ring_check.RingCheckError, match="no transistor"):
        ring_check.check(path)
    assert run(path).returncode == 2


@pytest.mark.parametrize("missing", ["vdd", "vss"])
def test_missing_supply_label_exits_2(tmp_path, missing):
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss" if missing == "vdd" else "gnd")
    sketch.n_ring(6.0, "vdd" if missing == "vss" else "vcc")
    path = sketch.write(tmp_path)
    with pytest.raises(ring_check.RingCheckError, match=f"no {missing} label"):
        ring_check.check(path)
    assert run(path).returncode == 2


@pytest.mark.parametrize("layer", PINS, ids=str)
def test_supply_labels_on_every_pin_layer_are_taken(tmp_path, layer):
    sketch = Sketch()
    sketch.guarded()
    sketch.relabel(("vss", layer, VSS_CONTACT), ("vdd", layer, VDD_CONTACT))
    assert problems(sketch.write(tmp_path)) == []


@pytest.mark.parametrize("layer", PINS + [(68, 20)], ids=str)
def test_vdd_label_over_met1_only_is_taken_from_met1_layers(tmp_path, layer):
    sketch = Sketch()
    sketch.guarded()
    sketch.box("met1", VDD_CONTACT[0], -0.15, 9.0, 0.15)
    sketch.relabel(("vss", (70, 5), VSS_CONTACT), ("vdd", layer, (8.5, 0.0)))
    path = sketch.write(tmp_path)
    if layer in [(68, 5), (68, 16)]:
        assert problems(path) == []
    else:
        with pytest.raises(ring_check.RingCheckError, match="no vdd label"):
            ring_check.check(path)


def test_label_off_metal_names_nothing(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    sketch.top.clear(sketch.layout.layer(*LAYER["label"]))
    sketch.top.shapes(sketch.layout.layer(*LAYER["label"])).insert(db.DText("vss", db.DTrans(-3.0 + TAP / 2, 0.0)))
    sketch.top.shapes(sketch.layout.layer(*LAYER["label"])).insert(db.DText("vdd", db.DTrans(50.0, 50.0)))
    with pytest.raises(ring_check.RingCheckError, match="no vdd label"):
        ring_check.check(sketch.write(tmp_path))


def test_supplies_on_one_net_exit_2(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    sketch.box("met3", -3.0, -0.2, 5.5, 0.2)                    # vss pad strapped to the vdd pad
    with pytest.raises(ring_check.RingCheckError, match="^vdd and vss labels name the same net$"):
        ring_check.check(sketch.write(tmp_path))


def test_vss_label_on_two_nets_exits_2(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    sketch.pad("vss", 30.0, 0.0, join=False)
    with pytest.raises(ring_check.RingCheckError, match="vss labels name 2 separate nets"):
        ring_check.check(sketch.write(tmp_path))


def test_two_top_cells_need_top(tmp_path):
    sketch = Sketch()
    sketch.guarded()
    sketch.layout.create_cell("other")
    path = sketch.write(tmp_path)
    with pytest.raises(ring_check.RingCheckError, match="2 top cells"):
        ring_check.check(path)
    assert ring_check.check(path, "top").bad == []
    assert run(path, "--top", "top").returncode == 0
    assert run(path, "--top", "nocell").returncode == 2


def test_crash_exits_2(tmp_path, monkeypatch, capsys):
    def broken(path, top_name=None, rails=()):
        raise ValueError("broken")

    monkeypatch.setattr(ring_check, "check", broken)
    assert ring_check.main([str(tmp_path / "any.gds")]) == 2
    assert capsys.readouterr().out == ""


# KNOWN LIMITS
@pytest.mark.xfail(strict=True, reason="a good outer ring pair encloses the inner group, so the inner group's own "
                   "missing rings are not seen: the check cannot tell which rings a group was meant to have")
def test_missing_inner_ring_inside_outer_pair_is_named(tmp_path):
    sketch = Sketch()
    sketch.guarded(x=-10.0)
    sketch.transistor(10.0, 0.0)
    sketch.p_ring(20.0, "vss")
    sketch.n_ring(23.0, "vdd")
    assert problems(sketch.write(tmp_path)) == [(1, ring_check.MISSING_P)]


# BUILT DIVIDER
def test_divider_passes():
    if not DIVIDER.exists():
        subprocess.run(["make", "layouts"], cwd=ROOT, check=True, capture_output=True, timeout=600)
    done = run("--rail", "vq", DIVIDER)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"ring check: 8 transistor groups, {OK} or vq\n"
    # without the rail named, the rings of the core, the bias cell and the supply low-pass carry no vdd
    assert "missing n-well ring on vdd" in run(DIVIDER).stdout


# QUIET RAILS
def railed(net="vq", rail_label="vq"):
    """A transistor whose n-well ring sits on net, with a pad labelled rail_label on the same net."""
    sketch = Sketch()
    sketch.transistor()
    sketch.p_ring(3.0, "vss")
    sketch.n_ring(6.0, net)
    sketch.supplies()
    if rail_label:
        sketch.pad(rail_label, 36.0, 0.0)                        # joined to the ring's pad by the bus of its net
    return sketch


def test_n_well_ring_on_a_named_rail_passes(tmp_path):
    path = railed().write(tmp_path)
    assert ring_check.check(path, rails=["vq"]).bad == []
    done = run("--rail", "vq", path)
    assert done.returncode == 0
    assert done.stdout == f"ring check: 1 transistor groups, {OK} or vq\n"


def test_n_well_ring_on_a_rail_not_named_fails(tmp_path):
    path = railed().write(tmp_path)
    assert problems(path) == [(1, ring_check.MISSING_N)]
    assert run(path).returncode == 1


def test_n_well_ring_on_a_signal_fails_with_a_rail_named(tmp_path):
    sketch = railed(net="in1", rail_label=None)
    sketch.pad("vq", 36.0, 0.0)
    path = sketch.write(tmp_path)
    result = ring_check.check(path, rails=["vq"])
    assert [(group.count, group.problem) for group in result.bad] == [(1, "missing n-well ring on vdd or vq")]


def test_rail_without_its_label_exits_2(tmp_path):
    path = railed().write(tmp_path)
    with pytest.raises(ring_check.RingCheckError, match="no vx label"):
        ring_check.check(path, rails=["vx"])
    assert run("--rail", "vx", path).returncode == 2


def test_rail_on_the_vss_net_exits_2(tmp_path):
    sketch = railed(net="vdd", rail_label=None)
    sketch.pad("vq", 30.0 + 2.0, 0.0)                            # on the vss pad of supplies()
    with pytest.raises(ring_check.RingCheckError, match="^vq and vss labels name the same net$"):
        ring_check.check(sketch.write(tmp_path), rails=["vq"])


@pytest.mark.parametrize("rail", ["vdd", "vss"])
def test_rail_named_as_a_supply_exits_2(tmp_path, rail):
    path = railed().write(tmp_path)
    with pytest.raises(ring_check.RingCheckError, match=f"rail {rail} is a supply already"):
        ring_check.check(path, rails=[rail])


# SUPPLIES THROUGH MET4
# A lower floorplan row takes vss from the ring above it through via3 and met4 alone.
@pytest.mark.parametrize("via3, expected", [(True, []), (False, [ring_check.MISSING_P])])
def test_vss_reaches_the_ring_through_met4_only_with_its_via3(tmp_path, via3, expected):
    sketch = Sketch()
    sketch.guarded()
    x, y = VSS_CONTACT
    if via3:
        sketch.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sketch.box("met4", x - 0.3, y - 0.3, 20.3, y + 0.3)
    sketch.relabel(("vdd", (70, 5), VDD_CONTACT), ("vss", (71, 5), (20.0, y)))
    found = problems(sketch.write(tmp_path))
    assert [problem for _, problem in found] == expected if expected else found == []
