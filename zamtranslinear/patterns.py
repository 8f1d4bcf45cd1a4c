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
