"""Layout of translinear_bias_final, the replica and lift reference of the fourth divider."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "translinear_bias_final"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
COLUMNS = [["MR1", "MB", "MF"],
           ["MA", "MBD", "MK", "MN"],
           ["MPD", "MPE", "MPOA", "MPCA", "MPOB", "MPCB"],
           ["MPOC", "MPCC", "CP", "CPC"]]
PINS = ["cb", "vr", "ib", "vn"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
