"""Shared drawings for the package tests"""

import os
import re
import shutil
import subprocess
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
        n = cell.island(half, "n", 0.85, ["VGND", output], ["A"], 0.42, ends=(0.215, 0.34))
        p = cell.island(half, "p", 0.85, ["VPWR", output], ["A"], 0.84, ends=(0.215, 0.34))
        cell.li(half, (1.19, n.rows[0]), (1.19, p.rows[-1]))
    cell.join(0.85)
    cell.contact(0, 0.85)
    cell.pin("A", 0, 0.85, 1.19)
    cell.pin("Y", 0, 1.19, 1.19)
    return cell


@pytest.fixture
def inverter():
    layout = new_layout()
    cell = inverter_cell(layout).finish()
    return layout, cell, INVERTER_PORTS


def run_hand_deck(deck, netlist, folder, names):
    """Run a hand-written deck on an extracted netlist with the kit's combined models; its measures by name."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(models), f"no combined models at {models}"
    assert netlist.is_file(), f"{netlist} is missing: run `make extract`"
    path = folder / "hand.sp"
    path.write_text(deck.read_text().replace("MODELS", models).replace("NETLIST", str(netlist)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the hand deck in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    assert not missing, f"the hand deck printed no {', '.join(missing)}"
    return found
