"""Layout recipe of translinear_divider_final, the fourth divider of the filter: its core and bias cells placed.

Usage: python3 cells/translinear_divider_final.py BUILD_DIR
"""
import sys
from pathlib import Path

from zamtranslinear.assembly import assemble_recipes, build as write

NAME = "translinear_divider_final"
HERE = Path(__file__).parent
SCHEMATIC = HERE / "harmonic_mean3.spice"
SUBCELLS = {"xcore": "translinear_core_final", "xbias": "translinear_bias_final"}


def make():
    return assemble_recipes(HERE, SCHEMATIC, NAME, SUBCELLS)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    write(make(), Path(sys.argv[1]), NAME)
