"""Select arcs stepped as pairs of pins"""

import re

import pytest

from jetboothtile.cells import bsel
from jetboothtile.char import characterise, corners, spice
from jetboothtile.char.logic import CellLogic, LogicError

TT = corners.CORNERS["tt"]
VDD = TT.vdd
PS = 1e-12
INPUTS = [name for name, direction in bsel.PORTS if direction == "INPUT"]
WITHDRAWN = "(Z ^ ZN) & !(X & X2) & !(Z ^ (X | X2))"


def select_logic(legal=bsel.LEGAL):
    return CellLogic(bsel.NAME, INPUTS, bsel.FUNCTIONS, legal)


def select_arcs():
    return {arc.key: arc for arc in select_logic().check_every_pin_has_an_arc()}


# arcs of BSEL

def test_every_input_has_an_arc_to_pp():
    arcs = select_arcs()
    counts = {key: len(arc.states) for key, arc in arcs.items()}
    print(f"BSEL arcs and their side states: {counts}")
    assert {arc.pin for arc in arcs.values()} == set(INPUTS)
    assert counts == {
        "A->PP positive_unate": 2, "A->PP negative_unate": 2, "AM->PP positive_unate": 2, "AM->PP negative_unate": 2,
        "X->PP positive_unate": 2, "X->PP negative_unate": 2, "X2->PP positive_unate": 2, "X2->PP negative_unate": 2,
        "Z->PP positive_unate": 8, "ZN->PP negative_unate": 8,
        "NEG->PP positive_unate": 4, "NEG->PP negative_unate": 4}


@pytest.mark.parametrize("pin, partner", [("Z", "ZN"), ("ZN", "Z")])
def test_z_steps_with_zn_while_one_select_is_high(pin, partner):
    arc = select_arcs()[f"{pin}->PP {'positive' if pin == 'Z' else 'negative'}_unate"]
    print(f"{arc.key}: {len(arc.states)} states, each stepping with {partner}")
    for state in arc.states:
        side = dict(state)
        assert arc.partners_of(state) == (partner,)
        assert side["X"] + side["X2"] == 1
        assert side[partner] == 1


@pytest.mark.parametrize("pin, partner", [("X", "X2"), ("X2", "X")])
def test_x_swaps_with_x2_while_z_is_high(pin, partner):
    arcs = [arc for arc in select_arcs().values() if arc.pin == pin]
    print(f"{pin}: {', '.join(arc.key for arc in arcs)} step with {partner}")
    assert len(arcs) == 2
    for arc in arcs:
        for state in arc.states:
            side = dict(state)
            assert arc.partners_of(state) == (partner,)
            assert side[partner] == 1 and side["Z"] == 1 and side["ZN"] == 0
            assert side["A"] != side["AM"]


def test_data_input_steps_alone_with_x_and_z_high():
    arcs = [arc for arc in select_arcs().values() if arc.pin == "A"]
    print(f"A: {', '.join(arc.key for arc in arcs)} as single steps")
    assert len(arcs) == 2
    for arc in arcs:
        assert arc.partners == ()
        for state in arc.states:
            side = dict(state)
            assert arc.partners_of(state) == ()
            assert side["X"] == 1 and side["X2"] == 0 and side["Z"] == 1


# pins left without an arc

def test_pins_that_move_only_in_threes_have_no_arc():
    cell = CellLogic("TRIPLE_T", ["A", "B", "C"], {"Y": "A"}, "(A ^ B) & (A ^ C)")
    with pytest.raises(LogicError, match="input A has no arc") as error:
        cell.check_every_pin_has_an_arc()
    print(f"refused: {error.value}")


def test_withdrawn_select_set_leaves_z_without_an_arc():
    with pytest.raises(LogicError, match="input Z has no arc") as error:
        select_logic(WITHDRAWN).check_every_pin_has_an_arc()
    print(f"refused: {error.value}")


def test_step_with_two_possible_partners_fails():
    cell = CellLogic("FORK_T", ["A", "B", "C"], {"Y": "A & B"}, "!A & !B & !C | A & (B ^ C)")
    with pytest.raises(LogicError, match="B or C") as error:
        cell.arcs()
    print(f"refused: {error.value}")


# ramps of a pair step

DECK_PORTS = ["S", "SN", "D", "Y", "VGND", "VNB", "VPB", "VPWR"]


def pair_deck(tmp_path, job):
    path = tmp_path / "session.sp"
    spice.write_deck(path, "MUX_T", TT, "/build/models_tt.spice", "/extracted/MUX_T.spice", DECK_PORTS,
                     ["S", "SN", "D"], ["Y"], [job])
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        if match:
            numbers = [float(word) for word in match.group(2).split()]
            found[match.group(1)] = list(zip(numbers[::2], numbers[1::2]))
    return found, path.read_text()


@pytest.mark.parametrize("rising, partner_low, pin_levels, partner_levels", [
    (True, 1, [0.0, 0.0, VDD, VDD], [VDD, VDD, 0.0, 0.0]),
    (False, 1, [VDD, VDD, 0.0, 0.0], [0.0, 0.0, VDD, VDD]),
    (True, 0, [0.0, 0.0, VDD, VDD], [0.0, 0.0, VDD, VDD]),
])
def test_deck_ramps_the_partner_with_the_pin(tmp_path, rising, partner_low, pin_levels, partner_levels):
    job = spice.Step("S", "Y", (("D", 1), ("SN", partner_low)), 60 * PS, 2e-15, rising, 1e-9, ("SN",))
    sources, text = pair_deck(tmp_path, job)
    print(f"S {'rises' if rising else 'falls'} from SN={partner_low}: s {sources['s']}, sn {sources['sn']}")
    times = [0.0, spice.START, spice.START + job.ramp, job.stop]
    assert [level for _, level in sources["s"]] == pin_levels
    assert [level for _, level in sources["sn"]] == partner_levels
    assert [time for time, _ in sources["s"]] == pytest.approx(times, rel=1e-8)
    assert [time for time, _ in sources["sn"]] == pytest.approx(times, rel=1e-8)
    assert [level for _, level in sources["d"]] == [VDD, VDD]
    assert "wrdata point0000.txt v(s) v(y) i(vs) i(vvpwr) i(vvpb)" in text


def test_deck_refuses_a_partner_outside_the_side_state(tmp_path):
    job = spice.Step("S", "Y", (("D", 1), ("SN", 1)), 60 * PS, 2e-15, True, 1e-9, ("Q",))
    with pytest.raises(spice.SimulationError, match="partner Q") as error:
        pair_deck(tmp_path, job)
    print(f"refused: {error.value}")


def test_pair_step_keeps_the_key_of_a_single_step():
    single = spice.Step("S", "Y", (("D", 1), ("SN", 1)), 60 * PS, 2e-15, True, 1e-9)
    paired = spice.Step("S", "Y", (("D", 1), ("SN", 1)), 60 * PS, 2e-15, True, 1e-9, ("SN",))
    print(f"key {paired.key}")
    assert paired.key == single.key and len(paired.key) == 6


# steps planned from the arcs

def test_screen_ramps_carry_the_partners():
    arcs = [arc for arc in select_arcs().values() if arc.pin in ("Z", "X", "A")]
    jobs = characterise.screen_jobs(arcs, characterise.screen_points(bsel.LOADS))
    partners = {(job.pin, job.partners) for job in jobs}
    print(f"{len(jobs)} screen ramps, pins and partners {sorted(partners)}")
    assert partners == {("Z", ("ZN",)), ("X", ("X2",)), ("A", ())}
    assert len(jobs) == 3 * 2 * (8 + 4 + 4)


# energy shares of a pair step

def test_moved_counts_the_outputs_of_the_pair_step():
    cell = CellLogic("SWAP_T", ["S", "SN", "D"], {"Y": "S & D", "W": "SN"}, "S ^ SN")
    counts = {value: characterise.moved(cell, "S", (("D", value), ("SN", 1))) for value in (0, 1)}
    print(f"outputs moved by S with SN: {counts}")
    assert counts == {0: 1, 1: 2}
    assert characterise.moved(select_logic(), "Z", (("A", 1), ("AM", 0), ("NEG", 0), ("X", 1), ("X2", 0),
                                                      ("ZN", 1))) == 1


def test_moved_refuses_a_side_state_without_a_legal_step():
    side = (("A", 1), ("AM", 0), ("NEG", 0), ("X", 0), ("X2", 0), ("ZN", 1))
    with pytest.raises(LogicError, match="no legal step of Z") as error:
        characterise.moved(select_logic(), "Z", side)
    print(f"refused: {error.value}")
