"""PCell limits and geometry"""

import klayout.db as db
import pytest

from jetboothtile.pcells import Canvas, fet, tap, via_stack
from jetboothtile.pcells.fet import licon_rows
from jetboothtile.tech import LAYERS, dbu


def new_canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TEST")
    return Canvas(layout, cell)


def boxes(canvas, name):
    layer = canvas.layout.layer(*LAYERS[name])
    return [shape.box for shape in canvas.cell.shapes(layer).each()]


def corners(canvas, name):
    """Boxes on one layer as sorted (left, bottom, right, top) in nm."""
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes(canvas, name))


def counts(canvas):
    """Shapes on every layer that holds any."""
    found = {name: len(boxes(canvas, name)) for name in LAYERS}
    return {name: count for name, count in found.items() if count}


def in_nm(rows):
    return [dbu(row) for row in rows]


# fet limits

@pytest.mark.parametrize("width", [0.415, 0.41])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_fet_width_under_minimum_is_refused(kind, width):
    with pytest.raises(ValueError, match="under the 0.42 um"):
        fet(new_canvas(), kind, 0.5, 0.5, width, 1)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_fet_minimum_width_is_drawn(kind):
    canvas = new_canvas()
    fet(canvas, kind, 0.5, 0.5, 0.42, 1)

    # diffusion from y 0.5 to 0.92, ends 0.145 outside the columns at 0.5 and 1.18
    assert corners(canvas, "diff") == [(355, 500, 1325, 920)]


def test_fet_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="grid"):
        fet(new_canvas(), "n", 0.5, 0.5, 0.4225, 1)


def test_fet_width_on_the_grid_is_drawn():
    canvas = new_canvas()
    fet(canvas, "n", 0.5, 0.5, 0.425, 1)
    assert corners(canvas, "diff") == [(355, 500, 1325, 925)]


@pytest.mark.parametrize("pitch", [0.429, 0.425])
def test_fet_pitch_under_contacted_minimum_is_refused(pitch):
    with pytest.raises(ValueError, match="pitch"):
        fet(new_canvas(), "n", 0.5, 0.5, 0.42, 2, pitch=pitch)


def test_fet_contacted_minimum_pitch_is_drawn():
    canvas = new_canvas()
    fet(canvas, "n", 0.5, 0.5, 0.42, 2, pitch=0.43)

    # columns at 0.5, 0.93 and 1.36, gates halfway between at 0.715 and 1.145
    assert corners(canvas, "poly") == [(640, 370, 790, 1050), (1070, 370, 1220, 1050)]
    assert corners(canvas, "licon1") == [(415, 625, 585, 795), (845, 625, 1015, 795), (1275, 625, 1445, 795)]


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", None])
def test_fet_fingers_must_be_a_positive_integer(fingers):
    with pytest.raises(ValueError, match="fingers"):
        fet(new_canvas(), "n", 0.5, 0.5, 0.42, fingers)


@pytest.mark.xfail(strict=True, reason="listed miss: True passes the integer check and is drawn as one finger")
def test_fet_fingers_given_as_a_flag_is_refused():
    with pytest.raises(ValueError, match="fingers"):
        fet(new_canvas(), "n", 0.5, 0.5, 0.42, True)


@pytest.mark.parametrize("kind", ["nmos", "N", "", None])
def test_fet_bad_kind_is_refused(kind):
    with pytest.raises(ValueError, match="kind"):
        fet(new_canvas(), kind, 0.5, 0.5, 0.42, 1)


@pytest.mark.parametrize("width", [None, "0.42", float("nan"), float("inf")])
def test_fet_garbled_width_is_refused(width):
    with pytest.raises((TypeError, ValueError, OverflowError)):
        fet(new_canvas(), "n", 0.5, 0.5, width, 1)


def test_fet_missing_fingers_is_refused():
    with pytest.raises(TypeError):
        fet(new_canvas(), "n", 0.5, 0.5, 0.42)


@pytest.mark.parametrize("contacts", [[True, True], [True, True, True, True]])
def test_fet_contact_flags_must_match_columns(contacts):
    with pytest.raises(ValueError, match="contact flags"):
        fet(new_canvas(), "n", 0.5, 0.5, 0.42, 2, contacts=contacts)


# fets placed by gate and column

def test_fet_gates_without_columns_are_refused():
    with pytest.raises(ValueError, match="2 gates need 3 source and drain columns"):
        fet(new_canvas(), "n", 0, 0.5, 0.42, 2, gates=[0.5, 0.98])


@pytest.mark.parametrize("columns", [[0.285, 0.74], [0.285, 0.74, 1.195, 1.65]])
def test_fet_gates_and_columns_of_unequal_lengths_are_refused(columns):
    with pytest.raises(ValueError, match="2 gates need 3 source and drain columns"):
        fet(new_canvas(), "n", 0, 0.5, 0.42, 2, gates=[0.5, 0.98], columns=columns)


def test_fet_gates_and_columns_set_the_drawing():
    canvas = new_canvas()
    gates, columns = [0.5, 0.93, 1.29], [0.285, 0.715, 1.11, 1.505]
    drawn = fet(canvas, "n", 0, 0.5, 0.42, 1, gates=gates, columns=columns, contacts=[True, True, False, True])
    print(f"three gates by position: {counts(canvas)}")
    assert drawn["gates"] == gates and drawn["columns"] == columns
    assert counts(canvas) == {"diff": 1, "poly": 3, "licon1": 3, "li1": 3, "nsdm": 1, "lvtn": 1}

    # diffusion 0.145 past the outer columns: 0.14 to 1.65
    assert corners(canvas, "diff") == [(140, 500, 1650, 920)]

    # gate at x = 0.5 um, poly 0.15 um wide: 425 to 575 nm, endcaps 0.13 past 0.5 and 0.92
    assert corners(canvas, "poly") == [(425, 370, 575, 1050), (855, 370, 1005, 1050), (1215, 370, 1365, 1050)]

    # no contact in the column at 1.11
    assert corners(canvas, "licon1") == [(200, 625, 370, 795), (630, 625, 800, 795), (1420, 625, 1590, 795)]

    # implant 0.125 around the diffusion, lvtn 0.18 around the outer gate edges
    assert corners(canvas, "nsdm") == [(15, 375, 1775, 1045)]
    assert corners(canvas, "lvtn") == [(245, 320, 1545, 1100)]


@pytest.mark.parametrize("columns, near", [([0.29, 0.715], "0.290"), ([0.285, 0.71], "0.710")])
def test_fet_contact_0_21_from_a_gate_is_refused(columns, near):
    with pytest.raises(ValueError, match=f"contact at x {near} um lies within 0.055 um of a gate"):
        fet(new_canvas(), "n", 0, 0.5, 0.42, 1, gates=[0.5], columns=columns)


def test_fet_contact_0_215_from_its_gates_is_drawn():
    canvas = new_canvas()
    fet(canvas, "n", 0, 0.5, 0.42, 2, gates=[0.5, 0.93], columns=[0.285, 0.715, 1.145])

    # contact edges at 370 and 630 face gate edges at 425 and 575, 55 nm apart
    assert corners(canvas, "poly") == [(425, 370, 575, 1050), (855, 370, 1005, 1050)]
    assert corners(canvas, "licon1") == [(200, 625, 370, 795), (630, 625, 800, 795), (1060, 625, 1230, 795)]


def test_fet_uncontacted_column_may_sit_near_a_gate():
    canvas = new_canvas()
    fet(canvas, "n", 0, 0.5, 0.42, 2, gates=[0.5, 0.86], columns=[0.285, 0.68, 1.075],
        contacts=[True, False, True])

    # the column at 0.68 lies 0.18 from both gates and carries no contact
    assert corners(canvas, "licon1") == [(200, 625, 370, 795), (990, 625, 1160, 795)]
    assert len(boxes(canvas, "li1")) == 2


def test_fet_gate_outside_its_columns_is_refused():
    with pytest.raises(ValueError, match="between its two"):
        fet(new_canvas(), "n", 0, 0.5, 0.42, 1, gates=[0.5], columns=[0.9, 1.3])


# contact rows

# The p fet from y 0.5 to 1.3 has room for two rows 0.34 apart. Contact centres may lie from 0.625 to 1.175
# (0.04 enclosure plus half a contact), so low gives 0.625 and 0.965, high 0.835 and 1.175, and centred on
# y 0.9 gives 0.73 and 1.07.
@pytest.mark.parametrize("align, rows", [
    ("low", [(415, 540, 585, 710), (415, 880, 585, 1050)]),
    ("high", [(415, 750, 585, 920), (415, 1090, 585, 1260)]),
    (None, [(415, 645, 585, 815), (415, 985, 585, 1155)]),
])
def test_fet_contacts_stack_toward_the_aligned_end(align, rows):
    canvas = new_canvas()
    drawn = fet(canvas, "p", 0.5, 0.5, 0.8, 1, align=align)
    assert len(drawn["licon_rows"]) == 2
    assert [box for box in corners(canvas, "licon1") if box[0] == 415] == rows

    # li1 0.08 past the outer contacts
    assert corners(canvas, "li1")[0] == (415, rows[0][1] - 80, 585, rows[-1][3] + 80)


# A window from 0.7 to 1.5 inside a diffusion from 0.5 to 1.81 leaves 0.8 um for three rows 0.34 apart.
@pytest.mark.parametrize("align, rows", [("low", [700, 1040, 1380]), ("high", [820, 1160, 1500])])
def test_fet_aligned_contacts_keep_to_the_window(align, rows):
    assert in_nm(licon_rows(0.5, 1.31, window=(0.7, 1.5), align=align)) == rows


def test_fet_window_without_room_is_refused():
    # highest centre in a 0.42 diffusion from 0.5 is 0.795
    with pytest.raises(ValueError, match="no room"):
        licon_rows(0.5, 0.42, window=(0.8, 1.0))


def test_fet_window_at_the_last_centre_is_drawn():
    assert in_nm(licon_rows(0.5, 0.42, window=(0.795, 1.0))) == [795]


def test_fet_contacts_of_an_odd_width_stay_on_the_grid():
    canvas = new_canvas()
    drawn = fet(canvas, "p", 0.5, 1.51, 0.975, 1)

    # centres may lie from 1.635 to 2.36; three rows centred there start at 1.6575, moved to 1.655
    assert in_nm(drawn["licon_rows"]) == [1655, 1995, 2335]
    assert corners(canvas, "licon1") == [
        (415, 1570, 585, 1740), (415, 1910, 585, 2080), (415, 2250, 585, 2420),
        (1095, 1570, 1265, 1740), (1095, 1910, 1265, 2080), (1095, 2250, 1265, 2420),
    ]


# Rows of contacts 0.17 square and 0.17 apart, with 0.04 diffusion below and above, need 0.34 n - 0.09 um.
@pytest.mark.parametrize("width, rows", [(0.58, 1), (0.59, 2), (0.92, 2), (0.93, 3), (1.26, 3), (1.27, 4)])
@pytest.mark.parametrize("fingers", [1, 3])
def test_fet_contact_rows_fill_the_width(width, rows, fingers):
    canvas = new_canvas()
    drawn = fet(canvas, "p", 0.5, 0.5, width, fingers)
    assert len(drawn["licon_rows"]) == rows
    assert len(boxes(canvas, "licon1")) == (fingers + 1) * rows
    assert len(boxes(canvas, "li1")) == fingers + 1


# fet geometry

def test_n_fet_of_one_finger():
    canvas = new_canvas()
    drawn = fet(canvas, "n", 0.5, 0.5, 0.42, 1)
    print(f"n fet, one finger: {counts(canvas)}")
    assert counts(canvas) == {"diff": 1, "poly": 1, "licon1": 2, "li1": 2, "nsdm": 1, "lvtn": 1}
    assert in_nm(drawn["columns"]) == [500, 1180] and in_nm(drawn["gates"]) == [840]

    # contact 0.17 with 0.06 to the diffusion end: diffusion 0.145 past the columns at 0.5 and 1.18
    assert corners(canvas, "diff") == [(355, 500, 1325, 920)]

    # gate at x 0.84: 765 to 915, endcaps 0.13 below 0.5 and above 0.92
    assert corners(canvas, "poly") == [(765, 370, 915, 1050)]

    # one row centred on y 0.71
    assert corners(canvas, "licon1") == [(415, 625, 585, 795), (1095, 625, 1265, 795)]
    assert corners(canvas, "li1") == [(415, 545, 585, 875), (1095, 545, 1265, 875)]

    # nsdm 0.125 around the diffusion, lvtn 0.18 around the channel
    assert corners(canvas, "nsdm") == [(230, 375, 1450, 1045)]
    assert corners(canvas, "lvtn") == [(585, 320, 1095, 1100)]


def test_p_fet_of_one_finger():
    canvas = new_canvas()
    drawn = fet(canvas, "p", 0.5, 0.5, 1.0, 1)
    print(f"p fet, one finger: {counts(canvas)}")
    assert counts(canvas) == {"diff": 1, "poly": 1, "licon1": 6, "li1": 2, "psdm": 1}
    assert in_nm(drawn["licon_rows"]) == [660, 1000, 1340]

    assert corners(canvas, "diff") == [(355, 500, 1325, 1500)]
    assert corners(canvas, "poly") == [(765, 370, 915, 1630)]

    # three rows 0.34 apart about y 1.0: 0.66, 1.0 and 1.34
    assert corners(canvas, "licon1") == [
        (415, 575, 585, 745), (415, 915, 585, 1085), (415, 1255, 585, 1425),
        (1095, 575, 1265, 745), (1095, 915, 1265, 1085), (1095, 1255, 1265, 1425),
    ]
    assert corners(canvas, "li1") == [(415, 495, 585, 1505), (1095, 495, 1265, 1505)]
    assert corners(canvas, "psdm") == [(230, 375, 1450, 1625)]


def test_n_fet_of_three_fingers_at_the_contacted_pitch():
    canvas = new_canvas()
    drawn = fet(canvas, "n", 0.5, 0.5, 0.59, 3, pitch=0.43)
    print(f"n fet, three fingers: {counts(canvas)}")
    assert counts(canvas) == {"diff": 1, "poly": 3, "licon1": 8, "li1": 4, "nsdm": 1, "lvtn": 1}
    assert in_nm(drawn["columns"]) == [500, 930, 1360, 1790]
    assert in_nm(drawn["gates"]) == [715, 1145, 1575]

    assert corners(canvas, "diff") == [(355, 500, 1935, 1090)]
    assert corners(canvas, "poly") == [(640, 370, 790, 1220), (1070, 370, 1220, 1220), (1500, 370, 1650, 1220)]

    # two rows at y 0.625 and 0.965, the lowest and highest centres in a 0.59 diffusion
    expected = [(x, y, x + 170, y + 170) for x in (415, 845, 1275, 1705) for y in (540, 880)]
    assert corners(canvas, "licon1") == expected
    assert corners(canvas, "li1") == [(x, 460, x + 170, 1130) for x in (415, 845, 1275, 1705)]

    assert corners(canvas, "nsdm") == [(230, 375, 2060, 1215)]
    assert corners(canvas, "lvtn") == [(460, 320, 1830, 1270)]


def test_fet_uncontacted_column_draws_no_contact():
    canvas = new_canvas()
    fet(canvas, "n", 0.5, 0.5, 0.42, 2, contacts=[True, False, True])

    # columns at 0.5, 1.18 and 1.86, the middle one bare
    assert corners(canvas, "licon1") == [(415, 625, 585, 795), (1775, 625, 1945, 795)]
    assert corners(canvas, "li1") == [(415, 545, 585, 875), (1775, 545, 1945, 875)]
    assert corners(canvas, "diff") == [(355, 500, 2005, 920)]


# taps

# A contact 0.17 square needs a tap 0.25 across one way and 0.41 the other.
@pytest.mark.parametrize("width, height", [(0.24, 0.41), (0.25, 0.40), (0.41, 0.24), (0.40, 0.25)])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_too_small_for_its_contact_is_refused(kind, width, height):
    with pytest.raises(ValueError, match="too small"):
        tap(new_canvas(), kind, 1.0, 1.0, 1.0 + width, 1.0 + height)


@pytest.mark.parametrize("width, height, licon", [
    (0.25, 0.41, (1040, 1120, 1210, 1290)),
    (0.41, 0.25, (1120, 1040, 1290, 1210)),
])
def test_tap_at_its_smallest_is_drawn(width, height, licon):
    canvas = new_canvas()
    tap(canvas, "ptap", 1.0, 1.0, 1.0 + width, 1.0 + height)
    assert corners(canvas, "licon1") == [licon]


def test_ptap_of_two_contacts():
    canvas = new_canvas()
    drawn = tap(canvas, "ptap", 1.0, 1.0, 1.25, 1.75)
    print(f"ptap 0.25 x 0.75: {counts(canvas)}")
    assert counts(canvas) == {"tap": 1, "licon1": 2, "li1": 1, "psdm": 1}
    assert dbu(drawn["x"]) == 1125 and in_nm(drawn["rows"]) == [1205, 1545]
    assert corners(canvas, "tap") == [(1000, 1000, 1250, 1750)]

    # narrow column, so 0.12 at the ends: rows at 1.205 and 1.545 about y 1.375
    assert corners(canvas, "licon1") == [(1040, 1120, 1210, 1290), (1040, 1460, 1210, 1630)]
    assert corners(canvas, "li1") == [(1040, 1040, 1210, 1710)]
    assert corners(canvas, "psdm") == [(875, 875, 1375, 1875)]


def test_ntap_of_one_contact():
    canvas = new_canvas()
    tap(canvas, "ntap", 1.0, 1.0, 1.41, 1.29)
    print(f"ntap 0.41 x 0.29: {counts(canvas)}")
    assert counts(canvas) == {"nwell": 1, "tap": 1, "licon1": 1, "nsdm": 1, "li1": 1}

    # contact centred on (1.205, 1.145)
    assert corners(canvas, "licon1") == [(1120, 1060, 1290, 1230)]
    assert corners(canvas, "li1") == [(1120, 980, 1290, 1310)]
    assert corners(canvas, "nsdm") == [(875, 875, 1535, 1415)]
    assert corners(canvas, "nwell") == [(820, 820, 1590, 1470)]


def test_ntap_of_four_contacts():
    canvas = new_canvas()
    tap(canvas, "ntap", 1.0, 1.0, 1.6, 2.31)

    # 0.06 at the ends leaves 1.19 um for four rows about y 1.655
    assert corners(canvas, "licon1") == [(1215, y, 1385, y + 170) for y in (1060, 1400, 1740, 2080)]
    assert corners(canvas, "li1") == [(1215, 980, 1385, 2330)]


# 0.68 um for two rows 0.34 apart after 0.12 at both ends of a narrow column
@pytest.mark.parametrize("height, contacts", [(0.74, 1), (0.75, 2)])
def test_tap_contact_count_follows_the_height(height, contacts):
    canvas = new_canvas()
    tap(canvas, "ptap", 1.0, 1.0, 1.25, 1.0 + height)
    assert len(boxes(canvas, "licon1")) == contacts


# A column 0.41 wide holds 0.12 beside its contacts, so the ends need only 0.06 and 0.63 takes two rows.
# At 0.40 wide the ends need 0.12 and one row is left.
@pytest.mark.parametrize("width, licons", [
    (0.40, [(1115, 1230, 1285, 1400)]),
    (0.41, [(1120, 1060, 1290, 1230), (1120, 1400, 1290, 1570)]),
])
def test_tap_width_sets_the_end_enclosure(width, licons):
    canvas = new_canvas()
    tap(canvas, "ntap", 1.0, 1.0, 1.0 + width, 1.63)
    assert corners(canvas, "licon1") == licons


@pytest.mark.parametrize("kind", ["ptie", "", None])
def test_tap_bad_kind_is_refused(kind):
    with pytest.raises(ValueError, match="kind"):
        tap(new_canvas(), kind, 0, 0, 0.5, 0.5)


def test_tap_drawn_backwards_is_refused():
    with pytest.raises(ValueError, match="too small"):
        tap(new_canvas(), "ptap", 1.25, 1.75, 1.0, 1.0)


# via stacks

def test_via_stack_li1_to_met1_horizontal():
    canvas = new_canvas()
    via_stack(canvas, 2.0, 3.0, top="met1", bottom="li1", horizontal=True)
    assert counts(canvas) == {"li1": 1, "mcon": 1, "met1": 1}

    # mcon 0.17 on (2, 3), li1 no larger, met1 0.06 beyond it in x and 0.03 in y
    assert corners(canvas, "mcon") == [(1915, 2915, 2085, 3085)]
    assert corners(canvas, "li1") == [(1915, 2915, 2085, 3085)]
    assert corners(canvas, "met1") == [(1855, 2885, 2145, 3115)]


def test_via_stack_li1_to_met1_vertical():
    canvas = new_canvas()
    via_stack(canvas, 2.0, 3.0, horizontal=False)
    assert counts(canvas) == {"li1": 1, "mcon": 1, "met1": 1}
    assert corners(canvas, "met1") == [(1885, 2855, 2115, 3145)]


def test_via_stack_met1_to_met3_vertical():
    canvas = new_canvas()
    via_stack(canvas, 2.0, 3.0, top="met3", bottom="met1", horizontal=False)
    print(f"met1 to met3: {counts(canvas)}")
    assert counts(canvas) == {"met1": 1, "via": 1, "met2": 1, "via2": 1, "met3": 1}

    # via 0.15 with met1 0.055 in x and 0.085 in y
    assert corners(canvas, "via") == [(1925, 2925, 2075, 3075)]
    assert corners(canvas, "met1") == [(1870, 2840, 2130, 3160)]

    # via2 0.2 sets met2 with 0.04 in x and 0.085 in y, 0.28 x 0.37 clears the area floor
    assert corners(canvas, "via2") == [(1900, 2900, 2100, 3100)]
    assert corners(canvas, "met2") == [(1860, 2815, 2140, 3185)]
    assert corners(canvas, "met3") == [(1835, 2835, 2165, 3165)]


def test_via_stack_li1_to_met4_horizontal():
    canvas = new_canvas()
    pads = via_stack(canvas, 2.0, 3.0, top="met4", bottom="li1", horizontal=True)
    print(f"li1 to met4: {counts(canvas)}")
    assert counts(canvas) == {"li1": 1, "mcon": 1, "met1": 1, "via": 1, "met2": 1, "via2": 1, "met3": 1,
                              "via3": 1, "met4": 1}

    assert corners(canvas, "li1") == [(1915, 2915, 2085, 3085)]
    assert corners(canvas, "mcon") == [(1915, 2915, 2085, 3085)]

    # via sets met1 at 0.32 x 0.26, 0.0832 um2 against a floor of 0.083
    assert corners(canvas, "met1") == [(1840, 2870, 2160, 3130)]
    assert corners(canvas, "via") == [(1925, 2925, 2075, 3075)]
    assert corners(canvas, "met2") == [(1815, 2860, 2185, 3140)]
    assert corners(canvas, "via2") == [(1900, 2900, 2100, 3100)]

    # met3 at 0.38 x 0.33 falls under 0.24 um2, so it runs to 0.73 in x
    assert corners(canvas, "met3") == [(1635, 2835, 2365, 3165)]
    assert dbu(pads["met3"][0]) == 730
    assert corners(canvas, "via3") == [(1900, 2900, 2100, 3100)]
    assert corners(canvas, "met4") == [(1835, 2835, 2165, 3165)]


def test_via_stack_li1_to_met4_vertical():
    canvas = new_canvas()
    via_stack(canvas, 2.0, 3.0, top="met4", bottom="li1", horizontal=False)
    assert corners(canvas, "met1") == [(1870, 2840, 2130, 3160)]
    assert corners(canvas, "met2") == [(1860, 2815, 2140, 3185)]
    assert corners(canvas, "met3") == [(1835, 2635, 2165, 3365)]


@pytest.mark.parametrize("bottom, top", [
    ("li1", "met5"), ("poly", "met1"), ("met2", "met1"), ("met1", "met1"), ("li1", "li1"), ("li1", None),
    ("metal1", "met2"),
])
def test_via_stack_to_unknown_layer_or_downwards_is_refused(bottom, top):
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(new_canvas(), 0, 0, top=top, bottom=bottom)


# canvas

def test_canvas_unknown_layer_is_refused():
    canvas = new_canvas()
    with pytest.raises(ValueError, match="unknown layer"):
        canvas.box("metal1", 0, 0, 1, 1)


def test_canvas_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty box"):
        new_canvas().box("met1", 0, 0, 0, 1)


def test_canvas_mirror_flips_y():
    canvas = new_canvas().mirrored(5.44)
    canvas.box("met1", 0, 0, 1, 0.5)
    assert corners(canvas, "met1") == [(0, 4940, 1000, 5440)]
