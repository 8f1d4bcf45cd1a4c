"""Layout of translinear_bias3, the replica shared by the three reciprocal cores, with their lift feeds."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "translinear_bias3"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
COLUMNS = [["MR1", "MB", "MR2", "MN", "MKR", "MKU"],
           ["MPD", "MPE", "MPO1", "MPC1", "MPO2", "MPC2"],
           ["MPO3", "MPC3", "MPOF", "MPCF", "CP", "CPC", "CK"]]
PINS = ["cb", "vr", "ib1", "ib2", "ib3", "vf"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS)
