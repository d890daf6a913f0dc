"""Datasheet figures"""

import json

import pytest

from jetboothtile import datasheet
from jetboothtile.char import liberty

INDEX = [0.01, 0.1]
LOADS = [0.001, 0.01]


def cell(first, second):
    """A made-up cell with two arcs to Y whose delays are the given tables."""
    def timing(pin, rows):
        values = ", ".join(f'"{row[0]}, {row[1]}"' for row in rows)
        table = f'("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ({values}); }}'
        return (f'timing () {{ related_pin : "{pin}"; timing_sense : positive_unate; '
                f'cell_rise {table} cell_fall {table} }}')
    text = (f'cell ("TWO") {{ pin ("Y") {{ direction : output; {timing("A", first)} {timing("B", second)} }} }}')
    return liberty.parse(text)


# interpolation

def test_interpolation_inside_the_index():
    rows = [[1.0, 2.0], [3.0, 4.0]]
    assert datasheet.interpolate(INDEX, LOADS, rows, 0.055, 0.0055) == pytest.approx(2.5)
    assert datasheet.interpolate(INDEX, LOADS, rows, 0.01, 0.01) == pytest.approx(2.0)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (0.1001, 0.005), (0.05, 0.0009), (0.05, 0.0101)])
def test_interpolation_just_outside_the_index_fails(slew, load):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.interpolate(INDEX, LOADS, [[1.0, 2.0], [3.0, 4.0]], slew, load)


# worst delay

@pytest.mark.parametrize("first, second, pin", [
    ([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]], "B"),
    ([[2.0, 2.0], [2.0, 2.0]], [[1.0, 1.0], [1.0, 1.0]], "A"),
])
def test_worst_delay_takes_the_slower_arc_in_either_order(first, second, pin):
    value, arc = datasheet.worst_delay(cell(first, second), "Y", 0.05, 0.005)
    assert value == pytest.approx(2.0)
    assert arc.startswith(pin)


def test_worst_delay_to_a_missing_output_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_delay(cell([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]]), "Z", 0.05, 0.005)


# largest energy

def powered(first, second):
    """A made-up cell whose internal power from A and from B to Y has the given (rise, fall) tables."""
    def power(pin, tables):
        groups = []
        for group, rows in zip(("rise_power", "fall_power"), tables):
            values = ", ".join(f'"{row[0]}, {row[1]}"' for row in rows)
            groups.append(f'{group} ("e") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ({values}); }}')
        return f'internal_power () {{ related_pin : "{pin}"; {" ".join(groups)} }}'
    text = f'cell ("TWO") {{ pin ("Y") {{ direction : output; {power("A", first)} {power("B", second)} }} }}'
    return liberty.parse(text)


FLAT = [[0.010, 0.010], [0.010, 0.010]]
RISING = [[0.004, 0.004], [0.030, 0.030]]


@pytest.mark.parametrize("first, second", [((FLAT, FLAT), (RISING, RISING)), ((RISING, RISING), (FLAT, FLAT))])
def test_largest_energy_takes_the_larger_pin_in_either_order(first, second):
    # the flat tables are larger at the fast slew and the rising ones at the slow slew
    assert datasheet.largest_energy(powered(first, second), 0.01, 0.005) == pytest.approx(20.0)
    assert datasheet.largest_energy(powered(first, second), 0.1, 0.005) == pytest.approx(60.0)


def test_largest_energy_adds_rise_and_fall():
    cell_group = powered((FLAT, RISING), (FLAT, FLAT))
    assert datasheet.largest_energy(cell_group, 0.1, 0.005) == pytest.approx(40.0)


def test_largest_energy_without_power_fails():
    with pytest.raises(datasheet.DatasheetError, match="no internal power"):
        datasheet.largest_energy(cell([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]]), 0.05, 0.005)


# swing bench output

def test_swing_levels_are_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("swing: levels sampled at the end of each 100 ns step\n"
                    "swing: FA_X1 sum_n inner, lowest high 1.6000 V, highest low 0.0000 V, swing 99.997 % of VDD\n"
                    "FA_X1_inner_pct = 99.997\n")
    nodes, sample = datasheet.read_swing(path)
    assert nodes[("FA_X1", "sum_n")]["swing"] == pytest.approx(99.997)
    assert sample == "at the end of each 100 ns step"


@pytest.mark.parametrize("text", [
    "",
    "swing: levels sampled at the end of each 100 ns step\n",
    "swing: FA_X1 sum_n inner, lowest high 1.6000 V, highest low 0.0000 V, swing 99.997 % of VDD\n",
    "swing: levels sampled at the end\nswing: FA_X1 sum_n inner, lowest high one V, highest low 0 V, swing 9 % of VDD\n",
])
def test_swing_log_without_levels_or_sampling_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_swing(path)


def test_missing_swing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_swing(tmp_path / "post.log")


# sign-off report

def test_report_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="figures"):
        datasheet.read_report(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{verdict")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)
