"""Double-height template limits and frame"""

import klayout.db as db
import pytest

from conftest import INVERTER_PORTS, inverter_cell, new_layout
from jetboothtile.cells import CELLS
from jetboothtile.tech import LAYERS, RULES, dbu
from jetboothtile.template import HEIGHT, ROW, SITE_WIDTH, SUPPLY_PORTS, Cell

PORTS = [port for port, _ in INVERTER_PORTS]
SUPPLY_PORTS = {"VPWR", "VGND", "VPB", "VNB"}


def blank(sites=4, ports=SUPPLY_PORTS):
    return Cell(new_layout(), "T", sites, ports)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def labels(layout, cell, name):
    layer = layout.layer(*LAYERS[name])
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in cell.shapes(layer).each()
            if shape.is_text()]


# limits

@pytest.mark.parametrize("sites", [0, -1, 1.5, "2"])
def test_cell_needs_a_positive_whole_number_of_sites(sites):
    with pytest.raises(ValueError, match="sites"):
        blank(sites)


@pytest.mark.parametrize("column", [0, 2, 4, -1])
def test_island_on_an_even_or_negative_column_is_refused(column):
    with pytest.raises(ValueError, match="odd column"):
        blank().island(0, "n", column, ["VGND", "Y"], ["A"], 0.42)


def test_nfet_too_wide_for_the_gate_contacts_is_refused():
    with pytest.raises(ValueError, match="nfet width"):
        blank().island(0, "n", 1, ["VGND", "Y"], ["A"], 0.69)


def test_widest_nfet_is_drawn():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.68)
    cell.finish()


def test_pfet_too_wide_for_the_gate_contacts_is_refused():
    with pytest.raises(ValueError, match="pfet width"):
        blank().island(1, "p", 1, ["VPWR", "Y"], ["A"], 1.03)


def test_widest_pfet_is_drawn():
    cell = blank()
    cell.island(1, "p", 1, ["VPWR", "Y"], ["A"], 0.975)
    cell.finish()


def test_pfet_too_wide_for_the_gate_contacts_is_refused():
    with pytest.raises(ValueError, match="no room for the gate contacts"):
        blank().island(0, "p", 1, ["VPWR", "Y"], ["A"], 0.98)


def test_island_under_the_model_width_is_refused():
    with pytest.raises(ValueError, match="width"):
        blank().island(0, "n", 1, ["VGND", "Y"], ["A"], 0.41)


def test_island_bad_kind_is_refused():
    with pytest.raises(ValueError, match="kind"):
        blank().island(0, "x", 1, ["VGND", "Y"], ["A"], 0.42)


def test_island_needs_one_more_net_than_gates():
    with pytest.raises(ValueError, match="gates need"):
        blank().island(0, "n", 1, ["VGND", "Y"], ["A", "B"], 0.42)


def test_gate_column_with_two_nets_is_refused():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 1, ["VPWR", "Y"], ["B"], 0.42)
    with pytest.raises(ValueError, match="has gates"):
        cell.finish()


def test_join_of_a_column_with_gates_in_one_half_only_is_refused():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 1, ["VPWR", "Y"], ["A"], 0.42)
    cell.join(2)
    with pytest.raises(ValueError, match="both halves"):
        cell.finish()


def test_join_of_two_different_gate_nets_is_refused():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(1, "n", 1, ["VGND", "Y"], ["B"], 0.42)
    cell.join(2)
    with pytest.raises(ValueError, match="joins"):
        cell.finish()


def test_pin_on_a_non_port_is_refused():
    cell = blank()
    cell.li(0, (3, 1), (3, 6))
    with pytest.raises(ValueError, match="not a port"):
        cell.pin("Z", 0, 3, 4)


def test_contact_on_a_column_without_gate_is_refused():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    with pytest.raises(ValueError, match="no gate"):
        cell.contact(0, 4)


def test_wire_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="bends off the grid"):
        blank().li(0, (1, 1), (3, 3))


def test_shape_past_the_cell_side_is_refused():
    cell = blank(sites=2)
    cell.li(0, (1, 2), (3, 2))
    with pytest.raises(ValueError, match="past the cell's sides"):
        cell.finish()


def test_contact_on_track_4_beside_a_wide_pfet_is_refused():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 1, ["VPWR", "Y"], ["A"], 0.64)
    with pytest.raises(ValueError, match="lies within"):
        cell.contact(0, 2, 4)
        cell.finish()


def test_island_starting_on_the_last_column_of_another_is_refused():
    cell = blank(sites=8)
    cell.island(0, "n", 1, ["VGND", "Y", "Z"], ["A", "B"], 0.42)
    with pytest.raises(ValueError):
        cell.island(0, "n", 5, ["W", "VGND"], ["C"], 0.42)
        cell.finish()


def test_contact_on_track_4_beside_a_narrow_pfet_keeps_its_spacing():
    cell = blank()
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.island(0, "p", 1, ["VPWR", "Y"], ["A"], 0.635)
    cell.contact(0, 2, 4)
    drawn = cell.finish()
    layout = cell.layout
    gate_contacts = region(layout, drawn, "licon1") & region(layout, drawn, "npc")
    diff = region(layout, drawn, "diff")
    assert not gate_contacts.is_empty()
    assert gate_contacts.separation_check(diff, dbu(RULES["licon.poly_pdiff_space"])).is_empty()


@pytest.mark.parametrize("kind, width", [
    ("n", 0.42), ("n", 0.62),
    ("n", 0.63),
    ("n", 0.68),
    ("p", 0.42), ("p", 0.62),
    ("p", 0.63),
    ("p", 0.70),
    ("p", 0.71), ("p", 0.96),
    ("p", 0.97),
    ("p", 0.975),
])
def test_signal_diffusion_li1_keeps_its_space_from_the_rails(kind, width):
    cell = blank()
    for half in (0, 1):
        cell.island(half, kind, 1, ["S", "D"], ["G"], width)
    drawn = cell.finish()
    wires = region(cell.layout, drawn, "li1")
    assert wires.space_check(dbu(RULES["li1.space"])).is_empty()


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
    signals = {name for name, _ in ports} - SUPPLY_PORTS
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
    column = dbu(0.17 + 0.34 * 2)
    crossing = poly.interacting(db.Region(db.Box(column - 1, dbu(ROW) - 1, column + 1, dbu(ROW) + 1)))
    assert crossing.count() == 1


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


def test_island_two_columns_after_another_is_drawn():
    cell = blank(sites=8)
    cell.island(0, "n", 1, ["VGND", "Y", "Z"], ["A", "B"], 0.42)
    cell.island(0, "n", 7, ["W", "VGND"], ["C"], 0.42)
    cell.finish()


def test_port_without_a_pin_is_refused():
    cell = blank(ports=PORTS)
    cell.island(0, "n", 1, ["VGND", "Y"], ["A"], 0.42)
    cell.contact(0, 2)
    cell.pin("A", 0, 2, 3)
    with pytest.raises(ValueError, match="ports Y have no pin"):
        cell.finish()
