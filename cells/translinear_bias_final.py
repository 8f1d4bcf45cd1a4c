"""Layout of translinear_bias_final, the replica and lift reference of the fourth divider."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "translinear_bias_final"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
# CY sits in the narrowest column that holds it, because the far edge of a 20 um unit must stay within 15 um of the
# guard ring's p+ tap (LU.2).
COLUMNS = [["MR1", "MB", "MF"],
           ["MA", "MA2", "MA3", "MBD", "MBD2", "MK", "MN"],
           ["MH", "MF2", "MPD", "MPE", "MPOA", "MPOB"],
           ["MPOC", "MPCC", "CP", "CPC", "CY"]]
PINS = ["cb", "vr", "ib", "vn", "vc"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
