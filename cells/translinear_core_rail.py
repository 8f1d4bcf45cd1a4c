"""Layout of translinear_core_rail: the core's recipe drawn from the filter's reciprocal core, whose cascode drains
sit on a rail of their own."""
from pathlib import Path

from zamtranslinear.assembly import load_recipe

NAME = "translinear_core_rail"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
# MC4 is five narrow natives in series in the cascode column, split round MC2 so that no stub of theirs runs
# beside the stubs of d2 and d4 from the loop
COLUMNS = [["MC4A", "MC4B", "MC4C", "MC2", "MC4D", "MC4E", "MC3", "MLS", "CG"],
           ["MLF", "CB", "CR"],
           ["RD", "CD"]]


def make():
    return load_recipe(Path(__file__).parent, "translinear_core").make(NAME, SCHEMATIC, COLUMNS)
