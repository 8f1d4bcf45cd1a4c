"""interdigitate() takes odd[:1] as the middle of the row, and odd[:2] would read the same: more than one
odd count is refused before it, so odd never holds two names there."""
from fractions import Fraction

import pytest

from zamtranslinear.patterns import (
    PatternError, centroid_imbalance, check_loop, finger_row, interdigitate, loop_2x2, stack_grid)

CLOCKWISE = ("M1", "M2")
COUNTER = ("M3", "M4")


def row_centroids(row):
    places = {}
    for index, label in enumerate(row):
        if label != "D":
            places.setdefault(label, []).append(index)
    return {label: Fraction(sum(indices), len(indices)) for label, indices in places.items()}


# LOOP

def test_loop_2x2_defaults():
    assert loop_2x2() == {"M1": (0, 1), "M4": (1, 1), "M3": (0, 0), "M2": (1, 0)}


@pytest.mark.parametrize("clockwise, counter", [
    (CLOCKWISE, COUNTER),
    (("QA", "QB"), ("QC", "QD")),
    (("M3", "M4"), ("M1", "M2")),
    (("M2", "M1"), ("M4", "M3")),
])
def test_loop_2x2_is_balanced(clockwise, counter):
    pattern = loop_2x2(clockwise, counter)
    assert centroid_imbalance(pattern, clockwise, counter) == (0, 0)
    assert centroid_imbalance(pattern, counter, clockwise) == (0, 0)
    check_loop(pattern, clockwise, counter)


def test_loop_2x2_needs_pairs():
    with pytest.raises(PatternError, match=r"^loop_2x2 takes two clockwise and two counter-clockwise devices, "
                                           r"got \['M1'\] and \['M3', 'M4'\]$"):
        loop_2x2(("M1",), COUNTER)


def test_clockwise_in_one_column_is_refused():
    swapped = {"M1": (0, 1), "M2": (0, 0), "M3": (1, 1), "M4": (1, 0)}
    assert centroid_imbalance(swapped, CLOCKWISE, COUNTER) == (-2, 0)
    with pytest.raises(PatternError, match=r"\(dx, dy\) = \(-2, 0\)"):
        check_loop(swapped, CLOCKWISE, COUNTER)


def test_clockwise_in_one_row_is_refused():
    swapped = {"M1": (0, 1), "M2": (1, 1), "M3": (0, 0), "M4": (1, 0)}
    with pytest.raises(PatternError, match=r"\(dx, dy\) = \(0, 2\)"):
        check_loop(swapped, CLOCKWISE, COUNTER)


# UNIT LISTS

BALANCED_UNITS = {
    "M1": [(0, 0), (1, 0)],
    "M2": [(2, 1), (3, 1)],
    "M3": [(0, 1), (1, 1)],
    "M4": [(2, 0), (3, 0)],
}


def test_balanced_unit_lists_pass():
    check_loop(BALANCED_UNITS, CLOCKWISE, COUNTER)


def test_unit_centroid_is_the_mean():
    pattern = {"M1": [(0, 0), (4, 0)], "M2": (0, 1), "M3": (1, 0), "M4": (1, 1)}
    assert centroid_imbalance(pattern, CLOCKWISE, COUNTER) == (0, 0)


@pytest.mark.parametrize("clockwise, counter, dx", [
    (CLOCKWISE, COUNTER, Fraction(3, 2)),
    (COUNTER, CLOCKWISE, Fraction(-3, 2)),
])
def test_unequal_unit_centroids_are_refused(clockwise, counter, dx):
    pattern = dict(BALANCED_UNITS, M1=[(0, 0), (4, 0)])
    assert centroid_imbalance(pattern, clockwise, counter) == (dx, 0)
    with pytest.raises(PatternError, match=f"= \\({dx}, 0\\)"):
        check_loop(pattern, clockwise, counter)


def test_float_places_are_exact():
    pattern = {"M1": (0.1, 0), "M2": (0.2, 1), "M3": (0.3, 0), "M4": (0, 1)}
    assert centroid_imbalance(pattern, CLOCKWISE, COUNTER) == (0, 0)


# MEMBERSHIP

def test_missing_device_is_refused():
    pattern = loop_2x2()
    del pattern["M4"]
    with pytest.raises(PatternError, match="not placed: M4"):
        check_loop(pattern, CLOCKWISE, COUNTER)


def test_device_on_both_sides_is_refused():
    with pytest.raises(PatternError, match="M2 both clockwise and counter-clockwise"):
        check_loop(loop_2x2(), ("M1", "M2"), ("M2", "M3"))


def test_uneven_sides_are_refused():
    with pytest.raises(PatternError, match="as many clockwise as counter-clockwise"):
        check_loop(loop_2x2(), ("M1", "M2"), ("M3",))


def test_shared_place_is_refused():
    pattern = dict(BALANCED_UNITS, M4=[(2, 0), (1, 0)])
    with pytest.raises(PatternError, match=r"M1 and M4 share the place \(1, 0\)"):
        check_loop(pattern, CLOCKWISE, COUNTER)


@pytest.mark.parametrize("value", [[], "ab", [(0, 0, 0)], (0, float("nan"))])
def test_bad_place_is_refused(value):
    with pytest.raises(PatternError):
        check_loop(dict(loop_2x2(), M1=value), CLOCKWISE, COUNTER)


@pytest.mark.parametrize("value", [5, None])
def test_place_that_is_no_list_is_refused(value):
    with pytest.raises(PatternError, match=rf"^M1: {value} is not a \(column, row\) place or a list of them$"):
        check_loop(dict(loop_2x2(), M1=value), CLOCKWISE, COUNTER)


@pytest.mark.parametrize("coordinate", [float("nan"), float("inf")])
def test_coordinate_that_is_not_finite_is_refused(coordinate):
    with pytest.raises(PatternError, match=f"^place coordinate {coordinate} is not a finite number$"):
        check_loop(dict(loop_2x2(), M1=(0, coordinate)), CLOCKWISE, COUNTER)


# ROWS

def test_finger_row():
    assert finger_row(4) == ["D", "U", "U", "U", "U", "D"]
    assert finger_row(2, dummies=2) == ["D", "D", "U", "U", "D", "D"]
    assert finger_row(1, dummies=0) == ["U"]


@pytest.mark.parametrize("units, dummies", [(0, 1), (-1, 1), (2, -1), (2.0, 1), (True, 1)])
def test_finger_row_refuses(units, dummies):
    with pytest.raises(PatternError):
        finger_row(units, dummies)


@pytest.mark.parametrize("counts, row", [
    ({"A": 2, "B": 2}, ["D", "A", "B", "B", "A", "D"]),
    ({"A": 4, "B": 4}, ["D", "A", "B", "A", "B", "B", "A", "B", "A", "D"]),
    ({"A": 2, "B": 1}, ["D", "A", "B", "A", "D"]),
    ({"A": 6, "B": 2}, ["D", "A", "B", "A", "A", "A", "A", "B", "A", "D"]),
    ({"A": 1}, ["D", "A", "D"]),
])
def test_interdigitate(counts, row):
    assert interdigitate(counts) == row


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2}, {"A": 2, "B": 6}, {"A": 3, "B": 2, "C": 4}, {"A": 2, "B": 2, "C": 2, "D1": 8},
])
def test_interdigitate_centres_every_device(counts):
    row = interdigitate(counts, dummies=2)
    centre = Fraction(len(row) - 1, 2)
    assert row[:2] == row[-2:] == ["D", "D"]
    assert set(row_centroids(row).values()) == {centre}
    assert {label: row.count(label) for label in counts} == counts


@pytest.mark.parametrize("counts, dummies", [
    ({"A": 1, "B": 1}, 1),
    ({"A": 3, "B": 1}, 1),
    ({"A": 2, "B": 3, "C": 5}, 1),
    ({}, 1),
    ({"A": 0, "B": 2}, 1),
    ({"D": 2, "B": 2}, 1),
    ({"A": 2, "B": 2}, -1),
])
def test_interdigitate_refuses(counts, dummies):
    with pytest.raises(PatternError):
        interdigitate(counts, dummies)


# STACK GRIDS

NCOPY = ["MNR", "MN1", "MN2", "MN3", "MN4A", "MN4B", "MN4C"]
PCOPY = ["MQD", "MQO1", "MQO2", "MQO3", "MQO4"]


def stack_centroids(grid):
    places = {}
    for row in grid:
        for index, label in enumerate(row):
            if label != "D":
                places.setdefault(label, []).append(index)
    return {label: Fraction(sum(indices), len(indices)) for label, indices in places.items()}


@pytest.mark.parametrize("names, depth", [
    (NCOPY, 4), (PCOPY, 3), (NCOPY, 3), (PCOPY, 4), (PCOPY, 5), (["A", "B"], 2), (["A", "B", "C"], 7),
    (["A"], 1), (["A"], 4), ([f"S{i}" for i in range(9)], 3), ([f"S{i}" for i in range(6)], 6),
])
def test_stack_grid_centres_every_stack(names, depth):
    grid = stack_grid(names, depth)
    assert len(grid) == depth
    centre = Fraction(len(grid[0]) - 1, 2)
    assert stack_centroids(grid) == {name: centre for name in names}
    for row in grid:
        assert row[0] == row[-1] == "D"
        assert sorted(row[1:-1]) == sorted(names)


def test_stack_grid_bias_array_rows():
    assert stack_grid(PCOPY, 3) == [["D", "MQO3", "MQO1", "MQD", "MQO2", "MQO4", "D"],
                                    ["D", "MQO2", "MQO4", "MQO3", "MQO1", "MQD", "D"],
                                    ["D", "MQD", "MQO4", "MQO1", "MQO2", "MQO3", "D"]]
    assert [row[4] for row in stack_grid(NCOPY, 4)] == ["MNR"] * 4


def test_stack_grid_dummies():
    grid = stack_grid(["A", "B"], 2, dummies=2)
    assert all(row[:2] == row[-2:] == ["D", "D"] for row in grid)
    assert stack_grid(["A", "B"], 2, dummies=0) == [["A", "B"], ["B", "A"]]


@pytest.mark.parametrize("names, depth", [
    (["A", "B"], 3), (["A", "B", "C", "E"], 5), (["A", "B", "C"], 1), (["A", "B"], 1),
])
def test_stack_grid_without_solution_is_refused(names, depth):
    with pytest.raises(PatternError, match=f"^no common-centroid grid for {len(names)} stacks of depth {depth}: "
                                           "an odd depth needs an odd number of stacks, and depth 1 a single stack$"):
        stack_grid(names, depth)


@pytest.mark.parametrize("names, depth, dummies", [
    (["A", "B"], 0, 1), (["A", "B"], -2, 1), (["A", "B"], True, 1), (["A", "B"], 2.0, 1),
    ([], 2, 1), (["A", "A"], 2, 1), (["A", "D"], 2, 1), (["A", ""], 2, 1), (["A", 3], 2, 1),
    (["A", "B"], 2, -1),
])
def test_stack_grid_refuses(names, depth, dummies):
    with pytest.raises(PatternError):
        stack_grid(names, depth, dummies)
