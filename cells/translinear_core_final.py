"""Layout of translinear_core_final: the core's recipe drawn from the fourth divider's schematic."""
from pathlib import Path

from zamtranslinear.assembly import load_recipe

NAME = "translinear_core_final"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
COLUMNS = [["MC4", "MC3", "MC2", "MLS", "CG"],
           ["MLF", "CB", "CR"],
           ["RD", "CD"]]


def make():
    return load_recipe(Path(__file__).parent, "translinear_core").make(NAME, SCHEMATIC, COLUMNS)
