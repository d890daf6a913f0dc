"""Datasheet figures"""

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from jetboothtile import datasheet
from jetboothtile.char import figures, kit, liberty
from jetboothtile.char.corners import CORNERS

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


# the characteriser without the datasheets

def test_characteriser_loads_without_the_datasheets():
    code = ("import pkgutil, sys, importlib, jetboothtile.char as char\n"
            "for module in pkgutil.iter_modules(char.__path__):\n"
            "    importlib.import_module(f'jetboothtile.char.{module.name}')\n"
            "print(' '.join(sorted(name for name in sys.modules if name.startswith('jetboothtile'))))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "jetboothtile.char.kit" in result.stdout.split() and "jetboothtile.char.figures" in result.stdout.split()
    assert "jetboothtile.datasheet" not in result.stdout.split()


# interpolation

def test_interpolation_inside_the_index():
    rows = [[1.0, 2.0], [3.0, 4.0]]
    assert figures.interpolate(INDEX, LOADS, rows, 0.055, 0.0055) == pytest.approx(2.5)
    assert figures.interpolate(INDEX, LOADS, rows, 0.01, 0.01) == pytest.approx(2.0)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (0.1001, 0.005), (0.05, 0.0009), (0.05, 0.0101)])
def test_interpolation_just_outside_the_index_fails(slew, load):
    with pytest.raises(figures.FigureError):
        figures.interpolate(INDEX, LOADS, [[1.0, 2.0], [3.0, 4.0]], slew, load)


# worst delay

@pytest.mark.parametrize("first, second, pin", [
    ([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]], "B"),
    ([[2.0, 2.0], [2.0, 2.0]], [[1.0, 1.0], [1.0, 1.0]], "A"),
])
def test_worst_delay_takes_the_slower_arc_in_either_order(first, second, pin):
    value, arc = figures.worst_delay(cell(first, second), "Y", 0.05, 0.005)
    assert value == pytest.approx(2.0)
    assert arc.startswith(pin)


def test_worst_delay_to_a_missing_output_fails():
    with pytest.raises(figures.FigureError):
        figures.worst_delay(cell([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]]), "Z", 0.05, 0.005)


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
    assert figures.largest_energy(powered(first, second), 0.01, 0.005) == pytest.approx(20.0)
    assert figures.largest_energy(powered(first, second), 0.1, 0.005) == pytest.approx(60.0)


def test_largest_energy_adds_rise_and_fall():
    cell_group = powered((FLAT, RISING), (FLAT, FLAT))
    assert figures.largest_energy(cell_group, 0.1, 0.005) == pytest.approx(40.0)


def test_largest_energy_without_power_fails():
    with pytest.raises(figures.FigureError, match="no internal power"):
        figures.largest_energy(cell([[1.0, 1.0], [1.0, 1.0]], [[2.0, 2.0], [2.0, 2.0]]), 0.05, 0.005)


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

LEAVES = ("FA_X1", "BENC", "BSEL")


def signoff_report():
    """A made-up report of one sign-off run that judged every logic cell."""
    values = {}
    for position, name in enumerate(LEAVES):
        values[f"{name}.area_um2"] = 25.024 + 10 * position
        values[f"{name}.wiring_fF"] = 10.6 + position
    items = [{"name": f"{name}/{corner}", "status": "pass"} for name in LEAVES for corner in CORNERS]
    checks = {check: {"items": [dict(item) for item in items]} for check in ("drc", "lvs", "swing")}
    return {"verdict": "OPEN", "figures": values, "checks": checks}


def swing_log(corner):
    """A made-up swing bench log with one inner node and one output of every logic cell."""
    offset = list(CORNERS).index(corner)
    lines = ["swing: levels sampled at the end of each 100 ns step"]
    for name in LEAVES:
        for node, kind, swing in (("inner_n", "inner", 99.5 - offset), ("OUT", "output", 98.25 - offset)):
            lines.append(f"swing: {name} {node} {kind}, lowest high 1.6000 V, highest low 0.0000 V, "
                         f"swing {swing:.3f} % of VDD")
    return "\n".join(lines) + "\n"


def signoff_run(folder, corners=tuple(CORNERS)):
    """A made-up sign-off run in folder: its report and the swing bench's log at each given corner."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "report.json"
    path.write_text(json.dumps(signoff_report()))
    for corner in corners:
        (folder / "spec" / "swing" / corner).mkdir(parents=True)
        (folder / "spec" / "swing" / corner / "post.log").write_text(swing_log(corner))
    return path


def test_signoff_run_is_read_at_every_corner(tmp_path):
    report, swings = datasheet.read_signoff(signoff_run(tmp_path / "corners"))
    print(f"verdict {report['verdict']}, swing at {', '.join(swings)}")
    assert list(swings) == list(CORNERS)
    for position, corner in enumerate(CORNERS):
        levels, sample = swings[corner]
        assert levels[("BENC", "OUT")]["swing"] == pytest.approx(98.25 - position)
        assert sample == "at the end of each 100 ns step"


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff run signoff/corners.toml"):
        datasheet.read_signoff(tmp_path / "corners" / "report.json")


@pytest.mark.parametrize("section", ["verdict", "figures", "checks"])
def test_report_without_a_section_fails(tmp_path, section):
    report = signoff_report()
    del report[section]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=section):
        datasheet.read_report(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{verdict")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)


@pytest.mark.parametrize("edit", ["list", "verdict", "figures", "checks", "check", "items", "item", "name"])
def test_report_with_a_garbled_section_fails(tmp_path, edit):
    report = signoff_report()
    if edit == "list":
        report = [report]
    elif edit == "verdict":
        report["verdict"] = 1
    elif edit == "figures":
        report["figures"] = list(report["figures"])
    elif edit == "checks":
        report["checks"] = "drc lvs"
    elif edit == "check":
        report["checks"]["drc"] = "pass"
    elif edit == "items":
        report["checks"]["drc"]["items"] = {"FA_X1/tt": "pass"}
    elif edit == "item":
        report["checks"]["drc"]["items"][0] = "FA_X1/tt"
    else:
        report["checks"]["drc"]["items"][0]["name"] = 7
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError) as failure:
        datasheet.read_report(path)
    print(f"{edit}: {failure.value}")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_swing_run_missing_a_corner_fails(tmp_path, corner):
    path = signoff_run(tmp_path / "corners", corners=[name for name in CORNERS if name != corner])
    with pytest.raises(datasheet.DatasheetError, match=f"no swing bench run at {corner}$"):
        datasheet.read_signoff(path)


def test_signoff_run_without_the_swing_bench_fails(tmp_path):
    path = signoff_run(tmp_path / "corners", corners=())
    with pytest.raises(datasheet.DatasheetError, match="no swing bench run at tt, ss, ss_n40C_1v60, ff_n40C_1v95"):
        datasheet.read_signoff(path)


def test_garbled_swing_log_at_one_corner_fails(tmp_path):
    path = signoff_run(tmp_path / "corners")
    (tmp_path / "corners" / "spec" / "swing" / "ff_n40C_1v95" / "post.log").write_text("swing: levels sampled\n")
    with pytest.raises(datasheet.DatasheetError, match="ff_n40C_1v95"):
        datasheet.read_signoff(path)


# figures and checks of one cell

def test_cell_figure_is_read():
    assert datasheet.report_figure(signoff_report(), "BENC", "wiring_fF") == pytest.approx(11.6)


@pytest.mark.parametrize("key, value", [("area_um2", None), ("wiring_fF", None), ("wiring_fF", "10.6"),
                                        ("area_um2", True), ("area_um2", float("nan"))])
def test_missing_or_garbled_cell_figure_fails(key, value):
    report = signoff_report()
    if value is None:
        del report["figures"][f"FA_X1.{key}"]
    else:
        report["figures"][f"FA_X1.{key}"] = value
    with pytest.raises(datasheet.DatasheetError, match=f"FA_X1.{key}"):
        datasheet.report_figure(report, "FA_X1", key)


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_check_fails_where_any_item_fails_in_either_order(first, second):
    report = signoff_report()
    report["checks"]["lvs"]["items"] = [{"name": "BSEL/tt", "status": first}, {"name": "BSEL/ss", "status": second}]
    found = datasheet.check_status(report, "BSEL")
    print(found)
    assert found == {"drc": "pass", "lvs": "fail", "swing": "pass"}


def test_cell_that_no_check_judged_fails():
    with pytest.raises(datasheet.DatasheetError, match="judged no check of BOOTH"):
        datasheet.signoff_section("BOOTH", signoff_report(), [])


def test_swing_table_names_one_run_at_every_corner(tmp_path):
    _, swings = datasheet.read_signoff(signoff_run(tmp_path / "corners"))
    lines = datasheet.swing_section("BSEL", swings)
    print("\n".join(lines))
    assert "| node | kind | tt (run A) | ss (run A) | ss_n40C_1v60 (run A) | ff_n40C_1v95 (run A) |" in lines
    assert "| OUT | output | 98.25 | 97.25 | 96.25 | 95.25 |" in lines


def test_swing_table_without_a_level_at_one_corner_fails(tmp_path):
    _, swings = datasheet.read_signoff(signoff_run(tmp_path / "corners"))
    del swings["ss_n40C_1v60"][0][("FA_X1", "OUT")]
    with pytest.raises(datasheet.DatasheetError, match="at ss_n40C_1v60 printed no level of OUT"):
        datasheet.swing_section("FA_X1", swings)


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
    found = figures.delays_by_pin(senses(positive, negative), 0.05, 0.005)
    print(f"A: {found['A']}")
    assert found["A"][0] == pytest.approx(3.0)
    assert found["A"][1].startswith("A to Y")


def test_delay_of_an_input_outside_the_index_fails():
    with pytest.raises(figures.FigureError):
        figures.delays_by_pin(senses([[1.0, 1.0], [1.0, 1.0]], [[3.0, 3.0], [3.0, 3.0]]), 0.2, 0.005)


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


# datasheets from one sign-off run

def paired_kit_report():
    """A made-up kit report of every pair, whose kit point is of a cell that no pair holds."""
    listed = dict(worst_delay_ns=0.2, worst_arc="A rise (positive) to Y", largest_energy_fj=20.0, leakage_nw=0.01,
                  capacitance_ff={"A": 2.0})
    pairs = []
    for leaf, kit_name in kit.PAIRS.items():
        cells = {leaf: dict(netlist=f"build/extracted_c/{leaf}.spice", style="c",
                            corners=cell_figures(0.1, 30.0, {"A": 3.0})),
                 kit_name: dict(netlist=f"build/extracted/{kit_name}.spice", style="c",
                                corners=cell_figures(0.3, 40.0, {"A": 4.0}))}
        pairs.append(dict(leaf=leaf, kit=kit_name, style="c", cells=cells, liberty={"tt": listed, "ss": listed}))
    return dict(pairs=pairs, kit_point=dict(cell="sky130_fd_sc_hd__inv_1", rows=[dict(table="cell_rise")]))


def datasheet_inputs(tmp_path):
    """Every input of the datasheets in a checkout, written after its last commit, with the committed Liberty."""
    checkout(tmp_path)
    build = tmp_path / "build"
    report = signoff_run(build / "signoff" / "corners")
    kit_point = build / "kit" / "kit_point.json"
    drive = build / "bench" / "drive.json"
    for path, content in ((kit_point, paired_kit_report()), (drive, DRIVE)):
        path.parent.mkdir()
        path.write_text(json.dumps(content))
    for path in (report, kit_point, drive):
        os.utime(path, (1000000300, 1000000300))
    return ["--corners-report", str(report), "--lib", str(ROOT / "lib"), "--kit-point", str(kit_point),
            "--drive", str(drive), "--out", str(tmp_path / "doc")]


def test_datasheets_name_one_signoff_run(tmp_path, capsys):
    status = datasheet.main(datasheet_inputs(tmp_path))
    output = capsys.readouterr()
    print(output.out + output.err)
    assert status == 0
    for name in LEAVES:
        text = (tmp_path / "doc" / f"{name}.md").read_text()
        runs = [line for line in text.split("## Runs\n")[1].splitlines() if line.startswith("| ")][1:]
        print(f"{name}: " + "; ".join(runs))
        assert [line.split(" | ")[0][2:] for line in runs] == ["A", "C", "K", "D"]
        assert runs[0].startswith("| A | `signoff run signoff/corners.toml` | verdict OPEN, report of ")
        assert "| node | kind | tt (run A) | ss (run A) | ss_n40C_1v60 (run A) | ff_n40C_1v95 (run A) |" in text
        assert f"| area (um2) | {25.024 + 10 * LEAVES.index(name):.2f} (run A) |" in text


@pytest.mark.parametrize("edit", ["missing report", "garbled report", "report without checks", "missing corner"])
def test_datasheets_from_a_broken_signoff_run_fail_in_one_line(tmp_path, capsys, edit):
    arguments = datasheet_inputs(tmp_path)
    folder = tmp_path / "build" / "signoff" / "corners"
    if edit == "missing report":
        (folder / "report.json").unlink()
    elif edit == "garbled report":
        (folder / "report.json").write_text('{"verdict": "OPEN", "figures": {')
    elif edit == "report without checks":
        report = signoff_report()
        del report["checks"]
        (folder / "report.json").write_text(json.dumps(report))
    else:
        shutil.rmtree(folder / "spec" / "swing" / "ss_n40C_1v60")
    status = datasheet.main(arguments)
    error = capsys.readouterr().err
    print(f"{edit}: {error}")
    assert status == 1
    assert len(error.strip().splitlines()) == 1 and error.startswith("datasheets: ")
    assert not (tmp_path / "doc").exists()


def test_cells_report_is_no_longer_taken(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--cells-report", str(tmp_path / "report.json")] + datasheet_inputs(tmp_path))
