"""Datasheet figures"""

import json
import os
import subprocess

import pytest

from jetboothtile import datasheet
from jetboothtile.char import liberty

INDEX = [0.01, 0.1]
LOADS = [0.001, 0.01]


def arcs_to_y(arcs):
    """A made-up cell whose arcs to Y, given as (pin, sense, delay table), have those delays."""
    groups = []
    for pin, sense, rows in arcs:
        values = ", ".join(f'"{row[0]}, {row[1]}"' for row in rows)
        table = f'("t") {{ index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ({values}); }}'
        groups.append(f'timing () {{ related_pin : "{pin}"; timing_sense : {sense}; '
                      f'cell_rise {table} cell_fall {table} }}')
    return liberty.parse(f'cell ("ARCS") {{ pin ("Y") {{ direction : output; {" ".join(groups)} }} }}')


def cell(first, second):
    """A made-up cell with two arcs to Y, from A and from B, whose delays are the given tables."""
    return arcs_to_y([("A", "positive_unate", first), ("B", "positive_unate", second)])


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


# report of the kit comparison

def cell_figures(delay, energy, capacitance):
    corner = dict(worst_delay=dict(delay_ns=delay, pin="A", output="Y", edge="rise"),
                  largest_energy=dict(total_fj=energy, pin="A", output="Y"), leakage_nw=1.0,
                  capacitance_ff=capacitance, timing=[], energy=[])
    return {"tt": corner, "ss": corner}


def kit_report(leaf_style="c", kit_style="c", corners=("tt", "ss")):
    """A made-up report of one pair, with each netlist's style as given."""
    listed = dict(worst_delay_ns=0.2, worst_arc="A rise (positive) to Y", largest_energy_fj=20.0, leakage_nw=0.01,
                  capacitance_ff={"A": 2.0})
    cells = {"LEAF": dict(netlist="build/extracted_c/LEAF.spice", style=leaf_style,
                          corners={corner: figures for corner, figures in cell_figures(0.1, 30.0, {"A": 3.0}).items()
                                   if corner in corners}),
             "nokit_cell": dict(netlist="build/extracted/nokit_cell.spice", style=kit_style,
                                corners=cell_figures(0.3, 40.0, {"A": 4.0}))}
    return dict(pairs=[dict(leaf="LEAF", kit="nokit_cell", style="c", cells=cells,
                            liberty={"tt": listed, "ss": listed})],
                kit_point=dict(rows=[dict(table="cell_rise")]))


def write_report(tmp_path, report):
    path = tmp_path / "kit_point.json"
    path.write_text(json.dumps(report))
    return path


def test_kit_report_of_one_style_is_read(tmp_path):
    report = datasheet.read_kit_report(write_report(tmp_path, kit_report()))
    assert datasheet.kit_pair(report, "LEAF")["kit"] == "nokit_cell"


def test_missing_kit_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make kit-point"):
        datasheet.read_kit_report(tmp_path / "kit_point.json")


def test_garbled_kit_report_fails(tmp_path):
    path = tmp_path / "kit_point.json"
    path.write_text('{"pairs": [')
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_kit_report(path)


@pytest.mark.parametrize("leaf_style, kit_style", [("rc", "c"), ("c", "rc"), ("c", "lumped")])
def test_kit_report_whose_styles_differ_fails(tmp_path, leaf_style, kit_style):
    with pytest.raises(datasheet.DatasheetError, match="differ in extraction style"):
        datasheet.read_kit_report(write_report(tmp_path, kit_report(leaf_style, kit_style)))


def test_kit_report_without_a_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no figures at ss"):
        datasheet.read_kit_report(write_report(tmp_path, kit_report(corners=("tt",))))


def test_kit_report_without_pairs_fails(tmp_path):
    report = kit_report()
    del report["pairs"]
    with pytest.raises(datasheet.DatasheetError, match="pairs"):
        datasheet.read_kit_report(write_report(tmp_path, report))


def test_kit_report_without_the_cell_fails(tmp_path):
    report = datasheet.read_kit_report(write_report(tmp_path, kit_report()))
    with pytest.raises(datasheet.DatasheetError, match="0 pairs"):
        datasheet.kit_pair(report, "FA_X1")


@pytest.mark.parametrize("capacitance, pin", [({"A": 1.0, "B": 2.0}, "B"), ({"A": 2.0, "B": 1.0}, "A")])
def test_largest_pin_in_either_order(capacitance, pin):
    assert datasheet.largest_pin(capacitance) == (pin, 2.0)


def test_largest_pin_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.largest_pin({})


def test_energy_sentence_gives_the_measured_ratio(tmp_path):
    pair = datasheet.kit_pair(datasheet.read_kit_report(write_report(tmp_path, kit_report())), "LEAF")
    sentence = datasheet.energy_sentence(pair)
    print(sentence)
    assert "30.00 fJ against 40.00 fJ" in sentence and "a ratio of 0.75" in sentence and "20.00 fJ" in sentence
    assert "capacitance-only" in sentence


# commit of a report

def checkout(tmp_path):
    """A repository of two commits, 200 s apart from a fixed time, with a report in it."""
    def git(*arguments, moment=1000000000):
        stamp = f"@{moment} +0000"
        environment = dict(os.environ, GIT_AUTHOR_DATE=stamp, GIT_COMMITTER_DATE=stamp, GIT_AUTHOR_NAME="test",
                           GIT_AUTHOR_EMAIL="test@example.com", GIT_COMMITTER_NAME="test",
                           GIT_COMMITTER_EMAIL="test@example.com")
        return subprocess.run(["git", *arguments], cwd=tmp_path, env=environment, capture_output=True, text=True,
                              check=True).stdout.strip()
    git("init", "-q")
    commits = []
    for moment, text in ((1000000000, "one"), (1000000200, "two")):
        (tmp_path / "source.txt").write_text(text)
        git("add", "source.txt")
        git("commit", "-q", "-m", text, moment=moment)
        commits.append(git("rev-parse", "--short", "HEAD"))
    report = tmp_path / "build" / "report.json"
    report.parent.mkdir()
    report.write_text("{}")
    return commits, report


@pytest.mark.parametrize("moment, expected", [(1000000300, "on {1} with uncommitted changes"),
                                              (1000000100, "while {0} was the last commit")])
def test_report_names_the_commit_it_was_written_on(tmp_path, moment, expected):
    commits, report = checkout(tmp_path)
    os.utime(report, (moment, moment))
    found = datasheet.commit(report)
    print(f"report at {moment}: {found}")
    assert found == expected.format(*commits)


def test_report_older_than_every_commit_fails(tmp_path):
    _, report = checkout(tmp_path)
    os.utime(report, (999999900, 999999900))
    with pytest.raises(datasheet.DatasheetError, match="older than every commit"):
        datasheet.commit(report)


def test_missing_report_has_no_commit(tmp_path):
    checkout(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.commit(tmp_path / "build" / "none.json")


# worst delay of each input

def senses(positive, negative):
    """A made-up cell whose input A has a positive and a negative arc to Y with the given tables."""
    return arcs_to_y([("A", "positive_unate", positive), ("A", "negative_unate", negative)])


@pytest.mark.parametrize("positive, negative", [
    ([[1.0, 1.0], [1.0, 1.0]], [[3.0, 3.0], [3.0, 3.0]]),
    ([[3.0, 3.0], [3.0, 3.0]], [[1.0, 1.0], [1.0, 1.0]]),
])
def test_delay_of_an_input_is_its_slowest_arc_in_either_order(positive, negative):
    found = datasheet.delays_by_pin(senses(positive, negative), 0.05, 0.005)
    print(f"A: {found['A']}")
    assert found["A"][0] == pytest.approx(3.0)
    assert found["A"][1].startswith("A to Y")


def test_delay_of_an_input_outside_the_index_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.delays_by_pin(senses([[1.0, 1.0], [1.0, 1.0]], [[3.0, 3.0], [3.0, 3.0]]), 0.2, 0.005)


# drive bench report

DRIVE = {"source_ohms": 5000, "corners": {corner: {"x_rise_ideal_ps": 230.0, "x_rise_source_ps": 231.0,
                                                   "x2_rise_ideal_ps": 170.0, "x2_rise_source_ps": 171.0}
                                          for corner in ("tt", "ss")}}


def test_drive_report_is_read(tmp_path):
    path = tmp_path / "drive.json"
    path.write_text(json.dumps(DRIVE))
    found = datasheet.read_drive(path)
    print(found)
    assert found["tt"]["x_rise_source_ps"] == pytest.approx(231.0) and found["source_ohms"] == 5000


@pytest.mark.parametrize("edit", ["missing corner", "missing measure", "garbled value", "not json"])
def test_broken_drive_report_fails(tmp_path, edit):
    report = json.loads(json.dumps(DRIVE))
    if edit == "missing corner":
        del report["corners"]["ss"]
    elif edit == "missing measure":
        del report["corners"]["tt"]["x2_rise_source_ps"]
    elif edit == "garbled value":
        report["corners"]["tt"]["x_rise_ideal_ps"] = "fast"
    path = tmp_path / "drive.json"
    path.write_text("{ not json" if edit == "not json" else json.dumps(report))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_drive(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_drive(tmp_path / "none.json")
