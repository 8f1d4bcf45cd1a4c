"""Layout of translinear_bias, placed as a subcell by the recipe of translinear_divider."""
from pathlib import Path

from zamtranslinear.cell import CellRecipe
from zamtranslinear.periphery import CellDevices, Columns

NAME = "translinear_bias"
SCHEMATIC = Path(__file__).with_name("translinear_divider.spice")
COLUMNS = [["MR1", "MB", "MR2", "MN"],
           ["MPD", "MPE", "MPO", "MPC", "CP", "CPC"]]
PINS = ["cb", "vr", "ib"]


def make():
    devices = CellDevices(SCHEMATIC, NAME)
    cell = CellRecipe(NAME, devices.subckt.ports)
    height = max(sum(devices[name].size()[1] for name in names) + 2.0 * (len(names) - 1) for names in COLUMNS)
    columns = Columns(cell, devices, height)
    left = 0.0
    for names in COLUMNS:
        left = columns.column(names, left).x2
    columns.join_rings()
    first = columns.rings[0].get("outline")
    columns.pin_y = columns.finish(PINS, first.x1 + 4.0)
    return cell, columns

