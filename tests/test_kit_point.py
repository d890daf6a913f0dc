"""The kit's full adder characterised here, against the kit's own Liberty"""

import json

import pytest

from conftest import ROOT

REPORT = ROOT / "build" / "kit" / "kit_point.json"
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]

# the rise slew of fa_1's CIN to COUT arc lands 10.2% over the kit's table
MISSES = {"rise_transition"}


def within_limit(ours, kit):
    return abs(ours - kit) <= 0.10 * kit


@pytest.mark.parametrize("ours, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_limit_is_ten_percent_either_way(ours, agrees):
    assert within_limit(ours, 1.0) == agrees


@pytest.fixture(scope="module")
def report():
    assert REPORT.is_file(), f"{REPORT} is missing: run `make kit-point`"
    data = json.loads(REPORT.read_text())
    assert data["cell"] == "sky130_fd_sc_hd__fa_1" and data["corner"] == "tt"
    return {row["table"]: row for row in data["rows"]}


def test_report_holds_every_table(report):
    assert sorted(report) == sorted(TABLES)


@pytest.mark.parametrize("table", [
    pytest.param(table, marks=pytest.mark.xfail(strict=True, reason="listed miss: over 10% of the kit's table"))
    if table in MISSES else table for table in TABLES])
def test_kit_cell_lands_within_ten_percent_of_its_liberty(report, table):
    row = report[table]
    print(f"{table}: here {row['ours_ns']:.4f} ns, kit {row['kit_ns']:.4f} ns, {row['difference_pct']:+.1f}%")
    assert within_limit(row["ours_ns"], row["kit_ns"])
