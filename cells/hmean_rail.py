"""Layout of hmean_rail, the filter's supply low-pass, placed as a subcell by the recipe of harmonic_mean3."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "hmean_rail"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
COLUMNS = [["CQA", "CQB"], ["CQC", "CQD"], ["RQ"]]
PINS = ["vsup"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
