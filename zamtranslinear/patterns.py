from fractions import Fraction
from numbers import Rational, Real

DUMMY = "D"
UNIT = "U"


class PatternError(ValueError):
    pass


# LOOP PATTERNS

def loop_2x2(clockwise=("M1", "M2"), counter=("M3", "M4")):
    """Four tubs on a 2 x 2 grid, each pair of the loop on its own diagonal."""
    if len(clockwise) != 2 or len(counter) != 2:
        raise PatternError(
            f"loop_2x2 takes two clockwise and two counter-clockwise devices, "
            f"got {list(clockwise)} and {list(counter)}")
    pattern = {
        clockwise[0]: (0, 1),
        counter[1]: (1, 1),
        counter[0]: (0, 0),
        clockwise[1]: (1, 0),
    }
    check_loop(pattern, clockwise, counter)
    return pattern


def _units(name, value):
    if _is_place(value):
        places = [value]
    else:
        try:
            places = list(value)
        except TypeError:
            raise PatternError(f"{name}: {value!r} is not a (column, row) place or a list of them")
        if not places:
            raise PatternError(f"{name}: no units placed")
        for place in places:
            if not _is_place(place):
                raise PatternError(f"{name}: unit {place!r} is not a (column, row) place")
    return [(_exact(column), _exact(row)) for column, row in places]


def _is_place(value):
    return (isinstance(value, (tuple, list)) and len(value) == 2
            and all(isinstance(v, Real) and not isinstance(v, bool) for v in value))


def _exact(number):
    # A float is taken as the decimal it prints as, so 0.1 is 1/10 and not its binary neighbour.
    if isinstance(number, Rational):
        return Fraction(number)
    try:
        return Fraction(str(number))
    except ValueError:
        raise PatternError(f"place coordinate {number!r} is not a finite number") from None


def _centroid(name, value):
    units = _units(name, value)
    count = len(units)
    return (sum(column for column, _ in units) / count,
            sum(row for _, row in units) / count)


def centroid_imbalance(pattern, clockwise, counter):
    """Summed clockwise centroids minus summed counter-clockwise centroids, as Fractions."""
    for name in [*clockwise, *counter]:
        if name not in pattern:
            raise PatternError(f"{name} is not placed (placed: {', '.join(map(str, pattern))})")

    dx = Fraction(0)
    dy = Fraction(0)
    for sign, names in ((1, clockwise), (-1, counter)):
        for name in names:
            column, row = _centroid(name, pattern[name])
            dx += sign * column
            dy += sign * row
    return dx, dy


def check_loop(pattern, clockwise, counter):
    """Refuse a loop pattern that does not cancel a linear gradient."""
    clockwise = list(clockwise)
    counter = list(counter)

    # loop membership
    if not clockwise or not counter:
        raise PatternError("a loop needs devices on both sides")
    if len(clockwise) != len(counter):
        raise PatternError(
            f"a loop needs as many clockwise as counter-clockwise devices, "
            f"got {len(clockwise)} ({', '.join(clockwise)}) and {len(counter)} ({', '.join(counter)})")
    for names in (clockwise, counter):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise PatternError(f"{', '.join(repeated)} listed twice on one side of the loop")
    both = sorted(set(clockwise) & set(counter))
    if both:
        raise PatternError(f"{', '.join(both)} both clockwise and counter-clockwise")
    missing = [name for name in clockwise + counter if name not in pattern]
    if missing:
        raise PatternError(f"not placed: {', '.join(missing)}")

    # overlapping units
    owner = {}
    for name, value in pattern.items():
        for place in _units(name, value):
            if place in owner:
                column, row = place
                raise PatternError(
                    f"{owner[place]} and {name} share the place ({column}, {row})")
            owner[place] = name

    # gradient cancellation
    dx, dy = centroid_imbalance(pattern, clockwise, counter)
    if dx or dy:
        raise PatternError(
            f"loop is not common-centroid: clockwise ({', '.join(clockwise)}) minus "
            f"counter-clockwise ({', '.join(counter)}) centroid sum is (dx, dy) = ({dx}, {dy})")


# ROW PATTERNS

def _count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PatternError(f"{what} must be a whole number, got {value!r}")
    if value < least:
        raise PatternError(f"{what} must be at least {least}, got {value}")
    return value


def finger_row(units, dummies=1):
    """Finger labels for one diffusion strip with dummies at both ends."""
    _count(units, "units", 1)
    _count(dummies, "dummies", 0)
    return [DUMMY] * dummies + [UNIT] * units + [DUMMY] * dummies


def interdigitate(counts, dummies=1):
    """Mirror-symmetric row of labels, so every device is centred on the row."""
    _count(dummies, "dummies", 0)
    if not counts:
        raise PatternError("no devices to place")
    for name, count in counts.items():
        if name == DUMMY:
            raise PatternError(f"device name {DUMMY!r} is kept for dummies")
        _count(count, f"{name} count", 1)

    # A palindrome centres every device, and it can hold at most one odd count, at the middle.
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PatternError(
            f"no symmetric row for {dict(counts)}: {', '.join(odd)} have odd counts, "
            f"and at most one device may have an odd count")

    # left half, round robin
    remaining = {name: count // 2 for name, count in counts.items()}
    half = []
    while any(remaining.values()):
        for name in counts:
            if remaining[name]:
                half.append(name)
                remaining[name] -= 1

    middle = odd[:1]
    return [DUMMY] * dummies + half + middle + half[::-1] + [DUMMY] * dummies


# STACK GRIDS

def _row_columns(count, depth):
    """Column of base place i in every row, each row a permutation with a constant sum over the rows."""
    identity = list(range(count))
    mirror = [count - 1 - i for i in identity]
    if depth == 1:
        return [identity]
    rows = []
    if depth % 2:
        # For an odd count, i, i + (count - 1) / 2 modulo count and the rest of 3 (count - 1) / 2 are
        # three permutations: the rest runs through the even columns, then through the odd ones.
        middle = (count - 1) // 2
        shifted = [(i + middle) % count for i in identity]
        rows = [identity, shifted, [3 * middle - i - shifted[i] for i in identity]]
    pairs = (depth - len(rows)) // 2
    return [identity] * pairs + rows + [mirror] * pairs


def stack_grid(names, depth, dummies=1):
    """Rows of labels for series stacks: unit k of every stack in row k, every stack centred in x."""
    names = list(names)
    _count(depth, "depth", 1)
    _count(dummies, "dummies", 0)
    if not names:
        raise PatternError("no stacks to place")
    for name in names:
        if not isinstance(name, str) or not name:
            raise PatternError(f"stack name {name!r} is not a non-empty string")
        if name == DUMMY:
            raise PatternError(f"stack name {DUMMY!r} is kept for dummies")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PatternError(f"{', '.join(repeated)} listed twice")

    # Every stack's columns must sum to depth (count - 1) / 2; an odd depth needs an odd count, and a
    # single row puts every stack on the middle column.
    count = len(names)
    if depth % 2 and (count % 2 == 0 or (depth == 1 and count > 1)):
        raise PatternError(
            f"no common-centroid grid for {count} stacks of depth {depth}: "
            f"an odd depth needs an odd number of stacks, and depth 1 a single stack")

    # The first stacks take the middle places, so a reference listed first sits in the centre.
    places = sorted(range(count), key=lambda i: (abs(2 * i - (count - 1)), i))
    grid = []
    for columns in _row_columns(count, depth):
        row = [None] * count
        for name, place in zip(names, places):
            row[columns[place]] = name
        grid.append([DUMMY] * dummies + row + [DUMMY] * dummies)
    return grid
