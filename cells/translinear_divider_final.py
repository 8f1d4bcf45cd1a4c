"""Layout recipe of translinear_divider_final, the fourth divider of the filter: its core and bias cells placed.

Usage: python3 cells/translinear_divider_final.py BUILD_DIR
"""
from pathlib import Path

from zamtranslinear.assembly import assemble_recipes, main

NAME = "translinear_divider_final"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "harmonic_mean3.spice"
SUBCELLS = {"xcore": "translinear_core_final", "xbias": "translinear_bias_final"}


def make():
    return assemble_recipes(HERE, SCHEMATIC, NAME, SUBCELLS)


if __name__ == "__main__":
    main(make, NAME, __doc__)
