"""Shared drawings for the package tests"""

from pathlib import Path

import klayout.db as db
import pytest

from jetboothtile.template import Cell
from jetboothtile.tech import DBU

ROOT = Path(__file__).resolve().parents[1]
INVERTER_PORTS = [("A", "INPUT"), ("Y", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"),
                  ("VPB", "INOUT"), ("VPWR", "INOUT")]


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def inverter_cell(layout, name="INV_TEST", sites=4):
    """An inverter in the lower half and a second one in the upper half, sharing gate A through a join.

    The upper output Z is left unlabelled, so it is an internal net.
    """
    cell = Cell(layout, name, sites, [port for port, _ in INVERTER_PORTS])
    for half, output in ((0, "Y"), (1, "Z")):
        cell.island(half, "n", 1, ["VGND", output], ["A"], 0.42)
        cell.island(half, "p", 1, ["VPWR", output], ["A"], 0.84)
        cell.li(half, (3, 1), (3, 6))
    cell.join(2)
    cell.contact(0, 2)
    cell.pin("A", 0, 2, 3)
    cell.pin("Y", 0, 3, 4)
    return cell


@pytest.fixture
def inverter():
    layout = new_layout()
    cell = inverter_cell(layout).finish()
    return layout, cell, INVERTER_PORTS
