import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}  # powers of ten
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE | re.ASCII)
COMMENT = re.compile(r";|(?:^|\s)\$")  # a $ inside a name is not a comment
UNIT_NAME = re.compile(r"[xX](\w+)_(\d+)", re.ASCII)
MULTIPLIERS = ("m", "mult")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def parse_number(text):
    """Value of a SPICE number; note that m is milli and meg is mega."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, suffix = match.groups()
    value = float(Decimal(mantissa).scaleb(SCALES[suffix.lower()] if suffix else 0))
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of range")
    return value


# CARDS

def _cards(path, text):
    """Logical lines as (line number, text), with continuations joined and comments removed."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = COMMENT.split(line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            start, previous = cards[-1]
            cards[-1] = (start, f"{previous} {line[1:].strip()}")
        else:
            cards.append((number, line))
    return cards


def _instance(path, number, card):
    where = f"{path}:{number}"
    tokens = re.sub(r"\s*=\s*", "=", card).split()
    name = tokens[0]
    if name[0] not in "xX":
        raise NetlistError(
            f"{where}: {name} is not a subcircuit instance; only X instances are allowed "
            f"in our subcircuits (no ideal R, C, V, I or bare M)")

    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" not in token:
            if params:
                raise NetlistError(f"{where}: {name}: {token!r} follows the parameters")
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or key in params:
            raise NetlistError(f"{where}: {name}: bad or repeated parameter {token!r}")
        try:
            params[key] = parse_number(value)
        except ValueError:
            raise NetlistError(f"{where}: {name}: cannot read {key} = {value!r} as a number") from None
    if len(positional) < 2:
        raise NetlistError(f"{where}: {name}: needs at least one net and a model")

    # ngspice can drop a multiplier on a subcircuit without a word, so units are repeated instead
    for key in MULTIPLIERS:
        if key in params and params[key] != 1:
            raise NetlistError(
                f"{where}: {name}: {key}={params[key]:g} is not allowed; repeat the instance instead")

    return Instance(name, positional[:-1], positional[-1].lower(), params)


# READER

def _read_file(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None

    found = {}
    current = None
    opened = 0
    for number, card in _cards(path, text):
        where = f"{path}:{number}"
        words = card.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside subckt {current.name} (opened at line {opened})")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if any("=" in word for word in words[2:]):
                raise NetlistError(f"{where}: subckt parameters are not supported")
            if words[1].lower() in found:
                raise NetlistError(f"{where}: subckt {words[1]} is defined twice")
            current = Subckt(words[1], words[2:], [])
            opened = number
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                raise NetlistError(f"{where}: {card!r} does not close subckt {current.name}")
            found[current.name.lower()] = current
            current = None
        elif keyword == ".end" and len(words) == 1:
            if current is not None:
                break
            continue
        elif current is not None and not keyword.startswith("."):
            instance = _instance(path, number, card)
            if any(unit.name.lower() == instance.name.lower() for unit in current.instances):
                raise NetlistError(f"{where}: {instance.name} appears twice in subckt {current.name}")
            current.instances.append(instance)
        else:
            raise NetlistError(f"{where}: cannot read {card!r}")

    if current is not None:
        raise NetlistError(f"{path}:{opened}: subckt {current.name} is not closed by .ends")
    return found


def read_subckt(path, name):
    found = _read_file(path)
    if name.lower() not in found:
        known = ", ".join(subckt.name for subckt in found.values()) or "none"
        raise NetlistError(f"{path}: no subckt named {name!r}; found: {known}")
    return found[name.lower()]


def read_subckts(paths):
    """Every subckt of several files by lower-case name. A name may be defined in one file only."""
    found, origin = {}, {}
    for path in paths:
        for key, subckt in _read_file(path).items():
            if key in found:
                raise NetlistError(f"{path}: subckt {subckt.name} is also defined in {origin[key]}")
            found[key] = subckt
            origin[key] = path
    return found


# UNITS

def group_units(subckt, chains=()):
    """Units of each device (XM1_3 is unit 3 of M1), in the order they first appear.

    Units of a device named in chains are in series: unit k ends on the net where unit k+1 starts.
    """
    devices = {}
    for instance in subckt.instances:
        match = UNIT_NAME.fullmatch(instance.name)
        if not match:
            raise NetlistError(
                f"subckt {subckt.name}: {instance.name} is not named X<device>_<unit>")
        devices.setdefault(match.group(1), []).append(instance)

    for device, units in devices.items():
        first = units[0]
        for previous, unit in zip(units, units[1:]):
            if device in chains:
                nets = ("nets", previous.nets[1].lower(), unit.nets[0].lower())
            else:
                nets = ("nets", [net.lower() for net in first.nets], [net.lower() for net in unit.nets])
            for what, left, right in (
                    ("model", first.model.lower(), unit.model.lower()),
                    ("parameters", first.params, unit.params),
                    nets):
                if left != right:
                    raise NetlistError(
                        f"subckt {subckt.name}: units of {device} differ in {what}: "
                        f"{first.name} has {left}, {unit.name} has {right}")
    return devices
