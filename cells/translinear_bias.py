"""Layout of translinear_bias, placed as a subcell by the recipe of translinear_divider."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "translinear_bias"
SCHEMATIC = Path(__file__).with_name("translinear_divider.spice")
COLUMNS = [["MR1", "MB", "MR2", "MN"],
           ["MPD", "MPE", "MPO", "MPC", "CP", "CPC"]]
PINS = ["cb", "vr", "ib"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
