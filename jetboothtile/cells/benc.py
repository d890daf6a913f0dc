"""BENC cell"""

from ..template import Cell

NAME = "BENC"
PORTS = [("B2", "INPUT"), ("B1", "INPUT"), ("B0", "INPUT"), ("NEG", "OUTPUT"), ("X", "OUTPUT"), ("X2", "OUTPUT"),
         ("Z", "OUTPUT"), ("ZN", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")]
SITES = 23
DESCRIPTION = ("Radix-4 Booth encoder: two 6-transistor pass XNORs steer B1 by B0 and by B2, static gates "
               "form X2 and Z, and each select output has a buffer of two fingers to drive a partial-product "
               "row.")
DATASHEET_NOTE = """
The kit has no Booth encoder, so BENC is set beside xor2_1, the gate at the heart of its X output.
BENC does more: it makes five outputs, each through a two-finger buffer sized for a partial-product
row, so it is larger, slower to X and spends more energy than one exclusive or. The B1 input drives
the sources of both pass XNORs as well as gates, which is why its capacitance is the largest. The
cell is 23 sites on the first template's 0.68 um gate pitch and is redrawn on the denser template
in the next issue. Its leakage is that of the low-threshold nfet_01v8_lvt used in every cell.
"""

# Liberty functions and the output load index in pF (the kit's fa_1 grid, up to 157 fF for a row)
FUNCTIONS = {
    "NEG": "B2",
    "X": "B1^B0",
    "X2": "(B2^B1) & !(B1^B0)",
    "Z": "(B1^B0) | (B2^B1)",
    "ZN": "!((B1^B0) | (B2^B1))",
}
LOADS = (0.0005, 0.001302939, 0.003395301, 0.008847744, 0.02305614, 0.06008151, 0.1565651)

# widths in um
PASS_N, PASS_P = 0.52, 0.78
LOGIC_N, LOGIC_P = 0.62, 0.96

LI, MET1 = "li", "met1"
UPRIGHT = "upright"

# half, kind, first column, source and drain nets, gate nets, width
ISLANDS = [
    # lower half: B0 steering, z_n, Z, ZN, p and z_p
    (0, "n", 1, ["B1", "x_n", "B0"], ["B0", "B1"], PASS_N),
    (0, "p", 1, ["VPWR", "b0_n", "x_n", "B1"], ["B0", "B1", "b0_n"], PASS_P),
    (0, "n", 7, ["b0_n", "VGND", "z_n", "VGND", "Z", "VGND", "ZN", "VGND", "p"],
     ["B0", "q", "p", "z_n", "z_n", "z_p", "z_p", "x_n"], LOGIC_N),
    (0, "p", 9, ["z_n", "~zns", "VPWR", "Z", "VPWR", "ZN", "VPWR", "p"],
     ["q", "p", "z_n", "z_n", "z_p", "z_p", "x_n"], LOGIC_P),
    (0, "n", 25, ["VGND", "~zps", "z_p"], ["x_n", "qn"], LOGIC_N),
    (0, "p", 25, ["VPWR", "z_p", "VPWR"], ["x_n", "qn"], LOGIC_P),

    # upper half: B2 steering, x2_n, X2, NEG, X and q
    (1, "n", 1, ["B1", "qn", "B2"], ["B2", "B1"], PASS_N),
    (1, "p", 1, ["VPWR", "b2_n", "qn", "B1"], ["B2", "B1", "b2_n"], PASS_P),
    (1, "n", 7, ["b2_n", "VGND", "~x2s", "x2_n"], ["B2", "q", "x_n"], LOGIC_N),
    (1, "p", 9, ["VPWR", "x2_n", "VPWR"], ["q", "x_n"], LOGIC_P),
    (1, "n", 15, ["VGND", "X2", "VGND", "NEG", "VGND", "X", "VGND", "q"],
     ["x2_n", "x2_n", "b2_n", "b2_n", "x_n", "x_n", "qn"], LOGIC_N),
    (1, "p", 15, ["VPWR", "X2", "VPWR", "NEG", "VPWR", "X", "VPWR", "q"],
     ["x2_n", "x2_n", "b2_n", "b2_n", "x_n", "x_n", "qn"], LOGIC_P),
]

# gate contacts, half and column
CONTACTS = [(0, column) for column in (2, 4, 6, 8, 12, 14, 16, 18, 20, 22, 26)] + \
           [(1, column) for column in (2, 4, 6, 8, 10, 12, 16, 18, 20, 22, 24, 26, 28)]

# B1, q, x_n and qn cross VPWR in gate poly. Each crossing adds about 1.3 kohm of poly and contact
# resistance, which a C-only extraction leaves out. B1 reaches the upper TG data side this way.
JOINS = [4, 10, 26, 28]

# net, half, layer, grid points
WIRES = [
    # lower half
    ("B0", 0, LI, [(2, 1), (2, 3)]),
    ("B0", 0, MET1, [(2, 1), (5, 1), (5, 2), (8, 2), (8, 3)]),
    ("B1", 0, LI, [(1, 1), (1, 3)]),
    ("B1", 0, LI, [(4, 3), (4, 5)]),
    ("B1", 0, LI, [(6, 5), (7, 5)]),
    ("B1", 0, MET1, [(1, 3), (1, 5), (6, 5)]),
    ("b0_n", 0, LI, [(2, 6), (3, 6)]),
    ("b0_n", 0, LI, [(6, 3), (7, 3), (7, 1)]),
    ("b0_n", 0, LI, [(10, 5), (11, 5), (11, 3)]),
    ("b0_n", 0, MET1, [(2, 6), (10, 6), (10, 5)]),
    ("b0_n", 0, MET1, [(7, 1), (9, 1), (9, 2), (11, 2), (11, 3)]),
    ("x_n", 0, LI, [(3, 1), (3, 3)]),
    ("x_n", 0, LI, [(5, 3), (5, 5)]),
    ("x_n", 0, MET1, [(3, 3), (5, 3), (5, 4), (13, 4), (13, 3), (26, 3)]),
    ("p", 0, LI, [(12, 3), (12, 5)]),
    ("p", 0, LI, [(23, 1), (23, 5)]),
    ("p", 0, MET1, [(12, 5), (23, 5)]),
    ("z_n", 0, LI, [(9, 5), (9, 4), (10, 4), (10, 1), (11, 1)]),
    ("z_n", 0, LI, [(14, 1), (14, 3)]),
    ("z_n", 0, LI, [(16, 2), (16, 3)]),
    ("z_n", 0, MET1, [(11, 1), (16, 1), (16, 2)]),
    ("z_p", 0, LI, [(18, 3), (18, 6)]),
    ("z_p", 0, LI, [(20, 3), (20, 6)]),
    ("z_p", 0, LI, [(27, 5), (28, 5), (28, 3), (29, 3), (29, 1)]),
    ("z_p", 0, MET1, [(18, 6), (27, 6)]),
    ("Z", 0, LI, [(15, 1), (15, 6)]),
    ("ZN", 0, LI, [(19, 1), (19, 6)]),
    # upper half
    ("B1", 1, LI, [(1, 1), (1, 3)]),
    ("B1", 1, LI, [(4, 3), (4, 5)]),
    ("B1", 1, LI, [(7, 5), (8, 5)]),
    ("B1", 1, MET1, [(1, 3), (2, 3), (2, 5), (8, 5)]),
    ("B2", 1, LI, [(2, 1), (2, 3)]),
    ("B2", 1, LI, [(8, 1), (8, 3)]),
    ("B2", 1, MET1, [(2, 1), (8, 1)]),
    ("b2_n", 1, LI, [(2, 6), (3, 6)]),
    ("b2_n", 1, LI, [(6, 6), (6, 2), (7, 2), (7, 1)]),
    ("b2_n", 1, LI, [(20, 3), (20, 6)]),
    ("b2_n", 1, LI, [(22, 3), (22, 6)]),
    ("b2_n", 1, MET1, [(2, 6), (22, 6)]),
    ("x_n", 1, LI, [(12, 2), (12, 3)]),
    ("x_n", 1, LI, [(24, 2), (24, 3)]),
    ("x_n", 1, LI, [(26, 2), (26, 3)]),
    ("x_n", 1, MET1, [(12, 2), (14, 2), (14, 1), (24, 1), (24, 2), (26, 2)]),
    ("qn", 1, LI, [(3, 1), (3, 3)]),
    ("qn", 1, LI, [(5, 3), (5, 5)]),
    ("qn", 1, MET1, [(3, 3), (6, 3), (6, 2), (10, 2), (10, 3), (28, 3)]),
    ("q", 1, LI, [(10, 3), (10, 4)]),
    ("q", 1, LI, [(28, 5), (29, 5), (29, 1)]),
    ("q", 1, MET1, [(10, 4), (15, 4), (15, 5), (28, 5)]),
    ("x2_n", 1, LI, [(11, 5), (11, 1), (13, 1), (13, 3), (16, 3), (16, 2)]),
    ("x2_n", 1, LI, [(18, 2), (18, 3)]),
    ("x2_n", 1, MET1, [(16, 2), (18, 2)]),
    ("X", 1, LI, [(25, 1), (25, 6)]),
    ("X2", 1, LI, [(17, 1), (17, 6)]),
    ("NEG", 1, LI, [(21, 1), (21, 6)]),
]

# net, half, contacts; an upright pad runs along y
MCONS = [
    # lower half
    ("B0", 0, [(2, 1), (5, 1), (8, 3)]),
    ("B1", 0, [(1, 3, UPRIGHT), (4, 5), (6, 5)]),
    ("b0_n", 0, [(2, 6), (7, 1), (10, 5), (11, 3)]),
    ("x_n", 0, [(3, 3, UPRIGHT), (5, 3), (22, 3), (26, 3, UPRIGHT)]),
    ("p", 0, [(12, 5), (23, 5)]),
    ("z_n", 0, [(11, 1), (14, 1), (16, 2)]),
    ("z_p", 0, [(18, 6), (20, 6), (27, 6)]),
    # upper half
    ("B1", 1, [(1, 3, UPRIGHT), (4, 5), (8, 5)]),
    ("B2", 1, [(2, 1), (5, 1), (8, 1)]),
    ("b2_n", 1, [(2, 6), (6, 6), (20, 6), (22, 6)]),
    ("x_n", 1, [(12, 2), (24, 2), (26, 2)]),
    ("qn", 1, [(3, 3, UPRIGHT), (5, 3, UPRIGHT), (28, 3)]),
    ("q", 1, [(10, 4), (28, 5, UPRIGHT)]),
    ("x2_n", 1, [(16, 2), (18, 2)]),
]

PINS = {"B2": (1, 8, 3), "B1": (0, 7, 5), "B0": (0, 8, 3), "NEG": (1, 21, 4), "X": (1, 25, 4), "X2": (1, 17, 4),
        "Z": (0, 15, 4), "ZN": (0, 19, 4)}


def draw(layout):
    cell = Cell(layout, NAME, SITES, [name for name, _ in PORTS])

    # place devices
    for half, kind, column, nets, gates, width in ISLANDS:
        cell.island(half, kind, column, nets, gates, width)
    for half, column in CONTACTS:
        cell.contact(half, column)
    for column in JOINS:
        cell.join(column)

    # draw wiring
    for _, half, layer, points in WIRES:
        getattr(cell, layer)(half, *points)
    for _, half, points in MCONS:
        for column, track, *pad in points:
            cell.mcon(half, column, track, horizontal=UPRIGHT not in pad)

    # mark pins
    for net, (half, column, track) in PINS.items():
        cell.pin(net, half, column, track)
    return cell.finish()
