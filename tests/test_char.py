"""Characteriser tests"""

import itertools
import math
import os
import re

import pytest

from conftest import ROOT
from jetboothtile.cells import benc, fa_x1
from jetboothtile.char import characterise, command, corners, liberty, logic, measure, spice, verilog
from jetboothtile.char.characterise import CellResult, PulseResult
from jetboothtile.char.liberty import LibertyError
from jetboothtile.char.logic import Arc, CellLogic, LogicError
from jetboothtile.char.measure import Edge, MeasurementError
from jetboothtile.char.spice import SimulationError

CASES = ROOT / "tests" / "cases"
TT = corners.CORNERS["tt"]
VDD = TT.vdd
PS = 1e-12


def inputs_of(module):
    return [name for name, direction in module.PORTS if direction == "INPUT"]


def state(**values):
    return tuple(sorted(values.items()))


# Liberty expressions

def truth_table(text, inputs):
    tree = logic.parse(text)
    return [logic.evaluate(tree, dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))]


PRECEDENCE = [
    ("A|B&C", "A|(B&C)", "(A|B)&C"),
    ("A+B*C", "A+(B*C)", "(A+B)*C"),
    ("A B|C", "(A&B)|C", "A&(B|C)"),
    ("A|B C", "A|(B&C)", "(A|B)&C"),
    ("A&B^C", "A&(B^C)", "(A&B)^C"),
    ("A^B C", "(A^B)&C", "A^(B&C)"),
    ("A^B|C", "(A^B)|C", "A^(B|C)"),
    ("!A|B", "(!A)|B", "!(A|B)"),
    ("!A&B", "(!A)&B", "!(A&B)"),
    ("A'B", "(!A)&B", "!(A&B)"),
    ("A|B'", "A|(!B)", "!(A|B)"),
    ("!(A|B)&C", "(!(A|B))&C", "!((A|B)&C)"),
]


@pytest.mark.parametrize("text, meant, misread", PRECEDENCE)
def test_expression_follows_liberty_precedence(text, meant, misread):
    inputs = ["A", "B", "C"]
    assert truth_table(text, inputs) == truth_table(meant, inputs)
    assert truth_table(text, inputs) != truth_table(misread, inputs)


def test_expression_tree_nests_and_under_or():
    assert logic.parse("A | B & C") == ("or", ("var", "A"), ("and", ("var", "B"), ("var", "C")))
    assert logic.parse("!A^B") == ("xor", ("not", ("var", "A")), ("var", "B"))
    assert logic.parse("(A)") == ("var", "A")
    assert logic.parse("!1") == ("not", ("const", 1))


@pytest.mark.parametrize("text", [
    "(A&B", "((A|B)&C", "A)", "A&&B", "A||B", "A^^B", "A#B", "A&B;", "2", "", "   ", "A&", "A|", "A^", "!", "A&()",
])
def test_garbled_expression_is_refused(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_evaluate_without_a_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


# arcs of the library cells

def full_adder_arcs():
    cell = CellLogic(fa_x1.NAME, inputs_of(fa_x1), fa_x1.FUNCTIONS)
    return {arc.key: arc for arc in cell.check_every_pin_has_an_arc()}


def test_full_adder_sum_has_both_senses():
    arcs = full_adder_arcs()
    assert set(arcs["A->SUM positive_unate"].states) == {state(B=0, CIN=0), state(B=1, CIN=1)}
    assert set(arcs["A->SUM negative_unate"].states) == {state(B=0, CIN=1), state(B=1, CIN=0)}


def test_full_adder_carry_is_positive_with_unequal_sides():
    arcs = full_adder_arcs()
    assert set(arcs["A->COUT positive_unate"].states) == {state(B=0, CIN=1), state(B=1, CIN=0)}
    assert "A->COUT negative_unate" not in arcs
    assert set(arcs["CIN->COUT positive_unate"].states) == {state(A=0, B=1), state(A=1, B=0)}


def test_full_adder_has_nine_arcs():
    assert len(full_adder_arcs()) == 9


def test_booth_encoder_has_an_arc_on_every_pin():
    arcs = CellLogic(benc.NAME, inputs_of(benc), benc.FUNCTIONS).check_every_pin_has_an_arc()
    assert {arc.pin for arc in arcs} == set(inputs_of(benc))
    assert [arc.key for arc in arcs if arc.output == "NEG"] == ["B2->NEG positive_unate"]
    assert len(arcs) == 23


# legal states

def test_legal_expression_removes_states_and_arcs():
    free = CellLogic("XOR_T", ["A", "B"], {"Y": "A^B"})
    limited = CellLogic("XOR_T", ["A", "B"], {"Y": "A^B"}, legal="!(A&B)")
    assert len(free.states()) == 4
    assert limited.states() == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert {arc.key for arc in free.arcs()} == {
        "A->Y positive_unate", "A->Y negative_unate", "B->Y positive_unate", "B->Y negative_unate"}

    # check that each arc steps between two legal states
    arcs = limited.check_every_pin_has_an_arc()
    assert {arc.key: arc.states for arc in arcs} == {
        "A->Y positive_unate": (state(B=0),), "B->Y positive_unate": (state(A=0),)}
    for arc in arcs:
        for side in arc.states:
            for level in (0, 1):
                assert limited.is_legal(dict(side, **{arc.pin: level}))


def test_function_ignoring_an_input_has_no_arc():
    cell = CellLogic("BUF_T", ["A", "B"], {"Y": "A"})
    with pytest.raises(LogicError, match="input B has no arc"):
        cell.check_every_pin_has_an_arc()


def test_legal_expression_freezing_an_input_leaves_it_without_an_arc():
    cell = CellLogic("XOR_T", ["A", "B"], {"Y": "A^B"}, legal="!B")
    with pytest.raises(LogicError, match="input B has no arc"):
        cell.check_every_pin_has_an_arc()


def test_function_naming_a_non_input_fails():
    with pytest.raises(LogicError, match="names C"):
        CellLogic("AND_T", ["A", "B"], {"Y": "A&C"})


def test_legal_expression_naming_a_non_input_fails():
    with pytest.raises(LogicError, match="legal expression names C"):
        CellLogic("AND_T", ["A", "B"], {"Y": "A&B"}, legal="!C")


def test_legal_expression_without_a_state_fails():
    with pytest.raises(LogicError, match="no input state is legal"):
        CellLogic("AND_T", ["A", "B"], {"Y": "A&B"}, legal="A&!A")


@pytest.mark.parametrize("inputs, functions", [([], {"Y": "1"}), (["A"], {})])
def test_cell_without_inputs_or_outputs_fails(inputs, functions):
    with pytest.raises(LogicError):
        CellLogic("EMPTY_T", inputs, functions)


def test_condition_names_every_pin():
    assert logic.when({"A": 1, "B": 0, "C": 1}, ["C", "B", "A"]) == "C&!B&A"


# wrdata files

def test_wrdata_file_is_read_by_column():
    waveform = measure.read_wrdata(CASES / "char_wrdata_good.txt", ["v(a)", "v(y)", "i(va)"])
    assert waveform.time == [0.0, 1e-10, 2e-10, 3e-10]
    assert waveform.column("v(y)") == [1.8, 1.8, 0.9, 0.0]
    assert waveform.column("i(va)")[1] == -1e-5
    with pytest.raises(MeasurementError, match="no column v\\(z\\)"):
        waveform.column("v(z)")


@pytest.mark.parametrize("name, message", [
    ("char_wrdata_empty.txt", "empty"),
    ("char_wrdata_headerless.txt", "not a header"),
    ("char_wrdata_missing_column.txt", "no column v\\(y\\)"),
    ("char_wrdata_repeated_column.txt", "repeated column"),
    ("char_wrdata_not_a_number.txt", ":3: not a number"),
    ("char_wrdata_short_row.txt", ":3: 3 values where the header names 4"),
    ("char_wrdata_nan.txt", ":3: a value that is not finite"),
    ("char_wrdata_one_row.txt", "fewer than two time points"),
    ("char_wrdata_repeated_time.txt", "time does not increase"),
    ("char_wrdata_time_backwards.txt", "time does not increase"),
])
def test_garbled_wrdata_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(CASES / name, ["v(a)", "v(y)"])


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "point0000.txt", ["v(a)"])


# crossings and integrals

RISE_TIME = [0.0, 1.0, 2.0, 3.0]
RISE_VALUES = [0.0, 0.5, 1.5, 1.5]


def test_crossing_interpolates_linearly():
    assert measure.crossing(RISE_TIME, RISE_VALUES, 0.75, True, 0.0, 3.0) == 1.25
    assert measure.crossing(RISE_TIME, RISE_VALUES, 0.25, True, 0.0, 3.0) == 0.5
    falling = [1.5 - value for value in RISE_VALUES]
    assert measure.crossing(RISE_TIME, falling, 0.75, False, 0.0, 3.0) == 1.25


def test_crossing_reaches_a_level_met_exactly():
    assert measure.crossing(RISE_TIME, RISE_VALUES, 1.5, True, 0.0, 3.0) == 2.0
    falling = [1.5 - value for value in RISE_VALUES]
    assert measure.crossing(RISE_TIME, falling, 0.0, False, 0.0, 3.0) == 2.0


def test_crossing_misses_a_level_past_the_peak_by_a_hair():
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.crossing(RISE_TIME, RISE_VALUES, math.nextafter(1.5, 2.0), True, 0.0, 3.0)
    falling = [1.5 - value for value in RISE_VALUES]
    with pytest.raises(MeasurementError, match="no falling crossing"):
        measure.crossing(RISE_TIME, falling, math.nextafter(0.0, -1.0), False, 0.0, 3.0)


def test_crossing_takes_the_last_one_inside_the_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossing(time, values, 0.5, True, 0.0, 4.0) == 2.5
    assert measure.crossing(time, values, 0.5, True, 0.0, 2.0) == 0.5
    with pytest.raises(MeasurementError):
        measure.crossing(time, values, 0.5, True, 0.6, 2.4)


def test_crossing_in_the_wrong_direction_fails():
    with pytest.raises(MeasurementError, match="no falling crossing"):
        measure.crossing(RISE_TIME, RISE_VALUES, 0.75, False, 0.0, 3.0)


def test_value_outside_the_run_fails():
    assert measure.value_at(RISE_TIME, RISE_VALUES, 1.5) == 1.0
    with pytest.raises(MeasurementError, match="outside the run"):
        measure.value_at(RISE_TIME, RISE_VALUES, 3.5)


def test_integral_of_a_constant_matches_the_hand_value():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    current = [2e-6] * 4
    assert measure.integral(time, current, 0.0, 3e-9) == pytest.approx(6e-15, rel=1e-12)
    assert measure.integral(time, current, 0.5e-9, 2.25e-9) == pytest.approx(3.5e-15, rel=1e-12)
    assert measure.integral(time, current, 1.2e-9, 1.2e-9) == 0.0


def test_integral_of_a_ramp_within_one_step():
    time = [0.0, 1.0]
    values = [0.0, 2.0]
    assert measure.integral(time, values, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)


def test_integral_backwards_fails():
    with pytest.raises(MeasurementError, match="earlier"):
        measure.integral([0.0, 1.0], [1.0, 1.0], 0.75, 0.25)


def test_internal_energy_removes_leakage_and_load():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    current = [10e-6] * 4
    load_energy = 5e-15 * VDD ** 2
    hand = VDD * 10e-6 * 3e-9 - VDD * (0.5e-6 * 1e-9 + 1e-6 * 2e-9) - load_energy
    found = measure.internal_energy(time, current, VDD, 0.0, 3e-9, 0.5e-6, 1e-6, 1e-9, load_energy)
    assert found == pytest.approx(hand, rel=1e-12)

    # check the load is taken off once
    unloaded = measure.internal_energy(time, current, VDD, 0.0, 3e-9, 0.5e-6, 1e-6, 1e-9, 0.0)
    assert unloaded - found == pytest.approx(load_energy, rel=1e-12)


def test_supply_current_is_positive_out_of_the_supplies():
    waveform = measure.Waveform("memory", {"time": [0.0, 1.0], "i(vvpwr)": [-2e-6, -3e-6], "i(vvpb)": [-1e-9, 1e-9]})
    assert measure.supply_current(waveform, ["vvpwr", "vvpb"]) == pytest.approx([2.001e-6, 2.999e-6])
    with pytest.raises(MeasurementError, match="no column i\\(vvgnd\\)"):
        measure.supply_current(waveform, ["vvpwr", "vvgnd"])


def test_pin_charge_is_positive_into_the_cell():
    assert measure.pin_charge([0.0, 1e-10], [0.0, -2e-5], 0.0, 1e-10) == pytest.approx(1e-15, rel=1e-12)


# output edges

def ramp_pair(output_from, output_to, output_rising=None):
    """Input rising 1.0 to 1.1 ns, output moving linearly 1.2 to 1.5 ns."""
    time = [0.0, 1.0e-9, 1.1e-9, 1.2e-9, 1.5e-9, 3.0e-9]
    pin = [0.0, 0.0, VDD, VDD, VDD, VDD]
    output = [output_from, output_from, output_from, output_from, output_to, output_to]
    return time, pin, output


def test_falling_edge_has_its_hand_delay_and_slew():
    time, pin, output = ramp_pair(VDD, 0.0)
    found = measure.edge(time, pin, output, VDD, True, False, 0.0, 3.0e-9)
    assert found.rising is False
    assert found.delay == pytest.approx(300 * PS, rel=1e-9)
    assert found.slew == pytest.approx(180 * PS, rel=1e-9)
    assert found.settle == pytest.approx(444 * PS, rel=1e-9)


def test_rising_edge_has_its_hand_delay_and_slew():
    time, pin, output = ramp_pair(0.0, VDD)
    found = measure.edge(time, pin, output, VDD, True, True, 0.0, 3.0e-9)
    assert found.rising is True
    assert found.delay == pytest.approx(300 * PS, rel=1e-9)
    assert found.slew == pytest.approx(180 * PS, rel=1e-9)
    assert found.settle == pytest.approx(444 * PS, rel=1e-9)


@pytest.mark.parametrize("output_rising, final", [(False, 0.019 * VDD), (True, 0.981 * VDD)])
def test_edge_just_inside_the_settled_band_passes(output_rising, final):
    start = 0.0 if output_rising else VDD
    time, pin, output = ramp_pair(start, final)
    found = measure.edge(time, pin, output, VDD, True, output_rising, 0.0, 3.0e-9)
    assert found.delay > 0 and found.slew > 0


@pytest.mark.parametrize("output_rising, final", [(False, 0.021 * VDD), (True, 0.979 * VDD)])
def test_edge_just_outside_the_settled_band_fails(output_rising, final):
    start = 0.0 if output_rising else VDD
    time, pin, output = ramp_pair(start, final)
    with pytest.raises(MeasurementError, match="has not settled"):
        measure.edge(time, pin, output, VDD, True, output_rising, 0.0, 3.0e-9)


def test_edge_with_a_zero_slew_fails():
    # Overshoot to ten times the supply within one step, so both slew points round to the same time.
    before = 1.2e-9
    after = math.nextafter(before, 1.0)
    time = [0.0, 1.0e-9, 1.1e-9, before, after, 1.5e-9, 3.0e-9]
    pin = [0.0, 0.0, VDD, VDD, VDD, VDD, VDD]
    output = [0.0, 0.0, 0.0, 0.0, 10 * VDD, VDD, VDD]
    with pytest.raises(MeasurementError, match="out of order"):
        measure.edge(time, pin, output, VDD, True, True, 0.0, 3.0e-9)


def test_edge_against_the_output_direction_fails():
    time, pin, output = ramp_pair(VDD, 0.0)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.edge(time, pin, output, VDD, True, True, 0.0, 3.0e-9)


def test_edge_without_a_supply_fails():
    time, pin, output = ramp_pair(VDD, 0.0)
    with pytest.raises(MeasurementError, match="not positive"):
        measure.edge(time, pin, output, 0.0, True, False, 0.0, 3.0e-9)


# slowest of several delays

@pytest.mark.parametrize("values, kept", [
    ([1.0, 0.951], [0, 1]),
    ([0.951, 1.0], [1, 0]),
    ([1.0, 0.949], [0]),
    ([0.949, 1.0], [1]),
    ([3.0, 1.0, 2.0], [0]),
    ([1.0, 2.0, 3.0], [2]),
    ([2.0, 2.0], [0, 1]),
    ([-1.0, -1.049], [0, 1]),
    ([-1.049, -1.0], [1, 0]),
    ([-1.0, -1.051], [0]),
    ([-1.051, -1.0], [1]),
])
def test_slowest_keeps_values_within_five_percent(values, kept):
    assert measure.slowest(values, 0.05) == kept


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0]])
def test_slowest_without_finite_values_fails(values):
    with pytest.raises(MeasurementError):
        measure.slowest(values, 0.05)


# sessions

@pytest.mark.parametrize("costs, target, runs", [
    ([1, 1, 1, 1], 2, [[0, 1], [2, 3]]),
    ([1, 1, 1, 1], 1.999, [[0], [1], [2], [3]]),
    ([1, 1, 1, 1], 4, [[0, 1, 2, 3]]),
    ([5, 1, 1, 5], 6, [[0, 1], [2, 3]]),
    ([1, 5, 5, 1], 6, [[0, 1], [2, 3]]),
    ([1, 1, 5, 1], 3, [[0, 1], [2], [3]]),
    ([10], 3, [[0]]),
    ([], 3, []),
])
def test_sessions_cut_costs_into_runs_within_the_target(costs, target, runs):
    assert characterise.sessions(costs, target) == runs


@pytest.mark.parametrize("costs, target", [([1, 1], 0), ([1, 1], -1), ([1, -1], 3)])
def test_sessions_refuse_a_cost_that_is_not_positive(costs, target):
    with pytest.raises(ValueError):
        characterise.sessions(costs, target)


# side states from the screen

LOADS = fa_x1.LOADS
SIDES = [state(B=0, CIN=0), state(B=0, CIN=1), state(B=1, CIN=0), state(B=1, CIN=1)]


def screened(arc, rise, fall=None, settle=None, energy=None, steps=None, slews=None):
    """PulseResults at both screen points, from each state's (small, large) delays, slews and settling
    times in ps, energies in fJ (slews and energies by default the delays' numbers) and time steps of
    each input direction.
    """
    def at(values, point):
        """A (small, large) pair at a screen point, the centre taking their mean."""
        return (values[0], (values[0] + values[1]) / 2, values[1])[point]

    found = {}
    for side in arc.states:
        for point, (input_slew, load) in enumerate(characterise.screen_points(LOADS)):
            edges, energies = {}, {}
            for name, table in (("rise", rise), ("fall", fall or rise)):
                edges[name] = Edge(name == "rise", at(table[side], point) * PS,
                                   at((slews or {}).get((side, name), table[side]), point) * PS,
                                   at((settle or {}).get((side, name), (40, 400)), point) * PS)
                energies[name] = at((energy or {}).get((side, name), table[side]), point) * 1e-15
            counts = (steps or {}).get(side, ((100, 200), (100, 200)))
            found[(arc.pin, arc.output, side, input_slew, load)] = PulseResult(
                edges, energies, {}, {"rise": True, "fall": False},
                {True: at(counts[0], point), False: at(counts[1], point)})
    return found


EQUAL_SHARES = {side: 1 for side in SIDES}


def test_choose_takes_the_slowest_at_either_screen_point():
    arc = Arc("A", "SUM", "positive_unate", tuple(SIDES))
    rise = {SIDES[0]: (100, 400), SIDES[1]: (80, 500), SIDES[2]: (95.1, 300), SIDES[3]: (94.9, 300)}
    fall = {SIDES[0]: (50, 200), SIDES[1]: (50, 200), SIDES[2]: (50, 200), SIDES[3]: (60, 250)}
    results = screened(arc, rise, fall)
    assert characterise.choose(arc, "rise", results, LOADS, EQUAL_SHARES, near=0.05) == [SIDES[0], SIDES[2], SIDES[1]]
    assert characterise.choose(arc, "fall", results, LOADS, EQUAL_SHARES, near=0.05) == [SIDES[3]]


def test_choose_ignores_the_order_of_the_states():
    rise = {SIDES[0]: (100, 400), SIDES[1]: (80, 500), SIDES[2]: (95.1, 300), SIDES[3]: (94.9, 300)}
    arc = Arc("A", "SUM", "positive_unate", tuple(reversed(SIDES)))
    assert characterise.choose(arc, "rise", screened(arc, rise), LOADS, EQUAL_SHARES, near=0.05) == [SIDES[0], SIDES[2],
                                                                                          SIDES[1]]


def test_choose_with_the_screen_points_swapped():
    rise = {SIDES[0]: (400, 100), SIDES[1]: (500, 80), SIDES[2]: (300, 95.1), SIDES[3]: (300, 94.9)}
    for order in (SIDES, list(reversed(SIDES))):
        arc = Arc("A", "SUM", "positive_unate", tuple(order))
        assert characterise.choose(arc, "rise", screened(arc, rise), LOADS, EQUAL_SHARES, near=0.05) == [SIDES[1], SIDES[0],
                                                                                              SIDES[2]]


def test_choose_with_one_state_slowest_at_both_points():
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200), SIDES[2]: (50, 200), SIDES[3]: (50, 200)}
    arc = Arc("A", "SUM", "positive_unate", tuple(SIDES))
    assert characterise.choose(arc, "rise", screened(arc, rise), LOADS, EQUAL_SHARES, near=0.05) == [SIDES[0]]


def test_choose_keeps_a_state_of_the_largest_energy():
    arc = Arc("A", "SUM", "positive_unate", tuple(SIDES))
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200), SIDES[2]: (50, 200), SIDES[3]: (50, 200)}
    for first, second in ((SIDES[1], SIDES[3]), (SIDES[3], SIDES[1])):
        energy = {(SIDES[0], "rise"): (10, 10), (SIDES[2], "rise"): (10, 10), (first, "rise"): (30, 12),
                  (second, "rise"): (12, 30)}
        chosen = characterise.choose(arc, "rise", screened(arc, rise, energy=energy), LOADS, EQUAL_SHARES, near=0.05)
        assert chosen == [SIDES[0], first, second]


def test_choose_keeps_a_state_of_the_largest_slew():
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0], SIDES[1]))
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200)}
    energy = {(SIDES[0], "rise"): (20, 20), (SIDES[1], "rise"): (10, 10)}
    for slower, chosen in (((30, 30), [SIDES[0]]), ((30, 90), [SIDES[0], SIDES[1]])):
        slews = {(SIDES[0], "rise"): (40, 80), (SIDES[1], "rise"): slower}
        results = screened(arc, rise, energy=energy, slews=slews)
        assert characterise.choose(arc, "rise", results, LOADS, EQUAL_SHARES, near=0.05) == chosen


def test_choose_leaves_out_the_slew_at_the_largest_point():
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0], SIDES[1]))
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200)}
    energy = {(SIDES[0], "rise"): (20, 20), (SIDES[1], "rise"): (10, 10)}

    # the second state's slew is the largest at the largest point only, then at the centre too
    for slower, chosen in (((30, 50, 90), [SIDES[0]]), ((30, 90, 90), [SIDES[0], SIDES[1]])):
        slews = {(SIDES[0], "rise"): (40, 80), (SIDES[1], "rise"): (slower[0], slower[2])}
        results = screened(arc, rise, energy=energy, slews=slews)
        centre = characterise.screen_points(LOADS)[1]
        results[(arc.pin, arc.output, SIDES[1]) + centre].edges["rise"].slew = slower[1] * PS
        found = characterise.choose(arc, "rise", results, LOADS, EQUAL_SHARES, near=0.05)
        assert found == chosen


def test_choose_compares_energy_shares_not_energies():
    arc = Arc("A", "SUM", "positive_unate", tuple(SIDES))
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200), SIDES[2]: (50, 200), SIDES[3]: (50, 200)}
    energy = {(SIDES[0], "rise"): (20, 20), (SIDES[1], "rise"): (30, 30), (SIDES[2], "rise"): (10, 10),
              (SIDES[3], "rise"): (10, 10)}
    results = screened(arc, rise, energy=energy)
    assert characterise.choose(arc, "rise", results, LOADS, EQUAL_SHARES, near=0.05) == [SIDES[0], SIDES[1]]
    shared = {**EQUAL_SHARES, SIDES[1]: 2}
    assert characterise.choose(arc, "rise", results, LOADS, shared, near=0.05) == [SIDES[0]]


@pytest.mark.parametrize("slower, chosen", [(100.9, [SIDES[1], SIDES[0]]), (101.1, [SIDES[1]])])
def test_choose_drops_a_state_just_past_the_share(slower, chosen):
    # equal slews would keep both states, so the slower one has the larger slew too
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0], SIDES[1]))
    rise = {SIDES[0]: (100, 400), SIDES[1]: (slower, 500)}
    energy = {(SIDES[0], "rise"): (10, 10), (SIDES[1], "rise"): (20, 20)}
    results = screened(arc, rise, energy=energy)
    assert characterise.choose(arc, "rise", results, LOADS, EQUAL_SHARES, near=0.01) == chosen


def test_choose_of_none_fills_every_state():
    arc = Arc("A", "SUM", "positive_unate", tuple(SIDES))
    rise = {SIDES[0]: (100, 500), SIDES[1]: (50, 200), SIDES[2]: (50, 200), SIDES[3]: (50, 200)}
    assert characterise.choose(arc, "rise", screened(arc, rise), LOADS, EQUAL_SHARES, near=None) == SIDES


@pytest.mark.parametrize("states", [(SIDES[0], SIDES[1]), (SIDES[1], SIDES[0])])
def test_fill_hold_is_the_longest_of_the_filled_states_of_its_edge(states):
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0], SIDES[1]))
    rise = {SIDES[0]: (100, 400), SIDES[1]: (80, 500)}
    settle = {(SIDES[0], "rise"): (70, 900), (SIDES[1], "rise"): (95, 300), (SIDES[1], "fall"): (90, 600)}
    results = screened(arc, rise, settle=settle)
    points = characterise.screen_points(LOADS)
    small_load, large_load = points[0][1], points[-1][1]

    # check the longest settling time, doubled and scaled by the load
    assert characterise.hold(arc, "rise", states, results, LOADS, large_load) == pytest.approx(
        characterise.SETTLE_MARGIN + 2 * 900 * PS, rel=1e-9)
    assert characterise.hold(arc, "rise", states, results, LOADS, large_load / 2) == pytest.approx(
        characterise.SETTLE_MARGIN + 2 * 450 * PS, rel=1e-9)
    assert characterise.hold(arc, "fall", states, results, LOADS, large_load) == pytest.approx(
        characterise.SETTLE_MARGIN + 2 * 600 * PS, rel=1e-9)
    assert characterise.hold(arc, "rise", (SIDES[1],), results, LOADS, large_load) == pytest.approx(
        characterise.SETTLE_MARGIN + 2 * 300 * PS, rel=1e-9)

    # check the small screen point bounds it at small loads
    assert characterise.hold(arc, "rise", states, results, LOADS, small_load) == pytest.approx(
        characterise.SETTLE_MARGIN + 2 * 95 * PS, rel=1e-9)


def test_step_direction_comes_from_the_screen():
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0],))
    results = screened(arc, {SIDES[0]: (100, 400)})
    assert characterise.direction(arc, "rise", SIDES[0], results, LOADS) is True
    assert characterise.direction(arc, "fall", SIDES[0], results, LOADS) is False
    small = characterise.screen_points(LOADS)[0]
    results[(arc.pin, arc.output, SIDES[0]) + small].inputs["rise"] = False
    with pytest.raises(MeasurementError, match="rises at one screen point and falls at the other"):
        characterise.direction(arc, "rise", SIDES[0], results, LOADS)


def test_step_cost_is_the_mean_of_its_screen_windows():
    arc = Arc("A", "SUM", "positive_unate", (SIDES[0], SIDES[1]))
    steps = {SIDES[0]: ((100, 300), (50, 70)), SIDES[1]: ((10, 30), (5, 7))}
    results = screened(arc, {SIDES[0]: (100, 400), SIDES[1]: (100, 400)}, steps=steps)
    assert characterise.step_cost(arc, SIDES[0], True, results, LOADS) == 200
    assert characterise.step_cost(arc, SIDES[0], False, results, LOADS) == 60
    assert characterise.step_cost(arc, SIDES[1], True, results, LOADS) == 20


def test_merge_joins_the_two_edges_of_a_point():
    rise = PulseResult({"rise": "r"}, {"rise": 1.0}, {"rise": 2.0}, {"rise": True}, {True: 5})
    fall = PulseResult({"fall": "f"}, {"fall": 3.0}, {"fall": 4.0}, {"fall": False}, {False: 6})
    point = ("A", "Y", (), 1e-11, 1e-15)
    data = characterise.merge({}, {point + (True,): rise, point + (False,): fall})
    assert data[point].edges == {"rise": "r", "fall": "f"}
    assert data[point].energy == {"rise": 1.0, "fall": 3.0}
    assert data[point].steps == {True: 5, False: 6}
    with pytest.raises(MeasurementError, match="measured twice"):
        characterise.merge(data, {point + (True,): rise})


# one measured pulse

LEAK_LOW, LEAK_HIGH, WELL = 1e-6, 3e-6, 1e-9
FALL_PEAK, RISE_PEAK = 100e-6, 200e-6
PIN_RISE_PEAK, PIN_FALL_PEAK = 20e-6, 16e-6


def piecewise(points, moment):
    """Value of a piecewise-linear waveform at a moment, held flat past its last corner."""
    if moment >= points[-1][0]:
        return points[-1][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low + (high - low) * (moment - left) / (right - left)
    raise ValueError(f"{moment} lies before the first corner")


def triangle(start, stop, peak):
    return [(0.0, 0.0), (start, 0.0), ((start + stop) / 2, peak), (stop, 0.0)]


# one measured step

STEP_UP = spice.Step("A", "Y", (), 60 * PS, 5e-15, True, 1e-9)
STEP_DOWN = spice.Step("A", "Y", (), 60 * PS, 5e-15, False, 1e-9)


def write_step_file(path, job, output, supply_peak, pin_peak, end=None):
    """A cell's step in wrdata form, every column piecewise linear, with the leakage moving during the ramp."""
    start, ramp_end = spice.START, spice.START + job.ramp
    end = job.stop if end is None else end
    low, high = (0.0, VDD) if job.rising else (VDD, 0.0)
    pin = [(0.0, low), (start, low), (ramp_end, high)]
    leakage = [(0.0, LEAK_LOW), (start, LEAK_LOW), (ramp_end, LEAK_HIGH)]
    sign = -1 if job.rising else 1
    columns = {
        "v(a)": [(1, pin)],
        "v(y)": [(1, output)],
        "i(va)": [(sign, triangle(start, ramp_end, pin_peak))],
        "i(vvpwr)": [(-1, leakage), (-1, triangle(200 * PS, 400 * PS, supply_peak))],
        "i(vvpb)": [(-1, [(0.0, WELL)])],
    }
    moments = {end}
    for parts in columns.values():
        for _, points in parts:
            moments |= {moment for moment, _ in points if moment <= end}
    moments = sorted(moments)
    moments = sorted(set(moments) | {(left + right) / 2 for left, right in zip(moments, moments[1:])})
    lines = [" ".join(["time"] + list(columns))]
    for moment in moments:
        values = [sum(part_sign * piecewise(points, moment) for part_sign, points in parts)
                  for parts in columns.values()]
        lines.append(" ".join(repr(value) for value in [moment] + values))
    path.write_text("\n".join(lines) + "\n")
    return path, len(moments)


FALLING_OUTPUT = [(0.0, VDD), (200 * PS, VDD), (400 * PS, 0.0)]
RISING_OUTPUT = [(0.0, 0.0), (200 * PS, 0.0), (500 * PS, VDD)]


def test_rising_step_gives_its_edge_energy_and_charge(tmp_path):
    path, rows = write_step_file(tmp_path / "point0000.txt", STEP_UP, FALLING_OUTPUT, FALL_PEAK, PIN_RISE_PEAK)
    result = characterise.measure_step(path, STEP_UP, VDD)
    assert list(result.edges) == ["fall"]
    assert result.edges["fall"].delay == pytest.approx(200 * PS, rel=1e-9)
    assert result.edges["fall"].slew == pytest.approx(120 * PS, rel=1e-9)
    assert result.energy["fall"] == pytest.approx(VDD * 0.5 * FALL_PEAK * 200 * PS, rel=1e-9)
    assert result.charge == {"rise": pytest.approx(0.5 * PIN_RISE_PEAK * STEP_UP.ramp, rel=1e-9)}
    assert result.inputs == {"fall": True}
    assert result.steps == {True: rows}


def test_falling_step_takes_the_load_off_its_rising_output(tmp_path):
    path, _ = write_step_file(tmp_path / "point0000.txt", STEP_DOWN, RISING_OUTPUT, RISE_PEAK, PIN_FALL_PEAK)
    result = characterise.measure_step(path, STEP_DOWN, VDD)
    assert result.edges["rise"].delay == pytest.approx(250 * PS, rel=1e-9)
    assert result.edges["rise"].slew == pytest.approx(180 * PS, rel=1e-9)
    assert result.energy["rise"] == pytest.approx(VDD * 0.5 * RISE_PEAK * 200 * PS - STEP_DOWN.load * VDD ** 2,
                                                  rel=1e-9)
    assert result.charge == {"fall": pytest.approx(0.5 * PIN_FALL_PEAK * STEP_DOWN.ramp, rel=1e-9)}
    assert result.inputs == {"rise": False}


@pytest.mark.parametrize("job, output, peak", [(STEP_UP, FALLING_OUTPUT, -PIN_RISE_PEAK),
                                               (STEP_DOWN, RISING_OUTPUT, -PIN_FALL_PEAK)])
def test_step_with_a_reversed_pin_charge_fails(tmp_path, job, output, peak):
    path, _ = write_step_file(tmp_path / "point0000.txt", job, output, FALL_PEAK, peak)
    with pytest.raises(MeasurementError, match="must draw a positive charge"):
        characterise.measure_step(path, job, VDD)


def test_step_unsettled_at_its_end_fails(tmp_path):
    output = [(0.0, VDD), (200 * PS, VDD), (1140 * PS, 0.1 * VDD), (1200 * PS, 0.0)]
    path, _ = write_step_file(tmp_path / "point0000.txt", STEP_UP, output, FALL_PEAK, PIN_RISE_PEAK)
    with pytest.raises(MeasurementError, match="has not settled"):
        characterise.measure_step(path, STEP_UP, VDD)


def test_step_file_ending_early_fails(tmp_path):
    path, _ = write_step_file(tmp_path / "point0000.txt", STEP_UP, FALLING_OUTPUT, FALL_PEAK, PIN_RISE_PEAK,
                              end=STEP_UP.stop - 100 * PS)
    with pytest.raises(MeasurementError, match="ends at"):
        characterise.measure_step(path, STEP_UP, VDD)


def test_step_keys_of_the_two_directions_differ():
    assert STEP_UP.key != STEP_DOWN.key
    assert STEP_UP.key[:5] == STEP_DOWN.key[:5]
    assert STEP_UP.stop == pytest.approx(spice.START + 100 * PS + 1e-9, rel=1e-12)
    assert STEP_UP.longest == pytest.approx(spice.STEP_SHARE * 1e-9, rel=1e-12)


def test_step_largest_time_step_replaces_the_share_of_the_hold(tmp_path):
    fixed = spice.Step("A", "Y", (), 60 * PS, 5e-15, True, 1e-9, largest=1.5 * PS)
    assert fixed.longest == 1.5 * PS
    assert fixed.key == STEP_UP.key and fixed.stop == STEP_UP.stop

    # check the tran lines, the step without it keeping a tenth of its hold
    decks = {}
    for name, job in (("fixed", fixed), ("share", STEP_UP)):
        path = tmp_path / f"{name}.sp"
        spice.write_deck(path, "INV_T", TT, "/kit/models.spice", "/extracted/INV_T.spice",
                         ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], ["A"], ["Y"], [job])
        decks[name] = path.read_text().splitlines()
    stop = spice.number(STEP_UP.stop)
    assert f"tran 1.5e-12 {stop} 0 1.5e-12" in decks["fixed"]
    assert f"tran 1e-10 {stop} 0 1e-10" in decks["share"]
    assert [line for line in decks["fixed"] if not line.startswith("tran")] == [
        line for line in decks["share"] if not line.startswith("tran")]


DECK_PORTS = ["A", "B", "C", "S", "VGND", "VNB", "VPB", "VPWR"]
DECK_JOBS = [
    spice.Step("A", "S", state(B=0), 60 * PS, 2e-15, True, 1e-9),
    spice.Step("B", "C", state(A=1), 100 * PS, 8e-15, True, 2e-9),
    spice.Leakage(state(A=1, B=0)),
]


def deck_points(tmp_path):
    """The deck's control lines, split at each point's done line."""
    path = tmp_path / "session.sp"
    spice.write_deck(path, "HA_T", TT, "/kit/sky130.lib.spice", "/extracted/HA_T.spice", DECK_PORTS, ["A", "B"],
                     ["C", "S"], DECK_JOBS)
    lines = path.read_text().splitlines()
    control = lines[lines.index(".control") + 1:]
    points, current = [], []
    for line in control:
        current.append(line)
        if re.fullmatch(r'echo "point \d+ done"', line):
            points.append(current)
            current = []
    return lines, points, current


def altered_sources(point):
    found = {}
    for line in point:
        match = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        if match:
            numbers = [float(word) for word in match.group(2).split()]
            found[match.group(1)] = list(zip(numbers[::2], numbers[1::2]))
    return found


def altered_loads(point):
    return {match.group(1): float(match.group(2))
            for match in (re.fullmatch(r"alter (c\w+) = (\S+)", line) for line in point) if match}


def test_deck_places_the_cell_and_its_supplies(tmp_path):
    lines, points, tail = deck_points(tmp_path)
    assert lines[0] == "* HA_T at tt, 3 points"
    assert ".include /kit/sky130.lib.spice" in lines
    assert "xdut a b c s vgnd vnb vpb vpwr HA_T" in lines
    for supply in ("vvgnd vgnd 0 0", "vvnb vnb 0 0", "vvpb vpb 0 1.8", "vvpwr vpwr 0 1.8", "cc c 0 1e-18",
                   "cs s 0 1e-18"):
        assert supply in lines
    assert len(points) == 3
    assert [point[-1] for point in points] == [f'echo "point {index} done"' for index in range(3)]
    assert tail[:1] == ["quit"]


def test_deck_alters_every_input_at_every_point(tmp_path):
    _, points, _ = deck_points(tmp_path)
    for point in points:
        assert set(altered_sources(point)) == {"a", "b"}


def test_deck_ramps_the_pin_and_holds_the_side_state(tmp_path):
    _, points, _ = deck_points(tmp_path)
    job = DECK_JOBS[0]
    sources = altered_sources(points[0])
    times = [time for time, _ in sources["a"]]
    assert [level for _, level in sources["a"]] == [0.0, 0.0, VDD, VDD]
    assert times == pytest.approx([0.0, spice.START, spice.START + job.ramp, job.stop], rel=1e-8)
    assert [level for _, level in sources["b"]] == [0.0, 0.0]
    assert [level for _, level in altered_sources(points[1])["a"]] == [VDD, VDD]
    longest = spice.number(job.longest)
    assert f"tran {longest} {spice.number(job.stop)} 0 {longest}" in points[0]


def test_deck_loads_only_the_measured_output(tmp_path):
    _, points, _ = deck_points(tmp_path)
    assert altered_loads(points[0]) == {"cs": 2e-15, "cc": 1e-18}
    assert altered_loads(points[1]) == {"cs": 1e-18, "cc": 8e-15}


def test_deck_writes_the_columns_that_the_measurement_reads(tmp_path):
    _, points, _ = deck_points(tmp_path)
    assert "wrdata point0000.txt v(a) v(s) i(va) i(vvpwr) i(vvpb)" in points[0]
    assert "wrdata point0001.txt v(b) v(c) i(vb) i(vvpwr) i(vvpb)" in points[1]


def test_deck_prints_the_leakage_of_its_point(tmp_path):
    _, points, _ = deck_points(tmp_path)
    leakage = points[2]
    assert [level for _, level in altered_sources(leakage)["a"]] == [VDD, VDD]
    assert [level for _, level in altered_sources(leakage)["b"]] == [0.0, 0.0]
    assert "op" in leakage
    assert "let leak_current = -(i(vvpwr) + i(vvpb))" in leakage
    assert 'echo "leakage 2 $&leak_current"' in leakage
    assert not any(line.startswith(("tran", "wrdata")) for line in leakage)


def test_deck_ramps_a_step_once_with_its_largest_time_step(tmp_path):
    path = tmp_path / "session.sp"
    jobs = [spice.Step("A", "S", state(B=1), 60 * PS, 2e-15, False, 0.5e-9)]
    spice.write_deck(path, "HA_T", TT, "/build/models_tt.spice", "/extracted/HA_T.spice", DECK_PORTS, ["A", "B"],
                     ["C", "S"], jobs, spice.options(1e-3, 0.3))
    lines = path.read_text().splitlines()
    assert ".option method=gear reltol=0.001 trtol=0.3 klu" in lines
    job = jobs[0]
    sources = altered_sources(lines)
    assert [level for _, level in sources["a"]] == [VDD, VDD, 0.0, 0.0]
    assert [time for time, _ in sources["a"]] == pytest.approx([0.0, spice.START, spice.START + job.ramp, job.stop],
                                                                rel=1e-8)
    assert [level for _, level in sources["b"]] == [VDD, VDD]
    assert altered_loads(lines) == {"cs": 2e-15, "cc": 1e-18}
    longest = spice.number(0.1 * 0.5e-9)
    assert f"tran {longest} {spice.number(job.stop)} 0 {longest}" in lines
    assert "wrdata point0000.txt v(a) v(s) i(va) i(vvpwr) i(vvpb)" in lines


@pytest.mark.parametrize("reltol, trtol", [(0, 0.1), (-1e-3, 0.1), (1e-3, 10), (1e-3, 0), (True, 0.1), ("1e-3", 0.1)])
def test_options_refuse_a_tolerance_out_of_range(reltol, trtol):
    with pytest.raises(ValueError):
        spice.options(reltol, trtol)


def test_options_of_the_defaults():
    assert spice.OPTIONS == "method=gear reltol=0.0001 trtol=0.1 klu"
    assert spice.options(1e-3, 9.99) == "method=gear reltol=0.001 trtol=9.99 klu"


def test_elements_count_devices_and_parasitics(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt CELL A Y\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
                       "R0 A A_1 12.5\nC0 Y 0 1f\nC1 A 0 2f\n.ends\n")
    assert characterise.elements(netlist) == 4
    netlist.write_text("* cell\n.subckt CELL A Y\n.ends\n")
    with pytest.raises(SimulationError, match="no element"):
        characterise.elements(netlist)
    with pytest.raises(SimulationError, match="cannot read"):
        characterise.elements(tmp_path / "missing.spice")


# sessions with a fake ngspice

FAKE_NGSPICE = """#!/bin/sh
printf '%s\\n' "$*" > arguments.txt
printf '%s\\n' "$OMP_NUM_THREADS" > threads.txt
if [ -n "$FAKE_NGSPICE_SLEEP" ]; then
    exec sleep "$FAKE_NGSPICE_SLEEP"
fi
cat "$FAKE_NGSPICE_OUTPUT"
exit "${FAKE_NGSPICE_STATUS:-0}"
"""
SESSION_OUTPUT = [
    "Circuit: * HA_T at tt, 3 points",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "point 0 done",
    "leakage 1 2.5e-09",
    "point 1 done",
    "point 2 done",
]


@pytest.fixture
def session(tmp_path, monkeypatch):
    """Run a session through a fake ngspice that prints the given lines and exits with the given status."""
    programs = tmp_path / "bin"
    programs.mkdir()
    program = programs / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ.get('PATH', '')}")
    folder = tmp_path / "screen1"
    folder.mkdir()
    deck = folder / "session.sp"
    deck.write_text("* fake\n")

    def run(lines, status=0, points=3, sleep=""):
        output = tmp_path / "output.txt"
        output.write_text("".join(f"{line}\n" for line in lines))
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(output))
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))
        monkeypatch.setenv("FAKE_NGSPICE_SLEEP", sleep)
        return spice.run_session(str(folder), str(deck), points)

    run.folder = folder
    return run


def test_session_with_every_point_done_passes(session):
    assert session(SESSION_OUTPUT) == {1: 2.5e-9}
    assert (session.folder / "arguments.txt").read_text() == "-b session.sp\n"
    assert (session.folder / "threads.txt").read_text() == "1\n"
    assert "set num_threads=1" in (session.folder / ".spiceinit").read_text()
    assert (session.folder / "ngspice.log").read_text().splitlines() == SESSION_OUTPUT


def test_session_one_point_short_fails(session):
    with pytest.raises(SimulationError, match="2 of 3 points finished"):
        session(SESSION_OUTPUT[:-1])


@pytest.mark.parametrize("line", ["leakage 1 2.5e-09 A", "leakage 1", "leakage 1 two", "leakage one 2.5e-09"])
def test_session_with_a_garbled_leakage_line_fails(session, line):
    with pytest.raises(SimulationError, match="garbled line"):
        session(SESSION_OUTPUT[:3] + [line] + SESSION_OUTPUT[4:])


def test_session_exiting_with_an_error_status_fails(session):
    with pytest.raises(SimulationError, match="exited with 1"):
        session(SESSION_OUTPUT, status=1)


def test_session_reporting_an_error_fails(session):
    with pytest.raises(SimulationError, match="reported 'Error: no such vector i\\(va\\)'"):
        session(SESSION_OUTPUT[:2] + ["Error: no such vector i(va)"] + SESSION_OUTPUT[2:])


def test_session_that_hangs_times_out(session, monkeypatch):
    monkeypatch.setattr(spice, "SECONDS_PER_POINT", 0.1)
    with pytest.raises(SimulationError, match="timed out"):
        session(SESSION_OUTPUT, points=1, sleep="1.5")


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run_session(str(tmp_path), str(tmp_path / "session.sp"), 1)


# extracted netlists

def test_ports_follow_continuation_lines():
    assert spice.subckt_ports(CASES / "char_netlist.spice", "NAND_T") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert spice.subckt_ports(CASES / "char_netlist.spice", "INV_TX") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(SimulationError, match="defines no subcircuit INV_T"):
        spice.subckt_ports(CASES / "char_netlist.spice", "INV_T")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="signoff extract"):
        spice.subckt_ports(tmp_path / "INV_T.spice", "INV_T")


# library written and read back

def inverter_result():
    cell_logic = CellLogic("INV_T", ["A"], {"Y": "!A"})
    arcs = cell_logic.check_every_pin_has_an_arc()
    result = CellResult("INV_T", TT, ["A"], ["Y"], {"Y": "!A"}, LOADS, arcs)
    (arc,) = arcs
    for edge, offset in (("rise", 0.0), ("fall", 0.5)):
        result.tables[(arc.key, edge)] = {
            "delay": [[offset + 0.01 * (row + 1) + 0.1 * column for column in range(7)] for row in range(7)],
            "slew": [[offset + 0.02 * (row + 1) + 0.2 * column for column in range(7)] for row in range(7)],
        }
        result.energy[(arc.key, edge)] = [[offset + 0.001 * (row + 1) + 0.003 * column for column in range(7)]
                                          for row in range(7)]
    result.capacitance["A"] = {"rise": 0.0021, "fall": 0.0017}
    result.leakage = {state(A=0): 1.2e-9, state(A=1): 2.6e-9}
    return result


@pytest.fixture
def library(tmp_path):
    path = tmp_path / f"{TT.library}.lib"
    liberty.write(path, TT, {"INV_T": inverter_result(), "TAP_T": None}, {"INV_T": 3.7536, "TAP_T": 1.4688},
                  characterise.SLEWS, "jetboothtile char tests")
    return path


def test_library_names_its_corner(library):
    top = liberty.read(library)
    assert (top.kind, top.arguments) == ("library", [TT.library])
    assert top.attributes["nom_voltage"] == "1.8"
    assert top.one("operating_conditions").arguments == ["tt_025C_1v80"]


def test_library_cell_has_its_area_and_leakage(library):
    cell = liberty.read(library).one("cell", "INV_T")
    assert float(cell.attributes["area"]) == 3.7536
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(1.9)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == pytest.approx({"!A": 1.2, "A": 2.6})
    assert len(cell.find("pg_pin")) == 4


def test_library_pins_have_capacitance_and_function(library):
    cell = liberty.read(library).one("cell", "INV_T")
    pin = cell.one("pin", "A")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0019)
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.0021)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.0017)
    output = cell.one("pin", "Y")
    assert output.attributes["function"] == "!A"
    assert float(output.attributes["max_capacitance"]) == pytest.approx(LOADS[-1], rel=1e-6)


def test_library_delay_tables_read_back_by_slew_and_load(library):
    timing = liberty.read(library).one("cell", "INV_T").one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == "negative_unate"
    slews, loads, rows = liberty.lookup(timing.one("cell_rise"))
    assert slews == list(characterise.SLEWS)
    assert loads == pytest.approx(LOADS, rel=1e-5)
    assert rows[2][3] == pytest.approx(0.33)
    assert liberty.lookup(timing.one("cell_fall"))[2][6][0] == pytest.approx(0.57)
    assert liberty.lookup(timing.one("fall_transition"))[2][1][4] == pytest.approx(1.34)


def test_library_energy_tables_read_back(library):
    power = liberty.read(library).one("cell", "INV_T").one("pin", "Y").one("internal_power")
    assert power.attributes["related_pin"] == "A"
    assert liberty.lookup(power.one("rise_power"))[2][4][1] == pytest.approx(0.008)
    assert liberty.lookup(power.one("fall_power"))[2][0][6] == pytest.approx(0.519)


def test_library_cell_without_logic_is_not_used(library):
    cell = liberty.read(library).one("cell", "TAP_T")
    assert cell.attributes["dont_use"] == "true"
    assert float(cell.attributes["area"]) == 1.4688
    assert not cell.find("pin")


def test_cell_text_of_an_unclosed_cell_fails():
    with pytest.raises(LibertyError, match="cell INV_T is not closed"):
        liberty.cell_text(CASES / "char_unclosed_cell.lib", "INV_T")


def test_cell_text_of_a_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.cell_text(tmp_path / "absent.lib", "INV_T")


def test_cell_text_parses_on_its_own(library):
    cell = liberty.parse(liberty.cell_text(library, "INV_T"))
    assert (cell.kind, cell.arguments) == ("cell", ["INV_T"])
    assert cell.attributes["area"] == "3.7536"
    with pytest.raises(LibertyError, match="no cell INV"):
        liberty.cell_text(library, "INV")


# garbled Liberty

def test_unclosed_group_fails():
    with pytest.raises(LibertyError, match="expected '}'"):
        liberty.read(CASES / "char_unclosed.lib")


@pytest.mark.parametrize("name, message", [
    ("char_table_shape.lib", "2 rows, not 2 by 2"),
    ("char_not_a_number.lib", "not a list of numbers"),
])
def test_garbled_table_fails(name, message):
    timing = liberty.read(CASES / name).one("cell", "INV_T").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match=message):
        liberty.lookup(timing.one("cell_rise"))
    with pytest.raises(LibertyError, match=message):
        verilog.delays(liberty.read(CASES / name).one("cell", "INV_T"))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ('library ("x") { } }', "text after the top group"),
    ('library ("x") { area 3; }', "unexpected '3'"),
    ('library ("x") { area : ', "no value"),
    ('library ("x") { "unterminated }', "cannot read Liberty"),
])
def test_garbled_liberty_text_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.read(tmp_path / "absent.lib")


def test_group_asked_for_once_must_be_there_once(library):
    cell = liberty.read(library).one("cell", "INV_T")
    with pytest.raises(LibertyError, match="2 groups pin"):
        cell.one("pin")
    with pytest.raises(LibertyError, match="0 groups pin \\(Z\\)"):
        cell.one("pin", "Z")


# specify blocks

def test_specify_block_holds_the_delays_of_its_table_point(library):
    cell = liberty.read(library).one("cell", "INV_T")
    assert verilog.delays(cell) == {("A", "Y", "negative_unate"): pytest.approx((0.23, 0.73))}
    block = verilog.specify(cell, characterise.SLEWS, LOADS)
    assert "    (A -=> Y) = (0.2300, 0.7300);" in block.splitlines()
    assert "3.3953 fF load" in block


BLOCK = "  specify\n    (A -=> Y) = (0.2300, 0.7300);\n  endspecify\n"


def test_with_specify_replaces_the_block():
    text = verilog.with_specify((CASES / "char_model.v").read_text(), BLOCK)
    lines = text.splitlines()
    assert "(1.0, 1.0)" not in text
    assert lines.count("  specify") == 1 and lines.count("endmodule") == 1
    assert "    (A -=> Y) = (0.2300, 0.7300);" in lines
    assert lines.index("  endspecify") == lines.index("endmodule") - 1


def test_with_specify_adds_the_timescale_once():
    text = verilog.with_specify((CASES / "char_model.v").read_text(), BLOCK)
    assert text.splitlines()[:3] == ["// INV_T: inverter", verilog.TIMESCALE, "module INV_T (A, Y);"]
    again = verilog.with_specify(text, BLOCK)
    assert again.count(verilog.TIMESCALE) == 1
    assert again.splitlines().count("  specify") == 1


def test_with_specify_on_a_model_without_a_title():
    text = verilog.with_specify("module BUF_T (A, X);\n  assign X = A;\nendmodule\n", BLOCK)
    assert text.splitlines()[0] == verilog.TIMESCALE
    assert text.rstrip().endswith("  endspecify\nendmodule")


def test_with_specify_twice_gives_the_same_model(library):
    block = verilog.specify(liberty.read(library).one("cell", "INV_T"), characterise.SLEWS, LOADS)
    once = verilog.with_specify((CASES / "char_model.v").read_text(), block)
    assert verilog.with_specify(once, block) == once


def test_with_specify_refuses_two_modules():
    with pytest.raises(LibertyError, match="exactly one module"):
        verilog.with_specify((CASES / "char_two_modules.v").read_text(), BLOCK)


def test_with_specify_refuses_a_text_without_a_module():
    with pytest.raises(LibertyError, match="exactly one module"):
        verilog.with_specify("// INV_T: inverter\n", BLOCK)


# areas from the LEF

def test_areas_come_from_size():
    assert command.areas(CASES / "char_cells.lef") == {"INV_T": 7.5072, "NAND_T": 10.0096}


def test_macro_without_size_fails():
    with pytest.raises(LibertyError, match="MACRO TAP_T has no SIZE"):
        command.areas(CASES / "char_no_size.lef")


def test_lef_without_macros_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(LibertyError, match="no MACRO"):
        command.areas(path)
    with pytest.raises(LibertyError, match="cannot read"):
        command.areas(tmp_path / "absent.lef")


def test_deck_refuses_a_port_it_would_leave_open(tmp_path):
    with pytest.raises(SimulationError, match="SPARE"):
        spice.write_deck(tmp_path / "session.sp", "INV_T", TT, "models.lib", "INV_T.spice",
                         ["A", "Y", "SPARE", "VGND", "VNB", "VPB", "VPWR"], ["A"], ["Y"], [])


# energy booked once per input step

PAIR_PORTS = [("A", "INPUT"), ("Y", "OUTPUT"), ("YN", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"),
              ("VPB", "INOUT"), ("VPWR", "INOUT")]
Q_UP, Q_DOWN = 20e-15, 12e-15


def characterise_pair(tmp_path, monkeypatch, workers):
    """The pair cell characterised through a fake ngspice; the written library's text."""
    import sys
    from types import SimpleNamespace

    programs = tmp_path / "bin"
    programs.mkdir()
    program = programs / "ngspice"
    program.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice_pair.py'} \"$@\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{programs}{os.pathsep}{os.environ.get('PATH', '')}")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "PAIR.spice").write_text(
        ".subckt PAIR A Y YN VGND VNB VPB VPWR\n"
        "X0 YN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
        "X1 YN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n.ends\n")
    module = SimpleNamespace(NAME="PAIR", PORTS=PAIR_PORTS, FUNCTIONS={"Y": "A", "YN": "!A"}, LOADS=LOADS)
    results = characterise.characterise([module], [TT], str(extracted), str(tmp_path / "work"), workers)
    path = tmp_path / "pair.lib"
    liberty.write(path, TT, {"PAIR": results[("PAIR", "tt")]}, {"PAIR": 5.0}, characterise.SLEWS, "tests")
    return path


@pytest.fixture
def pair(tmp_path, monkeypatch):
    """The pair cell characterised through a fake ngspice that draws a known charge at each step."""
    return liberty.read(characterise_pair(tmp_path, monkeypatch, 2)).one("cell", "PAIR")


def test_pair_library_is_the_same_for_one_and_three_workers(tmp_path, monkeypatch):
    texts, decks = [], []
    for workers in (1, 3):
        folder = tmp_path / f"workers{workers}"
        folder.mkdir()
        texts.append(characterise_pair(folder, monkeypatch, workers).read_text())
        decks.append(sorted(path.relative_to(folder).as_posix() for path in folder.glob("work/tt/PAIR/*/session.sp")))
    assert texts[0] == texts[1]
    assert decks[0] == decks[1] and len(decks[0]) > 1

    # every point ramps the pin once, in the screen as in the fill
    for deck in (tmp_path / "workers1").glob("work/tt/PAIR/*/session.sp"):
        for line in deck.read_text().splitlines():
            if line.startswith("alter @va[pwl]"):
                levels = [float(word) for word in line.split("[", 2)[2].split("]")[0].split()[1::2]]
                if len(set(levels)) > 1:
                    assert len(levels) == 4 and levels[0] == levels[1] != levels[2] == levels[3], line


def power_table(cell, output, group):
    power = cell.one("pin", output).one("internal_power")
    assert power.attributes["related_pin"] == "A"
    return liberty.lookup(power.one(group))[2]


@pytest.mark.parametrize("rising, charge", [(True, Q_UP), (False, Q_DOWN)])
def test_step_moving_two_outputs_books_its_energy_once(pair, rising, charge):
    true_group, complement_group = ("rise_power", "fall_power") if rising else ("fall_power", "rise_power")
    true, complement = power_table(pair, "Y", true_group), power_table(pair, "YN", complement_group)
    for row in range(len(characterise.SLEWS)):
        for column in range(len(LOADS)):
            assert true[row][column] + complement[row][column] == pytest.approx(VDD * charge / 1e-12, rel=1e-6)
            assert true[row][column] == pytest.approx(complement[row][column], rel=1e-6)


def test_pair_tables_hold_the_fake_delay_and_pin_charge(pair):
    timing = pair.one("pin", "YN").one("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert liberty.lookup(timing.one("cell_fall"))[2][3][4] == pytest.approx(0.030, rel=1e-6)
    assert float(pair.one("pin", "A").attributes["rise_capacitance"]) == pytest.approx(0.002, rel=1e-6)


@pytest.mark.parametrize("pin, side, count", [
    ("A", state(B=0, CIN=0), 1), ("A", state(B=1, CIN=0), 2), ("CIN", state(A=1, B=0), 2),
    ("CIN", state(A=1, B=1), 1), ("B", state(A=0, CIN=1), 2),
])
def test_moved_counts_the_outputs_of_a_step(pin, side, count):
    logic_of_adder = CellLogic("FA_X1", inputs_of(fa_x1), fa_x1.FUNCTIONS)
    assert characterise.moved(logic_of_adder, pin, side) == count


def test_moved_refuses_a_step_that_moves_nothing():
    with pytest.raises(LogicError, match="moves no output"):
        characterise.moved(CellLogic("AND_T", ["A", "B"], {"Y": "A&B"}), "A", state(B=0))


# table assembly

SLOW, FAST = state(B=0, CIN=1), state(B=1, CIN=0)
ASSEMBLY_ARC = Arc("A", "SUM", "positive_unate", (SLOW, FAST))


def filled(figures):
    """PulseResults at every table point from each state's (delay, slew, energy) in ps and fJ."""
    data = {}
    for side, (delay, slew, drawn) in figures.items():
        for row, input_slew in enumerate(characterise.SLEWS):
            for column, load in enumerate(LOADS):
                offset = row + 10 * column
                edges = {edge: Edge(edge == "rise", (delay + offset) * PS, (slew + offset) * PS, 100 * PS)
                         for edge in ("rise", "fall")}
                energy = {edge: (drawn + offset) * 1e-15 for edge in ("rise", "fall")}
                data[("A", "SUM", side, input_slew * characterise.NS, load * characterise.PF)] = PulseResult(
                    edges, energy, {})
    return data


@pytest.mark.parametrize("states", [(SLOW, FAST), (FAST, SLOW)])
def test_assembly_takes_the_largest_delay_and_slew_of_their_own(states):
    data = filled({SLOW: (120, 30, 40), FAST: (100, 50, 60)})
    tables = characterise.assemble(ASSEMBLY_ARC, "rise", states, data, LOADS, {SLOW: 1, FAST: 1})
    assert tables["delay"][2][3] == pytest.approx((120 + 32) * 1e-3)
    assert tables["slew"][2][3] == pytest.approx((50 + 32) * 1e-3)
    assert tables["energy"][2][3] == pytest.approx((60 + 32) * 1e-3)


@pytest.mark.parametrize("states", [(SLOW, FAST), (FAST, SLOW)])
def test_assembly_with_the_figures_swapped(states):
    data = filled({SLOW: (100, 50, 60), FAST: (120, 30, 40)})
    tables = characterise.assemble(ASSEMBLY_ARC, "fall", states, data, LOADS, {SLOW: 1, FAST: 1})
    assert tables["delay"][0][0] == pytest.approx(0.120)
    assert tables["slew"][0][0] == pytest.approx(0.050)
    assert tables["energy"][6][6] == pytest.approx((60 + 66) * 1e-3)


@pytest.mark.parametrize("states", [(SLOW, FAST), (FAST, SLOW)])
def test_assembly_divides_each_energy_by_the_outputs_it_moves(states):
    data = filled({SLOW: (120, 30, 100), FAST: (100, 50, 80)})

    # 100 fJ shared by two outputs is less than 80 fJ booked whole
    tables = characterise.assemble(ASSEMBLY_ARC, "rise", states, data, LOADS, {SLOW: 2, FAST: 1})
    assert tables["energy"][0][0] == pytest.approx(0.080)
    tables = characterise.assemble(ASSEMBLY_ARC, "rise", states, data, LOADS, {SLOW: 1, FAST: 2})
    assert tables["energy"][0][0] == pytest.approx(0.100)


def test_assembly_without_a_state_or_a_point_fails():
    data = filled({SLOW: (120, 30, 40)})
    with pytest.raises(MeasurementError, match="no side state"):
        characterise.assemble(ASSEMBLY_ARC, "rise", (), data, LOADS, {SLOW: 1})
    with pytest.raises(MeasurementError, match="no pulse"):
        characterise.assemble(ASSEMBLY_ARC, "rise", (SLOW, FAST), data, LOADS, {SLOW: 1, FAST: 1})


@pytest.mark.xfail(strict=True, reason="listed miss: a table that merges a step moving one output with a step "
                   "moving two keeps the larger share, so a tool that adds the outputs counts the second step 1.5 times")
def test_step_is_booked_once_where_a_table_merges_unequal_steps():
    # Y = A^B moves on every step of A and Z = A&B only with B high, and every step draws 40 fJ
    gate = CellLogic("HALF_T", ["A", "B"], {"Y": "A^B", "Z": "A&B"})
    arcs = [arc for arc in gate.arcs() if arc.pin == "A"]
    assert sorted((arc.output, arc.states) for arc in arcs) == [
        ("Y", (state(B=0),)), ("Y", (state(B=1),)), ("Z", (state(B=1),))]
    energy = {}
    for arc in arcs:
        data = {}
        for input_slew in characterise.SLEWS:
            for load in LOADS:
                edges = {edge: Edge(edge == "rise", 50 * PS, 20 * PS, 100 * PS) for edge in ("rise", "fall")}
                data[("A", arc.output, arc.states[0], input_slew * characterise.NS, load * characterise.PF)] = \
                    PulseResult(edges, {"rise": 40e-15, "fall": 40e-15}, {})
        shares = {arc.states[0]: characterise.moved(gate, "A", arc.states[0])}
        tables = characterise.assemble(arc, "rise", arc.states, data, LOADS, shares)

        # the library keeps the larger sense under one internal power group
        energy[arc.output] = max(energy.get(arc.output, 0.0), tables["energy"][0][0])

    # a step of A with B high moves Y and Z
    assert energy["Y"] + energy["Z"] == pytest.approx(0.040)


# pin capacitance

def charged(charges):
    """Screen results of pin A at the smallest point, from each state's (rise, fall) charge in fC."""
    point = characterise.screen_points(LOADS)[0]
    found = {("B", "SUM", SLOW) + point: PulseResult({}, {}, {"rise": 1e-12, "fall": 1e-12})}
    for side, (rise, fall) in charges.items():
        found[("A", "SUM", side) + point] = PulseResult({}, {}, {"rise": rise * 1e-15, "fall": fall * 1e-15})
    found[("A", "SUM", SLOW) + characterise.screen_points(LOADS)[1]] = PulseResult(
        {}, {}, {"rise": 1e-12, "fall": 1e-12})
    found[("leakage", SLOW)] = 1e-9
    return found, point


@pytest.mark.parametrize("charges", [{SLOW: (9.0, 5.4), FAST: (7.2, 7.2)}, {FAST: (7.2, 7.2), SLOW: (9.0, 5.4)}])
def test_pin_capacitance_is_the_largest_charge_of_each_ramp(charges):
    screen, point = charged(charges)
    capacitance = characterise.pin_capacitance(screen, "A", point, 1.8)
    assert capacitance["rise"] == pytest.approx(0.005)
    assert capacitance["fall"] == pytest.approx(0.004)


def test_pin_capacitance_without_a_pulse_fails():
    screen, point = charged({SLOW: (9.0, 5.4)})
    with pytest.raises(MeasurementError, match="no pulse on CIN"):
        characterise.pin_capacitance(screen, "CIN", point, 1.8)


# the sign of the pin charge

@pytest.mark.parametrize("job, output, peak", [(STEP_UP, FALLING_OUTPUT, 0.0), (STEP_DOWN, RISING_OUTPUT, 0.0)])
def test_step_with_no_pin_current_fails(tmp_path, job, output, peak):
    path, _ = write_step_file(tmp_path / "point0000.txt", job, output, FALL_PEAK, peak)
    with pytest.raises(MeasurementError, match="must draw a positive charge"):
        characterise.measure_step(path, job, VDD)


@pytest.mark.parametrize("job, output", [(STEP_UP, FALLING_OUTPUT), (STEP_DOWN, RISING_OUTPUT)])
def test_step_with_a_small_pin_charge_passes(tmp_path, job, output):
    path, _ = write_step_file(tmp_path / "point0000.txt", job, output, FALL_PEAK, 1e-9)
    result = characterise.measure_step(path, job, VDD)
    ramp = "rise" if job.rising else "fall"
    assert result.charge[ramp] == pytest.approx(0.5 * 1e-9 * job.ramp, rel=1e-9)


def test_step_file_without_supply_current_fails(tmp_path):
    path, _ = write_step_file(tmp_path / "point0000.txt", STEP_UP, FALLING_OUTPUT, FALL_PEAK, PIN_RISE_PEAK)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="no column i\\(vvpb\\)"):
        characterise.measure_step(path, STEP_UP, VDD)


# energy over the senses of one pin

def exclusive_result(positive, negative, order):
    """An exclusive or whose two arcs from A carry the given energy offsets, listed in the given order."""
    cell_logic = CellLogic("XOR_T", ["A", "B"], {"Y": "A^B"})
    arcs = [arc for arc in cell_logic.check_every_pin_has_an_arc()]
    result = CellResult("XOR_T", TT, ["A", "B"], ["Y"], {"Y": "A^B"}, LOADS, arcs if order else arcs[::-1])
    for arc in arcs:
        offset = {"positive_unate": positive, "negative_unate": negative}[arc.sense]
        for edge in ("rise", "fall"):
            result.tables[(arc.key, edge)] = {"delay": [[0.1] * 7] * 7, "slew": [[0.1] * 7] * 7}
            result.energy[(arc.key, edge)] = [[offset(row, column) for column in range(7)] for row in range(7)]
    result.capacitance = {"A": {"rise": 0.002, "fall": 0.002}, "B": {"rise": 0.002, "fall": 0.002}}
    result.leakage = {state(A=0, B=0): 1e-9}
    return result


@pytest.mark.parametrize("order", [True, False])
def test_library_energy_is_the_larger_sense_at_every_point(tmp_path, order):
    # the positive sense is larger in the first row, the negative one elsewhere
    result = exclusive_result(lambda row, column: 0.05 if row == 0 else 0.01,
                              lambda row, column: 0.02 + 0.001 * column, order)
    path = tmp_path / "xor.lib"
    liberty.write(path, TT, {"XOR_T": result}, {"XOR_T": 5.0}, characterise.SLEWS, "tests")
    power = [group for group in liberty.read(path).one("cell", "XOR_T").one("pin", "Y").find("internal_power")
             if group.attributes["related_pin"] == "A"]
    assert len(power) == 1
    for group in ("rise_power", "fall_power"):
        rows = liberty.lookup(power[0].one(group))[2]
        assert rows[0][3] == pytest.approx(0.05)
        assert rows[4][3] == pytest.approx(0.023)
