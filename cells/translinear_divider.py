"""Layout recipe of translinear_divider: draws its core and bias cells and places them.

Writes one Magic Tcl script for all three cells and the table of deep n-well tubs off vss.

Usage: python3 cells/translinear_divider.py BUILD_DIR
"""
from pathlib import Path

from zamtranslinear.assembly import assemble_recipes, build as write, main

NAME = "translinear_divider"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "translinear_divider.spice"
SUBCELLS = {"xcore": "translinear_core", "xbias": "translinear_bias", "xrail": "translinear_rail"}


def make():
    # the ring check takes the quiet rail vq, which the core's and the bias cell's guard rings carry, by its label
    return assemble_recipes(HERE, SCHEMATIC, NAME, SUBCELLS, shared_schematic=True, labels=("vq",))


def build(build_dir):
    write(make(), Path(build_dir), NAME)


if __name__ == "__main__":
    main(make, NAME, __doc__)
