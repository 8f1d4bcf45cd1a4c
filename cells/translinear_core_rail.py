"""Layout of translinear_core_rail: the core's recipe drawn from the filter's reciprocal core, whose cascode drains
sit on a rail of their own."""
from pathlib import Path

from zamtranslinear.assembly import load_recipe

NAME = "translinear_core_rail"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")


def make():
    return load_recipe(Path(__file__).parent, "translinear_core").make(NAME, SCHEMATIC)
