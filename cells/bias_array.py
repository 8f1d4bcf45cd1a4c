"""Layout of bias_array: the Ir copies as common-centroid stacks, and the quiet rail with its gate reference."""
from pathlib import Path

from zamtranslinear.assembly import column_cell

NAME = "bias_array"
SCHEMATIC = Path(__file__).with_name("harmonic_mean3.spice")
ARRAYS = {"NCOPY": ["MNR", "MN1", "MN2", "MN3", "MN4A", "MN4B", "MN4C"],
          "PCOPY": ["MQD", "MQO1", "MQO2", "MQO3", "MQO4"]}
# CQ stands alone, because a 20 um unit leaves its middle over 15 um from the guard ring's p+ tap (LU.2) once
# another device sits between it and the ring.
COLUMNS = [["NCOPY"],
           ["MG1", "MG1B", "MG2", "MG2B", "MQ", "MQC", "MNG", "MNQ", "MGD", "MGE", "MGO", "CG", "CGC", "CQ"],
           ["PCOPY", "CQD"]]
PINS = ["vn", "vf", "p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4", "vq", "vc"]


def make():
    return column_cell(SCHEMATIC, NAME, COLUMNS, PINS, arrays=ARRAYS)
