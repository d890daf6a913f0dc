"""Characterised tables against a hand-written ngspice deck"""

import pytest

from conftest import ROOT, run_hand_deck
from jetboothtile.cells import fa_x1
from jetboothtile.char import characterise, liberty
from jetboothtile.char.logic import CellLogic

DECK = ROOT / "tests" / "cases" / "hand_edge_fa_x1.sp"
NETLIST = ROOT / "build" / "extracted" / "FA_X1.spice"
LIBRARY = ROOT / "build" / "lib" / "jetboothtile__tt_025C_1v80.lib"
VDD = 1.8

# the deck's table point: the fifth input slew and the fourth load of FA_X1's index
SLEW_INDEX, LOAD_INDEX = 4, 3
LOAD_PF = 0.008847744

# a delay may differ by 2% or 2 ps, a slew by 3%; a slew scaled by 1/0.6 is 67% off
DELAY_SHARE, DELAY_NS, SLEW_SHARE = 0.02, 0.002, 0.03
ENERGY_SHARE = 0.10


def hand_measurements(folder):
    """Run the hand deck once and return its measures by name."""
    names = [f"{edge}_{figure}_{state}" for edge in ("rise", "fall") for figure in ("delay", "slew")
             for state in ("low", "high")] + ["charge_low", "charge_high"]
    return run_hand_deck(DECK, NETLIST, folder, names)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_measurements(tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def carry():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run `make char`"
    cell = liberty.read(LIBRARY).one("cell", "FA_X1")
    pin = cell.one("pin", "COUT")
    timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == "CIN"]
    assert len(timing) == 1 and timing[0].attributes["timing_sense"] == "positive_unate"
    power = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == "CIN"]
    assert len(power) == 1
    return timing[0], power[0]


def point(group, name):
    index_1, index_2, rows = liberty.lookup(group.one(name))
    assert index_2[LOAD_INDEX] == pytest.approx(LOAD_PF, rel=1e-6)
    return index_1[SLEW_INDEX], rows[SLEW_INDEX][LOAD_INDEX]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_agrees_with_the_hand_edge(hand, carry, edge):
    slew, table = point(carry[0], f"cell_{edge}")
    assert slew == pytest.approx(0.282311, rel=1e-6)
    measured = max(hand[f"{edge}_delay_low"], hand[f"{edge}_delay_high"]) / 1e-9
    print(f"cell_{edge}: table {table:.4f} ns, hand {measured:.4f} ns")
    assert abs(table - measured) <= max(DELAY_SHARE * measured, DELAY_NS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_agrees_with_the_hand_edge(hand, carry, edge):
    _, table = point(carry[0], f"{edge}_transition")
    delays = {state: hand[f"{edge}_delay_{state}"] for state in ("low", "high")}
    slowest = max(delays, key=delays.get)

    # side states whose delays tie within 2 ps may each be the table's slowest, and their slews differ
    states = [state for state in delays if delays[slowest] - delays[state] <= DELAY_NS * 1e-9]
    measured = {state: hand[f"{edge}_slew_{state}"] / 1e-9 for state in states}
    print(f"{edge}_transition: table {table:.4f} ns, hand {measured} ns (delays {delays})")
    assert any(abs(table - value) <= SLEW_SHARE * value for value in measured.values())


def test_energy_is_the_supply_energy_less_the_load(hand, carry):
    _, rise = point(carry[1], "rise_power")
    _, fall = point(carry[1], "fall_power")

    # every CIN step that moves COUT moves SUM too, so COUT carries half of it
    adder = CellLogic("FA_X1", ["A", "B", "CIN"], fa_x1.FUNCTIONS)
    shares = {characterise.moved(adder, "CIN", (("A", a), ("B", b))) for a, b in ((0, 1), (1, 0))}
    assert shares == {2}
    table = (rise + fall) * 1e-12 * 2
    load = LOAD_PF * 1e-12 * VDD ** 2
    internal = [-hand[f"charge_{state}"] * VDD - load for state in ("low", "high")]
    print(f"rise plus fall, times the 2 outputs that share it: table {table * 1e15:.2f} fJ, "
          f"hand {[round(value * 1e15, 2) for value in internal]} fJ, C V squared {load * 1e15:.2f} fJ")
    assert abs(table - max(internal)) <= ENERGY_SHARE * max(internal)


def test_energy_does_not_grow_with_the_load(carry):
    index_1, index_2, rise = liberty.lookup(carry[1].one("rise_power"))
    _, _, fall = liberty.lookup(carry[1].one("fall_power"))
    smallest = rise[SLEW_INDEX][0] + fall[SLEW_INDEX][0]
    largest = rise[SLEW_INDEX][-1] + fall[SLEW_INDEX][-1]
    grown = (index_2[-1] - index_2[0]) * VDD ** 2
    print(f"rise plus fall {smallest:.4f} pJ at {index_2[0]} pF, {largest:.4f} pJ at {index_2[-1]} pF; "
          f"C V squared grows {grown:.4f} pJ")
    assert abs(largest - smallest) < 0.2 * grown
