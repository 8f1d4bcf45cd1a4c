"""Layout recipe of harmonic_mean3: three reciprocal cores, their shared replica, the fourth divider and the bias
array, placed in one row.

Writes one Magic Tcl script for every cell and the table of deep n-well tubs off vss.

Usage: python3 cells/harmonic_mean3.py BUILD_DIR
"""
from pathlib import Path

from zamtranslinear.assembly import assemble_recipes, main

NAME = "harmonic_mean3"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "harmonic_mean3.spice"
# Node c4 joins the reciprocal outputs to in3 of the fourth divider, so those cores stand beside it.
SUBCELLS = {"xa": "bias_array", "xrb": "translinear_bias3", "xr1": "translinear_core_rail",
            "xr2": "translinear_core_rail", "xr3": "translinear_core_rail", "xf": "translinear_divider_final"}


FLOORPLAN = [["xa", "xr1", "xr2"],
             ["^", "xr3", "xrb"],
             ["xf"]]


def make():
    return assemble_recipes(HERE, SCHEMATIC, NAME, SUBCELLS, floorplan=FLOORPLAN)


if __name__ == "__main__":
    main(make, NAME, __doc__)
