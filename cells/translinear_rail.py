"""Layout of translinear_rail, the supply low-pass placed as a subcell by the recipe of translinear_divider."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "translinear_rail"
SCHEMATIC = Path(__file__).with_name("translinear_divider.spice")
COLUMNS = [["CQA", "CQB"], ["RQA", "RQB", "RQC"]]
PINS = ["vsup"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
