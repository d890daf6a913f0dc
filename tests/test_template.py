"""Double-height template limits and frame"""

import klayout.db as db
import pytest

from conftest import INVERTER_PORTS, inverter_cell, new_layout
from jetboothtile.cells import CELLS
from jetboothtile.tech import LAYERS, RULES, dbu
from jetboothtile.template import (CONTACTED_PITCH, DIFF_EDGE, END_CONTACT, GATE_EDGE, HEIGHT, ROW, ROWS,
                                   SITE_WIDTH, STACKED_PITCH, STAGGERED_PITCH, SUPPLY_PORTS, Cell)

# Each case at a limit is held to the rule concerned by a region check on the drawn cell. These are not
# the kit's full decks, which sign-off runs on the library's real cells.

PORTS = [port for port, _ in INVERTER_PORTS]


def blank(sites=4, ports=SUPPLY_PORTS):
    return Cell(new_layout(), "T", sites, ports)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def drawn(cell, name):
    return region(cell.layout, cell.cell, name)


def labels(layout, cell, name):
    layer = layout.layer(*LAYERS[name])
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(layer).each()
            if shape.is_text()]


def at_limit(check, limit):
    """True where a width, space or separation check passes at limit and fails 5 nm past it."""
    return check(dbu(limit)).is_empty() and not check(dbu(limit) + 5).is_empty()


def gate_contacts(cell):
    return drawn(cell, "licon1") - drawn(cell, "diff")


def diff_contacts(cell):
    return drawn(cell, "licon1") & drawn(cell, "diff")


# cells at the limits

def staggered_pair(pitch=0.43, rows=("low", "high"), widths=(0.445, 0.74)):
    """Gates A and B across a contacted node, the pad of A in the first row and of B in the second."""
    cell = blank()
    second = round(0.6 + pitch, 3)
    cell.island(0, "n", 0.6, ["VGND", "Y", "VGND"], ["A", "B"], widths[0], [pitch])
    cell.island(0, "p", 0.6, ["P", "VPWR", "Q"], ["A", "B"], widths[1], [pitch])
    cell.contact(0, 0.6, rows[0])
    cell.contact(0, second, rows[1])
    return cell


def pads_side_by_side(offset):
    """An nfet gate and a pfet gate offset in x, both with pads in the mid row."""
    cell = blank()
    second = round(0.6 + offset, 3)
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", second, ["VPWR", "Z"], ["B"], 0.42)
    cell.contact(0, 0.6)
    cell.contact(0, second)
    return cell


def pad_beside_join(pitch):
    """Gate B stacked on A and joined to the upper half, so its poly runs past the pad of A."""
    cell = blank()
    second = round(0.6 + pitch, 3)
    cell.island(0, "n", 0.6, ["VGND", "~s", "Y"], ["A", "B"], 0.42, [pitch])
    cell.island(1, "n", second, ["VGND", "Z"], ["B"], 0.42)
    cell.contact(0, 0.6)
    cell.contact(1, second)
    cell.join(second)
    return cell


def stacked_pair(pitch):
    """Gates A and B across an uncontacted node, B reaching its pad through a bridge in the low row.

    The pad of A sits in the high row, above the top of the bridge by more than a poly space, so the
    two gates can keep the stacked pitch.
    """
    cell = blank()
    second = round(0.55 + pitch, 3)
    cell.island(0, "n", 0.55, ["VGND", "~s", "Y"], ["A", "B"], 0.42, [pitch])
    cell.island(0, "p", 1.34, ["VPWR", "Z"], ["B"], 0.42)
    cell.bridge(0, second, 1.34, "low")
    cell.contact(0, 0.55, "high")
    cell.contact(0, 1.34, "low")
    return cell


def single_gate(x, ends=(0.215, 0.215), sites=4, row="mid", width=0.42, kind="n"):
    cell = blank(sites)
    supply = "VGND" if kind == "n" else "VPWR"
    cell.island(0, kind, x, [supply, "Y"], ["A"], width, ends=ends)
    cell.contact(0, x, row)
    return cell


def flipped_pair(cell, side):
    """A parent holding cell and a copy of it mirrored in x, abutted on side."""
    layout = cell.layout
    parent = layout.create_cell("PAIR")
    width = dbu(cell.width)
    parent.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans()))
    shift = 0 if side == "left" else 2 * width
    parent.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(db.Trans.M90, shift, 0)))
    return parent


# limits of the grid

def test_grid_constants():
    assert (CONTACTED_PITCH, STAGGERED_PITCH, STACKED_PITCH) == (0.48, 0.43, 0.36)
    assert (END_CONTACT, GATE_EDGE, DIFF_EDGE) == (0.215, 0.495, 0.135)
    assert ROWS == {"low": 0.955, "mid": 1.19, "high": 1.425}


# pad to other poly

def test_pad_0_205_from_another_pad_is_refused():
    cell = pads_side_by_side(0.475)
    with pytest.raises(ValueError, match="gate pad lies within 0.21 um of other poly"):
        cell.finish()


def test_pad_0_21_from_another_pad_is_drawn():
    cell = pads_side_by_side(0.48)
    cell.finish()
    assert at_limit(drawn(cell, "poly").space_check, RULES["poly.space"])


def test_pad_beside_a_gate_at_a_stacked_pitch_of_0_41_is_refused():
    cell = pad_beside_join(0.41)
    with pytest.raises(ValueError, match="gate pad lies within 0.21 um of other poly"):
        cell.finish()


def test_pad_beside_a_gate_at_a_stacked_pitch_of_0_42_is_drawn():
    cell = pad_beside_join(0.42)
    cell.finish()
    assert at_limit(drawn(cell, "poly").space_check, RULES["poly.space"])


# staggered pads at the contacted pitch

def test_staggered_pair_with_pads_in_the_low_and_high_rows_is_drawn():
    cell = staggered_pair()
    cell.finish()
    assert drawn(cell, "poly").space_check(dbu(RULES["poly.space"])).is_empty()


@pytest.mark.parametrize("row", ["low", "mid", "high"])
def test_staggered_pair_with_both_pads_in_one_row_is_refused(row):
    cell = staggered_pair(rows=(row, row), widths=(0.42, 0.42))
    with pytest.raises(ValueError, match="gate pad lies within 0.21 um of other poly"):
        cell.finish()


def test_staggered_nfet_of_0_45_under_a_low_row_pad_is_refused():
    cell = staggered_pair(widths=(0.45, 0.74))
    with pytest.raises(ValueError, match="row low of half 0 lies within 0.19 um of n diffusion"):
        cell.finish()


def test_staggered_pfet_of_0_745_over_a_high_row_pad_is_refused():
    cell = staggered_pair(widths=(0.445, 0.745))
    with pytest.raises(ValueError, match="row high of half 0 lies within 0.235 um of p diffusion"):
        cell.finish()


def test_staggered_pair_at_the_width_caps_keeps_the_pads_off_the_diffusion():
    cell = staggered_pair(widths=(0.445, 0.74))
    cell.finish()
    pads = gate_contacts(cell)
    diff = drawn(cell, "diff")
    assert at_limit(lambda space: pads.separation_check(diff & drawn(cell, "nsdm"), space),
                    RULES["licon.poly_diff_space"])
    assert at_limit(lambda space: pads.separation_check(diff & drawn(cell, "psdm"), space),
                    RULES["licon.poly_pdiff_space"])


# contacted pitch

def test_contacted_pitch_off_the_10_nm_grid_is_refused():
    with pytest.raises(ValueError, match="pitch 0.425 um is off the 10 nm grid"):
        staggered_pair(pitch=0.425)


def test_contacted_pitch_of_0_42_is_refused():
    with pytest.raises(ValueError, match="contacted gate pitch 0.42 um across Y is under 0.43 um"):
        staggered_pair(pitch=0.42)


def test_contacted_pitch_of_0_43_keeps_the_contacts_off_the_gates():
    cell = staggered_pair(pitch=0.43)
    cell.finish()
    contacts = diff_contacts(cell)
    assert at_limit(lambda space: drawn(cell, "poly").separation_check(contacts, space),
                    RULES["licon.gate_space"])


# stacked pitch

def test_stacked_pitch_of_0_35_is_refused():
    with pytest.raises(ValueError, match="stacked gate pitch 0.35 um across ~s is under 0.36 um"):
        stacked_pair(0.35)


def test_stacked_pitch_of_0_36_is_drawn():
    cell = stacked_pair(0.36)
    cell.finish()
    assert at_limit(drawn(cell, "poly").space_check, RULES["poly.space"])


# end contacts

def test_end_contact_0_21_from_its_gate_is_refused():
    with pytest.raises(ValueError, match="end contact 0.21 um from its gate is under 0.215 um"):
        single_gate(0.6, ends=(0.21, 0.215))


def test_end_contact_0_215_from_its_gate_is_drawn():
    cell = single_gate(0.6, ends=(0.215, 0.34))
    cell.finish()
    contacts = diff_contacts(cell)
    assert at_limit(lambda space: drawn(cell, "poly").separation_check(contacts, space),
                    RULES["licon.gate_space"])


# cell sides

@pytest.mark.parametrize("side", ["left", "right"])
def test_outer_gate_0_49_from_the_side_is_refused(side):
    cell = blank()
    x = 0.49 if side == "left" else round(cell.width - 0.49, 3)
    with pytest.raises(ValueError, match="lies 0.49 um from the cell edge, under 0.495 um"):
        cell.island(0, "n", x, ["VGND", "Y"], ["A"], 0.42)


@pytest.mark.parametrize("side", ["left", "right"])
def test_outer_gate_0_495_from_the_side_keeps_its_space_across_a_flipped_junction(side):
    x = 0.495 if side == "left" else round(4 * SITE_WIDTH - 0.495, 3)
    cell = single_gate(x)
    cell.finish()
    pair = flipped_pair(cell, side)
    assert at_limit(region(cell.layout, pair, "diff").space_check, RULES["diff.space"])


def test_diffusion_0_13_from_the_side_is_refused():
    with pytest.raises(ValueError, match="comes within 0.135 um of the cell edge"):
        single_gate(0.56, ends=(0.285, 0.215))


def test_diffusion_0_135_from_the_side_keeps_its_space_across_a_flipped_junction():
    cell = single_gate(0.56, ends=(0.28, 0.215))
    cell.finish()
    pair = flipped_pair(cell, "left")
    assert at_limit(region(cell.layout, pair, "diff").space_check, RULES["diff.space"])


# neighbouring islands

def two_islands(second):
    cell = blank(sites=5)
    cell.island(0, "n", 0.55, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "n", second, ["VGND", "Z"], ["B"], 0.42)
    cell.contact(0, 0.55)
    cell.contact(0, second)
    return cell


def test_islands_0_265_apart_are_refused():
    with pytest.raises(ValueError, match="lies within 0.27 um of the one"):
        two_islands(1.535)


def test_islands_0_27_apart_are_drawn():
    cell = two_islands(1.54)
    cell.finish()
    assert at_limit(drawn(cell, "diff").space_check, RULES["diff.space"])


# widths

def test_nfet_too_wide_for_the_pad_rows_is_refused():
    with pytest.raises(ValueError, match="nfet width 0.685 um leaves no room"):
        blank().island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.685)


def test_pfet_too_wide_for_the_pad_rows_is_refused():
    with pytest.raises(ValueError, match="pfet width 0.98 um leaves no room"):
        blank().island(0, "p", 0.6, ["VPWR", "Y"], ["A"], 0.98)


@pytest.mark.parametrize("kind, width, rule", [("n", 0.68, "licon.poly_diff_space"),
                                               ("p", 0.975, "licon.poly_pdiff_space")])
def test_widest_fet_keeps_a_mid_row_pad_off_its_diffusion(kind, width, rule):
    cell = single_gate(0.6, kind=kind, width=width)
    cell.finish()
    pads = gate_contacts(cell)
    assert at_limit(lambda space: pads.separation_check(drawn(cell, "diff"), space), RULES[rule])


def test_island_under_the_model_width_is_refused():
    with pytest.raises(ValueError, match="width 0.41 um is under"):
        blank().island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.41)


@pytest.mark.parametrize("kind, width", [("n", 0.42), ("n", 0.63), ("n", 0.645),
                                         ("n", 0.65), ("n", 0.68),
                                         ("p", 0.42), ("p", 0.7), ("p", 0.84), ("p", 0.975)])
def test_source_and_drain_li1_keeps_its_space_from_the_rails_and_pads(kind, width):
    cell = blank()
    for half in (0, 1):
        cell.island(half, kind, 0.6, [f"S{half}", f"D{half}"], ["G"], width)
    cell.contact(0, 0.6)
    cell.join(0.6)
    cell.finish()
    assert drawn(cell, "li1").space_check(dbu(RULES["li1.space"])).is_empty()


# garbled input

@pytest.mark.parametrize("sites", [0, -1, 1.5, "2"])
def test_cell_needs_a_positive_whole_number_of_sites(sites):
    with pytest.raises(ValueError, match="sites"):
        blank(sites)


def test_island_in_a_third_half_is_refused():
    with pytest.raises(ValueError, match="half must be 0 or 1"):
        blank().island(2, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)


def test_island_bad_kind_is_refused():
    with pytest.raises(ValueError, match="kind"):
        blank().island(0, "x", 0.6, ["VGND", "Y"], ["A"], 0.42)


def test_island_needs_one_more_net_than_gates():
    with pytest.raises(ValueError, match="2 gates need 3 source and drain nets"):
        blank().island(0, "n", 0.6, ["VGND", "Y"], ["A", "B"], 0.42)


def test_island_needs_one_pitch_fewer_than_gates():
    with pytest.raises(ValueError, match="2 gates need 1 pitches"):
        blank().island(0, "n", 0.6, ["VGND", "Y", "VGND"], ["A", "B"], 0.42, [0.48, 0.48])


@pytest.mark.parametrize("nets", [["~a", "Y"], ["VGND", "~a"]])
def test_island_ending_in_an_uncontacted_node_is_refused(nets):
    with pytest.raises(ValueError, match="must end in contacted columns"):
        blank().island(0, "n", 0.6, nets, ["A"], 0.42)


def test_bridge_between_gates_of_two_nets_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y", "VGND"], ["A", "B"], 0.42)
    with pytest.raises(ValueError, match=r"a bridge cannot tie gates \['A', 'B'\]"):
        cell.bridge(0, 0.6, 1.08)


def test_bridge_to_no_gate_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    with pytest.raises(ValueError, match="no gate at x 1.08 um"):
        cell.bridge(0, 0.6, 1.08)


@pytest.mark.parametrize("row", ["top", "MID", 1.19])
def test_contact_in_an_unknown_row_is_refused(row):
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    with pytest.raises(ValueError, match="pad row must be one of low, mid, high"):
        cell.contact(0, 0.6, row)


def test_bridge_in_an_unknown_row_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y", "VGND"], ["A", "A"], 0.42)
    with pytest.raises(ValueError, match="pad row must be one of"):
        cell.bridge(0, 0.6, 1.08, "top")


def test_contact_where_there_is_no_gate_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    with pytest.raises(ValueError, match="no gate, bridge, join or jumper at x 0.8 um"):
        cell.contact(0, 0.8)


def test_second_pad_on_one_gate_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.contact(0, 0.6)
    with pytest.raises(ValueError, match="has a pad already"):
        cell.contact(0, 0.6, "high")


def test_gate_column_with_two_nets_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 0.6, ["VPWR", "Y"], ["B"], 0.42)
    with pytest.raises(ValueError, match=r"has nets \['A', 'B'\]"):
        cell.finish()


def test_join_of_a_gate_in_one_half_only_is_refused():
    cell = single_gate(0.6)
    cell.join(0.6)
    with pytest.raises(ValueError, match="no gate in both halves"):
        cell.finish()


def test_join_of_two_different_gate_nets_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.island(1, "n", 0.6, ["VGND", "Z"], ["B"], 0.42)
    cell.join(0.6)
    with pytest.raises(ValueError, match="ties A to B"):
        cell.finish()


def test_pin_on_a_non_port_is_refused():
    cell = blank()
    with pytest.raises(ValueError, match="Z is not a port"):
        cell.pin("Z", 0, 0.85, 1.19)


@pytest.mark.parametrize("x, y", [(0.8, 1.19), (0.85, 1.2), (0.6, 0.955)])
def test_pin_off_the_track_grid_is_refused(x, y):
    cell = blank(ports=PORTS)
    with pytest.raises(ValueError, match="off the 0.34 um track grid"):
        cell.pin("A", 0, x, y)


def test_wire_off_the_axes_is_refused():
    with pytest.raises(ValueError, match="bends off the axes"):
        blank().li(0, (0.5, 0.5), (1.0, 1.0))


def test_shape_past_the_cell_side_is_refused():
    cell = blank(sites=2)
    cell.li(0, (0.5, 1.19), (1.0, 1.19))
    with pytest.raises(ValueError, match="past the cell's sides"):
        cell.finish()


def test_port_without_a_pin_is_refused():
    cell = blank(ports=PORTS)
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.contact(0, 0.6)
    cell.pin("A", 0, 0.51, 1.19)
    with pytest.raises(ValueError, match="ports Y have no pin"):
        cell.finish()


# connectivity

def inverter_pair(output_n="Y", output_p="Y", wired=True):
    """An nfet and a pfet on gate A, their output columns tied by li1 where wired."""
    cell = blank()
    n = cell.island(0, "n", 0.6, ["VGND", output_n], ["A"], 0.42)
    p = cell.island(0, "p", 0.6, ["VPWR", output_p], ["A"], 0.84)
    cell.contact(0, 0.6)
    if wired:
        cell.li(0, (0.815, n.rows[0]), (0.815, p.rows[-1]))
    return cell


def test_inverter_pair_with_matching_names_is_drawn():
    inverter_pair().finish()


def test_columns_named_apart_but_joined_by_li1_are_refused():
    cell = inverter_pair(output_p="W")
    with pytest.raises(ValueError, match="one drawn net joins W at the p column.*; Y at the n column"):
        cell.finish()


def test_one_name_on_two_unconnected_columns_is_refused():
    cell = inverter_pair(wired=False)
    with pytest.raises(ValueError, match="Y is drawn in 2 pieces"):
        cell.finish()


def test_signal_column_strapped_to_the_rail_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Z"], ["A"], 0.42)
    cell.contact(0, 0.6)
    cell.li(0, (0.815, 0.0), (0.815, 0.42))
    with pytest.raises(ValueError, match="one drawn net joins VGND at the n column at x 0.385 um.*; Z at"):
        cell.finish()


def test_gate_without_pad_or_join_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    with pytest.raises(ValueError, match=r"n gate at x 0.6 um of half 0 \(A\) reaches no contact"):
        cell.finish()


def test_pin_on_the_wrong_net_is_refused():
    cell = Cell(new_layout(), "WRONG_PIN", 4, PORTS)
    n = cell.island(0, "n", 0.85, ["VGND", "Y"], ["A"], 0.42, ends=(0.215, 0.34))
    p = cell.island(0, "p", 0.85, ["VPWR", "Y"], ["A"], 0.84, ends=(0.215, 0.34))
    cell.li(0, (1.19, n.rows[0]), (1.19, p.rows[-1]))
    cell.contact(0, 0.85)
    cell.pin("A", 0, 1.19, 1.53)
    cell.pin("Y", 0, 1.19, 1.19)
    with pytest.raises(ValueError, match=r"one drawn net joins A at the pin at x 1.19, y 1.53 um.*; Y at"):
        cell.finish()


def test_two_ports_shorted_by_li1_are_refused():
    cell = inverter_cell(new_layout(), "SHORTED")
    cell.li(0, (0.85, 1.19), (1.19, 1.19))
    with pytest.raises(ValueError, match="one drawn net joins A at .*; Y at"):
        cell.finish()


# poly, pins and supplies in the wrong place

def test_pin_on_bare_ground_is_refused():
    cell = Cell(new_layout(), "BARE_PIN", 4, PORTS)
    cell.island(0, "n", 0.85, ["VGND", "Z"], ["A"], 0.42)
    cell.contact(0, 0.85)
    cell.pin("A", 0, 0.85, 1.19)
    cell.pin("Y", 1, 1.19, 1.19)
    with pytest.raises(ValueError, match="touches no li1"):
        cell.finish()


def test_bridge_across_a_wide_nfet_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y", "VGND"], ["A", "A"], 0.68)
    cell.bridge(0, 0.6, 1.08, "low")
    cell.contact(0, 0.6)
    with pytest.raises(ValueError, match="bridge .* runs within 0.075 um"):
        cell.finish()


def test_join_through_another_island_is_refused():
    cell = blank(sites=5)
    cell.island(0, "n", 1.0, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 0.57, ["VPWR", "~m", "Z"], ["B", "C"], 0.42, [0.86])
    cell.island(1, "n", 1.0, ["VGND", "W"], ["A"], 0.42)
    cell.contact(1, 1.0)
    cell.contact(0, 0.57, "high")
    cell.contact(0, 1.43, "high")
    cell.join(1.0)
    with pytest.raises(ValueError, match="join at x 1.000 um .* runs within 0.075 um"):
        cell.finish()


def crossing(p_left):
    """An nfet in the upper half whose gate crosses the rail at x 1.1 um to a lone pad in the lower
    half, beside a pfet of the lower half whose gate is at p_left (its diffusion ends 0.36 um past it)."""
    cell = blank(sites=6)
    cell.island(1, "n", 1.1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", p_left, ["VPWR", "Z"], ["B"], 0.42)
    cell.contact(0, p_left, "high")
    cell.join(1.1)
    cell.contact(0, 1.1, "low")
    return cell


def test_join_to_a_lone_pad_carries_the_gate_across():
    cell = crossing(0.59)
    cell.finish()
    poly = drawn(cell, "poly")
    column = poly.interacting(db.Region(db.Box(dbu(1.09), dbu(0.955), dbu(1.11), dbu(5.0))))
    print(f"poly at x 1.1: {column}")
    assert column.count() == 1 and column.bbox().bottom <= dbu(0.955) and column.bbox().top >= dbu(5.0)


def test_join_to_a_lone_pad_through_p_diffusion_is_refused():
    cell = crossing(0.60)
    with pytest.raises(ValueError, match="join at x 1.100 um .* runs within 0.075 um"):
        cell.finish()


def test_pad_on_a_join_with_no_gate_across_is_refused():
    cell = blank()
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.join(1.2)
    with pytest.raises(ValueError, match="no gate, bridge, join or jumper at x 1.2 um of half 1"):
        cell.contact(1, 1.2)


@pytest.mark.parametrize("kind, supply", [("p", "VGND"), ("n", "VPWR")])
def test_supply_of_the_other_kind_is_refused(kind, supply):
    with pytest.raises(ValueError, match=f"cannot be on {supply}"):
        blank().island(0, kind, 0.6, [supply, "Z"], ["A"], 0.42)


# frame

def check_frame(layout, cell, sites):
    width = dbu(sites * SITE_WIDTH)

    # check the outline is whole sites
    outline = region(layout, cell, "prBoundary")
    assert (outline ^ db.Region(db.Box(0, 0, width, dbu(HEIGHT)))).is_empty()
    assert width % dbu(SITE_WIDTH) == 0

    # check the met1 and li1 rails
    rails = sorted((box.center().y, box.height()) for box in
                   (shape.box for shape in cell.shapes(layout.layer(*LAYERS["met1"])).each())
                   if box.left == 0 and box.right == width)
    assert rails == [(0, dbu(0.48)), (dbu(ROW), dbu(0.48)), (dbu(HEIGHT), dbu(0.48))]
    names = sorted((y, text) for text, x, y in labels(layout, cell, "met1.label"))
    assert names == [(0, "VGND"), (dbu(ROW), "VPWR"), (dbu(HEIGHT), "VGND")]
    li_rails = sorted(box.center().y for box in
                      (shape.box for shape in cell.shapes(layout.layer(*LAYERS["li1"])).each())
                      if box.left == 0 and box.right == width and box.height() == dbu(0.17))
    assert li_rails == [0, dbu(ROW), dbu(HEIGHT)]

    # check the nwell is centred on VPWR
    well = region(layout, cell, "nwell")
    assert well.count() == 1
    box = well.bbox()
    assert box.left == 0 and box.right == width
    assert box.bottom + box.top == 2 * dbu(ROW)
    assert box.bottom > 0 and box.top < dbu(HEIGHT)

    # check the marker covers the cell
    assert (region(layout, cell, "areaid.standardc") ^ outline).is_empty()

    # check nothing is drawn above met1
    for name in ("via", "met2", "via2", "met3", "via3", "met4"):
        assert region(layout, cell, name).is_empty(), name


def check_pins(layout, cell, ports):
    found = labels(layout, cell, "li1.label")
    wires = region(layout, cell, "li1")
    for text, x, y in found:
        assert (x - dbu(0.17)) % dbu(0.34) == 0, f"{text} at x {x} nm is off the 0.34 um grid"
        assert (y - dbu(0.17)) % dbu(0.34) == 0, f"{text} at y {y} nm is off the 0.34 um grid"
        assert wires.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, \
            f"{text} at {x}, {y} nm has no li1"
    signals = {name for name, _ in ports} - set(SUPPLY_PORTS)
    assert signals <= {text for text, _, _ in found}, "a signal port has no access point"


def test_test_cell_frame(inverter):
    layout, cell, ports = inverter
    check_frame(layout, cell, 4)
    check_pins(layout, cell, ports)


@pytest.mark.parametrize("sites", [1, 2, 7])
def test_empty_cell_frame(sites):
    cell = blank(sites)
    check_frame(cell.layout, cell.finish(), sites)


def test_join_runs_poly_across_the_vpwr_rail(inverter):
    layout, cell, _ = inverter
    poly = region(layout, cell, "poly")
    x = dbu(0.85)
    crossing = poly.interacting(db.Region(db.Box(x - 1, dbu(ROW) - 1, x + 1, dbu(ROW) + 1)))
    assert crossing.count() == 1
    assert crossing.bbox().bottom < dbu(ROWS["mid"]) and crossing.bbox().top > dbu(HEIGHT - ROWS["mid"])


def test_upper_half_is_mirrored():
    layout = new_layout()
    cell = inverter_cell(layout, sites=4).finish()
    diff = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region(layout, cell, "diff").each())
    mirrored = sorted((dbu(HEIGHT) - top, dbu(HEIGHT) - bottom) for bottom, top in diff)
    assert diff == mirrored


@pytest.mark.parametrize("name", sorted(CELLS))
def test_registered_cell_frame(name):
    module = CELLS[name]
    layout = new_layout()
    cell = module.draw(layout)
    sites = round(cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"])).width() / dbu(SITE_WIDTH))
    check_frame(layout, cell, sites)
    check_pins(layout, cell, module.PORTS)


def jumped(p_left):
    """A jumper at x 1.1 um between a pad in each half, beside a pfet of the lower half whose gate is at
    p_left (its diffusion ends 0.36 um past it)."""
    cell = blank(sites=6)
    cell.island(0, "p", p_left, ["VPWR", "Z"], ["B"], 0.42)
    cell.contact(0, p_left, "high")
    cell.jumper(1.1)
    cell.contact(0, 1.1, "low")
    cell.contact(1, 1.1, "low")
    return cell


def test_jumper_carries_a_net_between_its_pads():
    cell = jumped(0.59)
    cell.finish()
    column = drawn(cell, "poly").interacting(db.Region(db.Box(dbu(1.09), dbu(0.955), dbu(1.11), dbu(HEIGHT - 0.955))))
    print(f"poly at x 1.1: {column}")
    assert column.count() == 1
    assert column.bbox().bottom <= dbu(0.955) and column.bbox().top >= dbu(HEIGHT - 0.955)


def test_jumper_through_p_diffusion_is_refused():
    cell = jumped(0.60)
    with pytest.raises(ValueError, match="jumper at x 1.100 um .* runs within 0.075 um"):
        cell.finish()


def test_jumper_with_a_pad_in_one_half_is_refused():
    cell = blank(sites=6)
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.contact(0, 0.6)
    cell.jumper(1.6)
    cell.contact(0, 1.6, "low")
    with pytest.raises(ValueError, match="jumper at x 1.600 um needs a pad in both halves"):
        cell.finish()


def test_jumper_on_a_gate_is_refused():
    cell = blank(sites=6)
    cell.island(0, "n", 0.6, ["VGND", "Y"], ["A"], 0.42)
    cell.jumper(0.6)
    cell.contact(0, 0.6)
    cell.contact(1, 0.6)
    with pytest.raises(ValueError, match="jumper at x 0.600 um runs through a gate"):
        cell.finish()
