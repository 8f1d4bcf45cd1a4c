import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from zamtranslinear.netlist import read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "symbols"
BLOCKS = ("translinear_divider", "harmonic_mean3")
DIVIDER_NETLIST = ROOT / "cells" / "translinear_divider.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = re.compile(r'(?:^|\s)name=(?:"([^"]*)"|([^\s"]+))')
RANGE = re.compile(r"\d\s*(nA|uA|V)\b")
SENSE = re.compile(r"\b(into|out of) pin\b")


class SymbolError(ValueError):
    pass


@dataclass
class Symbol:
    pins: list
    labels: list
    properties: str


# READER

def _depths(text):
    """(index, char, brace depth after char) of each char; a backslash escapes the char after it."""
    depth, escaped = 0, False
    for index, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        yield index, char, depth


def _braced(path, number, record, start):
    """Text inside the braces that open at record[start], and the index after them."""
    for index, char, depth in _depths(record[start:]):
        if depth == 0 and char == "}":
            return record[start + 1:start + index], start + index + 1
    raise SymbolError(f"{path}:{number}: braces are not closed")


def _records(path, text):
    """Records as (line number, text). Braces may carry a record over several lines."""
    records, chars, start, line, depth = [], [], 0, 1, 0
    for _, char, depth in _depths(text):
        if depth < 0:
            raise SymbolError(f"{path}:{line}: a closing brace without an opening one")
        if char == "\n" and depth == 0:
            if start:
                records.append((start, "".join(chars).strip()))
            chars, start = [], 0
        else:
            if not start and not char.isspace():
                start = line
            chars.append(char)
        if char == "\n":
            line += 1
    if depth:
        raise SymbolError(f"{path}:{start}: braces opened in this record are not closed")
    if start:
        records.append((start, "".join(chars).strip()))
    return records


def _pin(path, number, record):
    head = record[:record.find("{")].split() if "{" in record else []
    if len(head) != 6 or not all(re.fullmatch(NUMBER, word) for word in head[2:]):
        raise SymbolError(f"{path}:{number}: cannot read pin {record!r}")
    attributes, end = _braced(path, number, record, record.index("{"))
    if record[end:].strip():
        raise SymbolError(f"{path}:{number}: text after the attributes of pin {record!r}")
    names = NAME.findall(attributes)
    if not names:
        raise SymbolError(f"{path}:{number}: pin without name=")
    if len(names) > 1:
        raise SymbolError(f"{path}:{number}: pin with more than one name=")
    quoted, bare = names[0]
    return quoted or bare


def read_symbol(path):
    """Pins (the B 5 records, in file order), text labels and the K properties of an xschem symbol."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SymbolError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SymbolError(f"{path}: not a text file") from None

    records = _records(path, text)
    if not records or not records[0][1].startswith("v {xschem version="):
        raise SymbolError(f"{path}: does not begin with an xschem version record")

    pins, labels, properties = [], [], None
    for number, record in records:
        words = record.split(maxsplit=2)
        if words[0] == "B" and len(words) > 1 and words[1] == "5":
            name = _pin(path, number, record)
            if name in pins:
                raise SymbolError(f"{path}:{number}: pin {name} appears twice")
            pins.append(name)
        elif words[0] == "T" and len(words) > 1 and words[1].startswith("{"):
            labels.append(_braced(path, number, record, record.index("{"))[0])
        elif words[0] == "K" and len(words) > 1 and words[1].startswith("{"):
            properties = _braced(path, number, record, record.index("{"))[0]

    if not pins:
        raise SymbolError(f"{path}: no pins")
    if properties is None:
        raise SymbolError(f"{path}: no K record")
    return Symbol(pins, labels, properties)


# CHECKS

def check_pins(symbol_path, netlist_path, cell):
    """Raise unless the symbol's pins are the subckt's ports in the same order."""
    pins = read_symbol(symbol_path).pins
    ports = read_subckt(netlist_path, cell).ports
    if pins != ports:
        raise SymbolError(f"{symbol_path}: pins {' '.join(pins)} differ from the ports of {cell}: {' '.join(ports)}")


def pins_without_range(symbol):
    """Pins with no label that gives a range in nA, uA or V, and for a current the way it flows."""
    missing = []
    for pin in symbol.pins:
        labels = [label for label in symbol.labels if label.startswith(f"{pin}:")]
        if not any(RANGE.search(label) and (RANGE.search(label)[1] == "V" or SENSE.search(label))
                   for label in labels):
            missing.append(pin)
    return missing


# BLOCKS

@pytest.mark.parametrize("cell", BLOCKS)
def test_pins_follow_schematic_ports(cell):
    check_pins(ROOT / "xschem" / f"{cell}.sym", ROOT / "cells" / f"{cell}.spice", cell)


@pytest.mark.parametrize("cell", BLOCKS)
def test_every_pin_label_gives_range(cell):
    assert pins_without_range(read_symbol(ROOT / "xschem" / f"{cell}.sym")) == []


@pytest.mark.parametrize("cell", BLOCKS)
def test_symbol_is_a_subcircuit_netlisted_by_pin_order(cell):
    properties = read_symbol(ROOT / "xschem" / f"{cell}.sym").properties
    assert re.search(r"(?:^|\s)type=subcircuit\b", properties)
    assert 'format="@name @pinlist @symname"' in properties


# MISMATCHES

@pytest.mark.parametrize("case, shown", [
    ("missing_pin.sym", "pins in1 in2 in3 out vdd vss differ"),
    ("extra_pin.sym", "pins in1 in2 in3 ibias out vdd vss enable differ"),
    ("swapped_pins.sym", "pins in1 in3 in2 ibias out vdd vss differ"),
])
def test_pin_mismatch_fails(case, shown):
    with pytest.raises(SymbolError, match=shown):
        check_pins(CASES / case, DIVIDER_NETLIST, "translinear_divider")


def test_wrong_cell_fails():
    with pytest.raises(SymbolError, match="differ from the ports of harmonic_mean3"):
        check_pins(ROOT / "xschem" / "translinear_divider.sym", ROOT / "cells" / "harmonic_mean3.spice",
                   "harmonic_mean3")


# GARBLED SYMBOLS

@pytest.mark.parametrize("case, message", [
    ("pin_without_name.sym", r":26: pin without name="),
    ("duplicate_pin.sym", r":26: pin in2 appears twice"),
    ("unclosed_brace.sym", r":27: braces opened in this record are not closed"),
    ("no_pins.sym", r": no pins"),
    ("empty.sym", r": does not begin with an xschem version record"),
])
def test_garbled_symbol_raises(case, message):
    with pytest.raises(SymbolError, match=message):
        read_symbol(CASES / case)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.sym"
    path.write_bytes(b"v {xschem version=3.4.7}\nB 5 0 0 1 1 {name=\xff\xfe}\n")
    with pytest.raises(SymbolError, match="not a text file"):
        read_symbol(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SymbolError, match="cannot read"):
        read_symbol(tmp_path / "absent.sym")


def test_stray_closing_brace_raises(tmp_path):
    path = tmp_path / "stray.sym"
    path.write_text("v {xschem version=3.4.7}\nK {type=subcircuit}\nB 5 0 0 1 1 {name=a}}\n")
    with pytest.raises(SymbolError, match=":3: a closing brace without an opening one"):
        read_symbol(path)


def test_pin_with_bad_coordinates_raises(tmp_path):
    path = tmp_path / "coordinates.sym"
    path.write_text("v {xschem version=3.4.7}\nK {type=subcircuit}\nB 5 0 0 one 1 {name=a}\n")
    with pytest.raises(SymbolError, match=":3: cannot read pin"):
        read_symbol(path)


# LABELS

@pytest.mark.parametrize("case", ["label_without_range.sym", "label_without_sense.sym"])
def test_label_check_finds_pin(case):
    assert pins_without_range(read_symbol(CASES / case)) == ["ibias"]


def test_pin_without_label_is_found():
    symbol = read_symbol(ROOT / "xschem" / "translinear_divider.sym")
    symbol.labels = [label for label in symbol.labels if not label.startswith("vss:")]
    assert pins_without_range(symbol) == ["vss"]


def test_reader_keeps_file_order_and_multiline_properties():
    symbol = read_symbol(ROOT / "xschem" / "harmonic_mean3.sym")
    assert symbol.pins == ["x1", "x2", "x3", "ibias", "out", "vdd", "vss"]
    assert "template=\"name=x1\"" in symbol.properties
    assert "x1: 5 to 100 nA out of pin" in symbol.labels
