"""Kit cells beside the leaf cells: extraction style, figures and report"""

import json
import os
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT
from jetboothtile.char import characterise, kit, liberty
from jetboothtile.char.logic import CellLogic
from jetboothtile.char.measure import MeasurementError

CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "build" / "kit" / "kit_point.json"
NS, PF = characterise.NS, characterise.PF


# extraction style of a netlist

@pytest.mark.parametrize("case, style", [("kit_style_rc", "rc"), ("kit_style_c", "c")])
def test_style_is_read(case, style):
    found = kit.extraction_style(CASES / f"{case}.spice")
    print(f"{case}: {found}")
    assert found == style


@pytest.mark.parametrize("case, message", [
    ("kit_style_neither", "neither a resistor nor a capacitor"),
    ("kit_style_no_device", "no device"),
    ("kit_style_garbled", "cannot read"),
    ("kit_style_unclosed", "without .ends"),
    ("kit_style_stray", "cannot read"),
])
def test_netlist_without_a_style_is_refused(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.extraction_style(CASES / f"{case}.spice")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.extraction_style(tmp_path / "nokit.spice")


def test_empty_netlist_is_refused(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(kit.KitError, match="no device"):
        kit.extraction_style(path)


# one style for both netlists of a pair

@pytest.mark.parametrize("first, second", [("kit_style_rc", "kit_style_c"), ("kit_style_c", "kit_style_rc")])
def test_pair_of_two_styles_is_refused(first, second):
    with pytest.raises(kit.KitError, match="differ in extraction style"):
        kit.common_style([CASES / f"{first}.spice", CASES / f"{second}.spice"])


@pytest.mark.parametrize("case, style", [("kit_style_rc", "rc"), ("kit_style_c", "c")])
def test_pair_of_one_style_is_kept(case, style):
    assert kit.common_style([CASES / f"{case}.spice", CASES / f"{case}.spice"]) == style


def folders(tmp_path, kit_case, rc_case, c_case):
    """An RC folder with the kit cell and the leaf, and a capacitance-only folder with the leaf."""
    extracted, extracted_c = tmp_path / "extracted", tmp_path / "extracted_c"
    extracted.mkdir()
    extracted_c.mkdir()
    shutil.copy(CASES / f"{kit_case}.spice", extracted / "KIT.spice")
    shutil.copy(CASES / f"{rc_case}.spice", extracted / "LEAF.spice")
    shutil.copy(CASES / f"{c_case}.spice", extracted_c / "LEAF.spice")
    return extracted, extracted_c


@pytest.mark.parametrize("kit_case, folder, style", [("kit_style_c", "extracted_c", "c"),
                                                     ("kit_style_rc", "extracted", "rc")])
def test_leaf_netlist_follows_the_kit_cell_style(tmp_path, kit_case, folder, style):
    extracted, extracted_c = folders(tmp_path, kit_case, "kit_style_rc", "kit_style_c")
    leaf, kit_netlist, found = kit.pair_netlists("LEAF", "KIT", extracted, extracted_c)
    print(f"kit {kit_case}: leaf from {leaf}, {found}")
    assert leaf == str(tmp_path / folder / "LEAF.spice") and found == style


def test_capacitance_only_folder_holding_an_rc_netlist_is_refused(tmp_path):
    extracted, extracted_c = folders(tmp_path, "kit_style_c", "kit_style_rc", "kit_style_rc")
    with pytest.raises(kit.KitError, match="differ in extraction style"):
        kit.pair_netlists("LEAF", "KIT", extracted, extracted_c)


def test_missing_leaf_netlist_is_refused(tmp_path):
    extracted, extracted_c = folders(tmp_path, "kit_style_c", "kit_style_rc", "kit_style_c")
    (extracted_c / "LEAF.spice").unlink()
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.pair_netlists("LEAF", "KIT", extracted, extracted_c)


# the command on netlists that it must refuse

def kit_point(tmp_path, extracted, extracted_c):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "jetboothtile.cli", "kit-point", "--extracted", str(extracted),
                           "--extracted-c", str(extracted_c), "--work", str(tmp_path / "work"),
                           "--out", str(tmp_path / "kit_point.json"), "--jobs", "1"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_command_refuses_a_pair_of_two_styles(tmp_path):
    extracted, extracted_c = tmp_path / "extracted", tmp_path / "extracted_c"
    extracted.mkdir()
    extracted_c.mkdir()
    shutil.copy(CASES / "kit_style_c.spice", extracted / "sky130_fd_sc_hd__fa_1.spice")
    shutil.copy(CASES / "kit_style_rc.spice", extracted_c / "FA_X1.spice")
    result = kit_point(tmp_path, extracted, extracted_c)
    print(result.stderr)
    assert result.returncode != 0 and len(result.stderr.strip().splitlines()) == 1
    assert "differ in extraction style" in result.stderr
    assert not (tmp_path / "kit_point.json").exists()


def test_command_without_netlists_fails(tmp_path):
    result = kit_point(tmp_path, tmp_path / "none", tmp_path / "none_c")
    print(result.stderr)
    assert result.returncode != 0 and len(result.stderr.strip().splitlines()) == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "kit_point.json").exists()


# figures at one point, from made-up pulses

VDD = 1.8
POINT = (0.05 * NS, 0.01 * PF)
SCREEN = (0.01 * NS, 0.001 * PF)


def two_output_cell():
    """Y = A^B and Z = A, so a step of A moves both outputs and a step of B moves Y alone."""
    logic = CellLogic("TWO", ["A", "B"], {"Y": "A^B", "Z": "A"})
    return logic, logic.check_every_pin_has_an_arc()


def pulse(delay=1.0, slew=0.1, energy=10.0, charge=1.0):
    """A pulse with the same figures on both edges: delay and slew in ns, energy in fJ, charge in fC."""
    edges = {edge: SimpleNamespace(delay=delay * NS, slew=slew * NS) for edge in ("rise", "fall")}
    return characterise.PulseResult(edges, {edge: energy * 1e-15 for edge in ("rise", "fall")},
                                    {ramp: charge * 1e-15 for ramp in ("rise", "fall")})


def made_up_data(arcs, logic, special=None):
    """Pulses at both points for every side state, with special ones by (pin, output, state), and leakage."""
    data = {}
    for arc in arcs:
        for state in arc.states:
            for at in (POINT, SCREEN):
                key = (arc.pin, arc.output, state) + at
                data[key] = (special or {}).get((arc.pin, arc.output, state, at), pulse())
    for index, state in enumerate(logic.states()):
        data[("leakage", tuple(sorted(state.items())))] = (index + 1) * 1e-9
    return data


@pytest.mark.parametrize("slow, fast", [((("B", 0),), (("B", 1),)), ((("B", 1),), (("B", 0),))])
def test_slowest_state_gives_the_delay_and_the_largest_slew_in_either_order(slow, fast):
    logic, arcs = two_output_cell()
    special = {("A", "Z", slow, POINT): pulse(delay=2.0, slew=0.3), ("A", "Z", fast, POINT): pulse(delay=1.9, slew=0.5)}
    found = kit.figures(logic, arcs, made_up_data(arcs, logic, special), VDD, POINT, SCREEN)
    rows = [row for row in found["timing"] if (row["pin"], row["output"]) == ("A", "Z")]
    print(rows)
    assert {row["edge"] for row in rows} == {"rise", "fall"}
    for row in rows:
        assert row["delay_ns"] == pytest.approx(2.0) and row["slew_ns"] == pytest.approx(0.5)
        assert row["state"] == ("B" if dict(slow)["B"] else "!B")


def test_step_energy_is_shared_among_the_outputs_it_moves():
    logic, arcs = two_output_cell()
    found = kit.figures(logic, arcs, made_up_data(arcs, logic), VDD, POINT, SCREEN)
    energy = {(row["pin"], row["output"]): row for row in found["energy"]}
    print(energy)
    assert energy[("A", "Y")]["rise_fj"] == pytest.approx(5.0) and energy[("A", "Z")]["fall_fj"] == pytest.approx(5.0)
    assert energy[("B", "Y")]["total_fj"] == pytest.approx(20.0)


@pytest.mark.parametrize("large, small", [((("B", 0),), (("B", 1),)), ((("B", 1),), (("B", 0),))])
def test_energy_takes_the_largest_side_state_in_either_order(large, small):
    logic, arcs = two_output_cell()
    special = {("A", "Y", large, POINT): pulse(energy=30.0), ("A", "Y", small, POINT): pulse(energy=24.0)}
    found = kit.figures(logic, arcs, made_up_data(arcs, logic, special), VDD, POINT, SCREEN)
    energy = {(row["pin"], row["output"]): row["total_fj"] for row in found["energy"]}
    assert energy[("A", "Y")] == pytest.approx(30.0)


@pytest.mark.parametrize("first, second, pin", [(30.0, 50.0, "B"), (50.0, 30.0, "A")])
def test_largest_energy_takes_the_larger_pin_in_either_order(first, second, pin):
    logic, arcs = two_output_cell()
    special = {}
    for state in ((("B", 0),), (("B", 1),)):
        special[("A", "Y", state, POINT)] = pulse(energy=first * 2)
    special[("B", "Y", (("A", 0),), POINT)] = pulse(energy=second)
    special[("B", "Y", (("A", 1),), POINT)] = pulse(energy=second)
    found = kit.figures(logic, arcs, made_up_data(arcs, logic, special), VDD, POINT, SCREEN)
    print(found["largest_energy"])
    assert found["largest_energy"]["pin"] == pin and found["largest_energy"]["output"] == "Y"
    assert found["largest_energy"]["total_fj"] == pytest.approx(2 * max(first, second))


@pytest.mark.parametrize("first, second, pin", [(1.0, 2.0, "B"), (2.0, 1.0, "A")])
def test_worst_delay_takes_the_slower_arc_in_either_order(first, second, pin):
    logic, arcs = two_output_cell()
    special = {}
    for arc in arcs:
        for state in arc.states:
            special[(arc.pin, arc.output, state, POINT)] = pulse(delay=first if arc.pin == "A" else second)
    found = kit.figures(logic, arcs, made_up_data(arcs, logic, special), VDD, POINT, SCREEN)
    assert found["worst_delay"]["pin"] == pin and found["worst_delay"]["delay_ns"] == pytest.approx(2.0)


def test_leakage_is_the_mean_over_the_legal_states():
    logic, arcs = two_output_cell()
    found = kit.figures(logic, arcs, made_up_data(arcs, logic), VDD, POINT, SCREEN)
    assert found["leakage_nw"] == pytest.approx(2.5)


def test_missing_leakage_point_fails():
    logic, arcs = two_output_cell()
    data = made_up_data(arcs, logic)
    del data[("leakage", (("A", 0), ("B", 0)))]
    with pytest.raises(MeasurementError, match="leakage"):
        kit.figures(logic, arcs, data, VDD, POINT, SCREEN)


def test_missing_pulse_fails():
    logic, arcs = two_output_cell()
    data = made_up_data(arcs, logic)
    del data[("A", "Z", (("B", 1),)) + POINT]
    with pytest.raises(MeasurementError, match="no pulse"):
        kit.figures(logic, arcs, data, VDD, POINT, SCREEN)


@pytest.mark.parametrize("first, second", [(1.8, 3.6), (3.6, 1.8)])
def test_capacitance_is_the_largest_charge_at_the_screen_point(first, second):
    logic, arcs = two_output_cell()
    special = {("A", "Y", (("B", 0),), SCREEN): pulse(charge=first),
               ("A", "Z", (("B", 1),), SCREEN): pulse(charge=second),
               ("A", "Y", (("B", 1),), POINT): pulse(charge=36.0)}
    found = kit.figures(logic, arcs, made_up_data(arcs, logic, special), VDD, POINT, SCREEN)
    print(found["capacitance_ff"])
    assert found["capacitance_ff"]["A"] == pytest.approx(2.0)
    assert found["capacitance_ff"]["B"] == pytest.approx(1.0 / VDD)


@pytest.mark.parametrize("rows, index", [([{"x": 1.0}, {"x": 2.0}], 1), ([{"x": 2.0}, {"x": 1.0}], 0)])
def test_worst_row_in_either_order(rows, index):
    assert kit.worst(rows, "x") is rows[index]


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        kit.worst([], "x")


# the kit's own Liberty at the same point

def liberty_cell(first, second):
    """A made-up cell whose outputs Y and Z have flat delay tables of the given values."""
    def output(name, value):
        index = 'index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01");'
        table = f'("t") {{ {index} values ("{value}, {value}", "{value}, {value}"); }}'
        energy = f'("e") {{ {index} values ("0.001, 0.001", "0.001, 0.001"); }}'
        return (f'pin ("{name}") {{ direction : output; function : "A"; '
                f'internal_power () {{ related_pin : "A"; rise_power {energy} fall_power {energy} }} '
                f'timing () {{ related_pin : "A"; timing_sense : positive_unate; '
                f'cell_rise {table} cell_fall {table} }} }}')
    return liberty.parse(f'cell ("TWO") {{ cell_leakage_power : 0.25; pin ("A") {{ direction : input; '
                         f'capacitance : 0.002; }} {output("Y", first)} {output("Z", second)} }}')


@pytest.mark.parametrize("first, second, output", [(0.1, 0.2, "Z"), (0.2, 0.1, "Y")])
def test_liberty_worst_delay_takes_the_slower_output_in_either_order(first, second, output):
    found = kit.liberty_figures(liberty_cell(first, second), 0.05, 0.005)
    print(found)
    assert found["worst_delay_ns"] == pytest.approx(0.2) and found["worst_arc"].endswith(f"to {output}")
    assert found["largest_energy_fj"] == pytest.approx(2.0)
    assert found["leakage_nw"] == 0.25 and found["capacitance_ff"] == {"A": pytest.approx(2.0)}


# report of make kit-point

@pytest.fixture(scope="module")
def report():
    assert REPORT.is_file(), f"{REPORT} is missing: run `make kit-point`"
    return json.loads(REPORT.read_text())


def test_report_holds_both_pairs_at_both_corners(report):
    assert {(pair["leaf"], pair["kit"]) for pair in report["pairs"]} == set(kit.PAIRS.items())
    for pair in report["pairs"]:
        for name, cell in pair["cells"].items():
            assert sorted(cell["corners"]) == ["ss", "tt"], name
        assert sorted(pair["liberty"]) == ["ss", "tt"]


@pytest.mark.parametrize("leaf", list(kit.PAIRS))
def test_both_netlists_of_a_comparison_have_one_style(report, leaf):
    pair = [pair for pair in report["pairs"] if pair["leaf"] == leaf][0]
    styles = {name: kit.extraction_style(ROOT / cell["netlist"]) for name, cell in pair["cells"].items()}
    print(f"{leaf}: {styles}, reported {pair['style']}")
    assert set(styles.values()) == {pair["style"]}
    assert all(cell["style"] == pair["style"] for cell in pair["cells"].values())


@pytest.mark.parametrize("leaf", list(kit.PAIRS))
def test_report_is_at_the_datasheets_table_point(report, leaf):
    pair = [pair for pair in report["pairs"] if pair["leaf"] == leaf][0]
    assert pair["slew_ns"] == pytest.approx(characterise.SLEWS[kit.POINT[0]])
    assert pair["load_pf"] == pytest.approx(0.008847744)
