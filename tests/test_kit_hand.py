"""A kit cell's energy against a hand-written ngspice deck"""

import json

import pytest

from conftest import ROOT, run_hand_deck
from jetboothtile.char import characterise, corners, kit, liberty
from jetboothtile.char.logic import CellLogic

DECK = ROOT / "tests" / "cases" / "hand_energy_fa_1.sp"
REPORT = ROOT / "build" / "kit" / "kit_point.json"
CELL, PIN, OUTPUT = "sky130_fd_sc_hd__fa_1", "CIN", "COUT"
VDD = 1.8
SLEW_NS, LOAD_PF = 0.0531329, 0.008847744

# Each edge's energy may differ from the deck's by 5%, and a delay by 2%. A step booked twice or
# not shared is 100% or 50% off, and swapping the edges moves each one by the gap between them,
# which the deck must show to be over twice the tolerance.
ENERGY_SHARE = 0.05
DELAY_SHARE = 0.02


def close(figure, hand, share):
    return abs(figure - hand) <= share * abs(hand)


def hand_measurements(folder, netlist):
    """Run the hand deck once on the netlist and return its measures by name."""
    names = [f"{edge}_{figure}_{state}" for edge in ("rise", "fall") for figure in ("delay", "charge")
             for state in ("low", "high")]
    return run_hand_deck(DECK, netlist, folder, names)


@pytest.fixture(scope="module")
def pair():
    assert REPORT.is_file(), f"{REPORT} is missing: run `make kit-point`"
    found = [pair for pair in json.loads(REPORT.read_text())["pairs"] if pair["kit"] == CELL]
    assert len(found) == 1, f"the kit report holds {len(found)} pairs with {CELL}"
    return found[0]


@pytest.fixture(scope="module")
def hand(pair, tmp_path_factory):
    return hand_measurements(tmp_path_factory.mktemp("kit_hand"), ROOT / pair["cells"][CELL]["netlist"])


def internal(hand, edge):
    """The deck's supply energy of one half, less the load's C V squared on the output's rise, by side state."""
    load = LOAD_PF * 1e-12 * VDD ** 2 if edge == "rise" else 0.0
    return {state: -hand[f"{edge}_charge_{state}"] * VDD - load for state in ("low", "high")}


def test_deck_is_at_the_reports_point(pair):
    assert pair["slew_ns"] == pytest.approx(SLEW_NS, rel=1e-6)
    assert pair["load_pf"] == pytest.approx(LOAD_PF, rel=1e-6)
    ramp = SLEW_NS / 0.6
    assert f"0.1n 0 {0.1 + ramp:.7f}n 1.8 4n 1.8 {4 + ramp:.7f}n 0" in DECK.read_text()


def test_every_step_of_the_arc_moves_two_outputs():
    group = liberty.parse(liberty.cell_text(kit.kit_library(corners.CORNERS["tt"]), CELL))
    functions = {pin.arguments[0]: pin.attributes["function"] for pin in group.find("pin")
                 if pin.attributes.get("direction") == "output"}
    adder = CellLogic(CELL, ["A", "B", "CIN"], functions)
    shares = {characterise.moved(adder, PIN, (("A", a), ("B", b))) for a, b in ((0, 1), (1, 0))}
    assert shares == {2}


def test_deck_edges_are_far_enough_apart_to_show_a_swap(hand):
    rise, fall = (max(internal(hand, edge).values()) for edge in ("rise", "fall"))
    print(f"hand rise {rise * 1e15:.2f} fJ, fall {fall * 1e15:.2f} fJ")
    assert not close(rise, fall, 2 * ENERGY_SHARE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_agrees_with_the_hand_edge(pair, hand, edge):
    row = [row for row in pair["cells"][CELL]["corners"]["tt"]["timing"]
           if (row["pin"], row["output"], row["sense"], row["edge"]) == (PIN, OUTPUT, "positive_unate", edge)]
    assert len(row) == 1
    measured = max(hand[f"{edge}_delay_low"], hand[f"{edge}_delay_high"]) / 1e-9
    print(f"{edge}: report {row[0]['delay_ns']:.4f} ns, hand {measured:.4f} ns")
    assert close(row[0]["delay_ns"], measured, DELAY_SHARE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_is_the_supply_energy_less_the_load(pair, hand, edge):
    rows = [row for row in pair["cells"][CELL]["corners"]["tt"]["energy"]
            if (row["pin"], row["output"]) == (PIN, OUTPUT)]
    assert len(rows) == 1

    # the report books half of each step under COUT, so twice its share is the step's energy
    figure = rows[0][f"{edge}_fj"] * 1e-15 * 2
    measured = internal(hand, edge)
    print(f"{edge}: report {figure * 1e15:.2f} fJ for the step, hand "
          f"{ {state: round(value * 1e15, 2) for state, value in measured.items()} } fJ, "
          f"C V squared {LOAD_PF * 1e-12 * VDD ** 2 * 1e15:.2f} fJ")
    assert close(figure, max(measured.values()), ENERGY_SHARE)


@pytest.mark.parametrize("figure, agrees", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_tolerance_holds_either_way(figure, agrees):
    assert close(figure, 1.0, ENERGY_SHARE) is agrees
