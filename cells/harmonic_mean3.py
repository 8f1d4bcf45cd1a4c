"""Layout recipe of harmonic_mean3: three reciprocal cores, their shared replica, the fourth divider, the bias
array and the supply low-pass, placed in two rows.

Writes one Magic Tcl script for every cell and the table of deep n-well tubs off vss.

Usage: python3 cells/harmonic_mean3.py BUILD_DIR
"""
from pathlib import Path

from zamtranslinear.assembly import assemble_recipes, main

NAME = "harmonic_mean3"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "harmonic_mean3.spice"
SUBCELLS = {"xa": "bias_array", "xrb": "translinear_bias3", "xr1": "translinear_core_rail",
            "xr2": "translinear_core_rail", "xr3": "translinear_core_rail", "xf": "translinear_divider_final",
            "xrail": "hmean_rail"}
# The bias array reaches down beside the fourth divider and the replica; the reciprocal cores, whose inputs and
# outputs are the filter's most sensitive nodes, stand in the top row, and the lower row reaches its channel. The
# supply low-pass, lower than the cores, ends the top row.
FLOORPLAN = [["xa", "xr1", "xr2", "xr3", "xrail"],
             ["^", "xf", "xrb"]]
# Nets of the lower row that carry a signal or bias current into a high-impedance node run between vss shields in
# the channel, like the ports; vn and vf are gate voltages held by diodes.
SHIELDED = ["c4", "a4", "b4", "ib1", "ib2", "ib3"]


def make():
    # every cell but the low-pass draws from its rail vs, which the guard rings carry and the ring check takes by
    # its label
    return assemble_recipes(HERE, SCHEMATIC, NAME, SUBCELLS, floorplan=FLOORPLAN, shielded=SHIELDED, labels=("vs",),
                            ring="vs")


if __name__ == "__main__":
    main(make, NAME, __doc__)
