"""NEG line bench against the Liberty, the second simulation of its delays"""

import json

import pytest

from conftest import ROOT
from jetboothtile.cells import bsel
from jetboothtile.char import characterise, corners, liberty
from jetboothtile.char.figures import interpolate, tables
from jetboothtile import neg

REPORT = ROOT / "build" / "bench" / "neg.json"

# The bench's swap of X and X2 under A high and AM low is the Liberty's X and X2 arcs at the table point.
AGREEMENT = 0.03


def load():
    assert REPORT.is_file(), f"{REPORT} is missing: run `make neg`"
    return json.loads(REPORT.read_text())


def swap_delay_ps(corner_name):
    """Slowest X or X2 to PP arc of BSEL at the datasheets' table point, in ps."""
    corner = corners.select(corner_name)[0]
    cell = liberty.parse(liberty.cell_text(ROOT / "lib" / corner.lib_file, bsel.NAME))
    slew, load_pf = characterise.SLEWS[2], bsel.LOADS[3]
    found = [interpolate(index_1, index_2, rows, slew, load_pf)
             for (pin, _, _, _), (index_1, index_2, rows) in tables(cell).items() if pin in ("X", "X2")]
    assert found, "BSEL has no X or X2 arc"
    return 1000 * max(found)


@pytest.mark.parametrize("corner", neg.CORNERS)
def test_ideal_source_delay_matches_the_liberty(corner):
    bench = load()["corners"][corner]["ideal_ps"]
    table = swap_delay_ps(corner)
    print(f"{corner}: NEG bench {bench:.1f} ps from an ideal NEG, Liberty X/X2 to PP {table:.1f} ps")
    assert abs(bench - table) <= AGREEMENT * table


@pytest.mark.parametrize("corner", neg.CORNERS)
def test_driven_line_meets_the_specification(corner):
    report = load()
    result = report["corners"][corner]
    print(f"{corner}: {result}")
    assert neg.judge(result) == []
    assert report["faults"] == []
